// kocgen: the cell file
#include "netlist/cellfile.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "geom/units.hpp"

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

// A size in um, on the template grid and within [least, most] nm; returned in nm.
struct Bound {
    int64_t nm;
    std::string why;  // the rule or range it comes from
};

int64_t size_nm(const Ctx& c, const toml::node& n, const std::string& what, const Bound& least,
                const Bound& most) {
    if (!n.is_number()) c.fail(&n, what + " is not a number");
    double value = *n.value<double>();
    std::ostringstream shown;
    shown << value;
    if (std::isnan(value)) c.fail(&n, what + " = " + shown.str() + " is not a number");
    if (std::isinf(value)) c.fail(&n, what + " = " + shown.str() + " is not a finite number");
    if (value * 1000.0 > static_cast<double>(most.nm))
        c.fail(&n, what + " = " + shown.str() + " um is over " + um(most.nm) + " um (" +
                       most.why + ")");
    double steps = value * 1000.0 / kTemplateGridNm;
    if (std::fabs(steps - std::round(steps)) > 1e-6)
        c.fail(&n, what + " = " + shown.str() + " is off the 0.005 um grid");
    int64_t nm = std::llround(steps) * kTemplateGridNm;
    if (nm < least.nm)
        c.fail(&n, what + " = " + shown.str() + " um is under the kit's minimum " +
                       um(least.nm) + " um (" + least.why + ")");
    return nm;
}

// The bounds of a width and a length in one row: the kit's device range, Act.a and Gat.a,
// and the single finger that the row can hold.
struct RowBounds {
    Bound w_least, w_most, l_least, l_most;
};

RowBounds row_bounds(const Template& t, bool pmos) {
    const char* device = pmos ? "sg13_lv_pmos" : "sg13_lv_nmos";
    int64_t kit_w = pmos ? t.pmos_w_max : t.nmos_w_max;
    int64_t row_w = row_finger_limit(t, pmos);
    RowBounds b;
    b.w_least = t.act_a >= (pmos ? t.pmos_w_min : t.nmos_w_min)
                    ? Bound{t.act_a, "Act.a"}
                    : Bound{pmos ? t.pmos_w_min : t.nmos_w_min, std::string(device) + " range"};
    b.w_most = kit_w <= row_w ? Bound{kit_w, std::string(device) + " range"}
                              : Bound{row_w, std::string("the widest single finger that the ") +
                                                 (pmos ? "PMOS" : "NMOS") + " row holds"};
    b.l_least = t.gat_a >= (pmos ? t.pmos_l_min : t.nmos_l_min)
                    ? Bound{t.gat_a, "Gat.a"}
                    : Bound{pmos ? t.pmos_l_min : t.nmos_l_min, std::string(device) + " range"};
    b.l_most = Bound{pmos ? t.pmos_l_max : t.nmos_l_max, std::string(device) + " range"};
    return b;
}

// A length shared by both rows: the tighter of the two rows' bounds.
Bound tighter_least(const Bound& a, const Bound& b) { return a.nm >= b.nm ? a : b; }
Bound tighter_most(const Bound& a, const Bound& b) { return a.nm <= b.nm ? a : b; }

// The derived internal nets are n1, n2, ... and p1, p2, ...: no name of the cell may take
// that form, in any case.
bool derived_form(const std::string& s) {
    return s.size() > 1 && (s[0] == 'n' || s[0] == 'N' || s[0] == 'p' || s[0] == 'P') &&
           std::all_of(s.begin() + 1, s.end(), [](char ch) { return std::isdigit(static_cast<unsigned char>(ch)); });
}

