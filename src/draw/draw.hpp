// kocgen: a placement drawn in rows
#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "annotate/annotate.hpp"
#include "geom/layout.hpp"
#include "netlist/cellfile.hpp"
#include "place/placement.hpp"
#include "template/template.hpp"

namespace kocgen {

struct DrawError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Each gap may widen in steps of this many nm; a position moves by half a step or a whole one.
constexpr int64_t kWidenStepNm = 10;

// An x position that moves with the widened gaps: base + (step / 2) x sum(coef[j] x steps[j]).
// Coefficient 2 moves with the whole of gap j, 1 with half of it (a contact centred in its gap).
struct Position {
    int64_t base = 0;
    std::vector<int> coef;
    int64_t at(const std::vector<int64_t>& steps) const;
    bool operator==(const Position& o) const { return base == o.base && coef == o.coef; }
};

enum class Zone { Nmos, Band, Pmos, Rail };

// A Metal1 row of the routing grid.
struct Track {
    int64_t y = 0;
    Zone zone = Zone::Nmos;
};

// A contact site: a contacted region, or one end of a diffusion break.
struct ContactSite {
    bool pmos = false;
    int region = 0;        // the boundary, 0 (left end) to the number of columns (right end)
    int piece = 0;         // a break: 0 its left end, 1 its right end
    std::string net;
    Position x;            // the contact's left edge
    // A legal track for a contact, and the widening of `gap` that it needs (a narrow neighbour
    // keeps the taller part of the Activ Gat.d away from its gate).
    struct Choice {
        int track = 0;
        int64_t least_steps = 0;
    };
    std::vector<Choice> choices;
    int gap = 0;
};

struct GateColumn {
    std::string net;
    Position x0;           // left edge of the gate
    int64_t length = 0;
    int64_t y0 = 0, y1 = 0;  // the gate line: through both rows, or a lone device's row and the band
};

struct RowDrawing {
    int columns = 0;
    std::vector<int64_t> gap;          // least gaps, nm: gap[0] the left end, gap[n] the right end
    std::vector<GateColumn> gates;
    std::vector<ContactSite> sites;
    std::vector<Track> tracks;         // bottom to top
    std::vector<int> band;             // the tracks where a gate contact is legal
    int64_t nmos_bottom = 0, pmos_top = 0;          // Activ rows are aligned to the rails' side
    int64_t nmos_zone_top = 0, pmos_zone_bottom = 0;
    int64_t poly_bottom = 0, poly_top = 0;
    int64_t right_edge = 0;            // rightmost Activ edge with its margin, before widening
    int64_t width = 0;                 // in whole sites, before any widening or extra site
    std::string report;                // the tracks by zone, for route.txt
};

// The rows of a placement before widening, with the grid's tracks by zone.
RowDrawing draw_rows(const Cell& cell, const Placement& p, const Template& t);

// The drawn Activ and GatPoly of the rows at the widened gaps (the layout's shapes, with
// nets), and each region's drawn diffusion for annotation.
struct Diffusion {
    std::vector<Shape> shapes;
    RowGeom geom;
};
Diffusion draw_diffusion(const Cell& cell, const Placement& p, const Template& t, const RowDrawing& rows,
                         const std::vector<int64_t>& steps);

// Rails, taps, NWell, pSD and prBoundary of a cell of this width.
std::vector<Shape> draw_frame(const Template& t, int64_t width);

// The height of a region's Activ: its taller neighbour, or a contact's need if taller.
int64_t region_height(const Placement& p, const Template& t, int region, bool pmos, int piece = 0);

}  // namespace kocgen
