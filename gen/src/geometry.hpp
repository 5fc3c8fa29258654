#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace zarth {

// database units: 1 nm
using Coord = std::int64_t;

inline Coord um(double value)
{
    return static_cast<Coord>(value * 1000.0 + (value >= 0 ? 0.5 : -0.5));
}

inline double to_um(Coord value) { return static_cast<double>(value) / 1000.0; }

struct Rect {
    Coord x1 = 0;
    Coord y1 = 0;
    Coord x2 = 0;
    Coord y2 = 0;

    Coord width() const { return x2 - x1; }
    Coord height() const { return y2 - y1; }
    bool empty() const { return x2 <= x1 || y2 <= y1; }
    Rect grown(Coord d) const { return {x1 - d, y1 - d, x2 + d, y2 + d}; }
    bool overlaps(const Rect& o) const
    {
        return x1 < o.x2 && o.x1 < x2 && y1 < o.y2 && o.y1 < y2;
    }
    bool touches(const Rect& o) const
    {
        return x1 <= o.x2 && o.x1 <= x2 && y1 <= o.y2 && o.y1 <= y2;
    }
    bool contains(Coord x, Coord y) const
    {
        return x >= x1 && x <= x2 && y >= y1 && y <= y2;
    }
    bool operator==(const Rect& o) const
    {
        return x1 == o.x1 && y1 == o.y1 && x2 == o.x2 && y2 == o.y2;
    }
};

struct Layer {
    int number = 0;
    int datatype = 0;
    bool operator==(const Layer& o) const
    {
        return number == o.number && datatype == o.datatype;
    }
    bool operator<(const Layer& o) const
    {
        return number != o.number ? number < o.number : datatype < o.datatype;
    }
};

struct Shape {
    Layer layer;
    Rect box;
    std::string net; // empty for shapes of no net
    bool apart = false; // every wire keeps the spacing from it, its own net's too
};

struct Label {
    Layer layer;
    Coord x = 0;
    Coord y = 0;
    std::string text;
};

struct Layout {
    std::string name;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
};

} // namespace zarth
