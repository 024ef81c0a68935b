// kocgen: placement in z3
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "place/placement.hpp"

namespace kocgen {

struct PlaceOptions {
    uint64_t rlimit = 0;  // z3's resource limit; 0 is refused
    // Column orders the router could not draw: never offered again.
    std::vector<std::vector<std::string>> excluded;
    // A fixed column order (column keys, left to right): z3 then chooses the flips alone.
    // Used for a stated order, such as the lecture's; the mirror constraint is then dropped.
    std::vector<std::string> order;
    // Where zero or more: only placements of exactly this many breaks and sites (the router's
    // next order of an equal placement).
    int breaks = -1, sites = -1;
};

// Variables: each column's position (a permutation) and each device's flip in both rows; at
// each boundary of each row, a choice to share the diffusion, allowed only where the facing
// terminals carry one net. Objective, lexicographic: fewest breaks (both rows), then fewest
// sites. Symmetry: a row and its mirror are one answer (the first two columns keep their
// order). The rows' least breaks from Boost.Graph are asserted. z3 runs with fixed seeds and a
// resource limit (a count).
// Throws PlaceError naming the cell when z3 ends with no valid placement (unsat, or its
// rlimit reached before any placement).
Placement place_z3(const Cell& cell, const Template& t, const PlaceOptions& opt);

}  // namespace kocgen
