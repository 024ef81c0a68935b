// kocgen: make a cell's layout and abstract from its cell file.
//
//   kocgen [--template template/sg13g2.tmpl] [--out build] [--place-only] cells/C2_1/C2_1.cell ...
//
// Writes, for each cell NAME: OUT/gds/NAME.gds, OUT/lef/NAME.lef, OUT/annotated/NAME.cdl
// (the netlist with AS, AD, PS, PD from the drawn regions), and in OUT/kocgen/NAME/
// the placement report place.txt, the routing report route.txt and devices.cdl.
// --place-only writes place.txt, devices.cdl and the annotated netlist from the placement's
// model sizes (z3's placement, no routing): the brute-force comparison and the annotation
// read-back run on cases that the router does not draw.
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "annotate/annotate.hpp"
#include "cdl/cdl.hpp"
#include "gds/gds.hpp"
#include "lef/lef.hpp"
#include "netlist/cellfile.hpp"
#include "graph/rowgraph.hpp"
#include "place/placement.hpp"
#include "place/z3place.hpp"
#include "route/route.hpp"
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

// The b / a / s letters of every region, for the placement report.
static std::string letters(const kocgen::Annotation& a) {
    std::string out = "nmos_letters =";
    for (auto& l : a.nletters) out += " " + l;
    out += "\npmos_letters =";
    for (auto& l : a.pletters) out += " " + l;
    return out + "\n";
}

int main(int argc, char** argv) {
    std::string tmpl = "template/sg13g2.tmpl", out = "build";
    std::vector<std::string> cells;
    bool place_only = false;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if ((a == "--template" || a == "--out") && i + 1 < argc) {
            (a == "--template" ? tmpl : out) = argv[++i];
        } else if (a == "--place-only") {
            place_only = true;
        } else if (a == "-h" || a == "--help") {
            std::cout << "usage: kocgen [--template FILE] [--out DIR] [--place-only] CELLFILE...\n";
            return 0;
        } else if (!a.empty() && a[0] == '-') {
            std::cerr << "kocgen: unknown option " << a << "\n";
            return 2;
        } else {
            cells.push_back(a);
        }
    }
    if (cells.empty()) {
        std::cerr << "usage: kocgen [--template FILE] [--out DIR] [--place-only] CELLFILE...\n";
        return 2;
    }
    try {
        kocgen::Template t = kocgen::read_template(tmpl);
        for (auto& path : cells) {
            kocgen::Cell cell = kocgen::read_cell(path, t);
            kocgen::check_duality(cell);
            kocgen::check_connected(cell);
            fs::path o(out);
            write_text(o / "kocgen" / cell.name / "devices.cdl", kocgen::cdl_text(cell));
            if (place_only) {
                kocgen::PlaceOptions po;
                po.rlimit = cell.rlimit;
                kocgen::Placement p = kocgen::place_z3(cell, t, po);
                kocgen::Annotation an = kocgen::annotate(cell, p, kocgen::model_geometry(p, t));
                write_text(o / "kocgen" / cell.name / "place.txt", kocgen::placement_report(cell, p) + letters(an));
                write_text(o / "annotated" / (cell.name + ".cdl"), kocgen::annotated_netlist(cell, an));
                std::cout << "kocgen: " << cell.name << ": placement " << p.sites << " sites, " << p.breaks
                          << " breaks, " << (p.minimal ? "minimal" : "not proved minimal") << "\n";
                continue;
            }
            kocgen::PlacedCell pc = kocgen::place_and_route(cell, t);
            const kocgen::Placement& p = pc.placement;
            const kocgen::DrawnCell& d = pc.drawn;
            fs::create_directories(o / "gds");
            kocgen::write_gds(d.layout, (o / "gds" / (cell.name + ".gds")).string());
            write_text(o / "lef" / (cell.name + ".lef"), kocgen::lef_text(cell, d, t));
            kocgen::Annotation an = kocgen::annotate(cell, p, d.geom);
            write_text(o / "kocgen" / cell.name / "place.txt", kocgen::placement_report(cell, p) + letters(an));
            write_text(o / "annotated" / (cell.name + ".cdl"), kocgen::annotated_netlist(cell, an));
            std::string route = d.report;
            for (auto& r : pc.refused) route += "refused_width = " + r + "\n";
            write_text(o / "kocgen" / cell.name / "route.txt", route);
            std::cout << "kocgen: " << cell.name << ": " << d.width / 1000.0 << " x " << d.height / 1000.0
                      << " um, " << d.width / t.site << " sites drawn (" << d.edges << " Metal1 grid edges); placement " << p.sites << " sites, "
                      << p.breaks << " breaks, " << (p.minimal ? "minimal" : "not proved minimal") << "\n";
        }
    } catch (const std::exception& e) {
        std::cerr << "kocgen: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
