// kocgen: rectangle coverage
#include "geom/cover.hpp"

#include <algorithm>
#include <set>

namespace kocgen {

bool covered(const Rect& box, const std::vector<Rect>& rects) {
    if (box.x0 >= box.x1 || box.y0 >= box.y1) return false;

    // Cut the box at every rectangle edge inside it, then test each cell of the cut
    std::set<int64_t> xs{box.x0, box.x1}, ys{box.y0, box.y1};
    for (auto& r : rects) {
        for (int64_t x : {r.x0, r.x1})
            if (x > box.x0 && x < box.x1) xs.insert(x);
        for (int64_t y : {r.y0, r.y1})
            if (y > box.y0 && y < box.y1) ys.insert(y);
    }
    std::vector<int64_t> x(xs.begin(), xs.end()), y(ys.begin(), ys.end());
    for (size_t i = 0; i + 1 < x.size(); ++i)
        for (size_t j = 0; j + 1 < y.size(); ++j) {
            bool inside = std::any_of(rects.begin(), rects.end(), [&](const Rect& r) {
                return r.x0 <= x[i] && x[i + 1] <= r.x1 && r.y0 <= y[j] && y[j + 1] <= r.y1;
            });
            if (!inside) return false;
        }
    return true;
}

}  // namespace kocgen
