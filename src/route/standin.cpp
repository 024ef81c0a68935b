#include "route/standin.hpp"

#include "place/z3place.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace kocgen {
namespace {

using I = int64_t;

I ceil_to(I v, I g) { return v >= 0 ? (v + g - 1) / g * g : -((-v) / g * g); }
I floor_to(I v, I g) { return v >= 0 ? v / g * g : -((-v + g - 1) / g * g); }

// Euclidean distance between two rectangles; 0 where they touch or overlap.
double dist(const Rect& a, const Rect& b) {
    I dx = std::max<I>({0, b.x0 - a.x1, a.x0 - b.x1});
    I dy = std::max<I>({0, b.y0 - a.y1, a.y0 - b.y1});
    return std::sqrt(static_cast<double>(dx) * dx + static_cast<double>(dy) * dy);
}

enum class Kind { Activ, Poly, Cont, Metal1 };

struct S {
    Kind kind;
    Rect r;
    std::string net;
    int slo = 0, shi = 0;  // slot range: region k is slot 2k, column k is slot 2k+1
    int col = -1;          // the column of a poly shape
    bool pad = false;      // a gate contact's poly pad
    std::string what;
};

struct Term {  // a connection point of a net in the band
    I x0, x1;
    int slot;
    enum { Pad, NStrap, PStrap } kind;
};

class Drawer {
public:
    Drawer(const Cell& c, const Placement& p, const Template& t) : cell(c), pl(p), t(t) {
        n = static_cast<int>(pl.cols.size());
        if (n == 0) throw RouteError(cell.file + ": " + cell.name + " has no columns");
        hw = t.v1_a + 2 * t.v1_c;
        margin_a = WidthModel(t).margin_a;
        vertical();
        for (auto& port : cell.ports) ports.insert(port);
    }

    DrawnCell run() {
        gap.assign(n + 1, 0);
        min_gaps();
        int step = 0;
        for (; step < kRouteStepLimit; ++step) {
            build();
            if (!push()) break;
        }
        if (step == kRouteStepLimit)
            throw OrderError(cell.file + ": stand-in router: " + cell.name + " still breaks a rule after " +
                             std::to_string(kRouteStepLimit) + " gap steps: " + last_violation);
        check_area();
        return finish(step);
    }

private:
    const Cell& cell;
    const Placement& pl;
    const Template& t;
    int n;
    I hw, margin_a;
    I t0 = 0, t1 = 0, yN = 0, yP = 0;
    std::vector<I> gap, gx0, gx1;
    std::set<std::string> ports;
    std::vector<S> shapes;
    std::map<std::string, int> track;
    std::map<std::string, std::pair<I, I>> wire;  // net -> band wire x range
    std::string last_violation;
    RowGeom geom;

    [[noreturn]] void fail(const std::string& m) const {
        throw RouteError(cell.file + ": " + cell.name + ": " + m);
    }
    // A fault of this column order: the caller may place again without it.
    [[noreturn]] void fail_order(const std::string& m) const {
        throw OrderError(cell.file + ": " + cell.name + ": " + m);
    }

