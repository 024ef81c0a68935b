// The drawn C2_1, its LEF, a cell with breaks, and cases that must fail
#include <gtest/gtest.h>

#include "testutil.hpp"

#include <algorithm>
#include <set>

#include "lef/lef.hpp"
#include "netlist/cellfile.hpp"
#include "flow/flow.hpp"
#include "place/z3place.hpp"

using namespace kocgen;
using kocgen::test::slurp;
using kocgen::test::tmpl;

namespace {

struct Built {
    Cell cell;
    Placement place;
    DrawnCell drawn;
};

Built build(const std::string& text) {
    Built b;
    b.cell = parse_cell(text, "case.cell", tmpl());
    PlacedCell pc = place_and_route(b.cell, tmpl());
    b.place = pc.placement;
    b.drawn = pc.drawn;
    return b;
}

}  // namespace

TEST(Layout, C2_1RowsShareEveryDiffusion) {
    Built b = build(slurp("cells/C2_1/C2_1.cell"));
    EXPECT_EQ(b.place.breaks, 0);
    std::multiset<std::string> n, p;
    for (auto& r : b.place.nreg) n.insert(r.net + (r.contacted ? "" : "~"));
    for (auto& r : b.place.preg) p.insert(r.net + (r.contacted ? "" : "~"));
    EXPECT_EQ(n, (std::multiset<std::string>{"Y", "VSS", "x", "n1~", "VSS"}));
    EXPECT_EQ(p, (std::multiset<std::string>{"Y", "VDD", "x", "p1~", "VDD"}));
}

TEST(Layout, C2_1SizeAndPins) {
    const Template& t = tmpl();
    Built b = build(slurp("cells/C2_1/C2_1.cell"));
    EXPECT_EQ(b.drawn.height, t.height);
    EXPECT_EQ(b.drawn.width % t.site, 0);
    ASSERT_EQ(b.drawn.pins.size(), 3u);
    for (auto& pin : b.drawn.pins) {
        std::vector<Rect> metal;
        for (auto& s : b.drawn.layout.shapes)
            if (s.layer == t.metal1 && s.net == pin.net) metal.push_back(s.rect);
        EXPECT_EQ(offsets_without_via(metal, b.drawn.width, t), 0) << pin.net;
        EXPECT_GE(pin.rect.width(), pin_length(t)) << pin.net;
        // Pins sit between the rails, clear of them by M1.e
        EXPECT_GE(pin.rect.y0, t.rail_width / 2 + t.m1_e) << pin.net;
        EXPECT_LE(pin.rect.y1, t.height - t.rail_width / 2 - t.m1_e) << pin.net;
        EXPECT_GE(pin.rect.x0, t.m1_b / 2) << pin.net;
        EXPECT_LE(pin.rect.x1, b.drawn.width - t.m1_b / 2) << pin.net;
    }
}

TEST(Layout, EveryShapeOnTheGrid) {
    const Template& t = tmpl();
    Built b = build(slurp("cells/C2_1/C2_1.cell"));
    for (auto& s : b.drawn.layout.shapes) {
        EXPECT_EQ(s.rect.x0 % t.grid, 0);
        EXPECT_EQ(s.rect.y0 % t.grid, 0);
        EXPECT_EQ(s.rect.x1 % t.grid, 0);
        EXPECT_EQ(s.rect.y1 % t.grid, 0);
    }
}

TEST(Layout, LefCoversEveryMetal1Shape) {
    const Template& t = tmpl();
    Built b = build(slurp("cells/C2_1/C2_1.cell"));
    std::string lef = lef_text(b.cell, b.drawn, t);
    size_t rects = 0, m1 = 0;
    for (size_t at = lef.find(" RECT "); at != std::string::npos; at = lef.find(" RECT ", at + 1)) ++rects;
    for (auto& s : b.drawn.layout.shapes) m1 += s.layer == t.metal1;
    EXPECT_EQ(rects, m1);
    EXPECT_NE(lef.find("SIZE 3.36 BY 3.78 ;"), std::string::npos);
    EXPECT_NE(lef.find("SHAPE ABUTMENT"), std::string::npos);
}

