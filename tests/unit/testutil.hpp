// Helpers shared by the unit tests: files of the source tree and the committed template.
#pragma once
#include <fstream>
#include <sstream>
#include <string>

#include "netlist/cellfile.hpp"
#include "template/template.hpp"

namespace kocgen::test {

inline std::string slurp(const std::string& rel) {
    std::ifstream in(std::string(KOCGEN_SOURCE_DIR) + "/" + rel);
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

inline const Template& tmpl() {
    static Template t = read_template(std::string(KOCGEN_SOURCE_DIR) + "/template/sg13g2.tmpl");
    return t;
}

// A cell file of the source tree, read against the committed template.
inline Cell cell_of(const std::string& rel) { return parse_cell(slurp(rel), rel, tmpl()); }

}  // namespace kocgen::test
