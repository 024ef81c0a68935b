// kocgen: the LEF abstract
#include "lef/lef.hpp"

#include <algorithm>
#include <sstream>

#include "geom/units.hpp"

namespace kocgen {
namespace {

std::string rect(const Rect& r) {
    return "RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;";
}

}  // namespace

std::string lef_text(const Cell& cell, const DrawnCell& d, const Template& t) {
    std::ostringstream o;
    o << "# LEF abstract of " << cell.name << ", written by kocgen from its layout. Do not edit.\n";
    o << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    o << "MACRO " << cell.name << "\n";
    o << "  CLASS CORE ;\n  ORIGIN 0 0 ;\n";
    o << "  FOREIGN " << cell.name << " 0 0 ;\n";
    o << "  SIZE " << um(d.width) << " BY " << um(d.height) << " ;\n";
    o << "  SYMMETRY X Y ;\n  SITE CoreSite ;\n";
    std::vector<std::string> pins = cell.ports;
    pins.push_back("VDD");
    pins.push_back("VSS");
    for (auto& net : pins) {
        bool rail = net == "VDD" || net == "VSS";
        bool output = std::find(cell.outputs.begin(), cell.outputs.end(), net) != cell.outputs.end();
        o << "  PIN " << net << "\n";
        o << "    DIRECTION " << (rail ? "INOUT" : output ? "OUTPUT" : "INPUT") << " ;\n";
        o << "    USE " << (net == "VDD" ? "POWER" : net == "VSS" ? "GROUND" : "SIGNAL") << " ;\n";
        if (rail) o << "    SHAPE ABUTMENT ;\n";
        o << "    PORT\n      LAYER Metal1 ;\n";
        for (auto& s : d.layout.shapes)
            if (s.layer == t.metal1 && s.net == net) o << "        " << rect(s.rect) << "\n";
        o << "    END\n  END " << net << "\n";
    }
    std::vector<Rect> obs;
    for (auto& s : d.layout.shapes)
        if (s.layer == t.metal1 && std::find(pins.begin(), pins.end(), s.net) == pins.end()) obs.push_back(s.rect);
    if (!obs.empty()) {
        o << "  OBS\n    LAYER Metal1 ;\n";
        for (auto& r : obs) o << "      " << rect(r) << "\n";
        o << "  END\n";
    }
    o << "END " << cell.name << "\n\nEND LIBRARY\n";
    return o.str();
}

}  // namespace kocgen
