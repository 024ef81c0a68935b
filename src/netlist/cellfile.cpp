#include "netlist/cellfile.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

namespace kocgen {

std::vector<Device> derive_devices(const Cell& cell);  // derive.cpp

namespace {

struct Ctx {
    std::string file;
    [[noreturn]] void fail(const toml::node* n, const std::string& msg) const {
        int line = n ? static_cast<int>(n->source().begin.line) : 0;
        throw CellError(file + ":" + std::to_string(line) + ": " + msg);
    }
    [[noreturn]] void fail(int line, const std::string& msg) const {
        throw CellError(file + ":" + std::to_string(line) + ": " + msg);
    }
};

void only_keys(const Ctx& c, const toml::table& t, const std::set<std::string>& allowed,
               const std::string& where) {
    for (auto&& [k, v] : t)
        if (!allowed.count(std::string(k.str())))
            c.fail(&v, "unknown key " + std::string(k.str()) + " in " + where);
}

const toml::node& need(const Ctx& c, const toml::table& t, const std::string& key,
                       const std::string& where) {
    auto* n = t.get(key);
    if (!n) c.fail(&t, "missing key " + key + " in " + where);
    return *n;
}

std::string need_str(const Ctx& c, const toml::table& t, const std::string& key,
                     const std::string& where) {
    const auto& n = need(c, t, key, where);
    if (!n.is_string()) c.fail(&n, key + " in " + where + " is not a string");
    return *n.value<std::string>();
}

// A size in um, on the template grid and at least `least` nm; returned in nm.
int64_t size_nm(const Ctx& c, const toml::node& n, const std::string& what, int64_t least,
                const char* rule) {
    if (!n.is_number()) c.fail(&n, what + " is not a number");
    double um = *n.value<double>();
    double steps = um * 1000.0 / kTemplateGridNm;
    if (!std::isfinite(um) || std::fabs(steps - std::round(steps)) > 1e-6)
        c.fail(&n, what + " = " + std::to_string(um) + " is off the 0.005 um grid");
    int64_t nm = std::llround(steps) * kTemplateGridNm;
    if (nm < least)
        c.fail(&n, what + " = " + std::to_string(um) + " um is under the kit's minimum " +
                       std::to_string(least / 1000.0) + " um (" + rule + ")");
    return nm;
}

std::vector<std::string> str_list(const Ctx& c, const toml::node& n, const std::string& what) {
    auto* a = n.as_array();
    if (!a) c.fail(&n, what + " is not a list");
    std::vector<std::string> out;
    for (auto& e : *a) {
        if (!e.is_string()) c.fail(&e, what + " holds a value that is not a string");
        out.push_back(*e.value<std::string>());
    }
    return out;
}

bool is_name(const std::string& s) {
    if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
    return std::all_of(s.begin(), s.end(),
                       [](char ch) { return std::isalnum(static_cast<unsigned char>(ch)) || ch == '_'; });
}

ExprPtr expr_at(const Ctx& c, const toml::node& n, const std::string& what) {
    if (!n.is_string()) c.fail(&n, what + " is not a string");
    try {
        return parse_expr(*n.value<std::string>());
    } catch (const ExprError& e) {
        c.fail(&n, what + ": " + e.what());
    }
}

}  // namespace

Cell parse_cell(const std::string& text, const std::string& source_name, const Template& t) {
    Ctx c{source_name};
    toml::table root;
    try {
        root = toml::parse(text, source_name);
    } catch (const toml::parse_error& e) {
        c.fail(static_cast<int>(e.source().begin.line), std::string(e.description()));
    }
    only_keys(c, root, {"cell", "ports", "stage", "keeper", "device", "place", "route", "probes"}, "the cell file");

    Cell cell;
    cell.file = source_name;
    cell.name = need_str(c, root, "cell", "the cell file");
    if (!is_name(cell.name)) c.fail(root.get("cell"), "cell name \"" + cell.name + "\" is not a name");
    cell.ports = str_list(c, need(c, root, "ports", "the cell file"), "ports");
    std::set<std::string> port_set;
    for (auto& p : cell.ports) {
        if (!is_name(p) || p == "VDD" || p == "VSS")
            c.fail(root.get("ports"), "port \"" + p + "\" is not a signal name (VDD and VSS are implied)");
        if (!port_set.insert(p).second) c.fail(root.get("ports"), "port " + p + " is listed twice");
    }

    // Stages.
    auto* stages = root.get("stage");
    if (!stages || !stages->is_array_of_tables()) c.fail(&root, "the cell has no [[stage]]");
    std::map<std::string, int> stage_of;  // out net -> stage index
    for (auto& sn : *stages->as_array()) {
        const auto& st = *sn.as_table();
        only_keys(c, st, {"out", "pdn", "pun", "wn", "wp", "l", "feedback"}, "[[stage]]");
        Stage s;
        s.line = static_cast<int>(st.source().begin.line);
        s.out = need_str(c, st, "out", "[[stage]]");
        if (!is_name(s.out) || s.out == "VDD" || s.out == "VSS")
            c.fail(st.get("out"), "stage output \"" + s.out + "\" is not a net name");
        if (stage_of.count(s.out)) c.fail(st.get("out"), "two stages drive " + s.out);
        s.pdn = expr_at(c, need(c, st, "pdn", "[[stage]]"), "pdn");
        const auto& pun = need(c, st, "pun", "[[stage]]");
        if (!pun.is_string()) c.fail(&pun, "pun is not a string");
        std::string pm = *pun.value<std::string>();
        if (pm == "dual") {
            s.pun_mode = "dual";
            s.pun = dual(s.pdn);
        } else if (pm == "mirror") {
            s.pun_mode = "mirror";
            s.pun = s.pdn;
        } else {
            s.pun_mode = "explicit";
            s.pun = expr_at(c, pun, "pun");
        }
        s.wn = size_nm(c, need(c, st, "wn", "[[stage]]"), "wn", t.act_a, "Act.a");
        s.wp = size_nm(c, need(c, st, "wp", "[[stage]]"), "wp", t.act_a, "Act.a");
        s.l = st.get("l") ? size_nm(c, *st.get("l"), "l", t.gat_a, "Gat.a") : t.gat_a;
        if (auto* fb = st.get("feedback")) s.feedback = str_list(c, *fb, "feedback");
        stage_of[s.out] = static_cast<int>(cell.stages.size());
        cell.stages.push_back(s);
    }

    // Keeper.
    if (auto* kn = root.get("keeper")) {
        auto* kt = kn->as_table();
        if (!kt) c.fail(kn, "[keeper] is not a table");
        only_keys(c, *kt, {"node", "from", "wn", "wp", "l"}, "[keeper]");
        Keeper& k = cell.keeper;
        k.present = true;
        k.line = static_cast<int>(kt->source().begin.line);
        k.node = need_str(c, *kt, "node", "[keeper]");
        k.from = need_str(c, *kt, "from", "[keeper]");
        k.wn = size_nm(c, need(c, *kt, "wn", "[keeper]"), "keeper wn", t.act_a, "Act.a");
        k.wp = size_nm(c, need(c, *kt, "wp", "[keeper]"), "keeper wp", t.act_a, "Act.a");
        k.l = size_nm(c, need(c, *kt, "l", "[keeper]"), "keeper l", t.gat_a, "Gat.a");
        if (!stage_of.count(k.node)) c.fail(kt->get("node"), "keeper node " + k.node + " has no driver: no stage drives it");
        if (!stage_of.count(k.from) && !port_set.count(k.from))
            c.fail(kt->get("from"), "keeper input " + k.from + " has no driver");
    }
    if (root.get("device"))
        c.fail(root.get("device"), "[[device]] lines are not supported by this release of kocgen");

    // Inputs and the order of stages: each stage reads ports, earlier stages, or its feedback list.
    for (size_t i = 0; i < cell.stages.size(); ++i) {
        const auto& s = cell.stages[i];
        std::vector<std::string> used = gate_names(s.pdn);
        for (auto& g : gate_names(s.pun))
            if (std::find(used.begin(), used.end(), g) == used.end()) used.push_back(g);
        for (auto& g : used) {
            if (g == "VDD" || g == "VSS") c.fail(s.line, "stage " + s.out + ": a gate tied to " + g);
            if (g == s.out && std::find(s.feedback.begin(), s.feedback.end(), g) == s.feedback.end())
                c.fail(s.line, "stage " + s.out + " reads its own output " + g + " (cycle between stages)");
            if (port_set.count(g) && !stage_of.count(g)) continue;
            auto it = stage_of.find(g);
            if (it == stage_of.end()) c.fail(s.line, "stage " + s.out + ": unknown input " + g);
            if (it->second >= static_cast<int>(i) &&
                std::find(s.feedback.begin(), s.feedback.end(), g) == s.feedback.end())
                c.fail(s.line, "stage " + s.out + " reads " + g +
                                   ", a later stage (cycle between stages; list it under feedback if meant)");
        }
        // The pull-up must use the same inputs as the pull-down.
        auto a = gate_names(s.pdn), b = gate_names(s.pun);
        std::sort(a.begin(), a.end());
        std::sort(b.begin(), b.end());
        if (s.pun_mode == "explicit" && a != b)
            c.fail(s.line, "stage " + s.out + ": pull-up and pull-down read different inputs");
    }
    for (auto& p : cell.ports) {
        if (stage_of.count(p))
            cell.outputs.push_back(p);
        else
            cell.inputs.push_back(p);
    }
    // Every input port must drive a gate somewhere.
    for (auto& p : cell.inputs) {
        bool used = cell.keeper.present && cell.keeper.from == p;
        for (auto& s : cell.stages)
            for (auto& g : gate_names(s.pdn)) used |= g == p;
        if (!used) c.fail(root.get("ports"), "input port " + p + " drives no gate");
    }
    // Every internal stage output must drive a gate (else it floats as a dead node).
    for (auto& s : cell.stages) {
        if (port_set.count(s.out)) continue;
        bool used = cell.keeper.present && cell.keeper.from == s.out;
        for (auto& s2 : cell.stages)
            for (auto& g : gate_names(s2.pdn)) used |= g == s.out;
        if (!used) c.fail(s.line, "stage output " + s.out + " is neither a port nor read by any gate");
    }

    // [place] and [route] each hold z3's resource limit, a positive count.
    auto rlimit_of = [&](const char* section) -> uint64_t {
        auto* node = root.get(section);
        if (!node) return 0;
        auto* tab = node->as_table();
        std::string where = std::string("[") + section + "]";
        if (!tab) c.fail(node, where + " is not a table");
        only_keys(c, *tab, {"rlimit"}, where);
        const auto& rl = need(c, *tab, "rlimit", where);
        if (!rl.is_integer() || *rl.value<int64_t>() <= 0)
            c.fail(&rl, std::string(section) + ".rlimit must be a positive whole number (z3's resource count)");
        return static_cast<uint64_t>(*rl.value<int64_t>());
    };
    cell.rlimit = rlimit_of("place");
    cell.route_rlimit = rlimit_of("route");
    if (auto* pr = root.get("probes")) cell.probes = str_list(c, *pr, "probes");

    cell.devices = derive_devices(cell);
    for (auto& p : cell.probes) {
        bool found = false;
        for (auto& d : cell.devices) found |= d.drain == p || d.source == p || d.gate == p;
        if (!found || port_set.count(p)) c.fail(root.get("probes"), "probe " + p + " is not an internal net of the cell");
    }
    return cell;
}

Cell read_cell(const std::string& path, const Template& t) {
    std::ifstream in(path);
    if (!in) throw CellError(path + ": cannot open the cell file");
    std::stringstream ss;
    ss << in.rdbuf();
    return parse_cell(ss.str(), path, t);
}

}  // namespace kocgen
