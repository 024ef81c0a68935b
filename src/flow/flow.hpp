// kocgen: a cell from its placement to its drawn layout
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "annotate/annotate.hpp"
#include "draw/draw.hpp"
#include "geom/layout.hpp"
#include "netlist/cellfile.hpp"
#include "place/placement.hpp"
#include "route/route.hpp"
#include "template/template.hpp"

namespace kocgen {

struct DrawnCell {
    Layout layout;
    int64_t width = 0, height = 0;  // nm
    std::vector<Pin> pins;
    int extra_sites = 0;            // sites added to the placed width before it routed
    int edges = 0;                  // Metal1 grid edges of the route
    int contacts = 0;               // diffusion contacts after the fill
    uint64_t spent = 0;             // z3's count for this route
    RowGeom geom;                   // each region's drawn diffusion, for annotation
    std::string report;             // build/kocgen/NAME/route.txt
};

// How far the router may look: placements of equal breaks and sites tried at each width, and
// sites added to the placed width.
struct RetryLimits {
    int orders = 4;
    int sites = 3;
};

// One try of the retry loop: an order at a width, what z3 answered and what it spent.
struct Try {
    std::string order;
    int extra_sites = 0;
    std::string result;  // sat, unsat, or unknown (stopped at its limit)
    uint64_t rlimit = 0, spent = 0;
};

struct PlacedCell {
    Placement placement;
    DrawnCell drawn;
    std::vector<std::string> refused;  // each order and width that did not route, and why
    std::vector<Try> tries;
    int orders_tried = 0, widths_tried = 0;
    uint64_t spent = 0;                // z3's count over every try
};

// Draw and route one placement at its width plus `extra_sites`, within `rlimit` (0: one try's
// share), fill the contacts and check the result. Throws UnroutableError where z3 proves that
// width unroutable and StoppedError where it stops at the limit.
DrawnCell draw_cell(const Cell& cell, const Placement& p, const Template& t, int extra_sites, uint64_t rlimit = 0);

// Place with z3, then route. Where a width gives no route, the next placement of equal breaks
// and sites is tried (the failed orders and their mirrors excluded), up to limits.orders; then
// the width grows one site, up to limits.sites. The cell's [route] rlimit bounds the whole
// loop: each try is given a quarter of it, or what the tries before have left. Past the
// bounds, or once the rlimit is spent, an error that names the cell, the bounds and every try.
PlacedCell place_and_route(const Cell& cell, const Template& t, const RetryLimits& limits = RetryLimits{});

// Refuses a port with no pin, or whose Metal1 misses a Via1 at some offset of the Metal2 tracks.
void check_pins(const Cell& cell, const Template& t, const Layout& layout, const std::vector<Pin>& pins, int64_t width);

// Fills each placed contact's site with as many contacts as fit inside its own Activ and
// under Metal1 of its own net, at the contact pitch from the placed one.
std::vector<Shape> fill_contacts(const RowDrawing& rows, const Routed& routed, const std::vector<Shape>& activ,
                                 const Template& t);

}  // namespace kocgen
