// The z3 placer and the Boost.Graph checks.
#include <gtest/gtest.h>

#include "testutil.hpp"

#include "graph/rowgraph.hpp"
#include "netlist/cellfile.hpp"
#include "place/z3place.hpp"

using namespace kocgen;
using kocgen::test::slurp;
using kocgen::test::cell_of;
using kocgen::test::tmpl;

namespace {


std::vector<std::string> gates(const Placement& p) {
    std::vector<std::string> out;
    for (auto& c : p.cols) out.push_back(c.gate);
    return out;
}

Placement place(const Cell& c, uint64_t rlimit) {
    PlaceOptions o;
    o.rlimit = rlimit;
    return place_z3(c, tmpl(), o);
}

}  // namespace

TEST(Graph, LectureGateRowsAreEulerPaths) {
    Cell c = cell_of("tests/cases/routing/lecture_gate.cell");
    RowGraph n = row_graph(c.devices, false), p = row_graph(c.devices, true);
    // NMOS: A, B parallel Y-n1, C n1-n2, D n2-VSS: odd nets n2? no: Y 2, n1 3, n2 2, VSS 1.
    EXPECT_EQ(n.devices, 4);
    EXPECT_EQ(n.components, 1);
    EXPECT_EQ(n.odd, 2);
    EXPECT_EQ(n.least_breaks, 0);
    EXPECT_EQ(p.odd, 2);
    EXPECT_EQ(p.least_breaks, 0);
}

TEST(Graph, BreaksFromOddNetsAndComponents) {
    // Two disjoint NMOS (Y-VSS and Z-n1): two components, four odd nets: one break.
    std::vector<Device> d{{"a", "a", false, "Y", "A", "VSS", "VSS", 740, 130},
                          {"b", "b", false, "Z", "B", "n1", "VSS", 740, 130}};
    RowGraph g = row_graph(d, false);
    EXPECT_EQ(g.components, 2);
    EXPECT_EQ(g.odd, 4);
    EXPECT_EQ(g.least_breaks, 1);
    // Three devices on one net (a star): odd nets 4 (the centre has 3, each leaf 1): one break.
    d.push_back({"c", "c", false, "W", "C", "VSS", "VSS", 740, 130});
    d[1].source = "VSS";
    g = row_graph(d, false);
    EXPECT_EQ(g.components, 1);
    EXPECT_EQ(g.odd, 4);
    EXPECT_EQ(g.least_breaks, 1);
}

TEST(Graph, DualityHoldsForDerivedStages) {
    EXPECT_NO_THROW(check_duality(cell_of("tests/cases/routing/lecture_gate.cell")));
    EXPECT_NO_THROW(check_duality(cell_of("cells/C2_1/C2_1.cell")));
}

TEST(Graph, DualityFailsWhenThePullUpIsNotTheDual) {
    Cell c = cell_of("tests/cases/routing/lecture_gate.cell");
    // Move PMOS C from Y-VDD to p1-VDD: with only C low, neither network conducts.
    for (auto& d : c.devices)
        if (d.pmos && d.gate == "C") d.drain = "p1";
    try {
        check_duality(c);
        FAIL() << "a wrong pull-up passed";
    } catch (const GraphError& e) {
        EXPECT_NE(std::string(e.what()).find("not the pull-down's dual"), std::string::npos) << e.what();
    }
}

TEST(Graph, NetWithOneTerminalFails) {
    Cell c = cell_of("cells/C2_1/C2_1.cell");
    for (auto& d : c.devices)
        if (d.name == "MN_x.B") d.drain = "n9";  // n1 keeps one terminal, n9 too
    EXPECT_THROW(check_connected(c), GraphError);
}

TEST(Graph, NetWithNoPathToARailFails) {
    Cell c = cell_of("cells/C2_1/C2_1.cell");
    // MN_x.B loops on a net of its own (two terminals, no channel to a rail); MN_x.A
    // goes to VSS so that n1 is gone.
    for (auto& d : c.devices) {
        if (d.name == "MN_x.B") d.drain = d.source = "n9";
        if (d.name == "MN_x.A") d.source = "VSS";
    }
    try {
        check_connected(c);
        FAIL() << "a net with no path to a rail passed";
    } catch (const GraphError& e) {
        EXPECT_NE(std::string(e.what()).find("net n9 has no channel path to VDD or VSS"), std::string::npos) << e.what();
    }
    EXPECT_NO_THROW(check_connected(cell_of("cells/C2_1/C2_1.cell")));
}

TEST(Place, C2_1IsMinimalWithNoBreak) {
    Cell c = cell_of("cells/C2_1/C2_1.cell");
    Placement p = place(c, c.rlimit);
    EXPECT_TRUE(p.minimal);
    EXPECT_EQ(p.breaks, 0);
    EXPECT_EQ(p.lower_bound_breaks, 0);
    // Hand count of the width model: ends 2 x 450, gates 3 x 130 + 700, boundaries two
    // contacted (380) and one uncontacted (180): 2930 nm, 7 sites of 480 nm.
    EXPECT_EQ(p.width_nm, 2930);
    EXPECT_EQ(p.sites, 7);
}

TEST(Place, LectureGateIsAnEulerOrder) {
    Cell c = cell_of("tests/cases/routing/lecture_gate.cell");
    Placement p = place(c, 2000000);
    EXPECT_TRUE(p.minimal);
    EXPECT_EQ(p.breaks, 0);
    std::vector<std::vector<std::string>> euler{{"D", "C", "B", "A"}, {"D", "C", "A", "B"},
                                                {"A", "B", "C", "D"}, {"B", "A", "C", "D"}};
    EXPECT_NE(std::find(euler.begin(), euler.end(), gates(p)), euler.end());
}