    // Rows and band tracks from the template: the two Metal1 tracks of the platform's grid
    // just above the NMOS row, with the poly contacts Cnt.e from both rows.
    void vertical() {
        I maxn = 0, maxp = 0;
        for (auto& c : pl.cols) {
            maxn = std::max(maxn, c.n.dev->w);
            maxp = std::max(maxp, c.p.dev->w);
        }
        I nbot = std::max(t.psd_tap_half + t.psd_j, t.tap_activ_width / 2 + t.act_b);
        I ptop = std::min(t.psd_pmos_y1 - t.psd_i, t.height - t.tap_activ_width / 2 - t.act_b);
        bool found = false;
        for (int k = 0; k < 64 && !found; ++k) {
            I y = t.metal1_y_offset + k * t.metal1_y_pitch;
            I top = y - t.cnt_a / 2 - t.cnt_e;
            if (top - maxn >= nbot) {
                t0 = y;
                found = true;
            }
        }
        if (!found) fail("no Metal1 track leaves room for the NMOS row");
        t1 = t0 + t.metal1_y_pitch;
        yN = t0 - t.cnt_a / 2 - t.cnt_e;
        yP = t1 + t.cnt_a / 2 + t.cnt_e;
        for (auto& c : pl.cols) {
            if (c.n.dev->w > yN - nbot)
                fail("NMOS " + c.n.dev->name + " is " + std::to_string(c.n.dev->w) +
                     " nm wide, over the row's single-finger limit of " + std::to_string(yN - nbot) +
                     " nm (fingers come with the z3 placer)");
            if (yP + c.p.dev->w > ptop)
                fail("PMOS " + c.p.dev->name + " is " + std::to_string(c.p.dev->w) +
                     " nm wide, over the row's single-finger limit of " + std::to_string(ptop - yP) + " nm");
        }
        auto need = [&](bool ok, const std::string& rule) {
            if (!ok) fail("the row breaks " + rule + " with the band tracks at " + std::to_string(t0) + " and " +
                          std::to_string(t1) + " nm");
        };
        need(yN + t.nw_d <= t.nwell_y0, "NW.d (NWell space to N+Activ)");
        need(yP - t.nw_c >= t.nwell_y0, "NW.c (NWell enclosure of P+Activ)");
        need(t.psd_pmos_y0 <= yP - t.psd_c, "pSD.c (pSD enclosure of P+Activ)");
        need(t.psd_pmos_y0 - yN >= t.psd_j, "pSD.j (pSD space to NFET gate)");
        need((t1 - hw / 2) - (t0 + hw / 2) >= t.m1_b, "M1.b between the band tracks");
        need((t1 - t.cnt_a / 2 - t.cnt_d) - (t0 + t.cnt_a / 2 + t.cnt_d) >= t.gat_b,
             "Gat.b between gate pads on the two tracks");
    }

    I ylo(bool pmos, I h) const { return pmos ? yP : yN - h; }
    I yhi(bool pmos, I h) const { return pmos ? yP + h : yN; }

    const Slot& slot(int col, bool pmos) const { return pmos ? pl.cols[col].p : pl.cols[col].n; }
    const Region& reg(int k, bool pmos) const { return pmos ? pl.preg[k] : pl.nreg[k]; }

    // Region height: the taller neighbour, and room for a contact where it has one.
    I region_h(int k, bool pmos) const {
        // A contact sits Cnt.c inside the region and, on the band side, clear of the band
        // wires by M1.b with its Metal1 endcap.
        I band_side = pmos ? std::max(t.cnt_c, (t1 + hw / 2) + t.m1_b + t.m1_c1 - yP)
                           : std::max(t.cnt_c, yN - ((t0 - hw / 2) - t.m1_b - t.m1_c1));
        I h = reg(k, pmos).contacted ? t.cnt_a + t.cnt_c + band_side : 0;
        if (k > 0) h = std::max(h, slot(k - 1, pmos).dev->w);
        if (k < n) h = std::max(h, slot(k, pmos).dev->w);
        return h;
    }
    // A gate narrower than its region keeps the region's full height Gat.d away (a step).
    bool narrow(int col, int k, bool pmos) const { return slot(col, pmos).dev->w < region_h(k, pmos); }
    I side(int col, int k, bool pmos) const {
        return narrow(col, k, pmos) ? std::max(t.cnt_f, t.gat_d + t.cnt_c) : t.cnt_f;
    }

    void min_gaps() {
        for (int k = 0; k <= n; ++k) {
            for (bool pm : {false, true}) {
                const Region& r = reg(k, pm);
                I g = 0;
                if (k == 0)
                    g = margin_a + t.cnt_c + t.cnt_a + side(0, 0, pm);
                else if (k == n)
                    g = side(n - 1, n, pm) + t.cnt_a + t.cnt_c;
                else if (r.contacted)
                    g = side(k - 1, k, pm) + t.cnt_a + side(k, k, pm);
                else
                    g = t.gat_b + (slot(k - 1, pm).dev->w != slot(k, pm).dev->w ? t.gat_d : 0);
                gap[k] = std::max(gap[k], g);
            }
            gap[k] = ceil_to(gap[k], t.grid);
        }
    }

    void add(Kind k, Rect r, const std::string& net, int slo, int shi, const std::string& what,
             int col = -1, bool pad = false) {
        shapes.push_back(S{k, r, net, slo, shi, col, pad, what});
    }

