// kocgen: routing of a drawn cell in z3
#include "route/route.hpp"

#include <algorithm>
#include <cstdlib>
#include <climits>
#include <cmath>
#include <set>
#include <sstream>

#include <z3++.h>

#include "geom/cover.hpp"
#include "geom/units.hpp"
#include "place/z3common.hpp"

namespace kocgen {
namespace {

constexpr int kVss = -2, kVdd = -3;

// The x-gap that a y-gap of two shapes still leaves to find (Euclidean corners); -1: none.
int64_t x_gap_needed(const Rect& a, const Rect& b, int64_t rule) {
    int64_t dy = std::max<int64_t>({0, b.y0 - a.y1, a.y0 - b.y1});
    if (dy >= rule) return -1;
    if (dy == 0) return rule;
    return static_cast<int64_t>(std::ceil(std::sqrt(static_cast<double>(rule) * rule - static_cast<double>(dy) * dy)));
}

// A shape of the model: its rectangle at no widening, how its two x edges move, who owns it
// and when it is drawn.
struct Item {
    Rect rect;
    std::vector<int> left, right;
    int owner = -1;  // a routed net, kVss or kVdd; -1: a grid point, owned by the net that uses it
    int point = -1;
    z3::expr present;
};

class Router {
public:
    Router(const Cell& cell, const Placement& placement, const Template& t, const RowDrawing& rows, int extra,
           uint64_t rlimit)
        : cell(cell), placement(placement), t(t), rows(rows), extra_sites(extra), rlimit(rlimit), solver(context),
          width(rows.width + extra * t.site) {
        if (extra < 0) fail("a negative number of extra sites");
        if (rlimit == 0) fail("no [route] rlimit for the z3 router");
        check_drawing();
        columns_and_nets();
    }

    Routed run() {
        z3_fixed_seeds();
        z3::set_param("smt.relevancy", 2);
        solver.set(limits(rlimit));
        variables();
        metal_items();
        spacing();
        poly_spacing();
        connection();
        return solve();
    }

private:
    const Cell& cell;
    const Placement& placement;
    const Template& t;
    const RowDrawing& rows;
    const int extra_sites;
    const uint64_t rlimit;
    z3::context context;
    z3::solver solver;
    const int64_t width;

    std::vector<Position> columns;          // grid columns (x centres), left to right
    std::vector<int> site_column, gate_column;
    std::vector<std::string> nets;          // routed nets
    std::set<std::string> ports;
    int column_count = 0, track_count = 0, point_count = 0;

    std::vector<z3::expr> widen;            // steps of each gap
    std::vector<std::vector<z3::expr>> uses, reach, depth;  // [point][net]
    std::vector<z3::expr> occupied;
    struct Edge {
        int a, b;
        bool horizontal;
    };
    std::vector<Edge> edges;
    std::vector<std::vector<z3::expr>> edge_uses;  // [edge][net]
    std::vector<int> span_low, span_high;          // [net]: the columns a net may use
    std::vector<std::vector<z3::expr>> contact;    // [site][choice]
    std::vector<z3::expr> cap_vertical;            // [site], signal sites
    struct Pad {
        int gate, band, shift;
        z3::expr chosen;
    };
    std::vector<Pad> pads;
    std::vector<z3::expr> pad_vertical, has_pad;   // [gate]
    struct Jog {
        int gate, band;
        z3::expr chosen;
    };
    std::vector<Jog> jogs;
    // A pin: the net's own wire on a track from one grid column to another, drawn wide
    // enough for a Via1 and long enough for one at every offset of the Metal2 tracks.
    struct PinChoice {
        int net, track, first, last;
        z3::expr chosen;
    };
    std::vector<PinChoice> pins;
    std::vector<Item> metal;
    struct PinItem {
        Item item;
        int first, last;  // the grid columns that it spans
    };
    std::vector<PinItem> pin_items;

    // Relevancy propagation off: it cost twice the time on the routing set
    z3::params limits(uint64_t rlimit) {
        z3::params p = z3_rlimit(context, rlimit);
        p.set("relevancy", 0u);
        return p;
    }

    [[noreturn]] void fail(const std::string& m) const { throw RouteError(cell.file + ": " + cell.name + ": " + m); }

    int point(int column, int track) const { return track * column_count + column; }
    int net_index(const std::string& s) const {
        auto it = std::find(nets.begin(), nets.end(), s);
        return it == nets.end() ? -1 : static_cast<int>(it - nets.begin());
    }
    bool rail(const std::string& s) const { return s == "VDD" || s == "VSS"; }
    z3::expr num(int64_t v) { return context.int_val(static_cast<int64_t>(v)); }
    z3::expr shift(const std::vector<int>& coef) {
        z3::expr s = num(0);
        for (size_t j = 0; j < coef.size() && j < widen.size(); ++j)
            if (coef[j]) s = s + num(coef[j] * kWidenStepNm / 2) * widen[j];
        return s;
    }
    int64_t pad_half() const { return t.cnt_a / 2 + t.cnt_d; }
    int64_t pad_offset(int gate, int shift_sign) const {
        return shift_sign * std::max<int64_t>(0, pad_half() - rows.gates[gate].length / 2);
    }
    int64_t gate_centre(int gate) const { return rows.gates[gate].x0.base + rows.gates[gate].length / 2 / t.grid * t.grid; }
    int64_t track_y(int track) const { return rows.tracks[track].y; }

