#include "annotate/annotate.hpp"

#include "draw/draw.hpp"

#include <algorithm>
#include <cstdio>
#include <map>
#include <sstream>

namespace kocgen {

RowGeom model_geometry(const Placement& p, const Template& t) {
    RowGeom g;
    const int n = static_cast<int>(p.cols.size());
    if (static_cast<int>(p.nreg.size()) != n + 1 || static_cast<int>(p.preg.size()) != n + 1)
        throw AnnotateError("the placement's regions do not match its " + std::to_string(n) + " columns");
    for (auto& c : p.cols)
        if (!c.n.dev && !c.p.dev) throw AnnotateError("column " + c.key + " of the placement has no device");
    std::vector<int64_t> gap;
    try {
        gap = least_gaps(p, t);
    } catch (const PlaceError& e) {
        throw AnnotateError(e.what());
    }
    const int64_t end = t.cnt_c + t.cnt_a + t.cnt_f;  // gate edge to the Activ's end
    for (bool pmos : {false, true}) {
        const auto& reg = pmos ? p.preg : p.nreg;
        auto& out = pmos ? g.p : g.n;
        auto width = [&](int column) { return slot_of(p, column, pmos).dev->w; };

        // A region steps down to a narrower neighbour's width Gat.d before its gate
        auto sized = [&](int64_t len, int64_t h, int left, int right) {
            RegionGeom rg;
            int64_t inset_left = left >= 0 && width(left) < h ? t.gat_d : 0;
            int64_t inset_right = right >= 0 && width(right) < h ? t.gat_d : 0;
            rg.len = len;
            rg.h = h;
            rg.area = (len - inset_left - inset_right) * h + (inset_left ? inset_left * width(left) : 0) +
                      (inset_right ? inset_right * width(right) : 0);
            rg.perim = 2 * (len + h);
            return rg;
        };
        for (int k = 0; k <= n; ++k) {
            const Region& r = reg[k];
            RegionGeom rg;
            if (r.passed) {
                out.push_back(rg);
                continue;
            }
            const int left = device_left_of(p, k, pmos), right = device_right_of(p, k, pmos);
            if (r.brk) {
                rg = sized(end, region_height(p, t, k, pmos, 0), left, -1);
                RegionGeom right_piece = sized(end, region_height(p, t, k, pmos, 1), -1, right);
                rg.right_len = right_piece.len;
                rg.right_h = right_piece.h;
                rg.right_area = right_piece.area;
                rg.right_perim = right_piece.perim;
            } else if (r.end) {
                rg = sized(end, region_height(p, t, k, pmos, 0), k == 0 ? -1 : left, k == 0 ? right : -1);
            } else {
                // A shared region runs from gate to gate, across any empty slots between
                int64_t len = 0;
                for (int j = left + 1; j <= right; ++j) len += gap[j];
                for (int c = left + 1; c < right; ++c) len += p.cols[c].l;
                rg = sized(len, region_height(p, t, k, pmos, 0), left, right);
            }
            out.push_back(rg);
        }
    }
    return g;
}

Annotation annotate(const Cell& cell, const Placement& p, const RowGeom& g) {
    const int n = static_cast<int>(p.cols.size());
    if (n == 0) throw AnnotateError(cell.name + ": no placement to annotate");
    if (static_cast<int>(p.nreg.size()) != n + 1 || static_cast<int>(p.preg.size()) != n + 1 ||
        static_cast<int>(g.n.size()) != n + 1 || static_cast<int>(g.p.size()) != n + 1)
        throw AnnotateError(cell.name + ": the placement's regions and their sizes do not match its columns");
    Annotation a;
    std::map<std::string, DeviceAnnotation> by_name;
    for (bool pmos : {false, true}) {
        const auto& reg = pmos ? p.preg : p.nreg;
        const auto& geo = pmos ? g.p : g.n;
        auto& letters = pmos ? a.pletters : a.nletters;
        for (int k = 0; k <= n; ++k) {
            const Region& r = reg[k];
            if (r.passed) {
                letters.push_back("-");
                continue;
            }
            if (r.end)
                letters.push_back("b");
            else if (r.brk)
                letters.push_back("b/b");
            else
                letters.push_back(r.contacted ? "as" : "aa");
            if (geo[k].area <= 0 || geo[k].perim <= 0 || geo[k].len <= 0 ||
                (r.brk && (geo[k].right_area <= 0 || geo[k].right_perim <= 0)))
                throw AnnotateError(cell.name + ": region " + std::to_string(k) + " has no size");
        }
        for (int c = 0; c < n; ++c) {
            const Slot& s = slot_of(p, c, pmos);
            if (!s.dev) continue;
            // The device's left side is the region that reaches column c (it is that region's
            // right device); its right side is region c + 1 (its left device).
            auto side = [&](int k, bool device_is_right) {
                const Region& r = reg[k];
                RegionGeom rg = geo[k];
                char letter;
                double share;
                if (r.brk && device_is_right) {
                    // A break's right end belongs to the device on its right
                    rg.area = rg.right_area;
                    rg.perim = rg.right_perim;
                }
                if (r.end || r.brk) {
                    letter = 'b';
                    share = 1.0;
                } else {
                    letter = r.contacted ? (device_is_right ? 's' : 'a') : 'a';
                    share = 0.5;
                }
                struct Side { char letter; double area, perim; };
                return Side{letter, rg.area * share * 1e-18, rg.perim * share * 1e-9};
            };
            auto left = side(device_left_of(p, c, pmos) + 1, true), right = side(c + 1, false);
            // flipped: drain on the left, source on the right.
            auto src = s.flipped ? right : left;
            auto drn = s.flipped ? left : right;
            DeviceAnnotation d;
            d.name = s.dev->name;
            d.letters = std::string(1, src.letter) + drn.letter;
            d.as = src.area;
            d.ps = src.perim;
            d.ad = drn.area;
            d.pd = drn.perim;
            by_name[d.name] = d;
        }
    }
    for (auto& d : cell.devices) {
        auto it = by_name.find(d.name);
        if (it == by_name.end()) throw AnnotateError(cell.name + ": device " + d.name + " is not placed");
        a.devices.push_back(it->second);
    }
    return a;
}

std::string spice_name(const std::string& device) {
    std::string s = "X" + device;
    for (auto& ch : s)
        if (ch == '.' || ch == '#') ch = '_';
    return s;
}

std::string annotated_netlist(const Cell& cell, const Annotation& a) {
    std::ostringstream o;
    o << "* " << cell.name << ": annotated by kocgen from its placement (b / a / s letters).\n";
    o << "* For pre-layout ngspice only; LVS compares against the hand-written schematic.\n";
    o << ".SUBCKT " << cell.name;
    for (auto& p : cell.ports) o << " " << p;
    o << " VDD VSS\n";
    for (size_t i = 0; i < cell.devices.size(); ++i) {
        const Device& d = cell.devices[i];
        const DeviceAnnotation& an = a.devices[i];
        char buf[256];
        std::snprintf(buf, sizeof buf, "w=%gu l=%gu ng=1 as=%.6g ad=%.6g ps=%.6g pd=%.6g", d.w / 1000.0,
                      d.l / 1000.0, an.as, an.ad, an.ps, an.pd);
        o << "* " << d.name << " letters " << an.letters << "\n";
        o << spice_name(d.name) << " " << d.drain << " " << d.gate << " " << d.source << " " << d.bulk << " "
          << (d.pmos ? "sg13_lv_pmos" : "sg13_lv_nmos") << " " << buf << "\n";
    }
    o << ".ENDS " << cell.name << "\n";
    return o.str();
}

}  // namespace kocgen
