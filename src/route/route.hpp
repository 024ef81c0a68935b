// kocgen: routing of a drawn cell in z3
#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "draw/draw.hpp"
#include "geom/layout.hpp"
#include "netlist/cellfile.hpp"
#include "place/placement.hpp"
#include "template/template.hpp"

namespace kocgen {

struct RouteError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One try of the retry loop that gave no route: z3 proved the width unroutable (unsat), or
// stopped at the try's share of the rlimit. Either refuses that order at that width alone.
struct TryError : RouteError {
    TryError(const std::string& what, bool proved, uint64_t spent) : RouteError(what), proved(proved), spent(spent) {}
    bool proved;     // unsat, rather than stopped at the share
    uint64_t spent;  // z3's count
};

struct UnroutableError : TryError {
    UnroutableError(const std::string& what, uint64_t spent) : TryError(what, true, spent) {}
};

struct StoppedError : TryError {
    StoppedError(const std::string& what, uint64_t spent) : TryError(what, false, spent) {}
};

struct Pin {
    std::string net;
    bool output = false;
    Rect rect;  // the run that takes a Via1 at every track offset (also on the Metal1 pin layer)
};

// A contact that z3 placed on a contact site, at a track.
struct PlacedContact {
    int site = 0;
    int64_t y = 0;  // centre
};

struct Routed {
    int64_t width = 0;                 // nm
    std::vector<int64_t> steps;        // each gap's widening, in kWidenStepNm
    std::vector<Shape> shapes;         // Metal1, gate contacts and their GatPoly, poly jogs
    std::vector<PlacedContact> contacts;
    std::vector<Pin> pins;
    int edges = 0;                     // Metal1 grid edges
    uint64_t spent = 0;                // z3's count over feasibility and every improvement step
    std::string report;
};

// Improvement steps after the first route; each is given this share of what the first route
// spent as its limit (a count, so the answer repeats).
constexpr int kImproveSteps = 4;
constexpr uint64_t kImproveShare = 4;

// A net's Metal1 keeps to the grid columns of its terminals and this many more on either side.
constexpr int kSpanMargin = 3;

// Route the drawn rows in their width plus `extra_sites` sites, within `rlimit` (0: one try's
// share of the cell's [route] rlimit); z3 chooses how much each gap widens. Throws
// UnroutableError on unsat, StoppedError on the limit reached with no route, RouteError on any
// other fault, naming the cell.
Routed route_rows(const Cell& cell, const Placement& p, const Template& t, const RowDrawing& rows, int extra_sites,
                  uint64_t rlimit = 0);

// One try's share of the cell's [route] rlimit.
uint64_t try_share(const Cell& cell);

// The length of a pin run that takes a Via1 on a Metal2 track at any offset of the tracks.
int64_t pin_length(const Template& t);

// Of the Metal2 track offsets on the 5 nm grid, how many find no legal Via1 inside the given
// Metal1 (the union of the rectangles), in the cell as placed and mirrored about its middle.
int offsets_without_via(const std::vector<Rect>& metal, int64_t width, const Template& t);

}  // namespace kocgen
