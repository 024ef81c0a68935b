#include "template/template.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <vector>

#include <toml++/toml.hpp>

namespace kocgen {
namespace {

std::string where(const std::string& file, const toml::source_region& r) {
    return file + ":" + std::to_string(r.begin.line);
}

struct Reader {
    const toml::table& root;
    std::string file;
    std::set<std::string> seen;  // "table.key" read so far
    std::map<std::string, int64_t> values;  // "table.key" -> nm, for the numbers

    std::string line_of(const std::string& full) {
        auto dot = full.find('.');
        return line_of(full.substr(0, dot), full.substr(dot + 1));
    }
    std::string line_of(const std::string& tab, const std::string& key) {
        return where(file, table(tab).get(key)->source());
    }

    const toml::table& table(const std::string& name) {
        auto* node = root.get(name);
        if (!node) throw TemplateError(file + ": missing table [" + name + "]");
        auto* t = node->as_table();
        if (!t) throw TemplateError(where(file, node->source()) + ": [" + name + "] is not a table");
        return *t;
    }

    const toml::node& node(const std::string& tab, const std::string& key) {
        const auto& t = table(tab);
        auto* n = t.get(key);
        if (!n)
            throw TemplateError(where(file, t.source()) + ": missing key " + key + " in [" + tab + "]");
        seen.insert(tab + "." + key);
        return *n;
    }

    std::string str(const std::string& tab, const std::string& key) {
        const auto& n = node(tab, key);
        auto v = n.value<std::string>();
        if (!n.is_string() || !v)
            throw TemplateError(where(file, n.source()) + ": " + tab + "." + key + " is not a string");
        return *v;
    }

    // A number in um on the template grid, returned in nm.
    int64_t length(const std::string& tab, const std::string& key) {
        const auto& n = node(tab, key);
        if (!n.is_number())
            throw TemplateError(where(file, n.source()) + ": " + tab + "." + key + " is not a number");
        double um = n.value<double>().value();
        if (!std::isfinite(um))
            throw TemplateError(where(file, n.source()) + ": " + tab + "." + key + " is not a finite number");
        double nm = um * 1000.0;
        double steps = nm / kTemplateGridNm;
        if (std::fabs(steps - std::round(steps)) > 1e-6)
            throw TemplateError(where(file, n.source()) + ": " + tab + "." + key + " = " +
                                std::to_string(um) + " is off the 0.005 um grid");
        int64_t v = static_cast<int64_t>(std::llround(steps)) * kTemplateGridNm;
        values[tab + "." + key] = v;
        return v;
    }

    // An area in um2, returned in nm2; the grid applies to the value as written.
    int64_t area(const std::string& tab, const std::string& key) {
        int64_t v = length(tab, key);  // checks the number and its grid
        return v * 1000;               // um2 -> nm2: value(um2) * 1e6 = (v nm / 1000) * 1e6
    }

    LayerSpec layer(const std::string& key) {
        const auto& n = node("layers", key);
        auto* a = n.as_array();
        if (!a || a->size() != 2 || !(*a)[0].is_integer() || !(*a)[1].is_integer())
            throw TemplateError(where(file, n.source()) + ": layers." + key +
                                " must be [layer, datatype], two integers");
        LayerSpec s{static_cast<int>((*a)[0].value<int64_t>().value()),
                    static_cast<int>((*a)[1].value<int64_t>().value())};
        if (s.layer < 0 || s.layer > 255 || s.datatype < 0 || s.datatype > 255)
            throw TemplateError(where(file, n.source()) + ": layers." + key + " is out of 0..255");
        return s;
    }

