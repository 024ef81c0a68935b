// gds_sample OUT.gds: writes a known layout, cell SAMPLE, for the KLayout
// read-back test (tests/python/test_gds_klayout.py keeps the same shapes as
// plain data; change both together). Prints nothing on success.
#include <exception>
#include <iostream>

#include "gds/gds.hpp"

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: gds_sample OUT.gds\n";
        return 2;
    }
    using kocgen::Layout;
    const kocgen::LayerSpec activ{1, 0}, gatpoly{5, 0}, metal1{8, 0}, metal1_pin{8, 2},
        metal1_text{8, 25};
    Layout l;
    l.name = "SAMPLE";
    l.shapes = {
        {activ, {240, 300, 1200, 1000}, ""},
        {activ, {240, 2200, 1200, 3400}, ""},
        {gatpoly, {640, 150, 800, 3630}, "A"},
        {metal1, {0, -240, 1440, 240}, "VSS"},
        {metal1, {0, 3540, 1440, 4020}, "VDD"},
        {metal1, {960, 1000, 1120, 2600}, "Y"},
        {metal1_pin, {960, 1600, 1120, 1900}, "Y"},
    };
    l.labels = {
        {metal1_text, 720, 1890, "A"},
        {metal1_text, 720, 3780, "VDD"},
    };
    try {
        kocgen::write_gds(l, argv[1]);
    } catch (const std::exception& e) {
        std::cerr << "gds_sample: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
