#include "route/route.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include <z3++.h>

#include "place/z3common.hpp"
#include "place/z3place.hpp"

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
    int col = -1;  // the gate column of a poly shape
    std::string what;
};

struct Strap {
    bool pmos;
    int k;
    Rect r;
    std::string net;
};

// An x position that moves with the gaps that z3 widens: base + 5 nm x sum(coef[j] x e[j]),
// where e[j] counts 10 nm added to gap j (coef 2: the whole of it; 1: half, for a contact
// centred in its region).
struct Pos {
    I base = 0;
    std::vector<int> coef;
};

class Router {
public:
    Router(const Cell& c, const Placement& p, const Template& t, int extra)
        : cell(c), pl(p), t(t), n(static_cast<int>(p.cols.size())), extra_sites(extra) {
        if (n == 0) fail("no columns to route");
        if (static_cast<int>(pl.nreg.size()) != n + 1 || static_cast<int>(pl.preg.size()) != n + 1)
            fail("the placement's regions do not match its " + std::to_string(n) + " columns");
        for (auto& c2 : pl.cols)
            if (!c2.n.dev || !c2.p.dev) fail("column " + c2.key + " of the placement has no device");
        if (extra < 0) fail("a negative number of extra sites");
        for (auto* reg : {&pl.nreg, &pl.preg})
            for (auto& r : *reg)
                if (r.brk)
                    fail("the placement has a diffusion break (" + r.net + "/" + r.right_net +
                         "), which this release's router does not draw");
        hw_band = t.v1_a / 2 + t.v1_c;             // a band wire takes a Via1 with its side enclosure
        hx_band = t.v1_a / 2 + t.v1_c1;            // and its endcap
        margin_a = WidthModel(t).margin_a;
        for (auto& port : cell.ports) ports.insert(port);
        vertical();
    }

    DrawnCell run() {
        gaps();
        base_gap = gap;
        rebuild();
        W = W0 + extra_sites * t.site;
        grid();
        return solve();
    }

private:
    const Cell& cell;
    const Placement& pl;
    const Template& t;
    const int n;
    const int extra_sites;
    I hw_band, hx_band, margin_a;
    I t0 = 0, t1 = 0, yN = 0, yP = 0, W = 0;
    std::vector<I> gap, base_gap, gx0, gx1, gcen, ys;
    I W0 = 0;
    std::set<std::string> ports;
    std::vector<S> shapes;       // the fixed drawing: Activ, contacts, straps, gate lines
    std::vector<Strap> straps;
    RowGeom geom;
    std::vector<Pos> cols_x;        // the grid's columns: every contact and gate position
    std::vector<I> pinx;            // the platform's Metal2 tracks inside the cell
    std::vector<std::string> nets;  // routed nets

    [[noreturn]] void fail(const std::string& m) const { throw RouteError(cell.file + ": " + cell.name + ": " + m); }

    // Rows and band tracks from the template: the two Metal1 tracks of the platform's grid
    // just above the NMOS row, with the poly contacts Cnt.e from both rows.
    void vertical() {
        I maxn = 0, maxp = 0;
        for (auto& c : pl.cols) {
            maxn = std::max(maxn, c.n.dev->w);
            maxp = std::max(maxp, c.p.dev->w);
        }
        I nbot = nmos_activ_floor(t);
        I ptop = pmos_activ_ceiling(t);
        bool found = false;
        for (int k = 0; k < 64 && !found; ++k) {
            I y = t.metal1_y_offset + k * t.metal1_y_pitch;
            if (y - t.cnt_a / 2 - t.cnt_e - maxn >= nbot) {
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
                     " nm (fingers come in a later release)");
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
        need((t1 - hw_band) - (t0 + hw_band) >= t.m1_b, "M1.b between the band tracks");
        need((t1 - t.cnt_a / 2 - t.cnt_d) - (t0 + t.cnt_a / 2 + t.cnt_d) >= t.gat_b,
             "Gat.b between gate contacts on the two band tracks");
        // Routing tracks: the platform's Metal1 y grid, clear of the rails by M1.e (the
        // rails are wider than 0.3 um and run the whole cell).
        for (int k = 0; k < 64; ++k) {
            I y = t.metal1_y_offset + k * t.metal1_y_pitch;
            I h = (y == t0 || y == t1) ? hw_band : t.m1_a / 2;
            if (y - h >= t.rail_width / 2 + t.m1_e && y + h <= t.height - t.rail_width / 2 - t.m1_e) ys.push_back(y);
        }
        if (std::find(ys.begin(), ys.end(), t0) == ys.end() || std::find(ys.begin(), ys.end(), t1) == ys.end())
            fail("the band tracks are not clear of the rails");
    }

    I ylo(bool pmos, I h) const { return pmos ? yP : yN - h; }
    I yhi(bool pmos, I h) const { return pmos ? yP + h : yN; }
    const Slot& slot(int col, bool pmos) const { return pmos ? pl.cols[col].p : pl.cols[col].n; }
    const Region& reg(int k, bool pmos) const { return pmos ? pl.preg[k] : pl.nreg[k]; }

    // Region height: the taller neighbour, and room for a contact clear of the band tracks.
    I region_h(int k, bool pmos) const {
        I band_side = pmos ? std::max(t.cnt_c, (t1 + hw_band) + t.m1_b + t.m1_c1 - yP)
                           : std::max(t.cnt_c, yN - ((t0 - hw_band) - t.m1_b - t.m1_c1));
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
    // How far a gate contact's poly pad stands out beside a gate of length l.
    I overhang(I l) const { return std::max<I>(0, (t.cnt_a + 2 * t.cnt_d - l + 1) / 2); }

    // Least gaps from the rules; an uncontacted gap also leaves room for one gate's poly
    // pad beside its neighbour's gate (the two contacts then take different band tracks).
    // z3 may widen any gap further (solve()).
    void gaps() {
        gap.assign(n + 1, 0);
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
                    g = t.gat_b + std::max(overhang(pl.cols[k - 1].l), overhang(pl.cols[k].l)) +
                        (slot(k - 1, pm).dev->w != slot(k, pm).dev->w ? t.gat_d : 0);
                gap[k] = std::max(gap[k], g);
            }
            gap[k] = ceil_to(gap[k], t.grid);
        }
    }