    void check_drawing() const {
        const int n = static_cast<int>(placement.cols.size());
        const int tracks = static_cast<int>(rows.tracks.size());
        if (rows.columns != n || static_cast<int>(rows.gates.size()) != n || static_cast<int>(rows.gap.size()) != n + 1 ||
            tracks == 0 || rows.width <= 0)
            fail("the drawing does not match the placement's " + std::to_string(n) + " columns");
        if (rows.band.empty()) fail("the drawing has no band track for gate contacts");
        for (int b : rows.band)
            if (b < 0 || b >= tracks) fail("the band names a track it does not have");
        for (auto& site : rows.sites) {
            if (site.choices.empty()) fail("a contact site has no track");
            for (auto& choice : site.choices)
                if (choice.track < 0 || choice.track >= tracks || site.gap < 0 || site.gap > n)
                    fail("a contact site names a track it does not have");
        }
    }

    // Grid columns: every contact site and every gate, each with the way it moves
    void columns_and_nets() {
        std::vector<Position> all;
        for (auto& s : rows.sites) all.push_back({s.x.base + t.cnt_a / 2, s.x.coef});
        for (int g = 0; g < rows.columns; ++g) all.push_back({gate_centre(g), rows.gates[g].x0.coef});
        std::vector<Position> sorted = all;
        std::sort(sorted.begin(), sorted.end(), [](const Position& a, const Position& b) { return a.base < b.base; });
        for (auto& p : sorted) {
            if (!columns.empty() && columns.back().base == p.base) {
                if (!(columns.back() == p)) fail("two grid columns fall together at " + um(p.base) + " um");
                continue;
            }
            columns.push_back(p);
        }
        auto find = [&](const Position& p) {
            for (size_t i = 0; i < columns.size(); ++i)
                if (columns[i] == p) return static_cast<int>(i);
            fail("no grid column at " + um(p.base) + " um");
        };
        for (size_t i = 0; i < rows.sites.size(); ++i) site_column.push_back(find(all[i]));
        for (int g = 0; g < rows.columns; ++g) gate_column.push_back(find(all[rows.sites.size() + g]));
        column_count = static_cast<int>(columns.size());
        track_count = static_cast<int>(rows.tracks.size());
        point_count = column_count * track_count;

        // Routed nets: every net with a contact site, a gate or a pin, other than the rails
        std::set<std::string> found;
        for (auto& s : rows.sites)
            if (!rail(s.net)) found.insert(s.net);
        for (auto& g : rows.gates) found.insert(g.net);
        for (auto& port : cell.ports) {
            found.insert(port);
            ports.insert(port);
        }
        nets.assign(found.begin(), found.end());
        for (auto& net : nets) {
            int terminals = ports.count(net) ? 1 : 0;
            for (auto& s : rows.sites) terminals += s.net == net;
            for (auto& g : rows.gates) terminals += g.net == net;
            if (terminals < 2) fail("net " + net + " has one terminal only; there is nothing to route");
        }
        for (auto& s : rows.sites)
            if ((s.net == "VSS" && s.pmos) || (s.net == "VDD" && !s.pmos))
                fail("a " + s.net + " diffusion in the " + (s.pmos ? "PMOS" : "NMOS") + " row is not routed to its rail");
    }

