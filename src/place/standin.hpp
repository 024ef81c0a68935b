// kocgen: placement. This release holds a stand-in: the column order is the cell file's
// [place] order, and each device's flip is chosen left to right so that neighbours share a
// diffusion. The z3 placer (plan, Section 6) replaces it.
#pragma once
#include <string>
#include <vector>

#include "netlist/cellfile.hpp"

namespace kocgen {

// One device in a row: which way round it sits.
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

// The region between two neighbours (or at a row end) in one row.
struct Region {
    std::string net;
    bool contacted = true;  // false: shared, uncontacted
    bool end = false;       // a row end
};

struct Placement {
    std::string method;
    std::vector<Column> cols;
    std::vector<Region> nreg, preg;  // cols.size() + 1 each: left end, between, right end
    int breaks = 0;
};

struct PlaceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

Placement place_standin(const Cell& cell);

// Text report: build/kocgen/NAME/place.txt.
std::string placement_report(const Cell& cell, const Placement& p);

}  // namespace kocgen
