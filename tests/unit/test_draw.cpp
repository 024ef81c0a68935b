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

// The placer's width for every boundary is what the rows draw before any widening.
TEST(Draw, WidthModelEqualsTheDrawing) {
    const Template& t = tmpl();
    const WidthModel model(t);
    auto cases = every_case();
    ASSERT_GE(cases.size(), 14u);
    for (auto& path : cases) {
        Cell c = kocgen::test::cell_of(path);
        Placement p = placed(c);
        RowDrawing rows = draw_rows(c, p, t);
        EXPECT_EQ(rows.right_edge, p.width_nm) << path;
        EXPECT_EQ(rows.width, p.sites * t.site) << path;
        std::vector<int64_t> gap = least_gaps(p, t);
        EXPECT_EQ(gap.front(), model.end) << path;
        EXPECT_EQ(gap.back(), model.end) << path;
        for (size_t k = 1; k + 1 < gap.size(); ++k) {
            int64_t expect = 0;
            for (auto* row : {&p.nreg, &p.preg}) {
                const Region& r = (*row)[k];
                expect = std::max(expect, r.brk ? model.brk : r.contacted ? model.contacted : model.uncontacted);
            }
            EXPECT_EQ(gap[k], expect) << path << " boundary " << k;
        }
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