    // Contact x (left edge) of region k.
    I contact_x(int k, bool pm, I xa, I xb) const {
        if (k == 0) return margin_a + t.cnt_c;
        if (k == n) return xb - t.cnt_c - t.cnt_a;
        I lo = xa + side(k - 1, k, pm), hi = xb - side(k, k, pm) - t.cnt_a;
        if (lo > hi) fail_order("region " + std::to_string(k) + " is too narrow for its contact");
        return floor_to((lo + hi) / 2, t.grid);
    }

    void build() {
        shapes.clear();
        gx0.assign(n, 0);
        gx1.assign(n, 0);
        I x = gap[0];
        for (int c = 0; c < n; ++c) {
            gx0[c] = x;
            gx1[c] = x + pl.cols[c].l;
            x = gx1[c] + (c + 1 < n ? gap[c + 1] : 0);
        }
        // Diffusion, contacts and straps.
        struct Strap { int k; bool pm; I x0; I y0, y1; std::string net; };
        std::vector<Strap> straps;
        geom = RowGeom{};
        for (bool pm : {false, true}) {
            for (int c = 0; c < n; ++c) {
                const Device& d = *slot(c, pm).dev;
                add(Kind::Activ, {gx0[c] - t.gat_d, ylo(pm, d.w), gx1[c] + t.gat_d, yhi(pm, d.w)}, "",
                    2 * c + 1, 2 * c + 1, d.name + " channel");
            }
            for (int k = 0; k <= n; ++k) {
                const Region& r = reg(k, pm);
                I h = region_h(k, pm);
                I xa = k == 0 ? margin_a : gx1[k - 1];
                I xb = k == n ? gx1[n - 1] + gap[n] : gx0[k];
                I ia = (k > 0 && narrow(k - 1, k, pm)) ? t.gat_d : 0;
                I ib = (k < n && narrow(k, k, pm)) ? t.gat_d : 0;
                add(Kind::Activ, {xa + ia, ylo(pm, h), xb - ib, yhi(pm, h)}, r.net, 2 * k, 2 * k,
                    "region " + std::to_string(k));
                // The region's diffusion: the full-height part and, beside a narrower gate,
                // that gate's own width for Gat.d. All parts share one edge (the band side),
                // so the perimeter is the bounding box's.
                RegionGeom rg;
                rg.len = xb - xa;
                rg.h = h;
                rg.area = (rg.len - ia - ib) * h + (ia ? ia * slot(k - 1, pm).dev->w : 0) +
                          (ib ? ib * slot(k, pm).dev->w : 0);
                rg.perim = 2 * (rg.len + h);
                (pm ? geom.p : geom.n).push_back(rg);
                if (!r.contacted) continue;
                I cx = contact_x(k, pm, xa, xb);
                I zlo = ylo(pm, h) + t.cnt_c, zhi = yhi(pm, h) - t.cnt_c;
                if (!pm) zhi = std::min(zhi, (t0 - hw / 2) - t.m1_b - t.m1_c1);
                if (pm) zlo = std::max(zlo, (t1 + hw / 2) + t.m1_b + t.m1_c1);
                if (r.net != "VSS") zlo = std::max(zlo, t.rail_width / 2 + t.m1_b + t.m1_c1);
                if (r.net != "VDD") zhi = std::min(zhi, t.height - t.rail_width / 2 - t.m1_b - t.m1_c1);
                if (zhi - zlo < t.cnt_a) fail_order("region " + std::to_string(k) + " has no room for a contact");
                I count = (zhi - zlo - t.cnt_a) / (t.cnt_a + t.cnt_b) + 1;
                I first = pm ? zhi - t.cnt_a : zlo;  // from the rail side
                I ymin = first, ymax = first;
                for (I j = 0; j < count; ++j) {
                    I y = pm ? first - j * (t.cnt_a + t.cnt_b) : first + j * (t.cnt_a + t.cnt_b);
                    add(Kind::Cont, {cx, y, cx + t.cnt_a, y + t.cnt_a}, r.net, 2 * k, 2 * k, "contact");
                    ymin = std::min(ymin, y);
                    ymax = std::max(ymax, y);
                }
                I sy0 = ymin - t.m1_c1, sy1 = ymax + t.cnt_a + t.m1_c1;
                if (r.net == "VSS") sy0 = 0;
                if (r.net == "VDD") sy1 = t.height;
                straps.push_back({k, pm, cx, sy0, sy1, r.net});
            }
        }
        // Band nets and their terminals.
        std::map<std::string, std::vector<Term>> terms;
        for (auto& s : straps)
            if (s.net != "VDD" && s.net != "VSS")
                terms[s.net].push_back({s.x0, s.x0 + t.cnt_a, 2 * s.k, s.pm ? Term::PStrap : Term::NStrap});
        std::map<int, I> pad_x;
        for (int c = 0; c < n; ++c) {
            I cx = floor_to((gx0[c] + gx1[c]) / 2, t.grid) - t.cnt_a / 2;
            pad_x[c] = cx;
            terms[pl.cols[c].gate].push_back({cx - t.m1_c1, cx + t.cnt_a + t.m1_c1, 2 * c + 1, Term::Pad});
        }
        std::vector<std::string> nets;
        for (auto& [net, ts] : terms) {
            int regions = 0;
            bool has_pad = false;
            for (auto& tm : ts) {
                regions += tm.kind != Term::Pad;
                has_pad |= tm.kind == Term::Pad;
            }
            if (has_pad || regions > 1 || ports.count(net)) nets.push_back(net);
        }
        assign_tracks(nets, terms);
        // Straps of band nets reach their track.
        for (auto& s : straps) {
            I y0 = s.y0, y1 = s.y1;
            auto it = track.find(s.net);
            if (it != track.end()) {
                I ty = it->second ? t1 : t0;
                if (!s.pm) y1 = std::max(y1, ty + hw / 2);
                if (s.pm) y0 = std::min(y0, ty - hw / 2);
            }
            add(Kind::Metal1, {s.x0, y0, s.x0 + t.cnt_a, y1}, s.net, 2 * s.k, 2 * s.k, "strap");
        }
        // Gates: poly line, pad on the net's track, its contact.
        for (int c = 0; c < n; ++c) {
            const Column& col = pl.cols[c];
            add(Kind::Poly, {gx0[c], yN - col.n.dev->w - t.gat_c, gx1[c], yP + col.p.dev->w + t.gat_c}, col.gate,
                2 * c + 1, 2 * c + 1, col.key + " gate", c);
            I ty = track.at(col.gate) ? t1 : t0;
            I cx = pad_x[c];
            add(Kind::Poly, {cx - t.cnt_d, ty - t.cnt_a / 2 - t.cnt_d, cx + t.cnt_a + t.cnt_d, ty + t.cnt_a / 2 + t.cnt_d},
                col.gate, 2 * c + 1, 2 * c + 1, col.key + " gate pad", c, true);
            add(Kind::Cont, {cx, ty - t.cnt_a / 2, cx + t.cnt_a, ty + t.cnt_a / 2}, col.gate, 2 * c + 1, 2 * c + 1,
                "gate contact");
        }
        // Band wires, with pins reaching two access points.
        std::map<std::string, std::pair<int, int>> wslots;
        for (auto& net : nets) {
            int lo = 1 << 30, hi = -1;
            for (auto& tm : terms[net]) {
                lo = std::min(lo, tm.slot);
                hi = std::max(hi, tm.slot);
            }
            wslots[net] = {lo, hi};
        }
        for (auto& net : nets) {
            I ty = track.at(net) ? t1 : t0;
            add(Kind::Metal1, {wire[net].first, ty - hw / 2, wire[net].second, ty + hw / 2}, net, wslots[net].first,
                wslots[net].second, "band wire");
        }
    }