TEST(Place, ExcludedOrderIsNotOfferedAgain) {
    Cell c = cell_of("tests/cases/routing/lecture_gate.cell");
    PlaceOptions o;
    o.rlimit = 2000000;
    Placement first = place_z3(c, tmpl(), o);
    std::vector<std::string> keys;
    for (auto& col : first.cols) keys.push_back(col.key);
    o.excluded.push_back(keys);
    Placement second = place_z3(c, tmpl(), o);
    std::vector<std::string> again;
    for (auto& col : second.cols) again.push_back(col.key);
    std::vector<std::string> mirror(keys.rbegin(), keys.rend());
    EXPECT_NE(again, keys);
    EXPECT_NE(again, mirror);
    EXPECT_EQ(second.breaks, 0);  // the other Euler order
}

TEST(Place, SmallRlimitIsAnErrorNeverALayout) {
    Cell c = cell_of("cells/C2_1/C2_1.cell");
    try {
        place(c, 100);
        FAIL() << "a placement came back from an rlimit of 100";
    } catch (const PlaceError& e) {
        EXPECT_NE(std::string(e.what()).find("C2_1: z3 stopped at its rlimit 100 with no valid placement"),
                  std::string::npos)
            << e.what();
    }
}

TEST(Place, ZeroRlimitIsRefused) {
    Cell c = cell_of("cells/C2_1/C2_1.cell");
    EXPECT_THROW(place(c, 0), PlaceError);
}

TEST(Place, BreaksMeetTheGraphBound) {
    Cell c = cell_of("tests/cases/three_gates.cell");
    Placement p = place(c, c.rlimit);
    EXPECT_TRUE(p.minimal);
    EXPECT_EQ(p.lower_bound_breaks, 2);  // one a row
    EXPECT_EQ(p.breaks, 2);
}

// ACP2_1's B has an NMOS only and takes a column of its own. The width model's sum: ends 2 x 450, gates
// 3 x 130 + 700, NMOS boundaries VSS 380, x 380 and n1 180: 2930 nm, 7 sites (its kit build,
// o21ai_1 and inv_1, takes 8).
TEST(Place, LoneDeviceTakesAColumnOfItsOwn) {
    Cell c = cell_of("cells/ACP2_1/ACP2_1.cell");
    Placement p = place(c, c.rlimit);
    EXPECT_TRUE(p.minimal);
    EXPECT_EQ(p.cols.size(), 4u);
    EXPECT_EQ(p.breaks, 0);
    EXPECT_EQ(p.width_nm, 2930);
    EXPECT_EQ(p.sites, 7);
    int lone = 0;
    for (auto& col : p.cols) {
        ASSERT_TRUE(col.n.dev) << col.key;
        if (!col.p.dev) {
            ++lone;
            EXPECT_EQ(col.key, "x.B");
        }
    }
    EXPECT_EQ(lone, 1);
}

// A lone NMOS under a PMOS break. The width model's sum: ends 2 x 450, gates 5 x 130, NMOS boundaries n1
// 180, VSS 380, Z 380 and VSS 380; the PMOS break across B's empty slot needs 890 nm gate to
// gate, where the NMOS row gives 180 + 130 + 380 = 690, so 200 more: 3070 nm, 7 sites.
TEST(Place, LoneDeviceUnderABreak) {
    Cell c = cell_of("tests/cases/routing/lone_break.cell");
    Placement p = place(c, c.rlimit);
    EXPECT_TRUE(p.minimal);
    EXPECT_EQ(p.breaks, 1);
    EXPECT_EQ(p.lower_bound_breaks, 1);
    EXPECT_EQ(p.width_nm, 3070);
    EXPECT_EQ(p.sites, 7);
    const int n = static_cast<int>(p.cols.size());
    int lone = -1;
    for (int k = 0; k < n; ++k)
        if (!p.cols[k].p.dev) lone = k;
    ASSERT_GT(lone, 0);
    ASSERT_LT(lone, n - 1);
    EXPECT_EQ(p.cols[lone].key, "x.B");
    EXPECT_TRUE(p.preg[lone].brk);
    EXPECT_TRUE(p.preg[lone + 1].passed);
    EXPECT_FALSE(p.nreg[lone + 1].passed);
    std::vector<int64_t> gap = least_gaps(p, tmpl());
    EXPECT_EQ(gap[lone] + p.cols[lone].l + gap[lone + 1], 890);
}

// Two facing nets across an empty slot share only when they are one net.
TEST(Place, RegionAcrossAnEmptySlotKeepsOneNet) {
    for (const char* path : {"tests/cases/lone_shared.cell", "tests/cases/routing/lone_break.cell", "cells/ACP2_1/ACP2_1.cell"}) {
        Cell c = cell_of(path);
        Placement p = place(c, c.rlimit);
        for (bool pmos : {false, true}) {
            const auto& reg = pmos ? p.preg : p.nreg;
            for (int k = 1; k < static_cast<int>(p.cols.size()); ++k) {
                const Region& r = reg[k];
                if (r.passed || r.end || r.brk) continue;
                int right = device_right_of(p, k, pmos);
                ASSERT_GE(right, 0) << path;
                EXPECT_EQ(r.net, slot_of(p, right, pmos).left) << path << " boundary " << k;
            }
        }
    }
}
