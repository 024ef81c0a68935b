// kocgen: the LEF abstract of a drawn cell.
#pragma once
#include <string>

#include "netlist/cellfile.hpp"
#include "flow/flow.hpp"
#include "template/template.hpp"

namespace kocgen {

// SIZE, CLASS CORE, SITE CoreSite, SYMMETRY X Y; VDD and VSS with SHAPE ABUTMENT; each
// signal pin with every Metal1 shape of its net; every other Metal1 shape under OBS.
std::string lef_text(const Cell& cell, const DrawnCell& d, const Template& t);

}  // namespace kocgen