    void add(Kind k, Rect r, const std::string& net, const std::string& what, int col = -1) {
        shapes.push_back(S{k, r, net, col, what});
    }

    I contact_x(int k, bool pm, I xa, I xb) const {
        if (k == 0) return margin_a + t.cnt_c;
        if (k == n) return xb - t.cnt_c - t.cnt_a;
        I lo = xa + side(k - 1, k, pm), hi = xb - side(k, k, pm) - t.cnt_a;
        if (lo > hi) fail("region " + std::to_string(k) + " is too narrow for its contact");
        return floor_to((lo + hi) / 2, t.grid);
    }

    void build_rows() {
        gx0.assign(n, 0);
        gx1.assign(n, 0);
        gcen.assign(n, 0);
        I x = gap[0];
        for (int c = 0; c < n; ++c) {
            gx0[c] = x;
            gx1[c] = x + pl.cols[c].l;
            gcen[c] = floor_to((gx0[c] + gx1[c]) / 2, t.grid);
            x = gx1[c] + (c + 1 < n ? gap[c + 1] : 0);
        }
        for (bool pm : {false, true}) {
            for (int c = 0; c < n; ++c) {
                const Device& d = *slot(c, pm).dev;
                add(Kind::Activ, {gx0[c] - t.gat_d, ylo(pm, d.w), gx1[c] + t.gat_d, yhi(pm, d.w)}, "",
                    d.name + " channel");
            }
            for (int k = 0; k <= n; ++k) {
                const Region& r = reg(k, pm);
                I h = region_h(k, pm);
                I xa = k == 0 ? margin_a : gx1[k - 1];
                I xb = k == n ? gx1[n - 1] + gap[n] : gx0[k];
                I ia = (k > 0 && narrow(k - 1, k, pm)) ? t.gat_d : 0;
                I ib = (k < n && narrow(k, k, pm)) ? t.gat_d : 0;
                add(Kind::Activ, {xa + ia, ylo(pm, h), xb - ib, yhi(pm, h)}, r.net, "region " + std::to_string(k));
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
                if (!pm) zhi = std::min(zhi, (t0 - hw_band) - t.m1_b - t.m1_c1);
                if (pm) zlo = std::max(zlo, (t1 + hw_band) + t.m1_b + t.m1_c1);
                if (r.net != "VSS") zlo = std::max(zlo, t.rail_width / 2 + t.m1_b + t.m1_c1);
                if (r.net != "VDD") zhi = std::min(zhi, t.height - t.rail_width / 2 - t.m1_b - t.m1_c1);
                if (zhi - zlo < t.cnt_a) fail("region " + std::to_string(k) + " has no room for a contact");
                I count = (zhi - zlo - t.cnt_a) / (t.cnt_a + t.cnt_b) + 1;
                I first = pm ? zhi - t.cnt_a : zlo;  // from the rail side
                I ymin = first, ymax = first;
                for (I j = 0; j < count; ++j) {
                    I y = pm ? first - j * (t.cnt_a + t.cnt_b) : first + j * (t.cnt_a + t.cnt_b);
                    add(Kind::Cont, {cx, y, cx + t.cnt_a, y + t.cnt_a}, r.net, "contact");
                    ymin = std::min(ymin, y);
                    ymax = std::max(ymax, y);
                }
                Rect sr{cx, ymin - t.m1_c1, cx + t.cnt_a, ymax + t.cnt_a + t.m1_c1};
                if (r.net == "VSS") sr.y0 = 0;
                if (r.net == "VDD") sr.y1 = t.height;
                straps.push_back({pm, k, sr, r.net});
                add(Kind::Metal1, sr, r.net, "strap");
            }
        }
        for (int c = 0; c < n; ++c) {
            const Column& col = pl.cols[c];
            add(Kind::Poly, {gx0[c], yN - col.n.dev->w - t.gat_c, gx1[c], yP + col.p.dev->w + t.gat_c}, col.gate,
                col.key + " gate", c);
        }
        I right = 0;
        for (auto& s : shapes) {
            I m = s.kind == Kind::Activ ? margin_a : s.kind == Kind::Poly ? (t.gat_b + 1) / 2 : (t.m1_b + 1) / 2;
            right = std::max(right, s.r.x1 + m);
        }
        W0 = ceil_to(right, t.site);
    }

    // The fixed drawing keeps its rules by construction; this finds a fault in that
    // construction rather than letting it reach the layout.
    void check_fixed() const {
        for (size_t i = 0; i < shapes.size(); ++i)
            for (size_t j = i + 1; j < shapes.size(); ++j) {
                const S& a = shapes[i];
                const S& b = shapes[j];
                double d = dist(a.r, b.r);
                std::string rule;
                if (a.kind == Kind::Metal1 && b.kind == Kind::Metal1 && a.net != b.net && d < t.m1_b) rule = "M1.b";
                if (a.kind == Kind::Poly && b.kind == Kind::Poly && a.col != b.col && d < t.gat_b) rule = "Gat.b";
                if (a.kind == Kind::Cont && b.kind == Kind::Cont && d < t.cnt_b && d > 0) rule = "Cnt.b";
                if (!rule.empty())
                    fail("the drawn rows break " + rule + " between " + a.what + " and " + b.what);
            }
    }

