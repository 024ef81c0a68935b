// kocgen: a placement drawn in rows
#include "draw/draw.hpp"

#include <algorithm>
#include <sstream>

#include "geom/units.hpp"

namespace kocgen {
namespace {

int64_t ceil_to(int64_t v, int64_t g) { return v >= 0 ? (v + g - 1) / g * g : -((-v) / g * g); }
int64_t floor_to(int64_t v, int64_t g) { return v >= 0 ? v / g * g : -((-v + g - 1) / g * g); }

const Region& region_of(const Placement& p, int k, bool pmos) { return pmos ? p.preg[k] : p.nreg[k]; }

std::vector<int> moves_with(int columns, int upto_full, int half_at) {
    std::vector<int> coef(columns + 1, 0);
    for (int j = 0; j <= upto_full && j <= columns; ++j) coef[j] = 2;
    if (half_at >= 0) coef[half_at] = 1;
    return coef;
}

}  // namespace

int64_t Position::at(const std::vector<int64_t>& steps) const {
    int64_t shift = 0;
    for (size_t j = 0; j < coef.size() && j < steps.size(); ++j) shift += coef[j] * steps[j];
    return base + shift * kWidenStepNm / 2;
}

int64_t region_height(const Placement& p, const Template& t, int k, bool pmos, int piece) {
    const Region& r = region_of(p, k, pmos);
    if (r.passed) return 0;
    int64_t contact_need = t.cnt_a + 2 * t.cnt_c;
    int left_column = device_left_of(p, k, pmos), right_column = device_right_of(p, k, pmos);
    int64_t left = left_column >= 0 ? slot_of(p, left_column, pmos).dev->w : 0;
    int64_t right = right_column >= 0 ? slot_of(p, right_column, pmos).dev->w : 0;
    if (r.brk) return std::max(piece == 0 ? left : right, contact_need);
    if (r.end) return std::max(k == 0 ? right : left, contact_need);
    return std::max({left, right, r.contacted ? contact_need : int64_t{0}});
}

RowDrawing draw_rows(const Cell& cell, const Placement& p, const Template& t) {
    const int n = static_cast<int>(p.cols.size());
    RowDrawing rows;
    rows.columns = n;
    try {
        rows.gap = least_gaps(p, t);
    } catch (const PlaceError& e) {
        throw DrawError(cell.name + ": " + e.what());
    }
    for (auto& c : p.cols)
        if (!c.n.dev && !c.p.dev) throw DrawError(cell.name + ": column " + c.key + " of the placement has no device");
    const WidthModel model(t);

    // Place the gates at the least gaps
    int64_t x = 0;
    for (int c = 0; c < n; ++c) {
        x += rows.gap[c];
        rows.gates.push_back({p.cols[c].gate, {x, moves_with(n, c, -1)}, p.cols[c].l});
        x += p.cols[c].l;
    }
    rows.right_edge = x + rows.gap[n];
    rows.width = ceil_to(rows.right_edge, t.site);

    // Align both rows to the rails' side and find the zones
    rows.nmos_bottom = nmos_activ_floor(t);
    rows.pmos_top = pmos_activ_ceiling(t);
    int64_t nmos_tall = 0, pmos_tall = 0;
    for (int k = 0; k <= n; ++k)
        for (int piece = 0; piece < 2; ++piece) {
            nmos_tall = std::max(nmos_tall, region_height(p, t, k, false, piece));
            pmos_tall = std::max(pmos_tall, region_height(p, t, k, true, piece));
        }
    rows.nmos_zone_top = rows.nmos_bottom + nmos_tall;
    rows.pmos_zone_bottom = rows.pmos_top - pmos_tall;
    if (rows.nmos_zone_top > nmos_activ_ceiling(t))
        throw DrawError(cell.name + ": the NMOS row reaches " + um(rows.nmos_zone_top) + " um, over its ceiling " +
                        um(nmos_activ_ceiling(t)) + " um (NW.d, pSD.j)");
    if (rows.pmos_zone_bottom < pmos_activ_floor(t))
        throw DrawError(cell.name + ": the PMOS row reaches down to " + um(rows.pmos_zone_bottom) + " um, under its floor " +
                        um(pmos_activ_floor(t)) + " um (NW.c, pSD.c)");
    rows.poly_bottom = rows.nmos_bottom - t.gat_c;
    rows.poly_top = rows.pmos_top + t.gat_c;
    if (rows.poly_bottom - t.tap_activ_width / 2 < t.gat_d || t.height - t.tap_activ_width / 2 - rows.poly_top < t.gat_d)
        throw DrawError(cell.name + ": the gate lines come within Gat.d of a tap strip");

    // Stop a lone device's gate line Gat.d short of the other row's Activ
    for (int c = 0; c < n; ++c) {
        rows.gates[c].y0 = p.cols[c].n.dev ? rows.poly_bottom : rows.nmos_zone_top + t.gat_d;
        rows.gates[c].y1 = p.cols[c].p.dev ? rows.poly_top : rows.pmos_zone_bottom - t.gat_d;
    }

    // Tracks by zone: over each diffusion at the pitch of a contacted wire, in the band where
    // a gate contact is legal, and beside each rail where the diffusion leaves room
    // The pitch also keeps a pin's run (as tall as a Via1 with its enclosure) M1.b from a wire
    // on the next track.
    const int64_t pin_half = t.v1_a / 2 + t.v1_c;
    const int64_t pitch = std::max({t.cnt_a + t.cnt_b, t.m1_a + t.m1_b, pin_half + t.m1_a / 2 + t.m1_b});
    const int64_t contact_reach = t.cnt_a / 2 + t.cnt_c;
    const int64_t rail_low = t.rail_width / 2 + t.m1_e + t.m1_a / 2;
    const int64_t rail_high = t.height - rail_low;
    std::vector<Track> nmos, band, pmos;
    for (int64_t y = rows.nmos_bottom + contact_reach; y + contact_reach <= rows.nmos_zone_top; y += pitch)
        if (y >= rail_low) nmos.push_back({y, Zone::Nmos});
    for (int64_t y = rows.pmos_top - contact_reach; y - contact_reach >= rows.pmos_zone_bottom; y -= pitch)
        if (y <= rail_high) pmos.insert(pmos.begin(), {y, Zone::Pmos});
    const int64_t pad_half = t.cnt_a / 2 + t.cnt_d;
    const int64_t band_clear = std::max(t.cnt_e + t.cnt_a / 2, t.gat_d + pad_half);
    const int64_t band_pitch = std::max(2 * pad_half + t.gat_b, pitch);
    const int64_t band_low = ceil_to(rows.nmos_zone_top + band_clear, t.grid);
    const int64_t band_high = floor_to(rows.pmos_zone_bottom - band_clear, t.grid);
    for (int64_t y = band_low; y <= band_high; y += band_pitch) band.push_back({y, Zone::Band});
    if (band.empty())
        throw DrawError(cell.name + ": no gate-contact row: the NMOS row's top at " + um(rows.nmos_zone_top) +
                        " um and the PMOS row's bottom at " + um(rows.pmos_zone_bottom) + " um leave " +
                        um(rows.pmos_zone_bottom - rows.nmos_zone_top) + " um, under the " + um(2 * band_clear) +
                        " um a gate contact needs");
    if (nmos.empty() || nmos.front().y >= rail_low + pitch) rows.tracks.push_back({rail_low, Zone::Rail});
    for (auto* zone : {&nmos, &band, &pmos})
        for (auto& track : *zone) {
            if (track.zone == Zone::Band) rows.band.push_back(static_cast<int>(rows.tracks.size()));
            rows.tracks.push_back(track);
        }
    if (pmos.empty() || pmos.back().y <= rail_high - pitch) rows.tracks.push_back({rail_high, Zone::Rail});

    // Contact sites, with the tracks where each may take a contact
    auto add_site = [&](bool pmos_row, int k, int piece, const std::string& net, Position at, int gap,
                        int64_t per_step) {
        ContactSite site;
        site.pmos = pmos_row;
        site.region = k;
        site.piece = piece;
        site.net = net;
        site.x = at;
        site.gap = gap;
        const int64_t h = region_height(p, t, k, pmos_row, piece);
        const int64_t low = pmos_row ? rows.pmos_top - h : rows.nmos_bottom;
        const int64_t high = pmos_row ? rows.pmos_top : rows.nmos_bottom + h;
        // The neighbouring gates on the contact's side, with their distance from the contact
        struct Near {
            int64_t width, distance;
        };
        std::vector<Near> near;
        const int64_t contact_left = at.base, contact_right = at.base + t.cnt_a;
        const Region& r = region_of(p, k, pmos_row);
        const int left_column = device_left_of(p, k, pmos_row), right_column = device_right_of(p, k, pmos_row);
        bool left_gate = left_column >= 0 && (!r.brk || piece == 0);
        bool right_gate = right_column >= 0 && (!r.brk || piece == 1);
        if (left_gate)
            near.push_back({slot_of(p, left_column, pmos_row).dev->w,
                            contact_left - (rows.gates[left_column].x0.base + rows.gates[left_column].length)});
        if (right_gate)
            near.push_back({slot_of(p, right_column, pmos_row).dev->w, rows.gates[right_column].x0.base - contact_right});
        for (int track = 0; track < static_cast<int>(rows.tracks.size()); ++track) {
            const Track& tr = rows.tracks[track];
            if (tr.y - contact_reach < low || tr.y + contact_reach > high) continue;
            int64_t steps = 0;
            for (auto& g : near) {
                bool inside = pmos_row ? tr.y - contact_reach >= rows.pmos_top - g.width
                                       : tr.y + contact_reach <= rows.nmos_bottom + g.width;
                int64_t need = t.gat_d + t.cnt_c - g.distance;
                if (!inside && need > 0) steps = std::max(steps, (need + per_step - 1) / per_step);
            }
            site.choices.push_back({track, steps});
        }
        if (site.choices.empty())
            throw DrawError(cell.name + ": region " + std::to_string(k) + " of the " + (pmos_row ? "PMOS" : "NMOS") +
                            " row has no track for a contact");
        rows.sites.push_back(site);
    };
    for (bool pmos_row : {false, true}) {
        for (int k = 0; k <= n; ++k) {
            const Region& r = region_of(p, k, pmos_row);
            if (r.passed) continue;
            const int left = device_left_of(p, k, pmos_row), right = device_right_of(p, k, pmos_row);
            if (k == 0 && right == 0) {
                add_site(pmos_row, k, 0, r.net, {model.margin_a + t.cnt_c, moves_with(n, -1, -1)}, 0, kWidenStepNm);
            } else if (k == 0) {
                // A row end that passes empty slots keeps its contact beside its first gate
                const GateColumn& g = rows.gates[right];
                add_site(pmos_row, k, 0, r.net, {g.x0.base - t.cnt_f - t.cnt_a, moves_with(n, right - 1, -1)}, right,
                         kWidenStepNm);
            } else if (right < 0) {
                const GateColumn& g = rows.gates[left];
                int64_t at = g.x0.base + g.length + t.cnt_f;
                add_site(pmos_row, k, 0, r.net, {at, moves_with(n, k, -1)}, k, kWidenStepNm);
            } else if (r.brk) {
                // Each end keeps to its own gate's side of any empty slots, so no grid column
                // passes another as the gaps widen
                const GateColumn& before = rows.gates[left];
                const GateColumn& after = rows.gates[right];
                add_site(pmos_row, k, 0, r.net, {before.x0.base + before.length + t.cnt_f, moves_with(n, k - 1, k)}, k,
                         kWidenStepNm / 2);
                add_site(pmos_row, k, 1, r.right_net,
                         {after.x0.base - t.cnt_f - t.cnt_a, moves_with(n, right - 1, right)}, right, kWidenStepNm / 2);
            } else if (r.contacted && right > k) {
                // A contacted region across empty slots takes its contact beside its left gate
                const GateColumn& before = rows.gates[left];
                add_site(pmos_row, k, 0, r.net, {before.x0.base + before.length + t.cnt_f, moves_with(n, k - 1, k)}, k,
                         kWidenStepNm / 2);
            } else if (r.contacted) {
                const GateColumn& before = rows.gates[k - 1];
                int64_t left_edge = before.x0.base + before.length + floor_to((rows.gap[k] - t.cnt_a) / 2, t.grid);
                add_site(pmos_row, k, 0, r.net, {left_edge, moves_with(n, k - 1, k)}, k, kWidenStepNm / 2);
            }
        }
    }

    // Report the tracks
    std::ostringstream report;
    const char* names[] = {"nmos", "band", "pmos", "rail"};
    report << "tracks =";
    for (auto& tr : rows.tracks) report << " " << um(tr.y) << ":" << names[static_cast<int>(tr.zone)];
    report << "\nnmos_zone_um = " << um(rows.nmos_bottom) << " " << um(rows.nmos_zone_top) << "\n";
    report << "pmos_zone_um = " << um(rows.pmos_zone_bottom) << " " << um(rows.pmos_top) << "\n";
    report << "band_um = " << um(band_low) << " " << um(band_high) << "\n";
    rows.report = report.str();
    return rows;
}

Diffusion draw_diffusion(const Cell& cell, const Placement& p, const Template& t, const RowDrawing& rows,
                         const std::vector<int64_t>& steps) {
    const int n = rows.columns;
    const WidthModel model(t);
    Diffusion out;
    std::vector<int64_t> x0(n), x1(n);
    for (int c = 0; c < n; ++c) {
        x0[c] = rows.gates[c].x0.at(steps);
        x1[c] = x0[c] + rows.gates[c].length;
    }
    auto site_x = [&](bool pmos, int k, int piece) {
        for (auto& s : rows.sites)
            if (s.pmos == pmos && s.region == k && s.piece == piece) return s.x.at(steps);
        throw DrawError(cell.name + ": no contact site for region " + std::to_string(k));
    };
    for (bool pmos : {false, true}) {
        auto span = [&](int64_t h) {
            return pmos ? std::pair<int64_t, int64_t>{rows.pmos_top - h, rows.pmos_top}
                        : std::pair<int64_t, int64_t>{rows.nmos_bottom, rows.nmos_bottom + h};
        };
        auto rect = [&](int64_t a, int64_t b, int64_t h, const std::string& net) {
            auto [y0, y1] = span(h);
            out.shapes.push_back({t.activ, {a, y0, b, y1}, net});
        };

        // Channels: each device's Activ under its gate, Gat.d either side
        for (int c = 0; c < n; ++c)
            if (slot_of(p, c, pmos).dev) rect(x0[c] - t.gat_d, x1[c] + t.gat_d, slot_of(p, c, pmos).dev->w, "");

        // Regions: full height, but Gat.d short of a gate whose device is narrower
        for (int k = 0; k <= n; ++k) {
            const Region& r = region_of(p, k, pmos);
            if (r.passed) {
                (pmos ? out.geom.p : out.geom.n).push_back(RegionGeom{});
                continue;
            }
            const int left = device_left_of(p, k, pmos), right = device_right_of(p, k, pmos);
            auto width_of = [&](int column) { return column >= 0 ? slot_of(p, column, pmos).dev->w : int64_t{0}; };
            auto inset = [&](int column, int64_t h) {
                return column >= 0 && slot_of(p, column, pmos).dev->w < h ? t.gat_d : int64_t{0};
            };
            auto piece_geom = [&](int64_t a, int64_t b, int64_t h, int64_t inset_left, int64_t inset_right,
                                  int64_t width_left, int64_t width_right) {
                RegionGeom g;
                g.len = b - a;
                g.h = h;
                g.area = (g.len - inset_left - inset_right) * h + inset_left * width_left + inset_right * width_right;
                g.perim = 2 * (g.len + h);
                return g;
            };
            RegionGeom geom;
            if (r.brk) {
                int64_t h0 = region_height(p, t, k, pmos, 0), h1 = region_height(p, t, k, pmos, 1);
                int64_t a0 = x1[left], b0 = site_x(pmos, k, 0) + t.cnt_a + t.cnt_c;
                int64_t a1 = site_x(pmos, k, 1) - t.cnt_c, b1 = x0[right];
                int64_t i0 = inset(left, h0), i1 = inset(right, h1);
                rect(a0 + i0, b0, h0, r.net);
                rect(a1, b1 - i1, h1, r.right_net);
                geom = piece_geom(a0, b0, h0, i0, 0, width_of(left), 0);
                RegionGeom right_piece = piece_geom(a1, b1, h1, 0, i1, 0, width_of(right));
                geom.right_len = right_piece.len;
                geom.right_h = right_piece.h;
                geom.right_area = right_piece.area;
                geom.right_perim = right_piece.perim;
            } else {
                int64_t h = region_height(p, t, k, pmos, 0);
                int64_t a = left < 0 ? (right == 0 ? model.margin_a : site_x(pmos, k, 0) - t.cnt_c) : x1[left];
                int64_t b = right < 0 ? site_x(pmos, k, 0) + t.cnt_a + t.cnt_c : x0[right];
                int64_t ia = inset(left, h), ib = inset(right, h);
                rect(a + ia, b - ib, h, r.net);
                geom = piece_geom(a, b, h, ia, ib, width_of(left), width_of(right));
            }
            (pmos ? out.geom.p : out.geom.n).push_back(geom);
        }
    }

    // Gate lines through both rows, or a lone device's row and the band
    for (int c = 0; c < n; ++c)
        out.shapes.push_back({t.gatpoly, {x0[c], rows.gates[c].y0, x1[c], rows.gates[c].y1}, rows.gates[c].net});
    return out;
}

std::vector<Shape> draw_frame(const Template& t, int64_t width) {
    std::vector<Shape> out;
    const int64_t height = t.height, tap = t.tap_activ_width / 2, rail = t.rail_width / 2;
    out.push_back({t.prboundary, {0, 0, width, height}, ""});
    out.push_back({t.nwell, {-t.nwell_overhang, t.nwell_y0, width + t.nwell_overhang, t.nwell_y1}, ""});
    out.push_back({t.psd, {-t.psd_overhang, -t.psd_tap_half, width + t.psd_overhang, t.psd_tap_half}, ""});
    out.push_back({t.psd, {-t.psd_overhang, t.psd_pmos_y0, width + t.psd_overhang, t.psd_pmos_y1}, ""});
    out.push_back({t.activ, {0, -tap, width, tap}, "VSS"});
    out.push_back({t.activ, {0, height - tap, width, height + tap}, "VDD"});
    for (int64_t x = t.tap_cont_x0; x + t.cnt_a <= width; x += t.tap_cont_pitch) {
        out.push_back({t.cont, {x, -t.cnt_a / 2, x + t.cnt_a, t.cnt_a / 2}, "VSS"});
        out.push_back({t.cont, {x, height - t.cnt_a / 2, x + t.cnt_a, height + t.cnt_a / 2}, "VDD"});
    }
    out.push_back({t.metal1, {0, -rail, width, rail}, "VSS"});
    out.push_back({t.metal1, {0, height - rail, width, height + rail}, "VDD"});
    return out;
}

}  // namespace kocgen
