// kocgen: the kit-derived template (template/sg13g2.tmpl), read with toml++.
// Lengths are held in nm (the template gives um on the 0.005 um grid).
#pragma once
#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>

#include "geom/layout.hpp"

namespace kocgen {

// Every refusal says the file, the line and the cause.
struct TemplateError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Template {
    std::string kit, ref_cell;
    // [layers]
    LayerSpec activ, gatpoly, cont, metal1, metal1_pin, metal1_text, via1, metal2, psd, nwell,
        prboundary;
    // [row] (nm)
    int64_t height, site, ref_width, rail_width, tap_activ_width, tap_cont_pitch, tap_cont_x0,
        psd_tap_half, psd_overhang, psd_pmos_y0, psd_pmos_y1, nwell_y0, nwell_y1, nwell_overhang;
    // [rules] (nm; the two areas in nm2)
    int64_t grid, act_a, act_b, act_c, gat_a, gat_b, gat_c, gat_d, cnt_a, cnt_b, cnt_c, cnt_d,
        cnt_e, cnt_f, cnt_g1, cnt_g2, m1_a, m1_b, m1_c1, m1_e, v1_a, v1_b, v1_c, v1_c1, psd_c,
        psd_d, psd_i, psd_j, nw_c, nw_d;
    int64_t gat_e_area, m1_d_area;  // nm2
    // [tech] (nm)
    int64_t metal1_pitch, metal1_width, metal2_pitch, manufacturing_grid;
    // [tracks] (nm): the router's grid from the platform
    int64_t metal1_x_offset, metal1_x_pitch, metal1_y_offset, metal1_y_pitch;
    int64_t metal2_x_offset, metal2_x_pitch, metal2_y_offset, metal2_y_pitch;
    // [devices] (nm): the kit's range for sg13_lv_nmos and sg13_lv_pmos
    int64_t nmos_w_min, nmos_w_max, nmos_l_min, nmos_l_max;
    int64_t pmos_w_min, pmos_w_max, pmos_l_min, pmos_l_max;
};

// The only kit that the template may name.
inline const char* const kKit = "ihp-sg13g2";

// The template grid: every length must be a whole number of it.
constexpr int64_t kTemplateGridNm = 5;

Template read_template(const std::string& path);

// Where a row's Activ may lie (nm): the NMOS between its floor and ceiling, clear of the VSS
// tap's pSD and of NWell; the PMOS inside NWell and pSD, clear of the VDD tap strip.
int64_t nmos_activ_floor(const Template& t);
int64_t nmos_activ_ceiling(const Template& t);
int64_t pmos_activ_floor(const Template& t);
int64_t pmos_activ_ceiling(const Template& t);

// The widest single finger that a row can hold at all (nm), before any band or wiring.
inline int64_t row_finger_limit(const Template& t, bool pmos) {
    return pmos ? pmos_activ_ceiling(t) - pmos_activ_floor(t) : nmos_activ_ceiling(t) - nmos_activ_floor(t);
}
Template parse_template(const std::string& text, const std::string& source_name);

}  // namespace kocgen
