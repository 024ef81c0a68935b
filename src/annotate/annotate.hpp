// kocgen: annotation
#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "place/placement.hpp"
#include "template/template.hpp"

namespace kocgen {

struct AnnotateError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One region's drawn diffusion, in nm and nm2: its length along the row (gate edge to gate
// edge, or gate edge to the Activ end), its height, area and perimeter.
struct RegionGeom {
    int64_t len = 0, h = 0, area = 0, perim = 0;
    // A diffusion break: the right end's own sizes (the fields above are the left end's).
    int64_t right_len = 0, right_h = 0, right_area = 0, right_perim = 0;
};

// Region sizes per row (cols + 1 each), from the drawing or from the placement's model.
struct RowGeom {
    std::vector<RegionGeom> n, p;
};

// The placement's model sizes: a row end, and each end of a break, Cnt.c + Cont + Cnt.f long;
// a shared region as long as its boundary's gap, the wider of the two rows' (the poly runs
// straight through both). Each is as tall as its taller neighbour.
RowGeom model_geometry(const Placement& p, const Template& t);

struct DeviceAnnotation {
    std::string name;     // the derived device's name
    std::string letters;  // source side first, e.g. "bs"
    double as = 0, ad = 0, ps = 0, pd = 0;  // m2 and m
};

struct Annotation {
    std::vector<std::string> nletters, pletters;  // each region's letters, left to right
    std::vector<DeviceAnnotation> devices;        // in the cell's device order
};

// Each region of each row gets its letters: b (a row end or a break end: contacted, one
// device), aa (shared, uncontacted) or as (shared and contacted: the left device takes a, the
// right one s, so the contact counts once). Each device takes the letters of its two sides,
// source first, where the source is the terminal that the cell's netlist names S. From the
// regions' sizes each device gets AS, AD, PS, PD. A shared region is split half to each side,
// so per net the sum is the drawn diffusion and no value is 0 (the kit's sg13_lv_nmos and
// sg13_lv_pmos recompute all four when AS is 0).
Annotation annotate(const Cell& cell, const Placement& p, const RowGeom& g);

// build/annotated/NAME.cdl: the cell as X instances of the kit's sg13_lv_nmos and
// sg13_lv_pmos with w, l, ng and the annotated AS, AD, PS, PD. For pre-layout ngspice only;
// LVS compares against the hand-written CDL.
std::string annotated_netlist(const Cell& cell, const Annotation& a);

// The ngspice instance name of a derived device: X, then the name with '.' and '#' as '_'.
std::string spice_name(const std::string& device);

}  // namespace kocgen