    void variables() {
        const int nets_count = static_cast<int>(nets.size());
        auto name = [](const std::string& s, int a, int b) { return s + "_" + std::to_string(a) + "_" + std::to_string(b); };

        // Widening of each gap, and the right end inside the width
        for (int j = 0; j <= rows.columns; ++j) {
            widen.push_back(context.int_const(("widen_" + std::to_string(j)).c_str()));
            solver.add(widen[j] >= 0 && widen[j] <= num((width - rows.right_edge) / kWidenStepNm));
        }
        solver.add(num(rows.right_edge) + shift(std::vector<int>(rows.columns + 1, 2)) <= num(width));

        // Points and edges
        for (int a = 0; a < point_count; ++a) {
            z3::expr_vector one(context);
            uses.emplace_back();
            reach.emplace_back();
            depth.emplace_back();
            for (int m = 0; m < nets_count; ++m) {
                uses[a].push_back(context.bool_const(name("use", a, m).c_str()));
                reach[a].push_back(context.bool_const(name("reach", a, m).c_str()));
                depth[a].push_back(context.int_const(name("depth", a, m).c_str()));
                solver.add(depth[a][m] >= 0 && depth[a][m] < point_count);
                one.push_back(uses[a][m]);
            }
            solver.add(z3::atmost(one, 1));
            occupied.push_back(z3::mk_or(one));
        }
        for (int track = 0; track < track_count; ++track)
            for (int c = 0; c + 1 < column_count; ++c) edges.push_back({point(c, track), point(c + 1, track), true});
        for (int track = 0; track + 1 < track_count; ++track)
            for (int c = 0; c < column_count; ++c) edges.push_back({point(c, track), point(c, track + 1), false});
        // Each net keeps to the columns of its terminals, and kSpanMargin more on either side
        for (int m = 0; m < nets_count; ++m) {
            int low = column_count, high = -1;
            for (size_t s = 0; s < rows.sites.size(); ++s)
                if (rows.sites[s].net == nets[m]) low = std::min(low, site_column[s]), high = std::max(high, site_column[s]);
            for (int g = 0; g < rows.columns; ++g)
                if (rows.gates[g].net == nets[m]) low = std::min(low, gate_column[g]), high = std::max(high, gate_column[g]);
            span_low.push_back(std::max(0, low - kSpanMargin));
            span_high.push_back(std::min(column_count - 1, high + kSpanMargin));
            for (int a = 0; a < point_count; ++a) {
                int c = a % column_count;
                if (c < span_low[m] || c > span_high[m]) solver.add(!uses[a][m]);
            }
        }
        for (size_t k = 0; k < edges.size(); ++k) {
            edge_uses.emplace_back();
            for (int m = 0; m < nets_count; ++m) {
                edge_uses[k].push_back(context.bool_const(name("edge", static_cast<int>(k), m).c_str()));
                solver.add(z3::implies(edge_uses[k][m], uses[edges[k].a][m] && uses[edges[k].b][m]));
            }
        }

        // One contact a site, at a track of its choice, with the widening it needs
        for (size_t s = 0; s < rows.sites.size(); ++s) {
            const ContactSite& site = rows.sites[s];
            z3::expr_vector one(context);
            contact.emplace_back();
            for (size_t c = 0; c < site.choices.size(); ++c) {
                z3::expr v = context.bool_const(name("contact", static_cast<int>(s), static_cast<int>(c)).c_str());
                contact[s].push_back(v);
                one.push_back(v);
                if (site.choices[c].least_steps > 0)
                    solver.add(z3::implies(v, widen[site.gap] >= num(site.choices[c].least_steps)));
                if (!rail(site.net))
                    solver.add(z3::implies(v, uses[point(site_column[s], site.choices[c].track)][net_index(site.net)]));
            }
            solver.add(z3::atmost(one, 1) && z3::atleast(one, 1));
            cap_vertical.push_back(context.bool_const(("cap_vertical_" + std::to_string(s)).c_str()));
        }

        // Gate contacts: a pad on a band track, centred or beside its gate; or a poly jog in
        // the band to the neighbouring gate of the same net
        for (int g = 0; g < rows.columns; ++g) {
            z3::expr_vector mine(context);
            for (int b = 0; b < static_cast<int>(rows.band.size()); ++b)
                for (int shift_sign = -1; shift_sign <= 1; ++shift_sign) {
                    if (shift_sign != 0 && pad_offset(g, shift_sign) == 0) continue;
                    z3::expr v = context.bool_const(("pad_" + std::to_string(g) + "_" + std::to_string(b) + "_" +
                                                     std::to_string(shift_sign + 1)).c_str());
                    pads.push_back({g, b, shift_sign, v});
                    mine.push_back(v);
                    solver.add(z3::implies(v, uses[point(gate_column[g], rows.band[b])][net_index(rows.gates[g].net)]));
                }
            if (mine.empty()) fail("gate " + placement.cols[g].key + " has no legal gate contact");
            solver.add(z3::atmost(mine, 1));
            has_pad.push_back(z3::mk_or(mine));
            pad_vertical.push_back(context.bool_const(("pad_vertical_" + std::to_string(g)).c_str()));
        }
        std::vector<z3::expr> jogged;
        for (int g = 0; g + 1 < rows.columns; ++g) {
            z3::expr_vector mine(context);
            if (rows.gates[g].net == rows.gates[g + 1].net)
                for (int b = 0; b < static_cast<int>(rows.band.size()); ++b) {
                    z3::expr v = context.bool_const(("jog_" + std::to_string(g) + "_" + std::to_string(b)).c_str());
                    jogs.push_back({g, b, v});
                    mine.push_back(v);
                }
            if (!mine.empty()) solver.add(z3::atmost(mine, 1));
            jogged.push_back(mine.empty() ? context.bool_val(false) : z3::mk_or(mine));
        }
        for (int g = 0; g < rows.columns; ++g) {
            z3::expr reached = has_pad[g];
            if (g > 0) reached = reached || (jogged[g - 1] && has_pad[g - 1]);
            if (g + 1 < rows.columns) reached = reached || (jogged[g] && has_pad[g + 1]);
            solver.add(reached);
        }

        // Pins
        const int64_t h = t.m1_a / 2, pin_half = t.v1_a / 2 + t.v1_c;
        const int64_t budget = width - rows.right_edge;
        for (int m = 0; m < nets_count; ++m) {
            if (!ports.count(nets[m])) continue;
            z3::expr_vector any(context);
            for (int track = 0; track < track_count; ++track) {
                int64_t y = track_y(track);
                if (y - pin_half < t.rail_width / 2 + t.m1_e || y + pin_half > t.height - t.rail_width / 2 - t.m1_e) continue;
                for (int first = span_low[m]; first <= span_high[m]; ++first)
                    for (int last = first + 1; last <= span_high[m]; ++last) {
                        int64_t length = columns[last].base - columns[first].base + 2 * h;
                        if (length + budget < pin_length(t)) continue;
                        z3::expr v = context.bool_const(("pin_" + std::to_string(m) + "_" + std::to_string(track) + "_" +
                                                         std::to_string(first) + "_" + std::to_string(last)).c_str());
                        pins.push_back({m, track, first, last, v});
                        any.push_back(v);
                        if (length < pin_length(t))
                            solver.add(z3::implies(v, num(length) + shift(columns[last].coef) - shift(columns[first].coef) >=
                                                          num(pin_length(t))));

                        // The wire itself, and no other net's point beside it within M1.b
                        for (int c = first; c <= last; ++c) {
                            solver.add(z3::implies(v, uses[point(c, track)][m]));
                            if (c < last) solver.add(z3::implies(v, edge_uses[horizontal_edge(c, track)][m]));
                            for (int other = 0; other < track_count; ++other) {
                                if (other == track) continue;
                                int64_t dy = std::abs(track_y(other) - y) - pin_half - h;
                                int q = point(c, other);
                                if (dy < t.m1_b) solver.add(z3::implies(v, !occupied[q] || uses[q][m]));
                            }
                        }
                        if (length >= pin_length(t)) break;  // a longer run from here adds nothing
                    }
            }
            if (any.empty()) fail("port " + nets[m] + " has no track long enough for a pin");
            solver.add(z3::atleast(any, 1));
        }
    }

