#pragma once

#include <string>
#include <vector>

namespace zarth::charlib {

// one grid point of one arc, in ns, pF and pJ
struct Point {
    double delay = 0;
    double slew = 0;
    double energy = 0;
    double input_charge = 0;
};

using Grid = std::vector<std::vector<Point>>;

struct ArcGrid {
    std::string when;
    Grid grid;
};

// per grid point, the side state with the longest delay, with its own slew and energy
Grid slowest(const std::vector<ArcGrid>& states);

} // namespace zarth::charlib