    // --- the grid ---------------------------------------------------------------------

    // Shift coefficients (see Pos) of a contact column in region k and of gate c.
    std::vector<int> contact_coef(int k) const {
        std::vector<int> c(n + 1, 0);
        if (k == 0) return c;                       // the left end's contact keeps to the edge
        if (k == n) {
            for (int j = 0; j <= n; ++j) c[j] = 2;  // the right end's keeps to its Activ end
            return c;
        }
        for (int j = 0; j < k; ++j) c[j] = 2;
        c[k] = 1;                                   // centred between its two gates
        return c;
    }
    std::vector<int> gate_coef(int col) const {
        std::vector<int> c(n + 1, 0);
        for (int j = 0; j <= col; ++j) c[j] = 2;
        return c;
    }

    int strap_col(const Strap& s) const { return find_col((s.r.x0 + s.r.x1) / 2); }
    int gate_col(int c) const { return gate_col_index.at(c); }
    int find_y(I y) const { return static_cast<int>(std::find(ys.begin(), ys.end(), y) - ys.begin()); }
    int find_col(I base) const {
        for (size_t i = 0; i < cols_x.size(); ++i)
            if (cols_x[i].base == base) return static_cast<int>(i);
        fail("no grid column at " + std::to_string(base));
    }

    void grid() {
        std::vector<Pos> all;
        for (auto& s : straps) all.push_back({(s.r.x0 + s.r.x1) / 2, contact_coef(s.k)});
        for (int c = 0; c < n; ++c) all.push_back({gcen[c], gate_coef(c)});
        std::sort(all.begin(), all.end(), [](const Pos& a, const Pos& b) { return a.base < b.base; });
        for (auto& p : all) {
            if (!cols_x.empty() && cols_x.back().base == p.base) {
                if (cols_x.back().coef != p.coef) fail("two positions of the grid fall together at " + std::to_string(p.base));
                continue;
            }
            cols_x.push_back(p);
        }
        gate_col_index.clear();
        for (int c = 0; c < n; ++c) gate_col_index.push_back(find_col(gcen[c]));
        for (I x = t.metal2_x_offset; x <= W; x += t.metal2_x_pitch)
            if (x - hx_band >= t.m1_b / 2 && x + hx_band <= W - t.m1_b / 2) pinx.push_back(x);
        // Routed nets: every net other than the rails that has a strap, a gate or a pin.
        std::set<std::string> ns;
        for (auto& s : straps)
            if (s.net != "VDD" && s.net != "VSS") ns.insert(s.net);
        for (auto& c : pl.cols) ns.insert(c.gate);
        for (auto& p : cell.ports) ns.insert(p);
        nets.assign(ns.begin(), ns.end());
        for (auto& m : nets) {
            int terms = ports.count(m) ? 1 : 0;
            for (auto& s : straps) terms += s.net == m;
            for (auto& c : pl.cols) terms += c.gate == m;
            if (terms < 2) fail("net " + m + " has one terminal only; there is nothing to route");
        }
    }

    Rect pad_poly_at(I gc, I g0, I g1, I ty) const {
        return {std::min(gc - t.cnt_a / 2 - t.cnt_d, g0), ty - t.cnt_a / 2 - t.cnt_d,
                std::max(gc + t.cnt_a / 2 + t.cnt_d, g1), ty + t.cnt_a / 2 + t.cnt_d};
    }
    Rect pad_cont_at(I gc, I ty) const { return {gc - t.cnt_a / 2, ty - t.cnt_a / 2, gc + t.cnt_a / 2, ty + t.cnt_a / 2}; }
    // Metal1 over a gate contact, with its endcaps along the track.
    Rect pad_m1_at(I gc, I ty) const {
        return {gc - t.cnt_a / 2 - t.m1_c1, ty - t.m1_a / 2, gc + t.cnt_a / 2 + t.m1_c1, ty + t.m1_a / 2};
    }
    // A pin: a run on a band track from one Metal2 track to the next, Via1-ready.
    Rect pin_rect(size_t i, I ty) const { return {pinx[i] - hx_band, ty - hw_band, pinx[i + 1] + hx_band, ty + hw_band}; }

    // --- the model --------------------------------------------------------------------

    // A shape of the model: its rectangle at e = 0, and how each x edge moves.
    struct Item {
        Rect r;
        std::vector<int> c0, c1;  // shift coefficients of x0 and x1 (empty: fixed)
        int net = -1;             // a fixed owner (-1: decided by the model)
        int node = -1;            // a grid point: its owner is the net using it
        z3::expr present;         // when it is drawn
        z3::expr owner_is(int m, const std::vector<std::vector<z3::expr>>& u, z3::context& ctx) const {
            if (node >= 0) return u[node][m];
            return ctx.bool_val(net == m);
        }
    };

