#include "cdl/cdl.hpp"

#include <cstdio>
#include <sstream>

namespace kocgen {

std::string cdl_text(const Cell& cell) {
    std::ostringstream o;
    o << "* " << cell.name << ": devices derived by kocgen from " << cell.file << "\n";
    o << ".SUBCKT " << cell.name;
    for (auto& p : cell.ports) o << " " << p;
    o << " VDD VSS\n";
    for (auto& d : cell.devices) {
        char w[32], l[32];
        std::snprintf(w, sizeof w, "%gu", d.w / 1000.0);
        std::snprintf(l, sizeof l, "%gu", d.l / 1000.0);
        o << d.name << " " << d.drain << " " << d.gate << " " << d.source << " " << d.bulk << " "
          << (d.pmos ? "sg13_lv_pmos" : "sg13_lv_nmos") << " w=" << w << " l=" << l << "\n";
    }
    o << ".ENDS\n";
    return o.str();
}

}  // namespace kocgen
