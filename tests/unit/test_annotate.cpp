// Annotation: the lecture gate's letters, the sizes, and refused inputs.
#include <gtest/gtest.h>

#include "testutil.hpp"

#include <map>

#include "annotate/annotate.hpp"
#include "draw/draw.hpp"
#include "place/z3place.hpp"
#include "flow/flow.hpp"

using namespace kocgen;
using kocgen::test::slurp;
using kocgen::test::tmpl;

namespace {

// The lecture gate, sources named as the lecture's board draws them: B's source is Y (the
// derived netlist puts every drain at the output), placed in the order D C B A.
struct Lecture {
    Cell cell;
    Placement place;
};

Lecture lecture() {
    Lecture l;
    l.cell = kocgen::test::cell_of("tests/cases/routing/lecture_gate.cell");
    for (auto& d : l.cell.devices)
        if (!d.pmos && d.gate == "B") std::swap(d.drain, d.source);
    PlaceOptions o;
    o.rlimit = l.cell.rlimit;
    o.order = {"Y.D", "Y.C", "Y.B", "Y.A"};
    l.place = place_z3(l.cell, tmpl(), o);
    return l;
}

const DeviceAnnotation& dev(const Annotation& a, const std::string& name) {
    for (auto& d : a.devices)
        if (d.name == name) return d;
    throw std::runtime_error("no device " + name);
}

}  // namespace

TEST(Annotate, LectureGateLettersAsOnTheBoard) {
    Lecture l = lecture();
    EXPECT_EQ(l.place.breaks, 0);
    Annotation a = annotate(l.cell, l.place, model_geometry(l.place, tmpl()));
    EXPECT_EQ(a.nletters, (std::vector<std::string>{"b", "aa", "as", "as", "b"}));
    EXPECT_EQ(a.pletters, (std::vector<std::string>{"b", "as", "as", "aa", "b"}));
    EXPECT_EQ(dev(a, "MN_Y.D").letters, "ba");
    EXPECT_EQ(dev(a, "MN_Y.C").letters, "aa");
    EXPECT_EQ(dev(a, "MN_Y.B").letters, "as");
    EXPECT_EQ(dev(a, "MN_Y.A").letters, "bs");
}

TEST(Annotate, ModelSizesByHand) {
    Lecture l = lecture();
    Annotation a = annotate(l.cell, l.place, model_geometry(l.place, tmpl()));
    // D (w 0.74 um): source VSS at the row end, 0.34 um long: 0.2516 um2, 2 x (0.34 + 0.74).
    const auto& d = dev(a, "MN_Y.D");
    EXPECT_NEAR(d.as, 0.34e-6 * 0.74e-6, 1e-20);
    EXPECT_NEAR(d.ps, 2 * (0.34e-6 + 0.74e-6), 1e-14);
    // Its drain n2 is uncontacted, but the PMOS row is contacted at that boundary, so it is drawn
    // as long as the boundary's gap, 0.38 um; half of it: 0.1406 um2, 1.12 um.
    EXPECT_NEAR(d.ad, 0.5 * 0.38e-6 * 0.74e-6, 1e-20);
    EXPECT_NEAR(d.pd, 0.38e-6 + 0.74e-6, 1e-14);
    // B: source Y, the contacted region of 0.38 um, half: 0.1406 um2.
    EXPECT_NEAR(dev(a, "MN_Y.B").as, 0.5 * 0.38e-6 * 0.74e-6, 1e-20);
}

TEST(Annotate, NoValueIsZero) {
    Lecture l = lecture();
    Annotation a = annotate(l.cell, l.place, model_geometry(l.place, tmpl()));
    for (auto& d : a.devices) {
        EXPECT_GT(d.as, 0) << d.name;
        EXPECT_GT(d.ad, 0) << d.name;
        EXPECT_GT(d.ps, 0) << d.name;
        EXPECT_GT(d.pd, 0) << d.name;
    }
}

TEST(Annotate, PerNetSumEqualsTheDrawnDiffusion) {
    Cell c = kocgen::test::cell_of("cells/C2_1/C2_1.cell");
    PlacedCell pc = place_and_route(c, tmpl());
    Annotation a = annotate(c, pc.placement, pc.drawn.geom);
    // Sum of the annotated areas over all devices = sum of the drawn regions (nm2 -> m2).
    double annotated = 0, drawn = 0;
    for (auto& d : a.devices) annotated += d.as + d.ad;
    for (auto* row : {&pc.drawn.geom.n, &pc.drawn.geom.p})
        for (auto& r : *row) drawn += (r.area + r.right_area) * 1e-18;
    EXPECT_NEAR(annotated, drawn, 1e-21);
}

