// The drawn rows: the width model, the tracks by zone, and the contact sites
#include <gtest/gtest.h>

#include <filesystem>

#include "testutil.hpp"

#include "draw/draw.hpp"
#include "place/z3place.hpp"

using namespace kocgen;
using kocgen::test::tmpl;

namespace {

std::vector<std::string> every_case() {
    std::vector<std::string> out;
    const std::string root = KOCGEN_SOURCE_DIR;
    for (const char* folder : {"cells", "tests/cases", "tests/cases/routing"})
        for (auto& entry : std::filesystem::recursive_directory_iterator(root + "/" + folder)) {
            std::string path = entry.path().string();
            if (entry.path().extension() != ".cell" || path.find("/refused/") != std::string::npos) continue;
            if (std::string(folder) == "tests/cases" && path.find("/routing/") != std::string::npos) continue;
            out.push_back(path.substr(root.size() + 1));
        }
    return out;
}

Placement placed(const Cell& c) {
    PlaceOptions o;
    o.rlimit = c.rlimit;
    return place_z3(c, tmpl(), o);
}

}  // namespace

// The placer's width for every boundary is what the rows draw before any widening. The least
// gate positions are found here as a longest path: each gate keeps Gat.b from the one before,
// and each row's device keeps its region's gap from the row's previous device, across any empty
// slots between.
TEST(Draw, WidthModelEqualsTheDrawing) {
    const Template& t = tmpl();
    const WidthModel model(t);
    auto cases = every_case();
    ASSERT_GE(cases.size(), 16u);
    int lone_cases = 0;
    for (auto& path : cases) {
        Cell c = kocgen::test::cell_of(path);
        Placement p = placed(c);
        RowDrawing rows = draw_rows(c, p, t);
        EXPECT_EQ(rows.right_edge, p.width_nm) << path;
        EXPECT_EQ(rows.width, p.sites * t.site) << path;
        std::vector<int64_t> gap = least_gaps(p, t);
        const int n = static_cast<int>(p.cols.size());
        std::vector<int64_t> x(n, 0);
        int64_t last_edge[2] = {-1, -1};
        int last_region[2] = {-1, -1};
        bool lone = false;
        for (int k = 0; k < n; ++k) {
            x[k] = k == 0 ? model.end : x[k - 1] + p.cols[k - 1].l + model.uncontacted;
            for (bool pmos : {false, true}) {
                const Slot& s = pmos ? p.cols[k].p : p.cols[k].n;
                if (!s.dev) {
                    lone = true;
                    continue;
                }
                const auto& reg = pmos ? p.preg : p.nreg;
                if (last_edge[pmos] >= 0) {
                    const Region& r = reg[last_region[pmos]];
                    int64_t need = r.brk ? model.brk : r.contacted ? model.contacted : model.uncontacted;
                    x[k] = std::max(x[k], last_edge[pmos] + need);
                }
                last_region[pmos] = k + 1;
            }
            for (bool pmos : {false, true})
                if ((pmos ? p.cols[k].p : p.cols[k].n).dev) last_edge[pmos] = x[k] + p.cols[k].l;
        }
        lone_cases += lone;
        EXPECT_EQ(gap.front(), model.end) << path;
        EXPECT_EQ(gap.back(), model.end) << path;
        for (int k = 1; k < n; ++k) EXPECT_EQ(gap[k], x[k] - x[k - 1] - p.cols[k - 1].l) << path << " boundary " << k;
        EXPECT_EQ(x[n - 1] + p.cols[n - 1].l + model.end, p.width_nm) << path;
    }
    EXPECT_GE(lone_cases, 3);
}

