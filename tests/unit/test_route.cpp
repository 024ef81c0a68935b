// The z3 router and the retry loop around it
#include <gtest/gtest.h>

#include <functional>

#include "testutil.hpp"

#include "flow/flow.hpp"
#include "geom/cover.hpp"
#include "place/z3place.hpp"

using namespace kocgen;
using kocgen::test::slurp;
using kocgen::test::tmpl;

namespace {

Cell c2_1() { return kocgen::test::cell_of("cells/C2_1/C2_1.cell"); }
Cell short_keeper() { return kocgen::test::cell_of("tests/cases/short_keeper.cell"); }

Placement placed(const Cell& c, std::vector<std::string> order) {
    PlaceOptions o;
    o.rlimit = c.rlimit;
    o.order = std::move(order);
    return place_z3(c, tmpl(), o);
}

std::string error_of(const std::function<void()>& f) {
    try {
        f();
    } catch (const std::exception& e) {
        return e.what();
    }
    return "";
}

std::vector<Rect> metal_of(const Layout& layout, const std::string& net) {
    std::vector<Rect> out;
    for (auto& s : layout.shapes)
        if (s.layer == tmpl().metal1 && s.net == net) out.push_back(s.rect);
    return out;
}

}  // namespace

TEST(Route, C2_1Routes) {
    Cell c = c2_1();
    PlacedCell pc = place_and_route(c, tmpl());
    EXPECT_EQ(pc.drawn.width % tmpl().site, 0);
    ASSERT_EQ(pc.drawn.pins.size(), 3u);
    for (auto& p : pc.drawn.pins)
        EXPECT_EQ(offsets_without_via(metal_of(pc.drawn.layout, p.net), pc.drawn.width, tmpl()), 0) << p.net;
    for (const char* line : {"step 0 (feasibility) = sat", "last_step = ", "tracks = ", "orders_tried = ", "widths_tried = "})
        EXPECT_NE(pc.drawn.report.find(line), std::string::npos) << line;
}

// In the order keeper x.A x.B Y.x, C2_1 with its earlier 0.50 um keeper does not route in its
// placed width (6 sites) and does in one more.
TEST(Route, NeedsOneMoreSite) {
    Cell c = short_keeper();
    Placement p = placed(c, {"keeper", "x.A", "x.B", "Y.x"});
    EXPECT_EQ(p.sites, 6);
    std::string e = error_of([&] { draw_cell(c, p, tmpl(), 0); });
    EXPECT_NE(e.find("z3 proves no route at 2880 nm (6 sites)"), std::string::npos) << e;
    DrawnCell d = draw_cell(c, p, tmpl(), 1);
    EXPECT_EQ(d.width, 7 * tmpl().site);
}

// Each retry bound: the case at the bound routes, one short of it fails by name.
TEST(Route, WidthRetryBound) {
    Cell c = short_keeper();
    EXPECT_NO_THROW(place_and_route(c, tmpl(), RetryLimits{4, 1}));
    std::string e = error_of([&] { place_and_route(c, tmpl(), RetryLimits{4, 0}); });
    EXPECT_NE(e.find("SHORTKEEPER: no route in 2 orders of 0 breaks and 6 sites (at most 4), each grown by up to 0 sites"),
              std::string::npos) << e;
}

TEST(Route, OrderRetryBound) {
    // A22OI's first order of 6 sites does not route; its second does
    Cell c = kocgen::test::cell_of("tests/cases/routing/a22oi.cell");
    PlacedCell pc = place_and_route(c, tmpl(), RetryLimits{2, 0});
    EXPECT_NE(pc.drawn.report.find("orders_tried = 2"), std::string::npos) << pc.drawn.report;
    std::string e = error_of([&] { place_and_route(c, tmpl(), RetryLimits{1, 0}); });
    EXPECT_NE(e.find("A22OI: no route in 1 orders of 0 breaks and 6 sites (at most 1)"), std::string::npos) << e;
}

TEST(Route, RlimitTooSmallFails) {
    Cell c = short_keeper();
    Placement p = placed(c, {"keeper", "x.A", "x.B", "Y.x"});
    c.route_rlimit = 4000;
    std::string e = error_of([&] { draw_cell(c, p, tmpl(), 1); });
    EXPECT_NE(e.find("SHORTKEEPER: z3 stopped at its route rlimit 1000 with no route at 7 sites"), std::string::npos) << e;
    c.route_rlimit = 3;  // a try's quarter rounds up to a count of one
    EXPECT_EQ(try_share(c), 1u);
    e = error_of([&] { draw_cell(c, p, tmpl(), 1); });
    EXPECT_NE(e.find("z3 stopped at its route rlimit 1 with no route"), std::string::npos) << e;
    c.route_rlimit = 0;
    e = error_of([&] { draw_cell(c, p, tmpl(), 1); });
    EXPECT_NE(e.find("no [route] rlimit"), std::string::npos) << e;
}