    // The x ranges of other nets on track tr, including their straps that cross it.
    std::vector<std::pair<I, I>> busy(int tr, const std::string& except,
                                      const std::map<std::string, std::vector<Term>>& terms) const {
        std::vector<std::pair<I, I>> out;
        for (auto& [net, w] : wire)
            if (net != except && track.at(net) == tr) out.push_back(w);
        for (auto& [net, ts] : terms) {
            if (net == except) continue;
            auto it = track.find(net);
            for (auto& tm : ts) {
                // A strap crosses the other track on its way to its own.
                bool crosses = it != track.end() &&
                               ((tm.kind == Term::NStrap && it->second == 1 && tr == 0) ||
                                (tm.kind == Term::PStrap && it->second == 0 && tr == 1));
                if (crosses) out.push_back({tm.x0, tm.x1});
            }
        }
        return out;
    }

    // No overlap, with `space` between (the assignment asks only for no overlap; the
    // gap-growing loop then makes the spacing).
    bool clear_of(I a, I b, const std::vector<std::pair<I, I>>& busy, I space) const {
        for (auto& [x0, x1] : busy)
            if (a < x1 + space && x0 < b + space) return false;
        return true;
    }

    void assign_tracks(const std::vector<std::string>& nets, const std::map<std::string, std::vector<Term>>& terms) {
        if (nets.size() > 20) fail("too many band nets for the stand-in router");
        for (unsigned mask = 0; mask < (1u << nets.size()); ++mask) {
            track.clear();
            wire.clear();
            for (size_t i = 0; i < nets.size(); ++i) track[nets[i]] = (mask >> i) & 1;
            for (auto& net : nets) {
                I a = INT64_MAX, b = INT64_MIN;
                for (auto& tm : terms.at(net)) {
                    a = std::min(a, tm.x0);
                    b = std::max(b, tm.x1);
                }
                wire[net] = {a, b};
            }
            bool ok = true;
            for (auto& net : nets)
                ok = ok && clear_of(wire[net].first, wire[net].second, busy(track[net], net, terms), 0);
            // Each port's pin must reach two access points on its track, clear of the others.
            for (auto& net : nets)
                if (ok && ports.count(net)) ok = extend_pin(net, terms);
            if (ok) return;
        }
        fail_order("the stand-in router finds no assignment of nets to the two band tracks");
    }

