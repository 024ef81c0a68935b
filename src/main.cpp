// kocgen: the command
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "annotate/annotate.hpp"
#include "cdl/cdl.hpp"
#include "flow/interrupt.hpp"
#include "flow/outputs.hpp"
#include "gds/gds.hpp"
#include "geom/units.hpp"
#include "lef/lef.hpp"
#include "netlist/cellfile.hpp"
#include "graph/rowgraph.hpp"
#include "place/placement.hpp"
#include "place/z3place.hpp"
#include "flow/flow.hpp"
#include "template/template.hpp"

namespace fs = std::filesystem;

// The b / a / s letters of every region, for the placement report.
static std::string letters(const kocgen::Annotation& a) {
    std::string out = "nmos_letters =";
    for (auto& l : a.nletters) out += " " + l;
    out += "\npmos_letters =";
    for (auto& l : a.pletters) out += " " + l;
    return out + "\n";
}

// Every output of one cell, in memory; nothing is written until the whole cell has succeeded.
static std::vector<kocgen::OutputFile> build_cell(const kocgen::Cell& cell, const kocgen::Template& t, const fs::path& o,
                                                  bool place_only, std::string& summary) {
    std::vector<kocgen::OutputFile> files;
    const fs::path folder = o / "kocgen" / cell.name;
    files.push_back({folder / "devices.cdl", kocgen::cdl_text(cell)});
    if (place_only) {
        kocgen::PlaceOptions po;
        po.rlimit = cell.rlimit;
        kocgen::Placement p = kocgen::place_z3(cell, t, po);
        kocgen::Annotation an = kocgen::annotate(cell, p, kocgen::model_geometry(p, t));
        files.push_back({folder / "place.txt", kocgen::placement_report(cell, p) + letters(an)});
        files.push_back({o / "annotated" / (cell.name + ".cdl"), kocgen::annotated_netlist(cell, an)});
        summary = "placement " + std::to_string(p.sites) + " sites, " + std::to_string(p.breaks) + " breaks, " +
                  (p.minimal ? "minimal" : "not proved minimal");
        return files;
    }
    kocgen::PlacedCell pc = kocgen::place_and_route(cell, t);
    const kocgen::Placement& p = pc.placement;
    const kocgen::DrawnCell& d = pc.drawn;
    std::vector<uint8_t> gds = kocgen::gds_bytes(d.layout);
    files.push_back({o / "gds" / (cell.name + ".gds"), std::string(gds.begin(), gds.end())});
    files.push_back({o / "lef" / (cell.name + ".lef"), kocgen::lef_text(cell, d, t)});
    kocgen::Annotation an = kocgen::annotate(cell, p, d.geom);
    files.push_back({folder / "place.txt", kocgen::placement_report(cell, p) + letters(an)});
    files.push_back({o / "annotated" / (cell.name + ".cdl"), kocgen::annotated_netlist(cell, an)});
    files.push_back({folder / "route.txt", d.report});
    std::ostringstream s;
    s << kocgen::um(d.width) << " x " << kocgen::um(d.height) << " um, " << d.width / t.site << " sites drawn (" << d.edges
      << " Metal1 grid edges); placement " << p.sites << " sites, " << p.breaks << " breaks, "
      << (p.minimal ? "minimal" : "not proved minimal");
    summary = s.str();
    return files;
}

static std::string upper(std::string s) {
    for (auto& ch : s) ch = static_cast<char>(std::toupper(static_cast<unsigned char>(ch)));
    return s;
}

int main(int argc, char** argv) {
    std::string tmpl = "template/sg13g2.tmpl", out = "build";
    std::vector<std::string> paths;
    bool place_only = false;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (a == "--template" || a == "--out") {
            if (i + 1 == argc || std::string(argv[i + 1]).rfind("--", 0) == 0) {
                std::cerr << "kocgen: " << a << " needs a value (" << (a == "--out" ? "a folder" : "a file") << ")\n";
                return 2;
            }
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
            paths.push_back(a);
        }
    }
    if (paths.empty()) {
        std::cerr << "usage: kocgen [--template FILE] [--out DIR] [--place-only] CELLFILE...\n";
        return 2;
    }
    const fs::path o(out);
    // The cell whose earlier outputs a fault clears. A refused input clears none: the earlier
    // outputs stay until a cell of that name is built again, or fails in placement or routing.
    std::string failed;
    try {
        kocgen::catch_interrupts();

        // Read the template and every cell file
        kocgen::Template t = kocgen::read_template(tmpl);
        std::vector<kocgen::Cell> cells;
        for (auto& path : paths) {
            cells.push_back(kocgen::read_cell(path, t));
            kocgen::check_duality(cells.back());
            kocgen::check_connected(cells.back());
        }

        // Refuse two files of one cell name
        std::map<std::string, const kocgen::Cell*> seen;
        for (auto& cell : cells) {
            auto [it, fresh] = seen.emplace(upper(cell.name), &cell);
            if (!fresh) {
                throw std::runtime_error(cell.file + ": cell " + cell.name + " is also made by " + it->second->file +
                                         "; one call takes each cell name once");
            }
        }

        // Check the output folder, whose faults are no fault of a cell
        kocgen::stop_if_interrupted();
        kocgen::check_output_folder(o, !place_only);

        // Build each cell, then write its outputs together
        for (auto& cell : cells) {
            failed = cell.name;
            kocgen::stop_if_interrupted();
            std::string summary;
            std::vector<kocgen::OutputFile> files = build_cell(cell, t, o, place_only, summary);
            failed.clear();  // a failed write leaves the earlier outputs or none, never a mix
            kocgen::commit_outputs(o, cell.name, files);
            std::cout << "kocgen: " << cell.name << ": " << summary << "\n";
        }
    } catch (const kocgen::Interrupted& e) {
        // An interrupt is no fault of the cell: its earlier outputs stay
        std::cerr << "kocgen: " << e.what();
        if (!failed.empty()) std::cerr << " before " << failed << " was finished; its earlier outputs are kept";
        std::cerr << "\n";
        return 128 + e.signal;
    } catch (const std::exception& e) {
        std::cerr << "kocgen: " << e.what() << "\n";
        try {
            kocgen::remove_outputs(o, failed);
        } catch (const std::exception& r) {
            std::cerr << "kocgen: " << r.what() << "\n";
        }
        return 1;
    }
    return 0;
}