// A lone device's gate line stops Gat.d short of the other row's Activ, and the other row's
// diffusion runs on under it.
TEST(Draw, LoneGateStopsShortOfTheOtherRow) {
    const Template& t = tmpl();
    for (const char* path : {"cells/ACP2_1/ACP2_1.cell", "tests/cases/routing/lone_break.cell", "tests/cases/lone_shared.cell"}) {
        Cell c = kocgen::test::cell_of(path);
        Placement p = placed(c);
        RowDrawing rows = draw_rows(c, p, t);
        Diffusion d = draw_diffusion(c, p, t, rows, std::vector<int64_t>(p.cols.size() + 1, 0));
        int lone = 0;
        for (size_t k = 0; k < p.cols.size(); ++k) {
            if (p.cols[k].p.dev) continue;
            ++lone;
            const GateColumn& g = rows.gates[k];
            EXPECT_EQ(g.y0, rows.poly_bottom) << path;
            EXPECT_EQ(g.y1, rows.pmos_zone_bottom - t.gat_d) << path;
            int64_t x0 = g.x0.base, x1 = g.x0.base + g.length;
            for (auto& s : d.shapes)
                if (s.layer == t.activ && s.rect.y0 >= rows.pmos_zone_bottom && s.rect.x0 < x1 && x0 < s.rect.x1)
                    EXPECT_GE(s.rect.y0 - g.y1, t.gat_d) << path;
        }
        EXPECT_EQ(lone, 1) << path;
    }
}

// Every zone holds a legal track for every cell, and every contact site has a track.
TEST(Draw, EveryZoneHasATrack) {
    for (auto& path : every_case()) {
        Cell c = kocgen::test::cell_of(path);
        RowDrawing rows = draw_rows(c, placed(c), tmpl());
        int nmos = 0, band = 0, pmos = 0;
        for (auto& track : rows.tracks) {
            nmos += track.zone == Zone::Nmos;
            band += track.zone == Zone::Band;
            pmos += track.zone == Zone::Pmos;
        }
        EXPECT_GE(nmos, 1) << path;
        EXPECT_GE(band, 1) << path;
        EXPECT_GE(pmos, 1) << path;
        for (auto& site : rows.sites) EXPECT_FALSE(site.choices.empty()) << path << " region " << site.region;
        for (size_t k = 1; k < rows.tracks.size(); ++k) EXPECT_GT(rows.tracks[k].y, rows.tracks[k - 1].y) << path;
    }
}

// C2_1's tracks: two over the NMOS row, two in the band, three over the PMOS row.
TEST(Draw, C2_1Tracks) {
    Cell c = kocgen::test::cell_of("cells/C2_1/C2_1.cell");
    RowDrawing rows = draw_rows(c, placed(c), tmpl());
    std::vector<int64_t> ys;
    for (auto& track : rows.tracks) ys.push_back(track.y);
    EXPECT_EQ(ys, (std::vector<int64_t>{630, 995, 1440, 1920, 2420, 2785, 3150}));
    EXPECT_NE(rows.report.find("tracks = 0.63:nmos 0.995:nmos 1.44:band 1.92:band"), std::string::npos) << rows.report;
}

// A contact beside the keeper's narrow gate, above the keeper's own width, needs the gap
// widened so that the Activ's step keeps Gat.d from the gate with Cnt.c round the contact.
TEST(Draw, NarrowNeighbourAsksForWidening) {
    const Template& t = tmpl();
    Cell c = kocgen::test::cell_of("cells/C2_1/C2_1.cell");
    PlaceOptions o;
    o.rlimit = c.rlimit;
    o.order = {"keeper", "x.A", "x.B", "Y.x"};
    Placement p = place_z3(c, t, o);
    RowDrawing rows = draw_rows(c, p, t);
    bool found = false;
    for (auto& site : rows.sites) {
        if (site.pmos || site.region != 1) continue;
        found = true;
        for (auto& choice : site.choices) {
            // (Gat.d + Cnt.c - (gap - Cont) / 2) in half steps of the widening
            int64_t need = t.gat_d + t.cnt_c - (t.cnt_f + t.cnt_a + t.cnt_f - t.cnt_a) / 2;
            EXPECT_EQ(choice.least_steps, (need + kWidenStepNm / 2 - 1) / (kWidenStepNm / 2));
        }
    }
    EXPECT_TRUE(found);
}
