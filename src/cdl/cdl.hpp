// kocgen: the derived device netlist of a cell, as CDL with the kit's device names.
// It records what kocgen drew; it is never the LVS reference (that is the hand-written
// cells/NAME/NAME.cdl).
#pragma once
#include <string>

#include "netlist/cellfile.hpp"

namespace kocgen {

std::string cdl_text(const Cell& cell);

}  // namespace kocgen
