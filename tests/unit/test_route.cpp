// The z3 router: a cell that routes, one that needs one more site, one that does not route
// within the retry count, an rlimit too small, a net of one terminal, and garbled inputs.
#include <gtest/gtest.h>

#include <functional>

#include "testutil.hpp"

#include "place/z3place.hpp"
#include "route/route.hpp"

using namespace kocgen;
using kocgen::test::slurp;
using kocgen::test::tmpl;

namespace {

Cell c2_1() { return kocgen::test::cell_of("cells/C2_1/C2_1.cell"); }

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

}  // namespace

TEST(Route, C2_1Routes) {
    Cell c = c2_1();
    PlacedCell pc = place_and_route(c, tmpl());
    EXPECT_EQ(pc.drawn.width % tmpl().site, 0);
    EXPECT_EQ(pc.drawn.pins.size(), 3u);
    for (auto& p : pc.drawn.pins) EXPECT_GE(access_points(p.rect, tmpl()), 2) << p.net;
    EXPECT_NE(pc.drawn.report.find("step 0 (feasibility) = sat"), std::string::npos);
    EXPECT_NE(pc.drawn.report.find("last_step = "), std::string::npos);
}

// In the order Y.x keeper x.A x.B, C2_1 does not route in its placed width (6 sites) and does
// in one more: the gate contacts of x.A and Y.x need room beside the straps of x and Y.
TEST(Route, NeedsOneMoreSite) {
    Cell c = c2_1();
    Placement p = placed(c, {"Y.x", "keeper", "x.A", "x.B"});
    EXPECT_EQ(p.sites, 6);
    std::string e = error_of([&] { route_cell(c, p, tmpl(), 0); });
    EXPECT_NE(e.find("z3 proves no route at 2880 nm (6 sites)"), std::string::npos) << e;
    DrawnCell d = route_cell(c, p, tmpl(), 1);
    EXPECT_EQ(d.width, 7 * tmpl().site);
}

TEST(Route, UnroutableWithinTheRetryCountFails) {
    // The lecture gate: five pins and a net that recurs in the NMOS row; neither Euler order
    // routes in Metal1 alone within three more sites, and the next placement has a break.
    std::string text = slurp("tests/cases/lecture_gate.cell") + "\n[route]\nrlimit = 50000000\n";
    Cell c = parse_cell(text, "lecture_gate.cell", tmpl());
    std::string e = error_of([&] { place_and_route(c, tmpl()); });
    EXPECT_NE(e.find("LECTURE: the least placement left after 2 refused orders has 1 diffusion break, which"), std::string::npos) << e;
    EXPECT_NE(e.find("+3 sites"), std::string::npos) << e;
}

TEST(Route, RlimitTooSmallFails) {
    Cell c = c2_1();
    c.route_rlimit = 1000;
    Placement p = placed(c, {"Y.x", "keeper", "x.A", "x.B"});
    std::string e = error_of([&] { route_cell(c, p, tmpl(), 1); });
    EXPECT_NE(e.find("C2_1: z3 stopped at its route rlimit 1000 with no route"), std::string::npos) << e;
    c.route_rlimit = 0;
    e = error_of([&] { route_cell(c, p, tmpl(), 1); });
    EXPECT_NE(e.find("no [route] rlimit"), std::string::npos) << e;
}

TEST(Route, NetOfOneTerminalFails) {
    Cell c = c2_1();
    Placement p = placed(c, {"Y.x", "keeper", "x.A", "x.B"});
    c.ports.push_back("Z");  // a port that reaches nothing: its pin would be its only terminal
    std::string e = error_of([&] { route_cell(c, p, tmpl(), 1); });
    EXPECT_NE(e.find("net Z has one terminal only"), std::string::npos) << e;
}

TEST(Route, GarbledInputFails) {
    std::string text = slurp("cells/C2_1/C2_1.cell");
    text.replace(text.find("rlimit = 3500000"), 16, "rlimit = \"many\"");
    std::string e = error_of([&] { parse_cell(text, "case.cell", tmpl()); });
    EXPECT_NE(e.find("route.rlimit must be a positive whole number"), std::string::npos) << e;
    EXPECT_NE(e.find("case.cell:"), std::string::npos) << e;
    Cell c = c2_1();
    Placement p = placed(c, {"Y.x", "keeper", "x.A", "x.B"});
    p.preg.pop_back();  // a placement whose regions do not match its columns
    e = error_of([&] { route_cell(c, p, tmpl(), 1); });
    EXPECT_NE(e.find("the placement's regions do not match"), std::string::npos) << e;
}