    int horizontal_edge(int column, int track) const { return track * (column_count - 1) + column; }

    Rect point_rect(int a) const {
        int64_t x = columns[a % column_count].base, y = track_y(a / column_count), h = t.m1_a / 2;
        return {x - h, y - h, x + h, y + h};
    }
    // Metal1 over a contact, with its endcaps along y or along x.
    Rect cap_rect(int64_t x, int64_t y, bool vertical) const {
        int64_t h = t.cnt_a / 2, e = t.m1_c1;
        return vertical ? Rect{x - h, y - h - e, x + h, y + h + e} : Rect{x - h - e, y - h, x + h + e, y + h};
    }
    // A strap from the rail to its contact, with its endcap along y past the contact; where the
    // endcap goes along x instead, the strap stops at the contact's edge and leaves the next
    // track free.
    Rect strap_rect(int s, int track, bool vertical) const {
        const ContactSite& site = rows.sites[s];
        int64_t x = site.x.base, y = track_y(track), h = t.cnt_a / 2, end = vertical ? t.m1_c1 : 0;
        return site.net == "VSS" ? Rect{x, 0, x + t.cnt_a, y + h + end} : Rect{x, y - h - end, x + t.cnt_a, t.height};
    }
    Rect pin_rect(const PinChoice& p) const {
        int64_t y = track_y(p.track), h = t.m1_a / 2, half = t.v1_a / 2 + t.v1_c;
        return {columns[p.first].base - h, y - half, columns[p.last].base + h, y + half};
    }
    Rect pad_poly(const Pad& p) const {
        int64_t x = gate_centre(p.gate) + pad_offset(p.gate, p.shift), y = track_y(rows.band[p.band]);
        return {x - pad_half(), y - pad_half(), x + pad_half(), y + pad_half()};
    }
    Rect jog_poly(const Jog& j) const {
        int64_t y = track_y(rows.band[j.band]), h = (t.gat_a / 2 + t.grid - 1) / t.grid * t.grid;
        const GateColumn& left = rows.gates[j.gate];
        return {left.x0.base + left.length, y - h, rows.gates[j.gate + 1].x0.base, y + h};
    }
    Rect gate_line(int g) const {
        return {rows.gates[g].x0.base, rows.gates[g].y0, rows.gates[g].x0.base + rows.gates[g].length, rows.gates[g].y1};
    }

    void metal_items() {
        for (int a = 0; a < point_count; ++a) {
            const auto& coef = columns[a % column_count].coef;
            metal.push_back({point_rect(a), coef, coef, -1, a, occupied[a]});
        }
        for (size_t s = 0; s < rows.sites.size(); ++s) {
            const ContactSite& site = rows.sites[s];
            for (size_t c = 0; c < site.choices.size(); ++c) {
                int track = site.choices[c].track;
                if (rail(site.net)) {
                    // With one band track, every crossing between the rows needs the tracks beside
                    // the straps, so their endcaps go along x; with two, along y.
                    int owner = site.net == "VSS" ? kVss : kVdd;
                    bool vertical = rows.band.size() > 1;
                    metal.push_back({strap_rect(static_cast<int>(s), track, vertical), site.x.coef, site.x.coef, owner, -1,
                                     contact[s][c]});
                    if (!vertical)
                        metal.push_back({cap_rect(site.x.base + t.cnt_a / 2, track_y(track), false), site.x.coef,
                                         site.x.coef, owner, -1, contact[s][c]});
                    continue;
                }
                int64_t x = site.x.base + t.cnt_a / 2;
                for (bool vertical : {true, false})
                    metal.push_back({cap_rect(x, track_y(track), vertical), site.x.coef, site.x.coef, net_index(site.net),
                                     -1, contact[s][c] && (vertical ? cap_vertical[s] : !cap_vertical[s])});
            }
        }
        for (auto& p : pads) {
            const auto& coef = rows.gates[p.gate].x0.coef;
            int64_t x = gate_centre(p.gate) + pad_offset(p.gate, p.shift);
            for (bool vertical : {true, false})
                metal.push_back({cap_rect(x, track_y(rows.band[p.band]), vertical), coef, coef,
                                 net_index(rows.gates[p.gate].net), -1,
                                 p.chosen && (vertical ? pad_vertical[p.gate] : !pad_vertical[p.gate])});
        }
        for (auto& p : pins)
            pin_items.push_back({{pin_rect(p), columns[p.first].coef, columns[p.last].coef, p.net, -1, p.chosen}, p.first, p.last});
    }

