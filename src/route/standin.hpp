// kocgen: drawing and wiring of a placed cell. This release holds a stand-in router: two
// Metal1 tracks of the platform's grid between the NMOS and PMOS rows carry every
// connection, each net on one track, chosen in a fixed order; column gaps grow until the
// drawn shapes keep the template's rule values. The z3 router (plan, Section 8) replaces it.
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

// The router cannot draw this column order; another order may route.
struct OrderError : RouteError {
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
    std::map<std::string, int> track_of;  // net -> band track (0 lower, 1 upper)
    int iterations = 0;                   // gap-growing steps taken
    RowGeom geom;                         // each region's drawn diffusion, for annotation
    std::string report;                   // text for build/kocgen/NAME/route.txt
};

// The step budget of the gap-growing loop (a count, never seconds).
constexpr int kRouteStepLimit = 2000;

DrawnCell draw_standin(const Cell& cell, const Placement& p, const Template& t);

// How many placements the router may turn down before the cell fails (a count).
constexpr int kPlaceRetries = 8;

struct PlacedCell {
    Placement placement;
    DrawnCell drawn;
    std::vector<std::string> refused;  // why each earlier placement was not drawn
};

// Place with z3 (the cell's rlimit), draw; an order the router cannot draw is excluded and
// the cell is placed again, up to kPlaceRetries times; past that, an error naming the cell.
PlacedCell place_and_route(const Cell& cell, const Template& t);

// Grid points (x on the Metal2 tracks, y on the Metal1 tracks of the platform) where a
// Via1 with its Metal1 enclosures fits inside the rectangle, in the cell's own frame.
int access_points(const Rect& r, const Template& t);

}  // namespace kocgen