TEST(Annotate, GarbledPlacementFails) {
    Lecture l = lecture();
    RowGeom g = model_geometry(l.place, tmpl());
    Placement bad = l.place;
    bad.nreg.pop_back();  // one region short of its columns
    EXPECT_THROW(annotate(l.cell, bad, g), AnnotateError);
    EXPECT_THROW(model_geometry(bad, tmpl()), AnnotateError);
    RowGeom short_g = g;
    short_g.p.pop_back();
    EXPECT_THROW(annotate(l.cell, l.place, short_g), AnnotateError);
    RowGeom zero = g;
    zero.n[1].area = 0;  // a region of no size would annotate a 0
    EXPECT_THROW(annotate(l.cell, l.place, zero), AnnotateError);
}

TEST(Annotate, MissingPlacementFails) {
    Lecture l = lecture();
    EXPECT_THROW(annotate(l.cell, Placement{}, RowGeom{}), AnnotateError);
    Placement partial = l.place;
    partial.cols.pop_back();
    partial.nreg.pop_back();
    partial.preg.pop_back();
    RowGeom g = model_geometry(partial, tmpl());
    EXPECT_THROW(annotate(l.cell, partial, g), AnnotateError);  // a device is not placed
}

// An uncontacted region facing a contacted one in the other row is as long as the boundary's
// gap, the wider of the two rows' (the poly runs straight through both).
TEST(Annotate, RegionTakesTheBoundarysGap) {
    Cell c = kocgen::test::cell_of("tests/cases/routing/a21oi.cell");
    PlaceOptions o;
    o.rlimit = c.rlimit;
    Placement p = place_z3(c, tmpl(), o);
    RowGeom g = model_geometry(p, tmpl());
    const WidthModel model(tmpl());
    int facing = 0;
    for (size_t k = 1; k + 1 < p.nreg.size(); ++k) {
        bool n_open = !p.nreg[k].contacted && !p.nreg[k].brk, p_open = !p.preg[k].contacted && !p.preg[k].brk;
        if (n_open == p_open) continue;
        ++facing;
        EXPECT_EQ((n_open ? g.n : g.p)[k].len, model.contacted) << k;
    }
    EXPECT_GT(facing, 0);
}

// A region that passes an empty slot is measured whole, gate edge to gate edge, in the model
// and in the drawing, and each device beside it takes half. In LONESHARED the PMOS row's VDD runs
// from x.A past B's empty slot to Y.x: 180 + 130 + 380 = 690 nm.
TEST(Annotate, PassingRegionMeasuredWhole) {
    const Template& t = tmpl();
    Cell c = kocgen::test::cell_of("tests/cases/lone_shared.cell");
    PlaceOptions o;
    o.rlimit = c.rlimit;
    Placement p = place_z3(c, t, o);
    RowGeom model = model_geometry(p, t);
    RowDrawing rows = draw_rows(c, p, t);
    Diffusion drawn = draw_diffusion(c, p, t, rows, std::vector<int64_t>(p.cols.size() + 1, 0));
    int passing = 0;
    for (size_t k = 1; k + 1 < p.preg.size(); ++k) {
        const Region& r = p.preg[k];
        if (r.passed || r.end || r.brk || !p.preg[k + 1].passed) continue;
        ++passing;
        EXPECT_EQ(r.net, "VDD");
        EXPECT_EQ(model.p[k].len, 690);
        EXPECT_EQ(drawn.geom.p[k].len, 690);
        EXPECT_EQ(drawn.geom.p[k].area, model.p[k].area);
        Annotation a = annotate(c, p, model);
        const Slot& left = p.cols[k - 1].p;
        const Slot& right = p.cols[device_right_of(p, k, true)].p;
        double half = 0.5 * model.p[k].area * 1e-18;
        const DeviceAnnotation& l = dev(a, left.dev->name);
        const DeviceAnnotation& rr = dev(a, right.dev->name);
        EXPECT_NEAR(left.flipped ? l.as : l.ad, half, 1e-22);
        EXPECT_NEAR(right.flipped ? rr.ad : rr.as, half, 1e-22);
    }
    EXPECT_EQ(passing, 1);
}

TEST(Annotate, SpiceNames) {
    EXPECT_EQ(spice_name("MN_x.A"), "XMN_x_A");
    EXPECT_EQ(spice_name("MP_Y.x#2"), "XMP_Y_x_2");
}
