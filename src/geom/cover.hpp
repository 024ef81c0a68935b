// kocgen: rectangle coverage
#pragma once
#include <vector>

#include "geom/layout.hpp"

namespace kocgen {

// Whether the union of the rectangles covers the box whole.
bool covered(const Rect& box, const std::vector<Rect>& rects);

}  // namespace kocgen
