// kocgen: the drawn cell as plain shapes, in database units of 1 nm (0.001 um).
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace kocgen {

// A kit layer: GDS layer number and datatype, as the template gives them.
struct LayerSpec {
    int layer = 0;
    int datatype = 0;
    bool operator==(const LayerSpec& o) const { return layer == o.layer && datatype == o.datatype; }
    bool operator<(const LayerSpec& o) const {
        return layer != o.layer ? layer < o.layer : datatype < o.datatype;
    }
};

// Axis-parallel rectangle, x0 < x1 and y0 < y1, in nm.
struct Rect {
    int64_t x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    int64_t width() const { return x1 - x0; }
    int64_t height() const { return y1 - y0; }
};

struct Shape {
    LayerSpec layer;
    Rect rect;
    std::string net;  // the net it belongs to ("" where none); not written to GDS
};

// A text label: placed at (x, y), written as a GDS TEXT element.
struct Label {
    LayerSpec layer;
    int64_t x = 0, y = 0;
    std::string text;
};

struct Layout {
    std::string name;   // the top cell's name
    std::vector<Shape> shapes;
    std::vector<Label> labels;
};

}  // namespace kocgen
