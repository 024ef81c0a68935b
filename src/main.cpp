// kocgen: make a cell's layout and abstract from its cell file.
//
//   kocgen [--template template/sg13g2.tmpl] [--out build] cells/C2_1/C2_1.cell ...
//
// Writes, for each cell NAME: OUT/gds/NAME.gds, OUT/lef/NAME.lef, and in OUT/kocgen/NAME/
// the placement report place.txt, the routing report route.txt and devices.cdl.
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "gds/gds.hpp"
#include "lef/lef.hpp"
#include "netlist/cellfile.hpp"
#include "place/standin.hpp"
#include "route/standin.hpp"
#include "template/template.hpp"

namespace fs = std::filesystem;

static void write_text(const fs::path& p, const std::string& text) {
    fs::create_directories(p.parent_path());
    fs::path tmp = p;
    tmp += ".tmp";
    {
        std::ofstream o(tmp);
        o << text;
        if (!o) throw std::runtime_error(p.string() + ": cannot write");
    }
    fs::rename(tmp, p);
}

int main(int argc, char** argv) {
    std::string tmpl = "template/sg13g2.tmpl", out = "build";
    std::vector<std::string> cells;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if ((a == "--template" || a == "--out") && i + 1 < argc) {
            (a == "--template" ? tmpl : out) = argv[++i];
        } else if (a == "-h" || a == "--help") {
            std::cout << "usage: kocgen [--template FILE] [--out DIR] CELLFILE...\n";
            return 0;
        } else if (!a.empty() && a[0] == '-') {
            std::cerr << "kocgen: unknown option " << a << "\n";
            return 2;
        } else {
            cells.push_back(a);
        }
    }
    if (cells.empty()) {
        std::cerr << "usage: kocgen [--template FILE] [--out DIR] CELLFILE...\n";
        return 2;
    }
    try {
        kocgen::Template t = kocgen::read_template(tmpl);
        for (auto& path : cells) {
            kocgen::Cell cell = kocgen::read_cell(path, t);
            kocgen::Placement p = kocgen::place_standin(cell);
            kocgen::DrawnCell d = kocgen::draw_standin(cell, p, t);
            fs::path o(out);
            fs::create_directories(o / "gds");
            kocgen::write_gds(d.layout, (o / "gds" / (cell.name + ".gds")).string());
            write_text(o / "lef" / (cell.name + ".lef"), kocgen::lef_text(cell, d, t));
            write_text(o / "kocgen" / cell.name / "place.txt", kocgen::placement_report(cell, p));
            write_text(o / "kocgen" / cell.name / "route.txt", d.report);
            write_text(o / "kocgen" / cell.name / "devices.cdl", kocgen::cdl_text(cell));
            std::cout << "kocgen: " << cell.name << ": " << d.width / 1000.0 << " x " << d.height / 1000.0
                      << " um, " << d.width / t.site << " sites\n";
        }
    } catch (const std::exception& e) {
        std::cerr << "kocgen: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