    z3::expr left_edge(const Item& i) { return num(i.rect.x0) + shift(i.left); }
    z3::expr right_edge(const Item& i) { return num(i.rect.x1) + shift(i.right); }
    z3::expr apart(const Item& a, const Item& b, int64_t need) {
        return left_edge(b) - right_edge(a) >= num(need) || left_edge(a) - right_edge(b) >= num(need);
    }
    // Pairs that can never come within `need`, however the gaps widen, are left out.
    bool may_meet(const Item& a, const Item& b, int64_t need) const {
        int64_t gap = std::max(b.rect.x0 - a.rect.x1, a.rect.x0 - b.rect.x1);
        return gap - (width - rows.right_edge) < need;
    }

    // Metal1 of different nets keeps M1.b; every drawn shape keeps M1.b/2 from the cell's sides
    void spacing() {
        const int nets_count = static_cast<int>(nets.size());
        for (size_t i = 0; i < metal.size(); ++i)
            for (size_t j = i + 1; j < metal.size(); ++j) {
                const Item& a = metal[i];
                const Item& b = metal[j];
                if (a.point < 0 && b.point < 0 && a.owner == b.owner) continue;
                int64_t need = x_gap_needed(a.rect, b.rect, t.m1_b);
                if (need < 0 || !may_meet(a, b, need)) continue;
                z3::expr separated = apart(a, b, need);
                if (a.point >= 0 && b.point >= 0) {
                    for (int m = 0; m < nets_count; ++m)
                        solver.add(z3::implies(uses[a.point][m] && occupied[b.point] && !uses[b.point][m], separated));
                } else if (a.point >= 0 || b.point >= 0) {
                    const Item& p = a.point >= 0 ? a : b;
                    const Item& other = a.point >= 0 ? b : a;
                    z3::expr foreign = other.owner >= 0 ? occupied[p.point] && !uses[p.point][other.owner] : occupied[p.point];
                    solver.add(z3::implies(foreign && other.present, separated));
                } else {
                    solver.add(z3::implies(a.present && b.present, separated));
                }
            }

        // A pin against shapes beyond its own columns (those within them are its net's, or empty)
        for (auto& pin : pin_items)
            for (auto& other : metal) {
                int column = other.point >= 0 ? other.point % column_count : -1;
                if (column >= pin.first && column <= pin.last) continue;
                if (other.point < 0 && other.owner == pin.item.owner) continue;
                int64_t need = x_gap_needed(pin.item.rect, other.rect, t.m1_b);
                if (need < 0 || !may_meet(pin.item, other, need)) continue;
                z3::expr foreign = other.point >= 0 ? occupied[other.point] && !uses[other.point][pin.item.owner] : other.present;
                solver.add(z3::implies(pin.item.present && foreign, apart(pin.item, other, need)));
            }
        for (size_t i = 0; i < pin_items.size(); ++i)
            for (size_t j = i + 1; j < pin_items.size(); ++j) {
                const Item& a = pin_items[i].item;
                const Item& b = pin_items[j].item;
                if (a.owner == b.owner) continue;
                int64_t need = x_gap_needed(a.rect, b.rect, t.m1_b);
                if (need < 0 || !may_meet(a, b, need)) continue;
                solver.add(z3::implies(a.present && b.present, apart(a, b, need)));
            }

        // Inside the cell
        const int64_t margin = t.m1_b / 2;
        for (auto& item : metal)
            solver.add(z3::implies(item.present, left_edge(item) >= num(margin) && right_edge(item) <= num(width - margin)));
        for (auto& pin : pin_items)
            solver.add(z3::implies(pin.item.present, left_edge(pin.item) >= num(margin) &&
                                                         right_edge(pin.item) <= num(width - margin)));
    }

