// kocgen: lengths as text
#pragma once
#include <cstdint>
#include <cstdio>
#include <string>

namespace kocgen {

// A length in nm as um, exact to the nm, with no trailing zeros (740 gives "0.74").
inline std::string um(int64_t nm) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", nm / 1000.0);
    std::string s(text);
    while (s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    return s;
}

}  // namespace kocgen