    bool extend_pin(const std::string& net, const std::map<std::string, std::vector<Term>>& terms) {
        int tr = track.at(net);
        auto others = busy(tr, net, terms);
        I a = wire[net].first, b = wire[net].second;
        I reach = t.v1_a / 2 + t.v1_c1;
        I best_cost = INT64_MAX, ba = a, bb = b;
        for (int i = 0; i < 200; ++i) {
            I x = t.metal2_x_offset + i * t.metal2_x_pitch;
            I na = std::min(a, x - reach), nb = std::max(b, x + t.metal2_x_pitch + reach);
            if (na < t.m1_b / 2) continue;
            // The added lengths keep M1.b from the others; the part already there is the
            // gap-growing loop's to space.
            if (na < a && !clear_of(na, a, others, t.m1_b)) continue;
            if (nb > b && !clear_of(b, nb, others, t.m1_b)) continue;
            I cost = (a - na) + (nb - b);
            if (cost < best_cost) {
                best_cost = cost;
                ba = na;
                bb = nb;
            }
        }
        if (best_cost == INT64_MAX) return false;
        wire[net] = {ba, bb};
        return true;
    }

    // One rule check over the drawn shapes; on a fault, grow the gap between the two shapes.
    bool push() {
        auto resolve = [&](const S& a, const S& b, double need, double have, const std::string& rule) {
            const S& L = (a.r.x0 + a.r.x1) <= (b.r.x0 + b.r.x1) ? a : b;
            const S& R = &L == &a ? b : a;
            int e = L.shi % 2 ? L.shi + 1 : L.shi;
            std::ostringstream m;
            m << rule << " between " << L.what << " (" << L.net << ") and " << R.what << " (" << R.net
              << "): " << have << " nm, needs " << need << " nm";
            last_violation = m.str();
            if (e > R.slo || e / 2 > n) fail_order("stand-in router cannot separate: " + last_violation);
            I delta = ceil_to(static_cast<I>(std::ceil(need - have)), t.grid);
            gap[e / 2] += std::max(delta, t.grid);
            return true;
        };
        for (size_t i = 0; i < shapes.size(); ++i) {
            for (size_t j = i + 1; j < shapes.size(); ++j) {
                const S& a = shapes[i];
                const S& b = shapes[j];
                double d = dist(a.r, b.r);
                if (a.kind == Kind::Metal1 && b.kind == Kind::Metal1 && a.net != b.net && d < t.m1_b)
                    return resolve(a, b, t.m1_b, d, "M1.b");
                if (a.kind == Kind::Poly && b.kind == Kind::Poly && a.col != b.col && d < t.gat_b)
                    return resolve(a, b, t.gat_b, d, "Gat.b");
                if (a.kind == Kind::Cont && b.kind == Kind::Cont && d < t.cnt_b && d > 0)
                    return resolve(a, b, t.cnt_b, d, "Cnt.b");
                bool pa = a.kind == Kind::Poly && a.pad && b.kind == Kind::Activ;
                bool pb = b.kind == Kind::Poly && b.pad && a.kind == Kind::Activ;
                if ((pa || pb) && d < t.gat_d) return resolve(a, b, t.gat_d, d, "Gat.d");
            }
        }
        return false;
    }

