// kocgen: a cell from its placement to its drawn layout
#include "flow/flow.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "geom/cover.hpp"
#include "geom/units.hpp"
#include "place/z3place.hpp"

namespace kocgen {
namespace {

double distance(const Rect& a, const Rect& b) {
    int64_t dx = std::max<int64_t>({0, b.x0 - a.x1, a.x0 - b.x1});
    int64_t dy = std::max<int64_t>({0, b.y0 - a.y1, a.y0 - b.y1});
    return std::sqrt(static_cast<double>(dx) * dx + static_cast<double>(dy) * dy);
}

// The drawing keeps the rules that the model encodes; a fault here is a fault of the model,
// and stops the cell before it reaches the layout.
void check_rules(const Cell& cell, const Template& t, const std::vector<Shape>& shapes, int64_t width) {
    auto fail = [&](const std::string& m) { throw RouteError(cell.file + ": " + cell.name + ": " + m); };
    auto where = [](const Shape& s) {
        return (s.net.empty() ? std::string("a shape") : s.net) + " at " + um(s.rect.x0) + " " + um(s.rect.y0);
    };
    for (size_t i = 0; i < shapes.size(); ++i)
        for (size_t j = i + 1; j < shapes.size(); ++j) {
            const Shape& a = shapes[i];
            const Shape& b = shapes[j];
            if (!(a.layer == b.layer)) continue;
            double d = distance(a.rect, b.rect);
            std::string rule;
            if (a.layer == t.metal1 && a.net != b.net && d < t.m1_b) rule = "M1.b";
            if (a.layer == t.gatpoly && ((d > 0 && d < t.gat_b) || (d == 0 && a.net != b.net))) rule = "Gat.b";
            if (a.layer == t.cont && ((d > 0 && d < t.cnt_b) || (d == 0 && a.net != b.net))) rule = "Cnt.b";
            if (!rule.empty()) fail("the layout breaks " + rule + " between " + where(a) + " and " + where(b));
        }

    // M1.d: each net's Metal1 holds the least area (the union, on the grid of its edges)
    std::map<std::string, std::vector<Rect>> by_net;
    for (auto& s : shapes)
        if (s.layer == t.metal1) by_net[s.net].push_back(s.rect);
    for (auto& [net, rects] : by_net) {
        if (net == "VDD" || net == "VSS") continue;
        std::set<int64_t> xv, yv;
        for (auto& r : rects) {
            xv.insert(r.x0);
            xv.insert(r.x1);
            yv.insert(r.y0);
            yv.insert(r.y1);
        }
        std::vector<int64_t> xs(xv.begin(), xv.end()), ys(yv.begin(), yv.end());
        double area = 0;
        for (size_t i = 0; i + 1 < xs.size(); ++i)
            for (size_t j = 0; j + 1 < ys.size(); ++j)
                for (auto& r : rects)
                    if (r.x0 <= xs[i] && xs[i + 1] <= r.x1 && r.y0 <= ys[j] && ys[j + 1] <= r.y1) {
                        area += static_cast<double>(xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
                        break;
                    }
        if (area < t.m1_d_area) fail("Metal1 of net " + net + " covers " + std::to_string(area) + " nm2, under M1.d");
        for (auto& r : rects)
            if (r.x0 < t.m1_b / 2 || r.x1 > width - t.m1_b / 2)
                fail("Metal1 of net " + net + " comes within M1.b/2 of the cell's side");
    }
}

// Two shapes of one net closer than M1.b form a notch: bridge the gap between them, where
// nothing of the net covers it yet.
void fill_notches(std::vector<Shape>& shapes, const Template& t) {
    for (int round = 0; round < 4; ++round) {
        std::map<std::string, std::vector<Rect>> by_net;
        for (auto& s : shapes)
            if (s.layer == t.metal1 && !s.net.empty()) by_net[s.net].push_back(s.rect);
        size_t before = shapes.size();
        for (auto& [net, rects] : by_net)
            for (size_t i = 0; i < rects.size(); ++i)
                for (size_t j = i + 1; j < rects.size(); ++j) {
                    const Rect& a = rects[i];
                    const Rect& b = rects[j];
                    double d = distance(a, b);
                    if (d <= 0 || d >= t.m1_b) continue;
                    Rect bridge{std::min(a.x1, b.x1), std::min(a.y1, b.y1), std::max(a.x0, b.x0), std::max(a.y0, b.y0)};
                    if (bridge.x0 > bridge.x1) std::swap(bridge.x0, bridge.x1);
                    if (bridge.y0 > bridge.y1) std::swap(bridge.y0, bridge.y1);
                    // Where the two overlap along one axis, the bridge spans their common part
                    if (a.x0 < b.x1 && b.x0 < a.x1) bridge.x0 = std::max(a.x0, b.x0), bridge.x1 = std::min(a.x1, b.x1);
                    if (a.y0 < b.y1 && b.y0 < a.y1) bridge.y0 = std::max(a.y0, b.y0), bridge.y1 = std::min(a.y1, b.y1);
                    // Two shapes that meet only at a corner's level take a wire's width there
                    const int64_t half = t.m1_a / 2;
                    if (bridge.x0 == bridge.x1) bridge.x0 -= half, bridge.x1 += half;
                    if (bridge.y0 == bridge.y1) bridge.y0 -= half, bridge.y1 += half;
                    std::vector<Rect> now = rects;
                    for (size_t k = before; k < shapes.size(); ++k)
                        if (shapes[k].net == net) now.push_back(shapes[k].rect);
                    if (covered(bridge, now)) continue;
                    shapes.push_back({t.metal1, bridge, net});
                }
        if (shapes.size() == before) return;
    }
}

std::string order_of(const Placement& p) {
    std::string text;
    for (auto& c : p.cols) text += (text.empty() ? "" : " ") + c.key;
    return text;
}

}  // namespace

std::vector<Shape> fill_contacts(const RowDrawing& rows, const Routed& routed, const std::vector<Shape>& activ,
                                 const Template& t) {
    std::vector<Rect> diffusion;
    for (auto& s : activ)
        if (s.layer == t.activ) diffusion.push_back(s.rect);
    std::vector<Shape> out;
    const int64_t pitch = t.cnt_a + t.cnt_b, half = t.cnt_a / 2;
    for (auto& placed : routed.contacts) {
        const ContactSite& site = rows.sites.at(placed.site);
        std::vector<Rect> metal;
        for (auto& s : routed.shapes)
            if (s.layer == t.metal1 && s.net == site.net) metal.push_back(s.rect);
        const int64_t x = site.x.at(routed.steps);
        auto fits = [&](int64_t y) {
            Rect box{x, y - half, x + t.cnt_a, y + half};
            Rect in_activ{box.x0 - t.cnt_c, box.y0 - t.cnt_c, box.x1 + t.cnt_c, box.y1 + t.cnt_c};
            Rect cap_y{box.x0, box.y0 - t.m1_c1, box.x1, box.y1 + t.m1_c1};
            Rect cap_x{box.x0 - t.m1_c1, box.y0, box.x1 + t.m1_c1, box.y1};
            return covered(in_activ, diffusion) && (covered(cap_y, metal) || covered(cap_x, metal));
        };
        if (!fits(placed.y))
            throw RouteError("the contact of " + site.net + " at " + um(x) + " " + um(placed.y) +
                             " um is not inside its own Activ and Metal1");
        out.push_back({t.cont, {x, placed.y - half, x + t.cnt_a, placed.y + half}, site.net});
        for (int direction : {-1, 1})
            for (int64_t y = placed.y + direction * pitch; fits(y); y += direction * pitch)
                out.push_back({t.cont, {x, y - half, x + t.cnt_a, y + half}, site.net});
    }
    return out;
}

void check_pins(const Cell& cell, const Template& t, const Layout& layout, const std::vector<Pin>& pins, int64_t width) {
    for (auto& port : cell.ports) {
        auto it = std::find_if(pins.begin(), pins.end(), [&](const Pin& pin) { return pin.net == port; });
        if (it == pins.end()) throw RouteError(cell.file + ": " + cell.name + ": port " + port + " has no pin");
        std::vector<Rect> metal;
        for (auto& s : layout.shapes)
            if (s.layer == t.metal1 && s.net == port) metal.push_back(s.rect);
        int missing = offsets_without_via(metal, width, t);
        if (missing)
            throw RouteError(cell.file + ": " + cell.name + ": pin " + port + " takes no Via1 at " + std::to_string(missing) +
                             " track offsets");
    }
}

DrawnCell draw_cell(const Cell& cell, const Placement& p, const Template& t, int extra_sites, uint64_t rlimit) {
    RowDrawing rows;
    try {
        rows = draw_rows(cell, p, t);
    } catch (const DrawError& e) {
        throw RouteError(cell.file + ": " + e.what());
    }
    Routed routed = route_rows(cell, p, t, rows, extra_sites, rlimit);
    Diffusion diffusion = draw_diffusion(cell, p, t, rows, routed.steps);

    // Gather the layout: frame, rows, route, filled contacts
    DrawnCell out;
    out.width = routed.width;
    out.height = t.height;
    out.extra_sites = extra_sites;
    out.edges = routed.edges;
    out.spent = routed.spent;
    out.geom = diffusion.geom;
    out.pins = routed.pins;
    Layout& layout = out.layout;
    layout.name = cell.name;
    const std::vector<Shape> frame = draw_frame(t, routed.width);
    layout.shapes = frame;
    layout.shapes.insert(layout.shapes.end(), diffusion.shapes.begin(), diffusion.shapes.end());
    layout.shapes.insert(layout.shapes.end(), routed.shapes.begin(), routed.shapes.end());
    std::vector<Shape> contacts = fill_contacts(rows, routed, diffusion.shapes, t);
    out.contacts = static_cast<int>(contacts.size());
    layout.shapes.insert(layout.shapes.end(), contacts.begin(), contacts.end());
    fill_notches(layout.shapes, t);
    check_rules(cell, t, layout.shapes, routed.width);

    // Pins: each port's run takes a Via1 at every track offset, both ways round
    check_pins(cell, t, layout, out.pins, out.width);
    std::ostringstream pins;
    for (auto& pin : out.pins) {
        layout.shapes.push_back({t.metal1_pin, pin.rect, pin.net});
        layout.labels.push_back({t.metal1_text, (pin.rect.x0 + pin.rect.x1) / 2, (pin.rect.y0 + pin.rect.y1) / 2, pin.net});
        pins << "pin " << pin.net << " = " << um(pin.rect.x0) << " " << um(pin.rect.y0) << " " << um(pin.rect.x1) << " "
             << um(pin.rect.y1) << ", Via1 at every track offset\n";
    }
    const int64_t rail = t.rail_width / 2;
    layout.shapes.push_back({t.metal1_pin, {0, -rail, out.width, rail}, "VSS"});
    layout.shapes.push_back({t.metal1_pin, {0, t.height - rail, out.width, t.height + rail}, "VDD"});
    layout.labels.push_back({t.metal1_text, out.width / 2, 0, "VSS"});
    layout.labels.push_back({t.metal1_text, out.width / 2, t.height, "VDD"});

    // Probe labels sit on the first contact of the probed net
    for (auto& probe : cell.probes) {
        auto it = std::find_if(contacts.begin(), contacts.end(), [&](const Shape& s) { return s.net == probe; });
        if (it == contacts.end()) throw RouteError(cell.file + ": " + cell.name + ": probe " + probe + " has no contact to carry its label");
        layout.labels.push_back({t.metal1_text, (it->rect.x0 + it->rect.x1) / 2, (it->rect.y0 + it->rect.y1) / 2, probe});
    }

    std::ostringstream report;
    report << "cell = " << cell.name << "\n" << routed.report << "diffusion_contacts = " << out.contacts << "\n"
           << pins.str();
    out.report = report.str();
    return out;
}

namespace {

PlacedCell route_orders(const Cell& cell, const Template& t, const RetryLimits& limits, const Placement& first);

}  // namespace

PlacedCell place_and_route(const Cell& cell, const Template& t, const RetryLimits& limits) {
    PlaceOptions options;
    options.rlimit = cell.rlimit;
    const Placement first = place_z3(cell, t, options);
    try {
        return route_orders(cell, t, limits, first);
    } catch (const RouteError& e) {
        // A placement not proved least is named as a cause too
        if (first.minimal) throw;
        throw RouteError(std::string(e.what()) + "; the placement stopped at its rlimit " + std::to_string(first.rlimit) +
                         " ([place] rlimit; " + std::to_string(first.rlimit_used) + " used) with " +
                         std::to_string(first.breaks) + " diffusion breaks, not proved least (the rows' graphs bound them below at " +
                         std::to_string(first.lower_bound_breaks) + ")");
    }
}

namespace {

std::string tries_report(const Cell& cell, const PlacedCell& out) {
    std::ostringstream r;
    r << "rlimit = " << cell.route_rlimit << " (the whole retry loop; each try " << try_share(cell)
      << ", or what remains)\n";
    for (size_t k = 0; k < out.tries.size(); ++k) {
        const Try& x = out.tries[k];
        r << "try " << k + 1 << " = " << x.order << " +" << x.extra_sites << " sites: " << x.result << ", rlimit "
          << x.rlimit << ", rlimit used " << x.spent << "\n";
    }
    r << "rlimit_used = " << out.spent << "\n";
    return r.str();
}

PlacedCell route_orders(const Cell& cell, const Template& t, const RetryLimits& limits, const Placement& first) {
    PlaceOptions options;
    options.rlimit = cell.rlimit;
    PlacedCell out;
    std::vector<Placement> orders{first};
    bool more_orders = true;
    if (cell.route_rlimit == 0) throw RouteError(cell.file + ": " + cell.name + ": no [route] rlimit for the z3 router");
    const uint64_t share = try_share(cell);
    auto refusals = [&] {
        std::string why;
        for (auto& r : out.refused) why += "\n  " + r;
        return why;
    };
    for (int extra = 0; extra <= limits.sites; ++extra) {
        out.widths_tried = extra + 1;
        for (int k = 0; k < limits.orders; ++k) {
            // The next placement of equal breaks and sites, the orders tried so far excluded
            if (k >= static_cast<int>(orders.size())) {
                if (!more_orders) break;
                PlaceOptions next = options;
                next.breaks = first.breaks;
                next.sites = first.sites;
                for (auto& o : orders) {
                    next.excluded.emplace_back();
                    for (auto& c : o.cols) next.excluded.back().push_back(c.key);
                }
                try {
                    // Equal breaks and sites: as proved least as the first placement, no more
                    orders.push_back(place_z3(cell, t, next));
                    orders.back().minimal = first.minimal;
                    orders.back().sites_lower_bound = first.sites_lower_bound;
                } catch (const PlaceError& e) {
                    more_orders = false;
                    out.refused.push_back(std::string("no further order of ") + std::to_string(first.breaks) + " breaks and " +
                                          std::to_string(first.sites) + " sites: " + e.what());
                    break;
                }
            }

            // Give the try its share, or what the loop has left
            if (out.spent >= cell.route_rlimit)
                throw RouteError(cell.file + ": " + cell.name + ": no route within the [route] rlimit " +
                                 std::to_string(cell.route_rlimit) + " of the whole retry loop, spent in " +
                                 std::to_string(out.tries.size()) + " tries:" + refusals());
            const uint64_t given = std::min(share, cell.route_rlimit - out.spent);
            out.orders_tried = std::max(out.orders_tried, k + 1);
            try {
                out.drawn = draw_cell(cell, orders[k], t, extra, given);
                out.placement = orders[k];
                out.spent += out.drawn.spent;
                out.tries.push_back({order_of(orders[k]), extra, "sat", given, out.drawn.spent});
                std::ostringstream tried;
                tried << "orders_tried = " << out.orders_tried << " (at most " << limits.orders << " a width)\n"
                      << "widths_tried = " << out.widths_tried << " (at most " << limits.sites + 1 << ")\n";
                for (auto& r : out.refused) tried << "refused = " << r << "\n";
                out.drawn.report += tried.str() + tries_report(cell, out);
                return out;
            } catch (const TryError& e) {
                out.spent += e.spent;
                out.tries.push_back({order_of(orders[k]), extra, e.proved ? "unsat" : "unknown", given, e.spent});
                out.refused.push_back(order_of(orders[k]) + " +" + std::to_string(extra) + " sites: " + e.what());
            }
        }
    }
    throw RouteError(cell.file + ": " + cell.name + ": no route in " + std::to_string(out.orders_tried) +
                     " orders of " + std::to_string(first.breaks) + " breaks and " + std::to_string(first.sites) +
                     " sites (at most " + std::to_string(limits.orders) + "), each grown by up to " +
                     std::to_string(limits.sites) + " sites, in " + std::to_string(out.tries.size()) +
                     " tries spending " + std::to_string(out.spent) + " of the [route] rlimit " +
                     std::to_string(cell.route_rlimit) + ":" + refusals());
}

}  // namespace

}  // namespace kocgen
