// kocgen: drawing and routing of a placed cell in z3 (plan, Section 8).
//
// The rows are drawn from the placement: Activ, contacts, the Metal1 strap over each
// contacted region (joined to its rail for VDD and VSS), and a vertical GatPoly line at each
// column. The rest is a grid for z3:
//   - x: every contact column, every gate column, and the platform's Metal2 tracks (pins);
//   - y: the platform's Metal1 tracks (make_tracks.tcl, 0.48 um) that keep M1.b and, beside
//     the 0.44 um rails, M1.e; the two between the rows are the band tracks, where the poly
//     contacts sit and pins are drawn.
// Variables: which net uses each grid point and each grid edge, and each gate's contact
// height (one of the band tracks). Constraints: one net a point; points and edges of
// different nets that would come closer than M1.b are never used together; poly contacts
// keep Gat.b, Gat.d and Cnt.b; every terminal of a net (its straps, its gate contacts, its
// pin) is reachable from the net's first terminal along its own edges, with a distance that
// falls along the path so that no loop supports itself; each port has a pin that covers two
// access points (Via1 with its enclosures) of the platform's grid on a band track.
// A feasibility model first, then a few improvement steps, each under the same rlimit and
// asking for fewer Metal1 grid edges (the contacts are fixed by the model: one a gate, and
// those of the regions; there are no vias). The report says how the last step ended.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "annotate/annotate.hpp"
#include "geom/layout.hpp"
#include "netlist/cellfile.hpp"
#include "place/placement.hpp"
#include "template/template.hpp"

namespace kocgen {

struct RouteError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// z3 proved this width unroutable (unsat): the cell may grow.
struct UnroutableError : RouteError {
    using RouteError::RouteError;
};

struct Pin {
    std::string net;
    bool output = false;
    Rect rect;  // the Metal1 pin shape (also on the Metal1 pin layer)
};

struct DrawnCell {
    Layout layout;
    int64_t width = 0, height = 0;  // nm
    std::vector<Pin> pins;
    int extra_sites = 0;            // sites added to the placed width before it routed
    int edges = 0;                  // Metal1 grid edges of the route
    RowGeom geom;                   // each region's drawn diffusion, for annotation
    std::string report;             // text for build/kocgen/NAME/route.txt
};

// How many times the width may grow by one site before the order is given up (a count).
constexpr int kWidthRetries = 3;
// How many placements (column orders) the router may give up before the cell fails.
constexpr int kPlaceRetries = 4;
// Improvement steps after the first route, each under the cell's route rlimit.
constexpr int kImproveSteps = 4;

// Route the placement in its least width plus `extra_sites` sites; z3 chooses how much each
// gap widens within that width. Throws UnroutableError on unsat, RouteError on an rlimit
// reached with no route or on any other fault, naming the cell.
DrawnCell route_cell(const Cell& cell, const Placement& p, const Template& t, int extra_sites);

struct PlacedCell {
    Placement placement;
    DrawnCell drawn;
    std::vector<std::string> refused;  // each width that did not route, and why
};

// Place with z3 (the cell's place rlimit), then route (its route rlimit). Where z3 proves the
// width unroutable, grow it one site and route again, up to kWidthRetries sites; where no such
// width routes, exclude that column order (and its mirror) and place again, up to
// kPlaceRetries placements; past that, an error naming the cell with every refusal.
PlacedCell place_and_route(const Cell& cell, const Template& t);

// Grid points (x on the Metal2 tracks, y on the Metal1 tracks of the platform) where a
// Via1 with its Metal1 enclosures fits inside the rectangle, in the cell's own frame.
int access_points(const Rect& r, const Template& t);

}  // namespace kocgen