    // M1.d: each piece of Metal1 of a net holds at least the minimum area (bounding check on
    // the union of its rectangles, counted without their overlaps on a 5 nm raster).
    void check_area() {
        std::map<std::string, std::vector<Rect>> by_net;
        for (auto& s : shapes)
            if (s.kind == Kind::Metal1) by_net[s.net].push_back(s.r);
        for (auto& [net, rs] : by_net) {
            if (net == "VDD" || net == "VSS") continue;  // joined to the rails
            std::set<I> xs, ys;
            for (auto& r : rs) {
                xs.insert(r.x0); xs.insert(r.x1); ys.insert(r.y0); ys.insert(r.y1);
            }
            std::vector<I> X(xs.begin(), xs.end()), Y(ys.begin(), ys.end());
            double area = 0;
            for (size_t i = 0; i + 1 < X.size(); ++i)
                for (size_t j = 0; j + 1 < Y.size(); ++j) {
                    Rect cellr{X[i], Y[j], X[i + 1], Y[j + 1]};
                    for (auto& r : rs)
                        if (r.x0 <= cellr.x0 && cellr.x1 <= r.x1 && r.y0 <= cellr.y0 && cellr.y1 <= r.y1) {
                            area += static_cast<double>(cellr.width()) * cellr.height();
                            break;
                        }
                }
            if (area < t.m1_d_area)
                fail("Metal1 of net " + net + " covers " + std::to_string(area) + " nm2, under M1.d");
        }
    }

    DrawnCell finish(int steps) {
        DrawnCell out;
        I right = 0;
        for (auto& s : shapes) {
            I m = s.kind == Kind::Activ ? margin_a : s.kind == Kind::Poly ? (t.gat_b + 1) / 2 : (t.m1_b + 1) / 2;
            right = std::max(right, s.r.x1 + m);
        }
        I W = ceil_to(right, t.site);
        I H = t.height;
        out.width = W;
        out.height = H;
        out.iterations = steps;
        out.geom = geom;
        Layout& L = out.layout;
        L.name = cell.name;
        auto put = [&](LayerSpec ly, Rect r, const std::string& net) { L.shapes.push_back({ly, r, net}); };
        put(t.prboundary, {0, 0, W, H}, "");
        put(t.nwell, {-t.nwell_overhang, t.nwell_y0, W + t.nwell_overhang, t.nwell_y1}, "");
        put(t.psd, {-t.psd_overhang, -t.psd_tap_half, W + t.psd_overhang, t.psd_tap_half}, "");
        put(t.psd, {-t.psd_overhang, t.psd_pmos_y0, W + t.psd_overhang, t.psd_pmos_y1}, "");
        I tw = t.tap_activ_width / 2;
        put(t.activ, {0, -tw, W, tw}, "VSS");
        put(t.activ, {0, H - tw, W, H + tw}, "VDD");
        for (I x = t.tap_cont_x0; x + t.cnt_a <= W; x += t.tap_cont_pitch) {
            put(t.cont, {x, -t.cnt_a / 2, x + t.cnt_a, t.cnt_a / 2}, "VSS");
            put(t.cont, {x, H - t.cnt_a / 2, x + t.cnt_a, H + t.cnt_a / 2}, "VDD");
        }
        I rw = t.rail_width / 2;
        Rect vss{0, -rw, W, rw}, vdd{0, H - rw, W, H + rw};
        put(t.metal1, vss, "VSS");
        put(t.metal1, vdd, "VDD");
        for (auto& s : shapes) {
            LayerSpec ly = s.kind == Kind::Activ ? t.activ : s.kind == Kind::Poly ? t.gatpoly
                         : s.kind == Kind::Cont ? t.cont : t.metal1;
            put(ly, s.r, s.net);
        }
        // Pins: the band wire of each signal port, and the rails.
        for (auto& p : cell.ports) {
            auto it = wire.find(p);
            if (it == wire.end()) fail("port " + p + " has no wire");
            I ty = track.at(p) ? t1 : t0;
            Rect r{it->second.first, ty - hw / 2, it->second.second, ty + hw / 2};
            bool output = std::find(cell.outputs.begin(), cell.outputs.end(), p) != cell.outputs.end();
            out.pins.push_back({p, output, r});
            put(t.metal1_pin, r, p);
            L.labels.push_back({t.metal1_text, (r.x0 + r.x1) / 2, ty, p});
        }
        put(t.metal1_pin, vss, "VSS");
        put(t.metal1_pin, vdd, "VDD");
        L.labels.push_back({t.metal1_text, W / 2, 0, "VSS"});
        L.labels.push_back({t.metal1_text, W / 2, H, "VDD"});
        for (auto& probe : cell.probes) {
            auto it = wire.find(probe);
            if (it == wire.end()) fail("probe " + probe + " has no band wire to carry its label");
            I ty = track.at(probe) ? t1 : t0;
            L.labels.push_back({t.metal1_text, (it->second.first + it->second.second) / 2, ty, probe});
        }
        out.track_of = track;

        std::ostringstream r;
        r << "cell = " << cell.name << "\n";
        r << "method = stand-in router: two Metal1 band tracks, fixed assignment order\n";
        r << "width_sites = " << W / t.site << "\n";
        r << "width_um = " << W / 1000.0 << "\n";
        r << "gap_steps = " << steps << "\n";
        r << "band_tracks_um = " << t0 / 1000.0 << " " << t1 / 1000.0 << "\n";
        for (auto& [net, tr] : track) r << "track " << net << " = " << tr << "\n";
        for (auto& p : out.pins) r << "pin " << p.net << " access_points = " << access_points(p.rect, t) << "\n";
        out.report = r.str();
        return out;
    }
};

}  // namespace

