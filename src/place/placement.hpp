// kocgen: a placed cell. The z3 placer (z3place.hpp) makes it; the router draws it; the
// report build/kocgen/NAME/place.txt records it for the brute-force enumerator's evaluation.
#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "netlist/cellfile.hpp"
#include "template/template.hpp"

namespace kocgen {

// One device in a row: which way round it sits. A lone device's column has an empty slot
// (dev null) in the other row.
struct Slot {
    const Device* dev = nullptr;
    bool flipped = false;       // false: source on the left; true: drain on the left
    std::string left, right;    // the nets of its left and right diffusion
};

struct Column {
    std::string key;    // the column key from the cell ("x.A", "keeper", ...)
    std::string gate;   // the gate net shared by both devices
    int64_t l = 0;      // channel length, nm
    Slot n, p;
};

// A row end, or the boundary between two neighbours in one row.
struct Region {
    std::string net;        // the region's net (a break: the left device's net)
    std::string right_net;  // a break: the right device's net
    bool contacted = true;  // false: shared and uncontacted
    bool end = false;       // a row end
    bool brk = false;       // a diffusion break: two ends, each contacted
    // The column to its left has no device in this row: the boundary lies inside the region
    // that starts further left and passes the empty slot.
    bool passed = false;
};

struct Placement {
    std::string method;
    std::vector<Column> cols;
    std::vector<Region> nreg, preg;  // cols.size() + 1 each: left end, boundaries, right end
    int nbreaks = 0, pbreaks = 0, breaks = 0;
    int lower_bound_breaks = 0;      // from the rows' diffusion graphs
    int64_t width_nm = 0;            // the width model's total
    int sites = 0;
    bool minimal = false;            // z3 proved (breaks, sites) least
    int64_t sites_lower_bound = 0;   // z3's bound where not proved
    uint64_t rlimit = 0, rlimit_used = 0;
};

struct PlaceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The placement's width model, in nm, from the template's rule values.
// A boundary is as wide as the wider of its two rows' gaps.
struct WidthModel {
    int64_t end;          // a row end: Activ margin, contact, Cnt.f
    int64_t uncontacted;  // shared, uncontacted: Gat.b
    int64_t contacted;    // shared, contacted: Cnt.f, Cont, Cnt.f
    int64_t brk;          // a break: two contacted ends and Act.b between
    int64_t margin_a;     // Activ to the cell edge
    explicit WidthModel(const Template& t);
};

std::string placement_report(const Cell& cell, const Placement& p);

// The slot of a column in one row, and the nearest columns left and right of boundary k whose
// slot in that row holds a device (-1 where none).
const Slot& slot_of(const Placement& p, int column, bool pmos);
int device_left_of(const Placement& p, int k, bool pmos);
int device_right_of(const Placement& p, int k, bool pmos);

// The least gap at each boundary (0 the left end, cols.size() the right end), in nm. A
// boundary takes the wider of its two rows' gaps where both rows hold devices either side, and
// Gat.b at least; where a row's region passes empty slots, the gaps and lengths under it add
// up to that region's gap, the rightmost gap of the span taking what is missing.
std::vector<int64_t> least_gaps(const Placement& p, const Template& t);

}  // namespace kocgen
