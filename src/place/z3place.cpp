#include "place/z3place.hpp"

#include <algorithm>
#include <map>
#include <set>

#include <z3++.h>

#include "graph/rowgraph.hpp"
#include "place/z3common.hpp"

namespace kocgen {
namespace {

// The nets that need a contact wherever they share a region in this row: rails, ports,
// gates, nets of the other row, and nets of more than two terminals in this row.
std::set<std::string> contacted_nets(const Cell& cell, bool pmos) {
    std::set<std::string> out{"VDD", "VSS"};
    out.insert(cell.ports.begin(), cell.ports.end());
    std::map<std::string, int> degree;
    for (auto& d : cell.devices) {
        out.insert(d.gate);
        if (d.pmos != pmos) {
            out.insert(d.drain);
            out.insert(d.source);
        } else {
            ++degree[d.drain];
            ++degree[d.source];
        }
    }
    for (auto& [net, k] : degree)
        if (k > 2) out.insert(net);
    return out;
}

std::vector<Column> columns_of(const Cell& cell) {
    std::vector<Column> cols;
    std::map<std::string, size_t> at;
    for (auto& d : cell.devices) {
        if (!at.count(d.column)) {
            at[d.column] = cols.size();
            cols.push_back(Column{d.column, d.gate, d.l, {}, {}});
        }
        Column& c = cols[at[d.column]];
        Slot& s = d.pmos ? c.p : c.n;
        if (s.dev) throw PlaceError(cell.file + ": " + cell.name + ": column " + d.column + " holds two " +
                                    (d.pmos ? "PMOS" : "NMOS") + " devices");
        s.dev = &d;
    }
    bool nmos = false, pmos = false;
    for (auto& c : cols) {
        nmos = nmos || c.n.dev;
        pmos = pmos || c.p.dev;
        if (!c.n.dev || !c.p.dev) continue;
        if (c.n.dev->gate != c.p.dev->gate) throw PlaceError(cell.file + ": column " + c.key + " joins two gate nets");
        if (c.n.dev->l != c.p.dev->l) throw PlaceError(cell.file + ": column " + c.key + " has two channel lengths");
    }
    if (!nmos || !pmos)
        throw PlaceError(cell.file + ": " + cell.name + ": the " + (nmos ? "PMOS" : "NMOS") + " row holds no device");
    return cols;
}

}  // namespace

Placement place_z3(const Cell& cell, const Template& t, const PlaceOptions& opt) {
    if (opt.rlimit == 0) throw PlaceError(cell.file + ": " + cell.name + ": no rlimit for the z3 placer");
    Placement pl;
    pl.cols = columns_of(cell);
    const int n = static_cast<int>(pl.cols.size());
    const WidthModel wm(t);
    RowGraph gn = row_graph(cell.devices, false), gp = row_graph(cell.devices, true);
    pl.lower_bound_breaks = gn.least_breaks + gp.least_breaks;
    pl.rlimit = opt.rlimit;

    std::map<std::string, int> net_id;
    auto id = [&](const std::string& s) {
        auto it = net_id.find(s);
        if (it != net_id.end()) return it->second;
        int k = static_cast<int>(net_id.size());
        net_id[s] = k;
        return k;
    };
    for (auto& d : cell.devices) {
        id(d.drain);
        id(d.source);
    }

    z3_fixed_seeds();
    z3::context ctx;
    z3::optimize o(ctx);
    o.set(z3_rlimit(ctx, opt.rlimit));

    std::vector<z3::expr> pos, fn, fp;
    for (int c = 0; c < n; ++c) {
        pos.push_back(ctx.int_const(("pos_" + std::to_string(c)).c_str()));
        fn.push_back(ctx.bool_const(("flip_n_" + std::to_string(c)).c_str()));
        fp.push_back(ctx.bool_const(("flip_p_" + std::to_string(c)).c_str()));
        o.add(pos[c] >= 0 && pos[c] < n);
    }
    if (n > 1) {
        z3::expr_vector all(ctx);
        for (auto& p : pos) all.push_back(p);
        o.add(z3::distinct(all));
        if (opt.order.empty()) o.add(pos[0] < pos[1]);  // a row and its mirror are one answer
    }
    if (!opt.order.empty()) {
        if (static_cast<int>(opt.order.size()) != n)
            throw PlaceError(cell.file + ": " + cell.name + ": the fixed order names " +
                             std::to_string(opt.order.size()) + " columns, the cell has " + std::to_string(n));
        for (int c = 0; c < n; ++c) {
            auto it = std::find(opt.order.begin(), opt.order.end(), pl.cols[c].key);
            if (it == opt.order.end())
                throw PlaceError(cell.file + ": " + cell.name + ": the fixed order does not name column " + pl.cols[c].key);
            o.add(pos[c] == static_cast<int>(it - opt.order.begin()));
        }
    }
    for (auto& order : opt.excluded) {
        // Exclude the order and its mirror.
        z3::expr fwd = ctx.bool_val(true), mirror = ctx.bool_val(true);
        for (int c = 0; c < n; ++c) {
            auto it = std::find(order.begin(), order.end(), pl.cols[c].key);
            if (it == order.end()) throw PlaceError(cell.file + ": excluded order does not name column " + pl.cols[c].key);
            int k = static_cast<int>(it - order.begin());
            fwd = fwd && pos[c] == k;
            mirror = mirror && pos[c] == n - 1 - k;
        }
        o.add(!fwd && !mirror);
    }

    // Net ids at each position, per row (-1 where the row has no device there)
    auto has = [&](int c, bool pmos) { return slot_of(pl, c, pmos).dev != nullptr; };
    bool lone = false;
    for (int c = 0; c < n; ++c) lone = lone || !has(c, false) || !has(c, true);
    auto net_at = [&](int i, bool pmos, bool right) {
        z3::expr e = ctx.int_val(-1);
        for (int c = n - 1; c >= 0; --c) {
            if (!has(c, pmos)) continue;
            const Device& d = *slot_of(pl, c, pmos).dev;
            const z3::expr& f = pmos ? fp[c] : fn[c];
            // flip false: source left, drain right; flip true: drain left, source right.
            z3::expr side = right ? z3::ite(f, ctx.int_val(id(d.source)), ctx.int_val(id(d.drain)))
                                  : z3::ite(f, ctx.int_val(id(d.drain)), ctx.int_val(id(d.source)));
            e = z3::ite(pos[c] == i, side, e);
        }
        return e;
    };
    auto present = [&](int i, bool pmos) {
        z3::expr e = ctx.bool_val(false);
        for (int c = 0; c < n; ++c)
            if (has(c, pmos)) e = e || pos[c] == i;
        return e;
    };
    auto length_at = [&](int i) {
        z3::expr e = ctx.int_val(static_cast<int>(pl.cols[n - 1].l));
        for (int c = n - 2; c >= 0; --c) e = z3::ite(pos[c] == i, ctx.int_val(static_cast<int>(pl.cols[c].l)), e);
        return e;
    };
    const std::set<std::string> contacted[2] = {contacted_nets(cell, false), contacted_nets(cell, true)};
    auto contacted_net = [&](bool pmos, const z3::expr& net) {
        z3::expr con = ctx.bool_val(false);
        for (auto& name : contacted[pmos])
            if (net_id.count(name)) con = con || net == ctx.int_val(net_id[name]);
        return con;
    };
    auto gap_of = [&](const z3::expr& sh, const z3::expr& con) {
        return z3::ite(sh, z3::ite(con, ctx.int_val(static_cast<int>(wm.contacted)),
                                   ctx.int_val(static_cast<int>(wm.uncontacted))),
                       ctx.int_val(static_cast<int>(wm.brk)));
    };
    z3::expr breaks = ctx.int_val(0);
    z3::expr width = ctx.int_val(static_cast<int>(2 * wm.end));
    for (auto& c : pl.cols) width = width + ctx.int_val(static_cast<int>(c.l));
    std::vector<std::vector<z3::expr>> share(2);
    if (!lone) {
        for (int i = 0; i + 1 < n; ++i) {
            std::vector<z3::expr> gaps;
            for (bool pmos : {false, true}) {
                z3::expr r = net_at(i, pmos, true), l = net_at(i + 1, pmos, false);
                z3::expr sh = ctx.bool_const(((pmos ? "share_p_" : "share_n_") + std::to_string(i)).c_str());
                share[pmos].push_back(sh);
                // Two facing terminals of different nets never share a diffusion.
                o.add(z3::implies(sh, r == l));
                gaps.push_back(gap_of(sh, contacted_net(pmos, r)));
                breaks = breaks + z3::ite(sh, ctx.int_val(0), ctx.int_val(1));
            }
            width = width + z3::ite(gaps[0] >= gaps[1], gaps[0], gaps[1]);
        }
    } else {
        // Each row's last device up to a position: its right net (-1: none yet) and right edge.
        // A region that passes empty slots spans the gaps and lengths under it, and the extra
        // width it needs goes into slack of the boundaries it spans.
        std::vector<z3::expr> x;  // each position's left gate edge
        x.push_back(ctx.int_val(static_cast<int>(wm.end)));
        std::vector<z3::expr> slack;
        for (int i = 0; i + 1 < n; ++i) {
            slack.push_back(ctx.int_const(("slack_" + std::to_string(i)).c_str()));
            o.add(slack[i] >= 0);
        }
        std::vector<std::vector<z3::expr>> last_net(2), last_edge(2), here(2);
        for (bool pmos : {false, true})
            for (int i = 0; i < n; ++i) here[pmos].push_back(present(i, pmos));
        for (int i = 0; i + 1 < n; ++i) {
            std::vector<z3::expr> gaps;
            for (bool pmos : {false, true}) {
                z3::expr prev_net = i == 0 ? net_at(0, pmos, true)
                                           : z3::ite(here[pmos][i], net_at(i, pmos, true), last_net[pmos][i - 1]);
                last_net[pmos].push_back(prev_net);
                z3::expr l = net_at(i + 1, pmos, false);
                z3::expr sh = ctx.bool_const(((pmos ? "share_p_" : "share_n_") + std::to_string(i)).c_str());
                share[pmos].push_back(sh);
                // Two facing terminals of different nets never share a diffusion, across an empty slot too
                o.add(z3::implies(sh, prev_net == l && l >= 0));
                z3::expr pair = here[pmos][i + 1] && prev_net >= 0;
                gaps.push_back(z3::ite(here[pmos][i] && here[pmos][i + 1], gap_of(sh, contacted_net(pmos, prev_net)),
                                       ctx.int_val(static_cast<int>(wm.uncontacted))));
                breaks = breaks + z3::ite(pair && !sh, ctx.int_val(1), ctx.int_val(0));
            }
            z3::expr gap = z3::ite(gaps[0] >= gaps[1], gaps[0], gaps[1]);
            width = width + gap + slack[i];
            x.push_back(x[i] + length_at(i) + gap + slack[i]);
        }
        for (bool pmos : {false, true}) {
            for (int i = 0; i < n; ++i) {
                z3::expr edge = x[i] + length_at(i);
                last_edge[pmos].push_back(i == 0 ? edge : z3::ite(here[pmos][i], edge, last_edge[pmos][i - 1]));
            }
            for (int i = 0; i + 1 < n; ++i) {
                z3::expr prev_net = last_net[pmos][i];
                z3::expr across = here[pmos][i + 1] && !here[pmos][i] && prev_net >= 0;
                z3::expr need = gap_of(share[pmos][i], contacted_net(pmos, prev_net));
                o.add(z3::implies(across, x[i + 1] - last_edge[pmos][i] >= need));
            }
        }
    }
    z3::expr sites = ctx.int_const("sites");
    o.add(sites * ctx.int_val(static_cast<int>(t.site)) >= width);
    o.add((sites - 1) * ctx.int_val(static_cast<int>(t.site)) < width);
    o.add(breaks >= pl.lower_bound_breaks);
    if (opt.breaks >= 0) o.add(breaks == opt.breaks);
    if (opt.sites >= 0) o.add(sites == opt.sites);
    z3::optimize::handle hb = o.minimize(breaks);
    z3::optimize::handle hs = o.minimize(sites);

    z3::check_result res = z3_check(ctx, o);
    pl.rlimit_used = z3_rlimit_used(o);
    if (res == z3::unsat)
        throw PlaceError(cell.file + ": " + cell.name + ": z3 finds no placement (unsat)");
    z3::model m(ctx);
    try {
        m = o.get_model();
    } catch (const z3::exception&) {
        throw PlaceError(cell.file + ": " + cell.name + ": z3 stopped at its rlimit " + std::to_string(opt.rlimit) +
                         " with no valid placement");
    }
    if (m.size() == 0)
        throw PlaceError(cell.file + ": " + cell.name + ": z3 stopped at its rlimit " + std::to_string(opt.rlimit) +
                         " with no valid placement");
    pl.minimal = res == z3::sat;
    if (!pl.minimal) {
        z3::expr lb = o.lower(hs);
        pl.sites_lower_bound = lb.is_numeral() ? lb.get_numeral_int64() : 0;
    }
    (void)hb;

    // Read the order and flips back.
    std::vector<int> at(n, -1);
    for (int c = 0; c < n; ++c) {
        int p = m.eval(pos[c], true).get_numeral_int();
        at[p] = c;
    }
    std::vector<Column> ordered;
    for (int i = 0; i < n; ++i) {
        Column col = pl.cols[at[i]];
        for (bool pmos : {false, true}) {
            Slot& s = pmos ? col.p : col.n;
            if (!s.dev) continue;
            s.flipped = m.eval(pmos ? fp[at[i]] : fn[at[i]], true).is_true();
            s.left = s.flipped ? s.dev->drain : s.dev->source;
            s.right = s.flipped ? s.dev->source : s.dev->drain;
        }
        ordered.push_back(col);
    }
    pl.cols = ordered;
    // Regions and breaks, from the model's choices
    for (bool pmos : {false, true}) {
        const auto& con = contacted[pmos];
        std::vector<Region>& reg = pmos ? pl.preg : pl.nreg;
        for (int k = 0; k <= n; ++k) {
            Region r;
            int left = k > 0 ? k - 1 : -1;
            if (left >= 0 && !slot_of(pl, left, pmos).dev) {
                r.passed = true;
                reg.push_back(r);
                continue;
            }
            int right = device_right_of(pl, k, pmos);
            if (left < 0) {
                r.net = slot_of(pl, right, pmos).left;
                r.end = true;
            } else if (right < 0) {
                r.net = slot_of(pl, left, pmos).right;
                r.end = true;
            } else {
                r.net = slot_of(pl, left, pmos).right;
                if (m.eval(share[pmos][right - 1], true).is_true()) {
                    r.contacted = con.count(r.net) > 0;
                } else {
                    r.brk = true;
                    r.right_net = slot_of(pl, right, pmos).left;
                    (pmos ? pl.pbreaks : pl.nbreaks) += 1;
                }
            }
            reg.push_back(r);
        }
    }
    pl.width_nm = 0;
    for (auto g : least_gaps(pl, t)) pl.width_nm += g;
    for (auto& c : pl.cols) pl.width_nm += c.l;
    pl.breaks = pl.nbreaks + pl.pbreaks;
    pl.sites = static_cast<int>((pl.width_nm + t.site - 1) / t.site);
    pl.method = "z3 (optimize, lexicographic: breaks, then sites; fixed seeds; rlimit " +
                std::to_string(opt.rlimit) + ")";
    return pl;
}

}  // namespace kocgen