int access_points(const Rect& r, const Template& t) {
    int count = 0;
    I half = t.v1_a / 2;
    for (I x = t.metal2_x_offset + ((r.x0 - t.metal2_x_offset) / t.metal2_x_pitch - 1) * t.metal2_x_pitch;
         x <= r.x1; x += t.metal2_x_pitch) {
        for (I y = t.metal1_y_offset + ((r.y0 - t.metal1_y_offset) / t.metal1_y_pitch - 1) * t.metal1_y_pitch;
             y <= r.y1; y += t.metal1_y_pitch) {
            auto fits = [&](I ex, I ey) {
                return x - half - ex >= r.x0 && x + half + ex <= r.x1 && y - half - ey >= r.y0 &&
                       y + half + ey <= r.y1;
            };
            if (fits(t.v1_c1, t.v1_c) || fits(t.v1_c, t.v1_c1)) ++count;
        }
    }
    return count;
}

DrawnCell draw_standin(const Cell& cell, const Placement& p, const Template& t) {
    for (auto* reg : {&p.nreg, &p.preg})
        for (auto& r : *reg)
            if (r.brk)
                throw RouteError(cell.file + ": " + cell.name + ": the placement has a diffusion break (" + r.net + "/" +
                                 r.right_net + "), which this release's router does not draw");
    return Drawer(cell, p, t).run();
}

PlacedCell place_and_route(const Cell& cell, const Template& t) {
    PlaceOptions opt;
    opt.rlimit = cell.rlimit;
    PlacedCell out;
    for (int attempt = 0; attempt <= kPlaceRetries; ++attempt) {
        out.placement = place_z3(cell, t, opt);
        if (out.placement.breaks > 0)
            throw RouteError(cell.file + ": " + cell.name + ": the least placement has " +
                             std::to_string(out.placement.breaks) +
                             " diffusion breaks, which this release's router does not draw");
        try {
            out.drawn = draw_standin(cell, out.placement, t);
            return out;
        } catch (const OrderError& e) {
            std::vector<std::string> order;
            std::string text;
            for (auto& c : out.placement.cols) {
                order.push_back(c.key);
                text += (text.empty() ? "" : " ") + c.key;
            }
            out.refused.push_back(text + ": " + e.what());
            opt.excluded.push_back(order);
        }
    }
    std::string why;
    for (auto& r : out.refused) why += "\n  " + r;
    throw RouteError(cell.file + ": " + cell.name + ": the router turned down " + std::to_string(kPlaceRetries + 1) +
                     " placements:" + why);
}

}  // namespace kocgen
