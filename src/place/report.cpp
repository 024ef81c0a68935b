#include <algorithm>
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

const Slot& slot_of(const Placement& p, int column, bool pmos) { return pmos ? p.cols[column].p : p.cols[column].n; }

int device_left_of(const Placement& p, int k, bool pmos) {
    for (int c = std::min(k, static_cast<int>(p.cols.size())) - 1; c >= 0; --c)
        if (slot_of(p, c, pmos).dev) return c;
    return -1;
}

int device_right_of(const Placement& p, int k, bool pmos) {
    for (int c = std::max(k, 0); c < static_cast<int>(p.cols.size()); ++c)
        if (slot_of(p, c, pmos).dev) return c;
    return -1;
}

std::vector<int64_t> least_gaps(const Placement& p, const Template& t) {
    const int n = static_cast<int>(p.cols.size());
    if (n == 0) throw PlaceError("no columns to draw");
    if (static_cast<int>(p.nreg.size()) != n + 1 || static_cast<int>(p.preg.size()) != n + 1)
        throw PlaceError("the placement's regions do not match its " + std::to_string(n) + " columns");
    const WidthModel model(t);
    auto need = [&](const Region& r) { return r.brk ? model.brk : r.contacted ? model.contacted : model.uncontacted; };

    // Boundaries with devices either side in a row
    std::vector<int64_t> gap(n + 1, 0);
    gap[0] = gap[n] = model.end;
    for (int k = 1; k < n; ++k) {
        gap[k] = model.uncontacted;
        for (bool pmos : {false, true}) {
            const Region& r = (pmos ? p.preg : p.nreg)[k];
            if (!r.passed && !r.end && slot_of(p, k, pmos).dev) gap[k] = std::max(gap[k], need(r));
        }
    }

    // Regions across empty slots, by their right ends
    for (int b = 1; b < n; ++b) {
        int64_t missing = 0;
        for (bool pmos : {false, true}) {
            if (!slot_of(p, b, pmos).dev || slot_of(p, b - 1, pmos).dev) continue;
            int a = device_left_of(p, b, pmos);
            if (a < 0) continue;
            int64_t span = 0;
            for (int k = a + 1; k <= b; ++k) span += gap[k];
            for (int c = a + 1; c < b; ++c) span += p.cols[c].l;
            missing = std::max(missing, need((pmos ? p.preg : p.nreg)[a + 1]) - span);
        }
        gap[b] += missing;
    }
    return gap;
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
        for (auto& c : p.cols) {
            const Slot& s = pmos ? c.p : c.n;
            o << " " << (!s.dev ? "-" : s.flipped ? "1" : "0");
        }
        o << "\n" << name << "_devices =";
        for (auto& c : p.cols) {
            const Slot& s = pmos ? c.p : c.n;
            o << " " << (s.dev ? s.dev->name : "-");
        }
        o << "\n" << name << "_regions =";
        for (auto& r : reg) {
            if (r.passed)
                o << " -";
            else if (r.end)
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
