#include <sstream>

#include "place/placement.hpp"

namespace kocgen {

WidthModel::WidthModel(const Template& t) {
    auto ceil_grid = [&](int64_t v) { return (v + t.grid - 1) / t.grid * t.grid; };
    // Activ keeps half of Act.b from the cell edge, and pSD (drawn psd_overhang past the edge)
    // encloses P+Activ by pSD.c.
    margin_a = std::max(ceil_grid((t.act_b + 1) / 2), t.psd_c - t.psd_overhang);
    end = margin_a + t.cnt_c + t.cnt_a + t.cnt_f;
    uncontacted = t.gat_b;
    contacted = 2 * t.cnt_f + t.cnt_a;
    brk = 2 * (t.cnt_f + t.cnt_a + t.cnt_c) + t.act_b;
}

std::string placement_report(const Cell& cell, const Placement& p) {
    std::ostringstream o;
    o << "cell = " << cell.name << "\n";
    o << "method = " << p.method << "\n";
    o << "columns =";
    for (auto& c : p.cols) o << " " << c.key;
    o << "\n";
    auto row = [&](const char* name, bool pmos, const std::vector<Region>& reg) {
        o << name << "_flip =";
        for (auto& c : p.cols) o << " " << ((pmos ? c.p : c.n).flipped ? 1 : 0);
        o << "\n" << name << "_devices =";
        for (auto& c : p.cols) o << " " << (pmos ? c.p : c.n).dev->name;
        o << "\n" << name << "_regions =";
        for (auto& r : reg) {
            if (r.end)
                o << " " << r.net << ":end";
            else if (r.brk)
                o << " " << r.net << "/" << r.right_net << ":break";
            else
                o << " " << r.net << (r.contacted ? ":contacted" : ":shared");
        }
        o << "\n";
    };
    row("nmos", false, p.nreg);
    row("pmos", true, p.preg);
    o << "nmos_breaks = " << p.nbreaks << "\n";
    o << "pmos_breaks = " << p.pbreaks << "\n";
    o << "breaks = " << p.breaks << "\n";
    o << "lower_bound_breaks = " << p.lower_bound_breaks << "\n";
    o << "width_nm = " << p.width_nm << "\n";
    o << "sites = " << p.sites << "\n";
    o << "rlimit = " << p.rlimit << "\n";
    o << "rlimit_used = " << p.rlimit_used << "\n";
    if (p.minimal)
        o << "result = minimal\n";
    else
        o << "result = not proved minimal: " << p.sites << " sites found, lower bound " << p.sites_lower_bound << "\n";
    return o.str();
}

}  // namespace kocgen