    // Pads and jogs keep Gat.b from the gates and pads of other columns
    void poly_spacing() {
        struct Poly {
            Item item;
            int first, last;  // the gates it belongs to
        };
        std::vector<Poly> polys;
        for (int g = 0; g < rows.columns; ++g)
            polys.push_back({{gate_line(g), rows.gates[g].x0.coef, rows.gates[g].x0.coef, -1, -1, context.bool_val(true)}, g, g});
        for (auto& p : pads)
            polys.push_back({{pad_poly(p), rows.gates[p.gate].x0.coef, rows.gates[p.gate].x0.coef, -1, -1, p.chosen},
                             p.gate, p.gate});
        for (auto& j : jogs)
            polys.push_back({{jog_poly(j), rows.gates[j.gate].x0.coef, rows.gates[j.gate + 1].x0.coef, -1, -1, j.chosen},
                             j.gate, j.gate + 1});
        for (size_t i = 0; i < polys.size(); ++i) {
            const Poly& a = polys[i];
            if (!a.item.present.is_true()) {
                const int64_t margin = (t.gat_b + 1) / 2;
                solver.add(z3::implies(a.item.present, left_edge(a.item) >= num(margin) &&
                                                           right_edge(a.item) <= num(width - margin)));
            }
            for (size_t j = i + 1; j < polys.size(); ++j) {
                const Poly& b = polys[j];
                if (a.item.present.is_true() && b.item.present.is_true()) continue;  // gate lines: the gaps keep them
                if (a.last >= b.first && b.last >= a.first) continue;                 // one gate's own poly
                int64_t need = x_gap_needed(a.item.rect, b.item.rect, t.gat_b);
                if (need < 0 || !may_meet(a.item, b.item, need)) continue;
                solver.add(z3::implies(a.item.present && b.item.present, apart(a.item, b.item, need)));
            }
        }
    }

    // Every used point of a net is reached from the net's first terminal along its own edges,
    // with a depth that falls along the path, so that no loop supports itself
    void connection() {
        const int nets_count = static_cast<int>(nets.size());
        std::vector<std::vector<std::pair<int, int>>> neighbours(point_count);
        for (size_t k = 0; k < edges.size(); ++k) {
            neighbours[edges[k].a].push_back({edges[k].b, static_cast<int>(k)});
            neighbours[edges[k].b].push_back({edges[k].a, static_cast<int>(k)});
        }
        for (int m = 0; m < nets_count; ++m) {
            std::vector<z3::expr> root(point_count, context.bool_val(false));
            int first_site = -1;
            for (size_t s = 0; s < rows.sites.size() && first_site < 0; ++s)
                if (rows.sites[s].net == nets[m]) first_site = static_cast<int>(s);
            if (first_site >= 0) {
                const ContactSite& site = rows.sites[first_site];
                for (size_t c = 0; c < site.choices.size(); ++c)
                    root[point(site_column[first_site], site.choices[c].track)] = contact[first_site][c];
            } else {
                z3::expr earlier = context.bool_val(false);
                for (int g = 0; g < rows.columns; ++g) {
                    if (rows.gates[g].net != nets[m]) continue;
                    for (auto& p : pads)
                        if (p.gate == g) {
                            int a = point(gate_column[g], rows.band[p.band]);
                            root[a] = root[a] || (p.chosen && !earlier);
                        }
                    earlier = earlier || has_pad[g];
                }
            }
            for (int a = 0; a < point_count; ++a) {
                z3::expr via = context.bool_val(false);
                for (auto& [b, k] : neighbours[a])
                    via = via || (edge_uses[k][m] && reach[b][m] && depth[b][m] < depth[a][m]);
                solver.add(z3::implies(reach[a][m], root[a] || via));
                solver.add(z3::implies(root[a], reach[a][m] && depth[a][m] == 0));
                solver.add(uses[a][m] == reach[a][m]);
            }
        }
    }