// A try stopped at its share refuses that try alone, and the loop goes on to the next
TEST(Route, StoppedTryGivesWayToTheNext) {
    Cell c = kocgen::test::cell_of("tests/cases/routing/jog_share.cell");
    PlacedCell pc = place_and_route(c, tmpl());
    ASSERT_EQ(pc.tries.size(), 2u);
    EXPECT_EQ(pc.tries[0].result, "unknown");
    EXPECT_EQ(pc.tries[0].extra_sites, 0);
    EXPECT_EQ(pc.tries[1].result, "sat");
    EXPECT_EQ(pc.tries[1].extra_sites, 0);
    EXPECT_EQ(pc.tries[0].rlimit, c.route_rlimit / 4);
    EXPECT_EQ(pc.spent, pc.tries[0].spent + pc.tries[1].spent);
    EXPECT_NE(pc.drawn.report.find("try 1 = "), std::string::npos) << pc.drawn.report;
    EXPECT_NE(pc.drawn.report.find(": unknown, rlimit " + std::to_string(c.route_rlimit / 4)), std::string::npos);
}

// The whole loop stops once its rlimit is spent, however many tries the bounds still allow
TEST(Route, LoopEndsWithinItsRlimit) {
    Cell c = kocgen::test::cell_of("tests/cases/routing/jog_share.cell");
    c.route_rlimit = 5600000;  // a share of 1,400,000 a try, too little for either order
    std::string e = error_of([&] { place_and_route(c, tmpl()); });
    EXPECT_NE(e.find("no route within the [route] rlimit 5600000 of the whole retry loop, spent in 4 tries"),
              std::string::npos)
        << e;
    EXPECT_NE(e.find("stopped at its route rlimit 1400000 with no route at 6 sites"), std::string::npos) << e;
    EXPECT_EQ(e.find("+1 sites"), std::string::npos) << e;
}

TEST(Route, NetOfOneTerminalFails) {
    Cell c = c2_1();
    Placement p = placed(c, {"keeper", "x.A", "x.B", "Y.x"});
    c.ports.push_back("Z");  // a port that reaches nothing: its pin would be its only terminal
    std::string e = error_of([&] { draw_cell(c, p, tmpl(), 1); });
    EXPECT_NE(e.find("net Z has one terminal only"), std::string::npos) << e;
}

TEST(Route, GarbledInputFails) {
    std::string text = slurp("cells/C2_1/C2_1.cell");
    text.replace(text.find("rlimit = 64000000"), 17, "rlimit = \"many\"");
    std::string e = error_of([&] { parse_cell(text, "case.cell", tmpl()); });
    EXPECT_NE(e.find("route.rlimit must be a positive whole number"), std::string::npos) << e;
    EXPECT_NE(e.find("case.cell:"), std::string::npos) << e;

    // A placement whose regions do not match its columns
    Cell c = c2_1();
    Placement p = placed(c, {"keeper", "x.A", "x.B", "Y.x"});
    Placement short_rows = p;
    short_rows.preg.pop_back();
    e = error_of([&] { draw_cell(c, short_rows, tmpl(), 1); });
    EXPECT_NE(e.find("the placement's regions do not match"), std::string::npos) << e;

    // A drawing with no band track, one with a contact on a track it does not have, none at all
    RowDrawing rows = draw_rows(c, p, tmpl());
    RowDrawing no_band = rows;
    no_band.band.clear();
    e = error_of([&] { route_rows(c, p, tmpl(), no_band, 1); });
    EXPECT_NE(e.find("no band track"), std::string::npos) << e;
    RowDrawing stray = rows;
    stray.sites[0].choices[0].track = 99;
    e = error_of([&] { route_rows(c, p, tmpl(), stray, 1); });
    EXPECT_NE(e.find("a track it does not have"), std::string::npos) << e;
    e = error_of([&] { route_rows(c, p, tmpl(), RowDrawing{}, 1); });
    EXPECT_NE(e.find("the drawing"), std::string::npos) << e;
}