    DrawnCell solve() {
        if (cell.route_rlimit == 0) fail("no [route] rlimit for the z3 router");
        z3_fixed_seeds();
        z3::context ctx;
        z3::solver sol(ctx);
        z3::params prm = z3_rlimit(ctx, cell.route_rlimit);
        sol.set(prm);

        const int C = static_cast<int>(cols_x.size()), Y = static_cast<int>(ys.size());
        const int N = C * Y, M = static_cast<int>(nets.size());
        const std::vector<I> band{t0, t1};
        auto name = [](const std::string& s, int a, int b) { return s + "_" + std::to_string(a) + "_" + std::to_string(b); };
        auto node = [&](int ci, int yi) { return yi * C + ci; };
        auto net_of = [&](const std::string& s) {
            auto it = std::find(nets.begin(), nets.end(), s);
            return it == nets.end() ? -1 : static_cast<int>(it - nets.begin());
        };

        // Gap widening: e[j] steps of 10 nm; the right end keeps inside the width.
        std::vector<z3::expr> e;
        for (int j = 0; j <= n; ++j) {
            e.push_back(ctx.int_const(("widen_" + std::to_string(j)).c_str()));
            sol.add(e[j] >= 0);
        }
        auto shift = [&](const std::vector<int>& coef) {
            z3::expr s = ctx.int_val(0);
            for (int j = 0; j <= n && j < static_cast<int>(coef.size()); ++j)
                if (coef[j]) s = s + ctx.int_val(5 * coef[j]) * e[j];
            return s;
        };
        std::vector<int> all_coef(n + 1, 2);
        I right_base = 0;  // the rightmost drawn edge at e = 0, with its margin
        for (auto& s : shapes) {
            I m = s.kind == Kind::Activ ? margin_a : s.kind == Kind::Poly ? (t.gat_b + 1) / 2 : (t.m1_b + 1) / 2;
            right_base = std::max(right_base, s.r.x1 + m);
        }
        sol.add(ctx.int_val(static_cast<int>(right_base)) + shift(all_coef) <= ctx.int_val(static_cast<int>(W)));

        // Use of points and edges.
        std::vector<std::vector<z3::expr>> u(N), reach(N), d(N);
        std::vector<z3::expr> occ;
        for (int a = 0; a < N; ++a) {
            z3::expr any = ctx.bool_val(false);
            z3::expr_vector one(ctx);
            for (int m = 0; m < M; ++m) {
                u[a].push_back(ctx.bool_const(name("u", a, m).c_str()));
                reach[a].push_back(ctx.bool_const(name("r", a, m).c_str()));
                d[a].push_back(ctx.int_const(name("d", a, m).c_str()));
                sol.add(d[a][m] >= 0 && d[a][m] < N);
                any = any || u[a][m];
                one.push_back(u[a][m]);
            }
            sol.add(z3::atmost(one, 1));
            occ.push_back(any);
        }
        struct E { int a, b; };
        std::vector<E> edges;
        for (int yi = 0; yi < Y; ++yi)
            for (int ci = 0; ci + 1 < C; ++ci) edges.push_back({node(ci, yi), node(ci + 1, yi)});
        const int H = static_cast<int>(edges.size());  // the first H are horizontal
        for (int yi = 0; yi + 1 < Y; ++yi)
            for (int ci = 0; ci < C; ++ci) edges.push_back({node(ci, yi), node(ci, yi + 1)});
        std::vector<std::vector<z3::expr>> ev(edges.size());
        for (size_t k = 0; k < edges.size(); ++k)
            for (int m = 0; m < M; ++m) {
                ev[k].push_back(ctx.bool_const(name("e", static_cast<int>(k), m).c_str()));
                sol.add(z3::implies(ev[k][m], u[edges[k].a][m] && u[edges[k].b][m]));
            }

        // Gate contacts: one a gate, on a band track.
        std::vector<std::vector<z3::expr>> pad(n);
        for (int c = 0; c < n; ++c) {
            int m = net_of(pl.cols[c].gate);
            z3::expr_vector choice(ctx);
            for (int b = 0; b < 2; ++b) {
                pad[c].push_back(ctx.bool_const(name("pad", c, b).c_str()));
                choice.push_back(pad[c][b]);
                sol.add(z3::implies(pad[c][b], u[node(gate_col(c), find_y(band[b]))][m]));
            }
            sol.add(z3::atmost(choice, 1) && z3::atleast(choice, 1));
        }
        // Pins: for each port, a run between two Metal2 tracks on a band track.
        std::vector<std::vector<std::pair<z3::expr, std::pair<int, int>>>> pins(M);
        for (int m = 0; m < M; ++m) {
            if (!ports.count(nets[m])) continue;
            for (int b = 0; b < 2; ++b)
                for (size_t i = 0; i + 1 < pinx.size(); ++i)
                    pins[m].push_back({ctx.bool_const(name("pin" + std::to_string(m), b, static_cast<int>(i)).c_str()),
                                       {b, static_cast<int>(i)}});
        }

        // Metal1 items: points, straps, gate-contact Metal1, pins.
        std::vector<Item> m1;
        for (int yi = 0; yi < Y; ++yi)
            for (int ci = 0; ci < C; ++ci) {
                I x = cols_x[ci].base, y = ys[yi], h = t.m1_a / 2;
                m1.push_back({{x - h, y - h, x + h, y + h}, cols_x[ci].coef, cols_x[ci].coef, -1, node(ci, yi),
                              occ[node(ci, yi)]});
            }
        for (auto& s : straps) {
            int col = strap_col(s);
            m1.push_back({s.r, cols_x[col].coef, cols_x[col].coef, s.net == "VDD" || s.net == "VSS" ? -2 : net_of(s.net),
                          -1, ctx.bool_val(true)});
        }
        for (int c = 0; c < n; ++c)
            for (int b = 0; b < 2; ++b) {
                const auto& cf = cols_x[gate_col(c)].coef;
                m1.push_back({pad_m1_at(gcen[c], band[b]), cf, cf, net_of(pl.cols[c].gate), -1, pad[c][b]});
            }
        for (int m = 0; m < M; ++m)
            for (auto& [s, w] : pins[m]) m1.push_back({pin_rect(w.second, band[w.first]), {}, {}, m, -1, s});

        // x-gap of two items at least `need` (they lie side by side in y, or near).
        auto apart = [&](const Item& a, const Item& b, I need) {
            z3::expr a0 = ctx.int_val(static_cast<int>(a.r.x0)) + shift(a.c0), a1 = ctx.int_val(static_cast<int>(a.r.x1)) + shift(a.c1);
            z3::expr b0 = ctx.int_val(static_cast<int>(b.r.x0)) + shift(b.c0), b1 = ctx.int_val(static_cast<int>(b.r.x1)) + shift(b.c1);
            return b0 - a1 >= ctx.int_val(static_cast<int>(need)) || a0 - b1 >= ctx.int_val(static_cast<int>(need));
        };
        // The x-gap that a y-gap of dy leaves to find (Euclidean corners); -1: none needed.
        auto need_x = [&](const Rect& a, const Rect& b, I rule) -> I {
            I dy = std::max<I>({0, b.y0 - a.y1, a.y0 - b.y1});
            if (dy >= rule) return -1;
            if (dy == 0) return rule;
            return static_cast<I>(std::ceil(std::sqrt(static_cast<double>(rule) * rule - static_cast<double>(dy) * dy)));
        };
        I budget = W - right_base;  // the most any gap can widen, nm
        auto may_meet = [&](const Item& a, const Item& b, I need) {
            // The x-gap at e = 0 can shrink by at most the budget where the two move apart
            // differently; skip pairs that can never come within `need`.
            I gap0 = std::max(b.r.x0 - a.r.x1, a.r.x0 - b.r.x1);
            return gap0 - budget < need;
        };
        for (size_t i = 0; i < m1.size(); ++i)
            for (size_t j = i + 1; j < m1.size(); ++j) {
                const Item& A = m1[i];
                const Item& B = m1[j];
                if (A.net != -1 && B.net != -1 && A.node < 0 && B.node < 0 && A.net == B.net) continue;
                I need = need_x(A.r, B.r, t.m1_b);
                if (need < 0 || !may_meet(A, B, need)) continue;
                // Two straps are always drawn and never move apart: the rows keep them (check_fixed).
                if (A.present.is_true() && B.present.is_true()) continue;
                z3::expr sep = apart(A, B, need);
                // Both drawn and of different nets: apart.
                for (int m = 0; m < M; ++m) {
                    z3::expr a_is = A.owner_is(m, u, ctx);
                    z3::expr b_other = B.node >= 0 ? (occ[B.node] && !u[B.node][m]) : ctx.bool_val(B.net != m);
                    sol.add(z3::implies(A.present && B.present && a_is && b_other, sep));
                }
                if (A.net == -2 || B.net == -2) {  // a rail strap against any routed metal
                    const Item& R = A.net == -2 ? B : A;
                    sol.add(z3::implies(R.present, sep));
                }
            }
        // Horizontal edges on a band track against pins of other nets that they would cross.
        for (int m = 0; m < M; ++m)
            for (auto& [s, w] : pins[m]) {
                Rect pr = pin_rect(w.second, band[w.first]);
                int yi = find_y(band[w.first]);
                for (int k = 0; k < H; ++k) {
                    if (edges[k].a / C != yi) continue;
                    const Item& A = m1[edges[k].a];
                    const Item& B = m1[edges[k].b];
                    Item span{{A.r.x0, A.r.y0, B.r.x1, A.r.y1}, A.c0, B.c1, -1, -1, ctx.bool_val(true)};
                    Item pin{pr, {}, {}, m, -1, s};
                    if (!may_meet(span, pin, t.m1_b)) continue;
                    z3::expr sep = apart(span, pin, t.m1_b);
                    for (int m2 = 0; m2 < M; ++m2)
                        if (m2 != m) sol.add(z3::implies(s && ev[k][m2], sep));
                }
            }
        // Points near the cell's sides, and pins inside it.
        for (int a = 0; a < N; ++a) {
            const Item& A = m1[a];
            sol.add(z3::implies(occ[a], ctx.int_val(static_cast<int>(A.r.x0)) + shift(A.c0) >= ctx.int_val(static_cast<int>(t.m1_b / 2)) &&
                                            ctx.int_val(static_cast<int>(A.r.x1)) + shift(A.c1) <= ctx.int_val(static_cast<int>(W - t.m1_b / 2))));
        }

        // Poly: each gate contact's pad keeps Gat.b from other gates and their pads.
        for (int c = 0; c < n; ++c)
            for (int b = 0; b < 2; ++b) {
                const auto& cf = cols_x[gate_col(c)].coef;
                Item P{pad_poly_at(gcen[c], gx0[c], gx1[c], band[b]), cf, cf, -1, -1, pad[c][b]};
                for (int c2 = 0; c2 < n; ++c2) {
                    if (c2 == c) continue;
                    const auto& cf2 = cols_x[gate_col(c2)].coef;
                    Rect line{gx0[c2], yN - pl.cols[c2].n.dev->w - t.gat_c, gx1[c2], yP + pl.cols[c2].p.dev->w + t.gat_c};
                    Item L{line, cf2, cf2, -1, -1, ctx.bool_val(true)};
                    I need = need_x(P.r, L.r, t.gat_b);
                    if (need >= 0 && may_meet(P, L, need)) sol.add(z3::implies(pad[c][b], apart(P, L, need)));
                    if (c2 > c)
                        for (int b2 = 0; b2 < 2; ++b2) {
                            Item P2{pad_poly_at(gcen[c2], gx0[c2], gx1[c2], band[b2]), cf2, cf2, -1, -1, pad[c2][b2]};
                            I need2 = need_x(P.r, P2.r, t.gat_b);
                            if (need2 >= 0 && may_meet(P, P2, need2))
                                sol.add(z3::implies(pad[c][b] && pad[c2][b2], apart(P, P2, need2)));
                        }
                }
            }

        // Reachability from each net's first terminal.
        std::vector<std::vector<std::pair<int, int>>> nbr(N);
        for (size_t k = 0; k < edges.size(); ++k) {
            nbr[edges[k].a].push_back({edges[k].b, static_cast<int>(k)});
            nbr[edges[k].b].push_back({edges[k].a, static_cast<int>(k)});
        }
        auto on_strap = [&](const Strap& s) {
            std::vector<int> out;
            int ci = strap_col(s);
            for (int yi = 0; yi < Y; ++yi)
                if (ys[yi] >= s.r.y0 && ys[yi] <= s.r.y1) out.push_back(node(ci, yi));
            return out;
        };
        for (int m = 0; m < M; ++m) {
            const std::string& net = nets[m];
            std::vector<z3::expr> root(N, ctx.bool_val(false));
            std::vector<const Strap*> mine;
            for (auto& s : straps)
                if (s.net == net) mine.push_back(&s);
            std::vector<int> gates;
            for (int c = 0; c < n; ++c)
                if (pl.cols[c].gate == net) gates.push_back(c);
            if (!mine.empty()) {
                auto on = on_strap(*mine[0]);
                if (on.empty()) fail("the strap of " + net + " reaches no routing track");
                root[on[0]] = ctx.bool_val(true);
            } else if (!gates.empty()) {
                for (int b = 0; b < 2; ++b) root[node(gate_col(gates[0]), find_y(band[b]))] = pad[gates[0]][b];
            } else {
                fail("net " + net + " has no strap and no gate to start from");
            }
            for (int a = 0; a < N; ++a) {
                z3::expr via = ctx.bool_val(false);
                for (auto& [b, k] : nbr[a]) via = via || (ev[k][m] && reach[b][m] && d[b][m] < d[a][m]);
                sol.add(z3::implies(reach[a][m], root[a] || via));
                sol.add(z3::implies(root[a], reach[a][m] && d[a][m] == 0));
                sol.add(u[a][m] == reach[a][m]);
            }
            for (auto* s : mine) {
                auto on = on_strap(*s);
                if (on.empty()) fail("a strap of " + net + " reaches no routing track");
                z3::expr any = ctx.bool_val(false);
                for (int a : on) any = any || reach[a][m];
                sol.add(any);
            }
            if (ports.count(net)) {
                z3::expr any = ctx.bool_val(false);
                for (auto& [s, w] : pins[m]) {
                    // The pin joins the net through a point of the net that it overlaps.
                    Rect pr = pin_rect(w.second, band[w.first]);
                    int yi = find_y(band[w.first]);
                    z3::expr joined = ctx.bool_val(false);
                    for (int ci = 0; ci < C; ++ci) {
                        const Item& A = m1[node(ci, yi)];
                        z3::expr x0 = ctx.int_val(static_cast<int>(A.r.x0)) + shift(A.c0);
                        z3::expr x1 = ctx.int_val(static_cast<int>(A.r.x1)) + shift(A.c1);
                        joined = joined || (u[node(ci, yi)][m] && x1 >= ctx.int_val(static_cast<int>(pr.x0)) &&
                                            x0 <= ctx.int_val(static_cast<int>(pr.x1)));
                    }
                    sol.add(z3::implies(s, joined));
                    any = any || s;
                }
                sol.add(any);
            }
        }

        // Solve, then improve: fewer Metal1 grid edges, each step under the same rlimit.
        z3::expr used = ctx.int_val(0);
        for (size_t k = 0; k < edges.size(); ++k)
            for (int m = 0; m < M; ++m) used = used + z3::ite(ev[k][m], ctx.int_val(1), ctx.int_val(0));
        std::ostringstream steps;
        z3::check_result r = sol.check();
        uint64_t spent = z3_rlimit_used(sol);
        steps << "step 0 (feasibility) = " << to_text(r) << ", rlimit used " << spent << "\n";
        if (r == z3::unsat)
            throw UnroutableError(cell.file + ": " + cell.name + ": z3 proves no route at " + std::to_string(W) +
                                  " nm (" + std::to_string(W / t.site) + " sites)");
        if (r == z3::unknown)
            fail("z3 stopped at its route rlimit " + std::to_string(cell.route_rlimit) + " with no route (" +
                 sol.reason_unknown() + ")");
        z3::model best = sol.get_model();
        int best_edges = static_cast<int>(best.eval(used, true).get_numeral_int());
        std::string last = "not proved: every step found fewer edges";
        for (int step = 1; step <= kImproveSteps; ++step) {
            sol.push();
            sol.add(used < best_edges);
            sol.set(prm);
            z3::check_result ri = sol.check();
            uint64_t now = z3_rlimit_used(sol);
            steps << "step " << step << " (fewer than " << best_edges << " edges) = " << to_text(ri)
                  << ", rlimit used " << now - spent << "\n";
            spent = now;
            if (ri == z3::sat) {
                best = sol.get_model();
                best_edges = static_cast<int>(best.eval(used, true).get_numeral_int());
                sol.pop();
                continue;
            }
            sol.pop();
            last = ri == z3::unsat ? "proved: no route on this grid has fewer edges"
                                   : "stopped at its rlimit: fewer edges not proved impossible";
            break;
        }

        // Read the answer back: the widened gaps, then the drawing at them.
        std::vector<I> widen(n + 1);
        for (int j = 0; j <= n; ++j) widen[j] = 10 * best.eval(e[j], true).get_numeral_int64();
        std::vector<I> xs(C);
        for (int ci = 0; ci < C; ++ci) {
            I s = 0;
            for (int j = 0; j <= n; ++j) s += 5 * cols_x[ci].coef[j] * (widen[j] / 10);
            xs[ci] = cols_x[ci].base + s;
        }
        std::vector<int> strap_cols;
        for (auto& s : straps) strap_cols.push_back(strap_col(s));
        gap = base_gap;
        for (int j = 0; j <= n; ++j) gap[j] += widen[j];
        rebuild();
        // Every column of the drawing lies where z3 put it.
        for (int c = 0; c < n; ++c)
            if (gcen[c] != xs[gate_col(c)]) fail("the redrawn gate " + pl.cols[c].key + " is not where z3 put it");
        if (straps.size() != strap_cols.size()) fail("the redrawn rows have another number of straps");
        for (size_t i = 0; i < straps.size(); ++i)
            if ((straps[i].r.x0 + straps[i].r.x1) / 2 != xs[strap_cols[i]])
                fail("the redrawn strap of " + straps[i].net + " is not where z3 put its column");
        std::vector<S> drawn = shapes;
                for (int a = 0; a < N; ++a)
            for (int m = 0; m < M; ++m)
                if (best.eval(u[a][m], true).is_true()) {
                    I x = xs[a % C], y = ys[a / C], h = t.m1_a / 2;
                    drawn.push_back({Kind::Metal1, {x - h, y - h, x + h, y + h}, nets[m], -1, "point"});
                }
        for (size_t k = 0; k < edges.size(); ++k)
            for (int m = 0; m < M; ++m)
                if (best.eval(ev[k][m], true).is_true()) {
                    I xa = xs[edges[k].a % C], ya = ys[edges[k].a / C], xb = xs[edges[k].b % C], yb = ys[edges[k].b / C];
                    I h = t.m1_a / 2;
                    drawn.push_back({Kind::Metal1, {std::min(xa, xb) - h, std::min(ya, yb) - h, std::max(xa, xb) + h,
                                                    std::max(ya, yb) + h}, nets[m], -1, "edge"});
                }
        std::vector<int> pad_track(n, -1);
        for (int c = 0; c < n; ++c)
            for (int b = 0; b < 2; ++b)
                if (best.eval(pad[c][b], true).is_true()) {
                    pad_track[c] = b;
                    drawn.push_back({Kind::Poly, pad_poly_at(gcen[c], gx0[c], gx1[c], band[b]), pl.cols[c].gate, c,
                                     pl.cols[c].key + " gate pad"});
                    drawn.push_back({Kind::Cont, pad_cont_at(gcen[c], band[b]), pl.cols[c].gate, c, "gate contact"});
                    drawn.push_back({Kind::Metal1, pad_m1_at(gcen[c], band[b]), pl.cols[c].gate, c, "gate contact Metal1"});
                }
        std::vector<std::pair<int, Rect>> pin_of;
        for (int m = 0; m < M; ++m)
            for (auto& [s, w] : pins[m])
                if (best.eval(s, true).is_true()) {
                    Rect pr = pin_rect(w.second, band[w.first]);
                    drawn.push_back({Kind::Metal1, pr, nets[m], -1, "pin"});
                    pin_of.push_back({m, pr});
                    break;
                }
        return draw(drawn, pin_of, pad_track, best_edges, steps.str(), last, widen);
    }