// tests/cases/three_gates.cell has a break in each row: two Activ ends at least Act.b apart,
// each with a contact.
TEST(Layout, BreakIsDrawnAsTwoContactedEnds) {
    const Template& t = tmpl();
    Cell c = kocgen::test::cell_of("tests/cases/three_gates.cell");
    PlacedCell pc = place_and_route(c, t);
    ASSERT_EQ(pc.placement.breaks, 2);
    std::vector<Rect> gates, contacts;
    for (auto& s : pc.drawn.layout.shapes) {
        if (s.layer == t.gatpoly && s.rect.height() > t.height / 2) gates.push_back(s.rect);
        if (s.layer == t.cont) contacts.push_back(s.rect);
    }
    std::sort(gates.begin(), gates.end(), [](const Rect& a, const Rect& b) { return a.x0 < b.x0; });
    ASSERT_EQ(gates.size(), pc.placement.cols.size());
    int ends = 0;
    for (bool pmos : {false, true}) {
        const auto& regions = pmos ? pc.placement.preg : pc.placement.nreg;
        for (size_t k = 0; k < regions.size(); ++k) {
            if (!regions[k].brk) continue;
            ++ends;
            const RegionGeom& g = (pmos ? pc.drawn.geom.p : pc.drawn.geom.n)[k];
            int64_t left = gates[k - 1].x1, right = gates[k].x0;
            EXPECT_GE(g.len, t.cnt_f + t.cnt_a + t.cnt_c);
            EXPECT_GE(g.right_len, t.cnt_f + t.cnt_a + t.cnt_c);
            EXPECT_GE(right - left - g.len - g.right_len, t.act_b);
            // A contact in each end, in this row
            int in_left = 0, in_right = 0;
            for (auto& r : contacts) {
                if ((r.y0 > t.nwell_y0) != pmos || r.y0 < 0 || r.y1 > t.height) continue;
                in_left += r.x0 >= left && r.x1 <= left + g.len;
                in_right += r.x0 >= right - g.right_len && r.x1 <= right;
            }
            EXPECT_GE(in_left, 1);
            EXPECT_GE(in_right, 1);
        }
    }
    EXPECT_EQ(ends, 2);
}

// A placement stopped at its rlimit is routed all the same; where that fails, the error names
// the placement's rlimit, its use and the cell.
TEST(Layout, PlacementRlimitIsNamed) {
    Cell c = kocgen::test::cell_of("tests/cases/refused/placement_rlimit.cell");
    try {
        place_and_route(c, tmpl());
        FAIL() << "the case routed";
    } catch (const RouteError& e) {
        std::string m = e.what();
        EXPECT_NE(m.find("AOI432"), std::string::npos) << m;
        EXPECT_NE(m.find("the placement stopped at its rlimit 5000000 ([place] rlimit"), std::string::npos) << m;
        EXPECT_NE(m.find("not proved least"), std::string::npos) << m;
    }
}

// The widest NMOS the row holds (0.96 um) beside the widest PMOS (1.24 um) still leaves a
// gate-contact track in the band.
TEST(Layout, TallestFingersLeaveAGateRow) {
    std::string text = slurp("cells/C2_1/C2_1.cell");
    for (size_t k = text.find("wn = 0.74"); k != std::string::npos; k = text.find("wn = 0.74")) text.replace(k, 9, "wn = 0.96");
    for (size_t k = text.find("wp = 1.12"); k != std::string::npos; k = text.find("wp = 1.12")) text.replace(k, 9, "wp = 1.24");
    Cell c = parse_cell(text, "tall.cell", tmpl());
    PlaceOptions o;
    o.rlimit = c.rlimit;
    Placement p = place_z3(c, tmpl(), o);
    RowDrawing rows = draw_rows(c, p, tmpl());
    EXPECT_EQ(rows.nmos_zone_top, nmos_activ_ceiling(tmpl()));
    EXPECT_EQ(rows.pmos_zone_bottom, pmos_activ_floor(tmpl()));
    EXPECT_EQ(rows.band.size(), 1u);

    // Past the cell file's bound, set on the device directly: the rows refuse it
    Device* wide = nullptr;
    for (auto& d : c.devices)
        if (!d.pmos) wide = &d;
    wide->w = 1000;
    try {
        draw_rows(c, place_z3(c, tmpl(), o), tmpl());
        FAIL() << "a 1.0 um NMOS was drawn";
    } catch (const DrawError& e) {
        EXPECT_NE(std::string(e.what()).find("over its ceiling"), std::string::npos) << e.what();
    }
}