// The fill adds contacts only where the region's own Activ and its own net's Metal1 cover them.
TEST(Route, ContactFillStaysOnItsOwnStrap) {
    Cell c = c2_1();
    Placement p = placed(c, {"keeper", "x.A", "x.B", "Y.x"});
    RowDrawing rows = draw_rows(c, p, tmpl());
    Routed routed = route_rows(c, p, tmpl(), rows, 1);
    Diffusion diffusion = draw_diffusion(c, p, tmpl(), rows, routed.steps);
    std::vector<Shape> contacts = fill_contacts(rows, routed, diffusion.shapes, tmpl());
    EXPECT_GE(contacts.size(), routed.contacts.size());
    std::vector<Rect> activ;
    for (auto& s : diffusion.shapes)
        if (s.layer == tmpl().activ) activ.push_back(s.rect);
    for (auto& contact : contacts) {
        std::vector<Rect> own;
        for (auto& s : routed.shapes)
            if (s.layer == tmpl().metal1 && s.net == contact.net) own.push_back(s.rect);
        Rect r = contact.rect;
        EXPECT_TRUE(covered(r, own)) << contact.net << " " << r.x0 << " " << r.y0;
        EXPECT_TRUE(covered({r.x0 - tmpl().cnt_c, r.y0 - tmpl().cnt_c, r.x1 + tmpl().cnt_c, r.y1 + tmpl().cnt_c}, activ));
    }

    // Take the x net's Metal1 away: its contacts have no strap of their own, and the fill refuses
    Routed stripped = routed;
    for (auto& s : stripped.shapes)
        if (s.net == "x") s.net = "Y";
    std::string e = error_of([&] { fill_contacts(rows, stripped, diffusion.shapes, tmpl()); });
    EXPECT_NE(e.find("the contact of x"), std::string::npos) << e;
}

// A pin run of pin_length takes a Via1 at every offset, both ways round; one grid step short,
// it misses some; a run too thin for a Via1's enclosure misses them all.
TEST(Route, PinOffsets) {
    const Template& t = tmpl();
    const int64_t half = t.v1_a / 2 + t.v1_c, width = 10 * t.site, offsets = t.metal2_x_pitch / t.grid;
    Rect run{1000, 1440 - half, 1000 + pin_length(t), 1440 + half};
    EXPECT_EQ(offsets_without_via({run}, width, t), 0);
    Rect shorter = run;
    shorter.x1 -= t.grid;
    EXPECT_EQ(offsets_without_via({shorter}, width, t), 2);  // one offset as placed, one mirrored
    Rect thin = run;
    thin.y1 -= t.grid;
    EXPECT_EQ(offsets_without_via({thin}, width, t), 2 * offsets);
    EXPECT_EQ(offsets_without_via({}, width, t), 2 * offsets);
    // Two halves that meet make one run
    Rect left = run, right = run;
    left.x1 = right.x0 = 1300;
    EXPECT_EQ(offsets_without_via({left, right}, width, t), 0);
}

// The jog case: A drives two neighbouring columns, and one pad serves both through a poly jog
// on a band track between their gates.
TEST(Route, PolyJogJoinsTwoColumnsOfOneInput) {
    const Template& t = tmpl();
    Cell c = kocgen::test::cell_of("tests/cases/routing/jog.cell");
    PlacedCell pc = place_and_route(c, t);
    ASSERT_NE(pc.drawn.report.find("poly_jog "), std::string::npos) << pc.drawn.report;
    std::vector<Rect> lines, jogs;
    for (auto& s : pc.drawn.layout.shapes)
        if (s.layer == t.gatpoly && s.net == "A") (s.rect.height() > t.height / 2 ? lines : jogs).push_back(s.rect);
    ASSERT_EQ(lines.size(), 2u);
    bool joined = false;
    for (auto& j : jogs)
        joined |= j.height() < 2 * (t.cnt_a / 2 + t.cnt_d) && j.x0 <= std::min(lines[0].x1, lines[1].x1) &&
                  j.x1 >= std::max(lines[0].x0, lines[1].x0);
    EXPECT_TRUE(joined);
}

// A pin cut one grid step short misses a Via1 at some offset, and the cell is refused.
TEST(Route, PinShortOfAnOffsetFails) {
    const Template& t = tmpl();
    Cell c = c2_1();
    PlacedCell pc = place_and_route(c, t);
    EXPECT_NO_THROW(check_pins(c, t, pc.drawn.layout, pc.drawn.pins, pc.drawn.width));
    Layout cut = pc.drawn.layout;
    for (auto& s : cut.shapes)
        if (s.layer == t.metal1 && s.net == "A") s.net = "elsewhere";
    Pin& a = pc.drawn.pins[0].net == "A" ? pc.drawn.pins[0] : pc.drawn.pins[1].net == "A" ? pc.drawn.pins[1] : pc.drawn.pins[2];
    Rect run = a.rect;
    run.x1 = run.x0 + pin_length(t) - t.grid;
    cut.shapes.push_back({t.metal1, run, "A"});
    std::string e = error_of([&] { check_pins(c, t, cut, pc.drawn.pins, pc.drawn.width); });
    EXPECT_NE(e.find("pin A takes no Via1 at 2 track offsets"), std::string::npos) << e;
    std::vector<Pin> none;
    e = error_of([&] { check_pins(c, t, pc.drawn.layout, none, pc.drawn.width); });
    EXPECT_NE(e.find("port A has no pin"), std::string::npos) << e;
}