    std::vector<int> gate_col_index;

    void rebuild() {
        shapes.clear();
        straps.clear();
        geom = RowGeom{};
        build_rows();
        check_fixed();
    }

    static std::string to_text(z3::check_result r) {
        return r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown";
    }

    DrawnCell draw(std::vector<S>& drawn, const std::vector<std::pair<int, Rect>>& pin_of,
                   const std::vector<int>& pad_track, int used_edges, const std::string& steps,
                   const std::string& last, const std::vector<I>& widened) {
        const std::vector<I> band{t0, t1};
        // The drawing keeps the rules that the model encodes; a fault here is a fault of
        // the model, and stops the cell.
        for (size_t i = 0; i < drawn.size(); ++i)
            for (size_t j = i + 1; j < drawn.size(); ++j) {
                const S& a = drawn[i];
                const S& b = drawn[j];
                double dd = dist(a.r, b.r);
                bool bad = (a.kind == Kind::Metal1 && b.kind == Kind::Metal1 && a.net != b.net && dd < t.m1_b) ||
                           (a.kind == Kind::Poly && b.kind == Kind::Poly && a.col != b.col && dd < t.gat_b) ||
                           (a.kind == Kind::Cont && b.kind == Kind::Cont && dd < t.cnt_b && dd > 0);
                if (bad)
                    fail("the route breaks a rule between " + a.what + " (" + a.net + ") and " + b.what + " (" + b.net +
                         ") at " + std::to_string(dd) + " nm");
            }
        for (auto& s : drawn)
            if (s.kind == Kind::Metal1 && (s.r.x0 < t.m1_b / 2 || s.r.x1 > W - t.m1_b / 2) && s.net != "VDD" && s.net != "VSS")
                fail("the route's " + s.what + " of " + s.net + " comes within M1.b/2 of the cell's side");
        check_area(drawn);
        DrawnCell out;
        out.width = W;
        out.height = t.height;
        out.extra_sites = extra_sites;
        out.edges = used_edges;
        out.geom = geom;
        Layout& L = out.layout;
        L.name = cell.name;
        auto put = [&](LayerSpec ly, Rect r, const std::string& net) { L.shapes.push_back({ly, r, net}); };
        const I H = t.height;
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
        for (auto& s : drawn) {
            LayerSpec ly = s.kind == Kind::Activ ? t.activ : s.kind == Kind::Poly ? t.gatpoly
                         : s.kind == Kind::Cont ? t.cont : t.metal1;
            put(ly, s.r, s.net);
        }
        for (auto& [m, r] : pin_of) {
            bool output = std::find(cell.outputs.begin(), cell.outputs.end(), nets[m]) != cell.outputs.end();
            out.pins.push_back({nets[m], output, r});
            put(t.metal1_pin, r, nets[m]);
            L.labels.push_back({t.metal1_text, (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2, nets[m]});
        }
        for (auto& p : cell.ports) {
            bool found = false;
            for (auto& pin : out.pins) found |= pin.net == p;
            if (!found) fail("port " + p + " has no pin in the route");
        }
        put(t.metal1_pin, vss, "VSS");
        put(t.metal1_pin, vdd, "VDD");
        L.labels.push_back({t.metal1_text, W / 2, 0, "VSS"});
        L.labels.push_back({t.metal1_text, W / 2, H, "VDD"});
        for (auto& probe : cell.probes) {
            // The label sits on the probed net's first strap.
            const Strap* s = nullptr;
            for (auto& st : straps)
                if (st.net == probe && !s) s = &st;
            if (!s) fail("probe " + probe + " has no strap to carry its label");
            L.labels.push_back({t.metal1_text, (s->r.x0 + s->r.x1) / 2, (s->r.y0 + s->r.y1) / 2, probe});
        }
        std::ostringstream r;
        r << "cell = " << cell.name << "\n";
        r << "method = z3 grid router with z3-chosen gap widening: feasibility, then up to " << kImproveSteps
          << " steps for fewer Metal1 grid edges (contacts are fixed by the model; there are no vias)\n";
        r << "rlimit = " << cell.route_rlimit << " (each step)\n";
        r << steps;
        r << "last_step = " << last << "\n";
        r << "metal1_edges = " << used_edges << "\n";
        r << "grid = " << cols_x.size() << " x " << ys.size() << " points, " << nets.size() << " nets\n";
        r << "widened_nm =";
        for (auto w : widened) r << " " << w;
        r << "\n";
        r << "extra_sites = " << extra_sites << "\n";
        r << "width_sites = " << W / t.site << "\n";
        r << "width_um = " << W / 1000.0 << "\n";
        for (int c = 0; c < n; ++c)
            r << "gate_contact " << pl.cols[c].key << " = " << band[pad_track[c]] / 1000.0 << " um\n";
        for (auto& p : out.pins) r << "pin " << p.net << " access_points = " << access_points(p.rect, t) << "\n";
        out.report = r.str();
        return out;
    }

    // M1.d: each net's Metal1 holds at least the minimum area (the union of its rectangles,
    // counted on the grid of their edges).
    void check_area(const std::vector<S>& drawn) const {
        std::map<std::string, std::vector<Rect>> by_net;
        for (auto& s : drawn)
            if (s.kind == Kind::Metal1) by_net[s.net].push_back(s.r);
        for (auto& [net, rs] : by_net) {
            if (net == "VDD" || net == "VSS") continue;  // joined to the rails
            std::set<I> xv, yv;
            for (auto& r : rs) {
                xv.insert(r.x0); xv.insert(r.x1); yv.insert(r.y0); yv.insert(r.y1);
            }
            std::vector<I> X(xv.begin(), xv.end()), Y(yv.begin(), yv.end());
            double area = 0;
            for (size_t i = 0; i + 1 < X.size(); ++i)
                for (size_t j = 0; j + 1 < Y.size(); ++j)
                    for (auto& r : rs)
                        if (r.x0 <= X[i] && X[i + 1] <= r.x1 && r.y0 <= Y[j] && Y[j + 1] <= r.y1) {
                            area += static_cast<double>(X[i + 1] - X[i]) * (Y[j + 1] - Y[j]);
                            break;
                        }
            if (area < t.m1_d_area) fail("Metal1 of net " + net + " covers " + std::to_string(area) + " nm2, under M1.d");
        }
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

DrawnCell route_cell(const Cell& cell, const Placement& p, const Template& t, int extra_sites) {
    return Router(cell, p, t, extra_sites).run();
}

PlacedCell place_and_route(const Cell& cell, const Template& t) {
    PlaceOptions opt;
    opt.rlimit = cell.rlimit;
    PlacedCell out;
    for (int attempt = 0; attempt < kPlaceRetries; ++attempt) {
        out.placement = place_z3(cell, t, opt);
        if (out.placement.breaks > 0) {
            const Placement& p = out.placement;
            std::string why;
            for (auto& r : out.refused) why += "\n  " + r;
            if (!p.minimal)
                throw RouteError(cell.file + ": " + cell.name + ": the placement stopped at its rlimit " +
                                 std::to_string(p.rlimit) + " ([place] rlimit; " + std::to_string(p.rlimit_used) +
                                 " used) with " + std::to_string(p.breaks) +
                                 " diffusion breaks, not proved least (the rows' graphs bound them below at " +
                                 std::to_string(p.lower_bound_breaks) + "); this release's router draws no break" +
                                 (why.empty() ? "" : "; routes refused before:" + why));
            throw RouteError(cell.file + ": " + cell.name + ": the least placement " +
                             (attempt ? "left after " + std::to_string(attempt) + " refused orders " : "") + "has " +
                             std::to_string(p.breaks) + (p.breaks == 1 ? " diffusion break" : " diffusion breaks") +
                             ", which this release's router does not draw" +
                             (why.empty() ? "" : "; routes refused before:" + why));
        }
        std::vector<std::string> order;
        std::string text;
        for (auto& c : out.placement.cols) {
            order.push_back(c.key);
            text += (text.empty() ? "" : " ") + c.key;
        }
        for (int extra = 0; extra <= kWidthRetries; ++extra) {
            try {
                out.drawn = route_cell(cell, out.placement, t, extra);
                return out;
            } catch (const UnroutableError& e) {
                out.refused.push_back(text + " +" + std::to_string(extra) + " sites: " + e.what());
            }
        }
        // No width of this order routes in Metal1 alone: place again without it (and its mirror).
        opt.excluded.push_back(order);
    }
    std::string why;
    for (auto& r : out.refused) why += "\n  " + r;
    throw RouteError(cell.file + ": " + cell.name + ": no route in " + std::to_string(kPlaceRetries) +
                     " placements, each grown by up to " + std::to_string(kWidthRetries) + " sites:" + why);
}

}  // namespace kocgen