std::string folded(const std::string& s) {
    std::string out = s;
    for (auto& ch : out) ch = static_cast<char>(std::toupper(static_cast<unsigned char>(ch)));
    return out;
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

const char* const kTwiceWhy = ", two devices of one gate across the same two nets; kocgen takes each parallel branch once";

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
    if (cell.name.size() > kCellNameMost)
        c.fail(root.get("cell"), "cell name \"" + cell.name.substr(0, 16) + "...\" is " + std::to_string(cell.name.size()) +
                                     " characters long, over the " + std::to_string(kCellNameMost) +
                                     " that kocgen takes (the output files take the name)");
    cell.ports = str_list(c, need(c, root, "ports", "the cell file"), "ports");
    std::set<std::string> port_set;
    std::map<std::string, std::string> names;  // folded -> as written: SPICE and LVS fold case
    auto claim = [&](const std::string& name, const toml::node* at, const std::string& what) {
        if (folded(name) == "VDD" || folded(name) == "VSS")
            c.fail(at, what + " \"" + name + "\" is a rail's name (VDD and VSS are implied; SPICE folds case)");
        if (derived_form(name))
            c.fail(at, what + " \"" + name + "\" has the form of a derived internal net (n1, p1, ...)");
        auto [it, fresh] = names.emplace(folded(name), name);
        if (!fresh)
            c.fail(at, what + " \"" + name + "\" and \"" + it->second + "\" are one name once case is folded");
    };
    for (auto& p : cell.ports) {
        if (!is_name(p)) c.fail(root.get("ports"), "port \"" + p + "\" is not a signal name");
        claim(p, root.get("ports"), "port");
        port_set.insert(p);
    }
    const RowBounds nb = row_bounds(t, false), pb = row_bounds(t, true);
    const Bound l_least = tighter_least(nb.l_least, pb.l_least), l_most = tighter_most(nb.l_most, pb.l_most);

    // Stages.
    auto* stages = root.get("stage");
    if (!stages || !stages->is_array_of_tables()) c.fail(&root, "the cell has no [[stage]]");
    std::map<std::string, int> stage_of;  // out net -> stage index
    std::vector<const toml::table*> stage_tables;  // for the lines of the checks that need every stage
    for (auto& sn : *stages->as_array()) {
        const auto& st = *sn.as_table();
        only_keys(c, st, {"out", "pdn", "pun", "pun_source", "wn", "wp", "l", "feedback"}, "[[stage]]");
        Stage s;
        s.line = static_cast<int>(st.source().begin.line);
        s.out = need_str(c, st, "out", "[[stage]]");
        if (!is_name(s.out)) c.fail(st.get("out"), "stage output \"" + s.out + "\" is not a net name");
        if (stage_of.count(s.out)) c.fail(st.get("out"), "two stages drive " + s.out);
        if (!port_set.count(s.out)) claim(s.out, st.get("out"), "stage output");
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
        const std::string pdn_twice = parallel_repeat(s.pdn), pun_twice = parallel_repeat(s.pun);
        if (!pdn_twice.empty())
            c.fail(st.get("pdn"), "stage " + s.out + ": pdn holds " + pdn_twice + " twice in parallel" + kTwiceWhy);
        if (!pun_twice.empty())
            c.fail(s.pun_mode == "dual" ? st.get("pdn") : &pun, "stage " + s.out + ": the pull-up (" +
                   (s.pun_mode == "dual" ? "the dual of pdn" : "pun") + ") holds " + pun_twice + " twice in parallel" + kTwiceWhy);
        s.wn = size_nm(c, need(c, st, "wn", "[[stage]]"), "wn", nb.w_least, nb.w_most);
        s.wp = size_nm(c, need(c, st, "wp", "[[stage]]"), "wp", pb.w_least, pb.w_most);
        s.l = st.get("l") ? size_nm(c, *st.get("l"), "l", l_least, l_most) : l_least.nm;
        if (auto* fb = st.get("feedback")) s.feedback = str_list(c, *fb, "feedback");
        if (st.get("pun_source")) s.pun_source = need_str(c, st, "pun_source", "[[stage]]");
        stage_of[s.out] = static_cast<int>(cell.stages.size());
        cell.stages.push_back(s);
        stage_tables.push_back(&st);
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
        k.wn = size_nm(c, need(c, *kt, "wn", "[keeper]"), "keeper wn", nb.w_least, nb.w_most);
        k.wp = size_nm(c, need(c, *kt, "wp", "[keeper]"), "keeper wp", pb.w_least, pb.w_most);
        k.l = size_nm(c, need(c, *kt, "l", "[keeper]"), "keeper l", l_least, l_most);
        if (!stage_of.count(k.node)) c.fail(kt->get("node"), "keeper node " + k.node + " has no driver: no stage drives it");
        if (!stage_of.count(k.from) && !port_set.count(k.from))
            c.fail(kt->get("from"), "keeper input " + k.from + " has no driver");
    }
    if (root.get("device"))
        c.fail(root.get("device"), "[[device]] lines are not supported by this release of kocgen");

    // Check that each feedback name is a stage's output
    for (size_t i = 0; i < cell.stages.size(); ++i) {
        const auto* listed = stage_tables[i]->get("feedback");
        if (!listed) continue;
        for (auto& name : *listed->as_array())
            if (!stage_of.count(*name.value<std::string>()))
                c.fail(&name, "stage " + cell.stages[i].out + ": feedback " + *name.value<std::string>() +
                                  " is no stage's output");
    }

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
    }
    // A pull-up sourced from a net other than VDD takes it from an earlier stage's output, or
    // from a later one listed under feedback
    for (size_t i = 0; i < cell.stages.size(); ++i) {
        const auto& s = cell.stages[i];
        if (s.pun_source == "VDD") continue;
        const toml::node* at = stage_tables[i]->get("pun_source");
        auto source = stage_of.find(s.pun_source);
        if (s.pun_source == s.out || source == stage_of.end())
            c.fail(at, "stage " + s.out + ": pun_source " + s.pun_source + " is not another stage's output");
        if (s.pun_mode == "mirror")
            c.fail(at, "stage " + s.out + ": a mirror pull-up takes VDD as its source");
        if (source->second > static_cast<int>(i) &&
            std::find(s.feedback.begin(), s.feedback.end(), s.pun_source) == s.feedback.end())
            c.fail(at, "stage " + s.out + ": pun_source " + s.pun_source +
                           " is a later stage (cycle between stages; list it under feedback if meant)");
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
            for (auto* network : {&s.pdn, &s.pun})
                for (auto& g : gate_names(*network)) used |= g == p;
        if (!used) c.fail(root.get("ports"), "input port " + p + " drives no gate");
    }
    // Every internal stage output must drive a gate (else it floats as a dead node).
    for (auto& s : cell.stages) {
        if (port_set.count(s.out)) continue;
        bool used = cell.keeper.present && cell.keeper.from == s.out;
        for (auto& s2 : cell.stages)
            for (auto* network : {&s2.pdn, &s2.pun})
                for (auto& g : gate_names(*network)) used |= g == s.out;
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
        // A try's share of the route rlimit must fit z3, which takes 2^32 - 1 at most
        const auto count = static_cast<uint64_t>(*rl.value<int64_t>());
        const bool route = std::string(section) == "route";
        const uint64_t most = route ? kRlimitMost * kTryShare : kRlimitMost;
        if (count > most)
            c.fail(&rl, std::string(section) + ".rlimit = " + std::to_string(count) + " is over " + std::to_string(most) +
                            (route ? ", four times the most that z3 takes in one try" : ", the most that z3 takes"));
        return count;
    };
    cell.rlimit = rlimit_of("place");
    cell.route_rlimit = rlimit_of("route");
    if (auto* pr = root.get("probes")) cell.probes = str_list(c, *pr, "probes");

    cell.devices = derive_devices(cell);
    check_terminals(cell);

    // A probe's label sits on a contact of its net. An internal stage output always has one; a
    // net inside a series stack has one only where the placement breaks the diffusion there.
    for (size_t k = 0; k < cell.probes.size(); ++k) {
        const std::string& probe = cell.probes[k];
        const toml::node* at = root.get("probes")->as_array()->get(k);
        if (stage_of.count(probe) && !port_set.count(probe)) continue;
        bool found = false;
        for (auto& d : cell.devices) found |= d.drain == probe || d.source == probe;
        if (found && !port_set.count(probe))
            c.fail(at, "probe " + probe + " is a net inside a series stack, which may get no contact to carry its label;"
                       " a probe names a stage output that is not a port");
        c.fail(at, "probe " + probe + " is not an internal net of the cell");
    }
    return cell;
}

void check_terminals(const Cell& cell) {
    for (auto& d : cell.devices) {
        if (folded(d.drain) != folded(d.source)) continue;
        int line = cell.keeper.line;
        for (auto& s : cell.stages)
            if (d.column.rfind(s.out + ".", 0) == 0) line = s.line;
        throw CellError(cell.file + ":" + std::to_string(line) + ": device " + d.name + " has its drain and source on one net, " +
                        d.drain);
    }
}

Cell read_cell(const std::string& path, const Template& t) {
    if (std::filesystem::is_directory(path)) throw CellError(path + ": is a folder, not a cell file");
    std::ifstream in(path);
    if (!in) throw CellError(path + ": cannot open the cell file");
    std::stringstream ss;
    ss << in.rdbuf();
    return parse_cell(ss.str(), path, t);
}

}  // namespace kocgen
