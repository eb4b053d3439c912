// ============================================================================
// common.h    units, rectangles and the generator's error type
// ============================================================================
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>
#include <algorithm>
#include <cmath>

namespace vialatch {

// ----------------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------------
// Coordinates are whole nanometres, the GDS database unit.

using nm = std::int64_t;

inline nm to_nm(double um) { return static_cast<nm>(um * 1000.0 + (um >= 0 ? 0.5 : -0.5)); }
inline double to_um(nm v) { return static_cast<double>(v) / 1000.0; }

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// z3 gave no answer within its count
struct OutOfCount : Error {
    using Error::Error;
};

// ----------------------------------------------------------------------------
// Rectangles
// ----------------------------------------------------------------------------

struct Rect {
    nm x1 = 0, y1 = 0, x2 = 0, y2 = 0;

    nm width() const { return x2 - x1; }
    nm height() const { return y2 - y1; }
    bool contains(const Rect& r) const {
        return r.x1 >= x1 && r.x2 <= x2 && r.y1 >= y1 && r.y2 <= y2;
    }
};

inline Rect box(nm cx, nm cy, nm half_w, nm half_h) {
    return Rect{cx - half_w, cy - half_h, cx + half_w, cy + half_h};
}

// Euclidean distance between two rectangles, zero when they meet
inline double distance(const Rect& a, const Rect& b) {
    nm dx = std::max<nm>({0, b.x1 - a.x2, a.x1 - b.x2});
    nm dy = std::max<nm>({0, b.y1 - a.y2, a.y1 - b.y2});
    return std::sqrt(static_cast<double>(dx) * dx + static_cast<double>(dy) * dy);
}

// Region between two rectangles that a bridging shape must fill
inline Rect gap_box(const Rect& a, const Rect& b) {
    Rect g;
    if (a.x2 <= b.x1) { g.x1 = a.x2; g.x2 = b.x1; }
    else if (b.x2 <= a.x1) { g.x1 = b.x2; g.x2 = a.x1; }
    else { g.x1 = std::max(a.x1, b.x1); g.x2 = std::min(a.x2, b.x2); }
    if (a.y2 <= b.y1) { g.y1 = a.y2; g.y2 = b.y1; }
    else if (b.y2 <= a.y1) { g.y1 = b.y2; g.y2 = a.y1; }
    else { g.y1 = std::max(a.y1, b.y1); g.y2 = std::min(a.y2, b.y2); }
    return g;
}

// Two shapes merge into one legal piece when they share a length of at
// least the layer's minimum width; a corner or a sliver does not count.
inline bool joined(const Rect& a, const Rect& b, nm min_width) {
    nm w = std::min(a.x2, b.x2) - std::max(a.x1, b.x1);
    nm h = std::min(a.y2, b.y2) - std::max(a.y1, b.y1);
    return w >= 0 && h >= 0 && std::max(w, h) >= min_width;
}

}  // namespace vialatch