    void refuse_unknown() {
        for (auto&& [tk, tv] : root) {
            auto* t = tv.as_table();
            if (!t) throw TemplateError(where(file, tv.source()) + ": unknown key " + std::string(tk.str()));
            for (auto&& [k, v] : *t) {
                std::string full = std::string(tk.str()) + "." + std::string(k.str());
                if (!seen.count(full))
                    throw TemplateError(where(file, v.source()) + ": unknown key " + full);
            }
        }
    }
};

}  // namespace

Template parse_template(const std::string& text, const std::string& source_name) {
    toml::table root;
    try {
        root = toml::parse(text, source_name);
    } catch (const toml::parse_error& e) {
        throw TemplateError(source_name + ":" + std::to_string(e.source().begin.line) + ": " +
                            std::string(e.description()));
    }
    Reader r{root, source_name, {}, {}};
    Template t{};
    t.kit = r.str("source", "kit");
    t.ref_cell = r.str("source", "ref_cell");

    t.activ = r.layer("activ");
    t.gatpoly = r.layer("gatpoly");
    t.cont = r.layer("cont");
    t.metal1 = r.layer("metal1");
    t.metal1_pin = r.layer("metal1_pin");
    t.metal1_text = r.layer("metal1_text");
    t.via1 = r.layer("via1");
    t.metal2 = r.layer("metal2");
    t.psd = r.layer("psd");
    t.nwell = r.layer("nwell");
    t.prboundary = r.layer("prboundary");

#define ROW(k) t.k = r.length("row", #k)
    ROW(height); ROW(site); ROW(ref_width); ROW(rail_width); ROW(tap_activ_width);
    ROW(tap_cont_pitch); ROW(tap_cont_x0); ROW(psd_tap_half); ROW(psd_overhang);
    ROW(psd_pmos_y0); ROW(psd_pmos_y1); ROW(nwell_y0); ROW(nwell_y1); ROW(nwell_overhang);
#undef ROW
#define RULE(k) t.k = r.length("rules", #k)
    RULE(grid); RULE(act_a); RULE(act_b); RULE(act_c); RULE(gat_a); RULE(gat_b); RULE(gat_c);
    RULE(gat_d); RULE(cnt_a); RULE(cnt_b); RULE(cnt_c); RULE(cnt_d); RULE(cnt_e); RULE(cnt_f);
    RULE(cnt_g1); RULE(cnt_g2); RULE(m1_a); RULE(m1_b); RULE(m1_c1); RULE(m1_e); RULE(v1_a);
    RULE(v1_b); RULE(v1_c); RULE(v1_c1); RULE(psd_c); RULE(psd_d); RULE(psd_i); RULE(psd_j);
    RULE(nw_c); RULE(nw_d);
#undef RULE
    t.gat_e_area = r.area("rules", "gat_e_area");
    t.m1_d_area = r.area("rules", "m1_d_area");
#define TECH(k) t.k = r.length("tech", #k)
    TECH(metal1_pitch); TECH(metal1_width); TECH(metal2_pitch); TECH(manufacturing_grid);
#undef TECH
#define TRK(k) t.k = r.length("tracks", #k)
    TRK(metal1_x_offset); TRK(metal1_x_pitch); TRK(metal1_y_offset); TRK(metal1_y_pitch);
    TRK(metal2_x_offset); TRK(metal2_x_pitch); TRK(metal2_y_offset); TRK(metal2_y_pitch);
#undef TRK
#define DEV(k) t.k = r.length("devices", #k)
    DEV(nmos_w_min); DEV(nmos_w_max); DEV(nmos_l_min); DEV(nmos_l_max);
    DEV(pmos_w_min); DEV(pmos_w_max); DEV(pmos_l_min); DEV(pmos_l_max);
#undef DEV
    r.refuse_unknown();

    // Refuse any other kit
    if (t.kit != kKit)
        throw TemplateError(r.line_of("source", "kit") + ": kit \"" + t.kit + "\" is not " + kKit +
                            ", the only kit that kocgen draws for");

    // Refuse a zero or negative value; a track offset may be zero
    for (auto& key : r.seen) {
        if (key.rfind("layers.", 0) == 0 || key.rfind("source.", 0) == 0) continue;
        bool offset = key.find("_offset") != std::string::npos;
        if (r.values.at(key) < 0 || (!offset && r.values.at(key) == 0))
            throw TemplateError(r.line_of(key) + ": " + key + " must be " + (offset ? "zero or more" : "positive"));
    }

    // Check offsets, device ranges, grid and room for a finger
    auto within = [&](const char* off, int64_t o, int64_t pitch) {
        if (o >= pitch) throw TemplateError(r.line_of(std::string("tracks.") + off) + ": tracks." + off + " is not under its pitch");
    };
    within("metal1_x_offset", t.metal1_x_offset, t.metal1_x_pitch);
    within("metal1_y_offset", t.metal1_y_offset, t.metal1_y_pitch);
    within("metal2_x_offset", t.metal2_x_offset, t.metal2_x_pitch);
    within("metal2_y_offset", t.metal2_y_offset, t.metal2_y_pitch);
    auto ordered = [&](const char* lo, int64_t a, const char* hi, int64_t b) {
        if (a > b) throw TemplateError(r.line_of(std::string("devices.") + hi) + ": devices." + hi + " is under devices." + lo);
    };
    ordered("nmos_w_min", t.nmos_w_min, "nmos_w_max", t.nmos_w_max);
    ordered("nmos_l_min", t.nmos_l_min, "nmos_l_max", t.nmos_l_max);
    ordered("pmos_w_min", t.pmos_w_min, "pmos_w_max", t.pmos_w_max);
    ordered("pmos_l_min", t.pmos_l_min, "pmos_l_max", t.pmos_l_max);
    if (t.height % t.grid || t.site % t.grid)
        throw TemplateError(source_name + ": row height or site is off the kit's grid");
    for (bool pmos : {false, true})
        if (row_finger_limit(t, pmos) <= 0)
            throw TemplateError(source_name + ": the row leaves no room for " + (pmos ? "a PMOS" : "an NMOS") + " finger");
    return t;
}

int64_t nmos_activ_floor(const Template& t) {
    return std::max(t.psd_tap_half + t.psd_j, t.tap_activ_width / 2 + t.act_b);
}
int64_t nmos_activ_ceiling(const Template& t) { return std::min(t.nwell_y0 - t.nw_d, t.psd_pmos_y0 - t.psd_j); }
int64_t pmos_activ_floor(const Template& t) { return std::max(t.nwell_y0 + t.nw_c, t.psd_pmos_y0 + t.psd_c); }
int64_t pmos_activ_ceiling(const Template& t) {
    return std::min(t.psd_pmos_y1 - t.psd_i, t.height - t.tap_activ_width / 2 - t.act_b);
}

Template read_template(const std::string& path) {
    if (std::filesystem::is_directory(path)) throw TemplateError(path + ": is a folder, not a template");
    std::ifstream in(path);
    if (!in) throw TemplateError(path + ": cannot open the template");
    std::stringstream ss;
    ss << in.rdbuf();
    return parse_template(ss.str(), path);
}

}  // namespace kocgen