    static std::string text(z3::check_result r) { return r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown"; }

    Routed solve() {
        z3::expr_vector used(context);
        for (auto& per_net : edge_uses)
            for (auto& e : per_net) used.push_back(e);

        // Solve within the try's limit, then ask for fewer Metal1 grid edges. Each improvement
        // step is given a quarter of what the first route spent, or what remains of the try's
        // limit. z3 checks a limit between its own steps and counts the new bound's encoding
        // too, so a step may report more than it was given.
        std::ostringstream steps;
        z3::check_result result = z3_check(context, solver);
        uint64_t spent = z3_rlimit_used(solver);
        const uint64_t feasibility = spent;
        steps << "step 0 (feasibility) = " << text(result) << ", rlimit " << rlimit << ", rlimit used " << spent << "\n";
        if (result == z3::unsat)
            throw UnroutableError(cell.file + ": " + cell.name + ": z3 proves no route at " + std::to_string(width) +
                                  " nm (" + std::to_string(width / t.site) + " sites), rlimit used " + std::to_string(spent),
                                  spent);
        if (result == z3::unknown)
            throw StoppedError(cell.file + ": " + cell.name + ": z3 stopped at its route rlimit " + std::to_string(rlimit) +
                                   " with no route at " + std::to_string(width / t.site) + " sites (" +
                                   solver.reason_unknown() + ")",
                               spent);
        z3::model best = solver.get_model();
        auto edges_in = [&](z3::model& m) {
            int n = 0;
            for (unsigned k = 0; k < used.size(); ++k) n += m.eval(used[k], true).is_true();
            return n;
        };
        int best_edges = edges_in(best);
        std::string last = "not proved: every step found fewer edges";
        for (int step = 1; step <= kImproveSteps; ++step) {
            if (spent >= rlimit) {
                last = "stopped: the try's limit is spent";
                break;
            }
            const uint64_t given = std::min<uint64_t>(rlimit - spent, std::max<uint64_t>(feasibility / kImproveShare, 1));
            solver.push();
            solver.add(z3::atmost(used, static_cast<unsigned>(best_edges - 1)));
            solver.set(limits(given));
            z3::check_result r = z3_check(context, solver);
            uint64_t now = z3_rlimit_used(solver);
            steps << "step " << step << " (fewer than " << best_edges << " edges) = " << text(r) << ", rlimit " << given
                  << ", rlimit used " << now - spent << "\n";
            spent = now;
            if (r == z3::sat) {
                best = solver.get_model();
                best_edges = edges_in(best);
                solver.pop();
                continue;
            }
            solver.pop();
            last = r == z3::unsat ? "proved: no route on this grid has fewer edges"
                                  : "stopped at its rlimit: fewer edges not proved impossible";
            break;
        }
        Routed out = read_back(best, best_edges, steps.str(), last);
        out.spent = spent;
        return out;
    }

    Routed read_back(z3::model& model, int used_edges, const std::string& steps, const std::string& last) {
        Routed out;
        out.width = width;
        out.edges = used_edges;
        for (auto& w : widen) out.steps.push_back(model.eval(w, true).get_numeral_int64());
        auto moved = [&](Rect r, const std::vector<int>& coef) {
            Position p{0, coef};
            int64_t dx = p.at(out.steps);
            return Rect{r.x0 + dx, r.y0, r.x1 + dx, r.y1};
        };
        auto on = [&](const z3::expr& e) { return model.eval(e, true).is_true(); };
        std::vector<int64_t> xs(column_count);
        for (int c = 0; c < column_count; ++c) xs[c] = columns[c].at(out.steps);
        const int64_t h = t.m1_a / 2;

        // Metal1: points, edges, caps, straps, pads and pins
        for (int a = 0; a < point_count; ++a)
            for (size_t m = 0; m < nets.size(); ++m)
                if (on(uses[a][m])) {
                    int64_t x = xs[a % column_count], y = track_y(a / column_count);
                    out.shapes.push_back({t.metal1, {x - h, y - h, x + h, y + h}, nets[m]});
                }
        for (size_t k = 0; k < edges.size(); ++k)
            for (size_t m = 0; m < nets.size(); ++m)
                if (on(edge_uses[k][m])) {
                    int64_t xa = xs[edges[k].a % column_count], ya = track_y(edges[k].a / column_count);
                    int64_t xb = xs[edges[k].b % column_count], yb = track_y(edges[k].b / column_count);
                    out.shapes.push_back({t.metal1, {std::min(xa, xb) - h, std::min(ya, yb) - h, std::max(xa, xb) + h,
                                                     std::max(ya, yb) + h}, nets[m]});
                }
        std::ostringstream sites;
        for (size_t s = 0; s < rows.sites.size(); ++s) {
            const ContactSite& site = rows.sites[s];
            for (size_t c = 0; c < site.choices.size(); ++c) {
                if (!on(contact[s][c])) continue;
                int track = site.choices[c].track;
                out.contacts.push_back({static_cast<int>(s), track_y(track)});
                sites << "contact " << (site.pmos ? "pmos" : "nmos") << " region " << site.region
                      << (site.piece ? "b" : "") << " " << site.net << " = " << um(track_y(track)) << " um\n";
                if (rail(site.net)) {
                    bool vertical = rows.band.size() > 1;
                    out.shapes.push_back({t.metal1, moved(strap_rect(static_cast<int>(s), track, vertical), site.x.coef), site.net});
                    if (!vertical)
                        out.shapes.push_back({t.metal1, moved(cap_rect(site.x.base + t.cnt_a / 2, track_y(track), false),
                                                              site.x.coef), site.net});
                } else {
                    int64_t x = site.x.base + t.cnt_a / 2;
                    out.shapes.push_back({t.metal1, moved(cap_rect(x, track_y(track), on(cap_vertical[s])), site.x.coef),
                                          site.net});
                }
            }
        }
        std::ostringstream gates;
        for (auto& p : pads) {
            if (!on(p.chosen)) continue;
            const auto& coef = rows.gates[p.gate].x0.coef;
            int64_t x = gate_centre(p.gate) + pad_offset(p.gate, p.shift), y = track_y(rows.band[p.band]);
            const std::string& net = rows.gates[p.gate].net;
            out.shapes.push_back({t.gatpoly, moved(pad_poly(p), coef), net});
            out.shapes.push_back({t.cont, moved({x - t.cnt_a / 2, y - t.cnt_a / 2, x + t.cnt_a / 2, y + t.cnt_a / 2}, coef), net});
            out.shapes.push_back({t.metal1, moved(cap_rect(x, y, on(pad_vertical[p.gate])), coef), net});
            gates << "gate_contact " << placement.cols[p.gate].key << " = " << um(y) << " um"
                  << (p.shift < 0 ? ", left of its gate" : p.shift > 0 ? ", right of its gate" : "") << "\n";
        }
        for (auto& j : jogs) {
            if (!on(j.chosen)) continue;
            Rect r = jog_poly(j);
            int64_t dl = Position{0, rows.gates[j.gate].x0.coef}.at(out.steps);
            int64_t dr = Position{0, rows.gates[j.gate + 1].x0.coef}.at(out.steps);
            out.shapes.push_back({t.gatpoly, {r.x0 + dl, r.y0, r.x1 + dr, r.y1}, rows.gates[j.gate].net});
            gates << "poly_jog " << placement.cols[j.gate].key << " " << placement.cols[j.gate + 1].key << " = "
                  << um(track_y(rows.band[j.band])) << " um\n";
        }
        for (auto& p : pins) {
            if (!on(p.chosen)) continue;
            bool already = false;
            for (auto& pin : out.pins) already |= pin.net == nets[p.net];
            if (already) continue;
            Rect r = pin_rect(p);
            r.x0 += Position{0, columns[p.first].coef}.at(out.steps);
            r.x1 += Position{0, columns[p.last].coef}.at(out.steps);
            bool output = std::find(cell.outputs.begin(), cell.outputs.end(), nets[p.net]) != cell.outputs.end();
            out.pins.push_back({nets[p.net], output, r});
            out.shapes.push_back({t.metal1, r, nets[p.net]});
        }

        // Report
        std::ostringstream r;
        r << "method = z3 grid router: contacts, gate contacts, poly jogs, Metal1 and pins chosen by z3 on tracks by zone, "
             "with z3-chosen gap widening; feasibility, then up to "
          << kImproveSteps << " steps for fewer Metal1 grid edges\n";
        r << "try_rlimit = " << rlimit << " (this try)\n";
        r << steps;
        r << "last_step = " << last << "\n";
        r << "metal1_edges = " << used_edges << "\n";
        r << "grid = " << column_count << " x " << track_count << " points, " << nets.size() << " nets\n";
        r << rows.report;
        r << "widened_nm =";
        for (auto s : out.steps) r << " " << s * kWidenStepNm;
        r << "\nextra_sites = " << extra_sites << "\n";
        r << "width_sites = " << width / t.site << "\n";
        r << "width_um = " << um(width) << "\n";
        r << sites.str() << gates.str();
        out.report = r.str();
        return out;
    }
};

}  // namespace

int64_t pin_length(const Template& t) {
    // Via1 centres span the pitch less one grid step, so every offset on the grid finds one
    int64_t length = t.v1_a + 2 * t.v1_c1 + t.metal2_x_pitch - t.grid;
    return (length + t.grid - 1) / t.grid * t.grid;
}

namespace {

// Whether a vertical strip of the Metal1 is covered whole over some run of `height`.
bool strip_holds(int64_t x0, int64_t x1, const std::vector<Rect>& rects, int64_t height) {
    std::set<int64_t> cuts{x0, x1};
    for (auto& r : rects)
        for (int64_t x : {r.x0, r.x1})
            if (x > x0 && x < x1) cuts.insert(x);
    std::vector<int64_t> xs(cuts.begin(), cuts.end());
    std::vector<std::pair<int64_t, int64_t>> runs{{INT64_MIN / 4, INT64_MAX / 4}};
    for (size_t i = 0; i + 1 < xs.size(); ++i) {
        // The y runs that cover this slab, merged
        std::vector<std::pair<int64_t, int64_t>> slab;
        for (auto& r : rects)
            if (r.x0 <= xs[i] && xs[i + 1] <= r.x1) slab.push_back({r.y0, r.y1});
        std::sort(slab.begin(), slab.end());
        std::vector<std::pair<int64_t, int64_t>> merged;
        for (auto& run : slab)
            if (!merged.empty() && run.first <= merged.back().second)
                merged.back().second = std::max(merged.back().second, run.second);
            else
                merged.push_back(run);

        // Keep what every slab so far covers
        std::vector<std::pair<int64_t, int64_t>> both;
        for (auto& a : runs)
            for (auto& b : merged) {
                int64_t lo = std::max(a.first, b.first), hi = std::min(a.second, b.second);
                if (hi > lo) both.push_back({lo, hi});
            }
        runs = both;
        if (runs.empty()) return false;
    }
    for (auto& run : runs)
        if (run.second - run.first >= height) return true;
    return false;
}

}  // namespace

int offsets_without_via(const std::vector<Rect>& metal, int64_t width, const Template& t) {
    int missing = 0;
    for (bool mirrored : {false, true}) {
        std::vector<Rect> shapes = metal;
        if (mirrored)
            for (auto& r : shapes) r = {width - r.x1, r.y0, width - r.x0, r.y1};
        for (int64_t offset = 0; offset < t.metal2_x_pitch; offset += t.grid) {
            bool found = false;
            for (int64_t x = offset; x <= width && !found; x += t.metal2_x_pitch)
                // A Via1 with its endcaps along x, or along y, anywhere up the Metal1
                for (bool along_x : {true, false}) {
                    int64_t ex = t.v1_a / 2 + (along_x ? t.v1_c1 : t.v1_c);
                    int64_t ey = t.v1_a / 2 + (along_x ? t.v1_c : t.v1_c1);
                    found = found || strip_holds(x - ex, x + ex, shapes, 2 * ey);
                }
            missing += !found;
        }
    }
    return missing;
}

// Round up, so that a [route] rlimit under four still gives each try a count
uint64_t try_share(const Cell& cell) { return (cell.route_rlimit + kTryShare - 1) / kTryShare; }

Routed route_rows(const Cell& cell, const Placement& p, const Template& t, const RowDrawing& rows, int extra_sites,
                  uint64_t rlimit) {
    return Router(cell, p, t, rows, extra_sites, rlimit ? rlimit : try_share(cell)).run();
}

}  // namespace kocgen
