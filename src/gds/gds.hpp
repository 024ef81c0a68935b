// kocgen: GDSII stream writer for one flat cell (Layout), database unit 1 nm.
//
// Record order: HEADER, BGNLIB, LIBNAME "kocgen", UNITS, BGNSTR, STRNAME,
// one BOUNDARY per shape (in the order of layout.shapes), one TEXT per label
// (in the order of layout.labels), ENDSTR, ENDLIB. Both timestamps are fixed
// at 2000-01-01 00:00:00, so the same layout always gives the same bytes.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "geom/layout.hpp"

namespace kocgen {

// The GDS 8-byte real (sign bit, excess-64 base-16 exponent, 56-bit
// mantissa) for v, as a big-endian 64-bit word. Every finite double is
// encoded without rounding (56 mantissa bits hold the double's 53).
// Throws std::invalid_argument for NaN, infinity, or a magnitude outside
// the format's range.
uint64_t gds_real8_bits(double v);

// The value of a GDS 8-byte real, rounded to the nearest double.
double gds_real8_value(uint64_t bits);

// The whole GDS stream for the layout. Throws std::invalid_argument for an
// empty name, a rectangle with x0 >= x1 or y0 >= y1, a coordinate outside
// int32, a layer or datatype outside 0..32767, or a string that contains
// a NUL or does not fit in one record.
std::vector<uint8_t> gds_bytes(const Layout& layout);

// Writes gds_bytes(layout) to path + ".tmp", then renames it to path.
// Throws std::runtime_error naming the path on an I/O error (the .tmp file
// is removed then); input errors throw as gds_bytes does, before any file
// is touched.
void write_gds(const Layout& layout, const std::string& path);

}  // namespace kocgen
