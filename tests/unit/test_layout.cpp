// The drawn C2_1 (placed and routed by z3), its LEF, and cases that must fail.
#include <gtest/gtest.h>

#include "testutil.hpp"

#include <set>

#include "lef/lef.hpp"
#include "netlist/cellfile.hpp"
#include "route/route.hpp"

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
        EXPECT_GE(access_points(pin.rect, t), 2) << pin.net;
        // Pins sit between the rails, clear of them by M1.b.
        EXPECT_GE(pin.rect.y0, t.rail_width / 2 + t.m1_b) << pin.net;
        EXPECT_LE(pin.rect.y1, t.height - t.rail_width / 2 - t.m1_b) << pin.net;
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

TEST(Layout, AccessPointsCountsOnlyWholeVias) {
    const Template& t = tmpl();
    // A pin on y = 1.44 um just long enough for x = 0.42 and 0.84 um with the endcaps.
    Rect r{420 - 95 - 50, 1440 - 105, 840 + 95 + 50, 1440 + 105};
    EXPECT_EQ(access_points(r, t), 2);
    Rect shorter = r;
    shorter.x1 -= 5;  // one grid step short of the second via's endcap
    EXPECT_EQ(access_points(shorter, t), 1);
    Rect lower = r;
    lower.y0 += 5;  // the via's side enclosure (V1.c) is lost
    EXPECT_EQ(access_points(lower, t), 0);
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

// tests/cases/three_gates.cell has diffusion breaks: this release's router refuses to
// draw it, by name.
TEST(Layout, BreakIsRefusedByTheRouter) {
    Cell c = kocgen::test::cell_of("tests/cases/three_gates.cell");
    try {
        place_and_route(c, tmpl());
        FAIL() << "a break was drawn";
    } catch (const RouteError& e) {
        EXPECT_NE(std::string(e.what()).find("THREE: the least placement has 2 diffusion breaks, which this release's "
                                             "router does not draw"),
                  std::string::npos) << e.what();
    }
}

// A placement that stops at its rlimit is named as the cause, with the cell and the count.
TEST(Layout, PlacementRlimitIsNamed) {
    Cell c = kocgen::test::cell_of("tests/cases/refused/placement_rlimit.cell");
    try {
        place_and_route(c, tmpl());
        FAIL() << "the case routed";
    } catch (const RouteError& e) {
        std::string m = e.what();
        EXPECT_NE(m.find("placement_rlimit.cell: AOI432: the placement stopped at its rlimit 5000000 ([place] rlimit"),
                  std::string::npos) << m;
        EXPECT_NE(m.find("not proved least"), std::string::npos) << m;
        EXPECT_EQ(m.back() == ':', false) << m;
    }
}

// The widest NMOS that the band tracks leave beside C2_1's 1.12 um PMOS is 0.74 um. The base
// cell here is drawn at 0.5 um, so the case at the limit is a cell of its own.
TEST(Layout, WidthPastTheFingerLimitFails) {
    std::string base = slurp("cells/C2_1/C2_1.cell");
    for (size_t k = base.find("wn = 0.74"); k != std::string::npos; k = base.find("wn = 0.74")) base.replace(k, 9, "wn = 0.5");
    std::string at = base, past = base;
    at.replace(at.find("wn = 0.5"), 8, "wn = 0.74");
    Built b = build(at);
    int64_t widest = 0;
    for (auto& d : b.cell.devices) widest = std::max(widest, d.pmos ? int64_t{0} : d.w);
    EXPECT_EQ(widest, 740);
    past.replace(past.find("wn = 0.5"), 8, "wn = 0.745");
    try {
        build(past);
        FAIL() << "a 0.745 um NMOS was drawn";
    } catch (const RouteError& e) {
        EXPECT_NE(std::string(e.what()).find("single-finger limit"), std::string::npos) << e.what();
    }
}
