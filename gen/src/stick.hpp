#pragma once

#include "template.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace zarth {

struct StickError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class PortUse { input, output, inout, power, ground };

struct Port {
    std::string name;
    PortUse use = PortUse::input;
};

// diffusion and gate nets alternate along a row, one column each
struct DeviceRow {
    std::string device;
    char type = 'n';
    Coord width = 0;
    Coord length = 0;
    int first_column = 0;
    std::vector<std::string> tokens;
    int line = 0;
    std::string placed_by; // the at= word as written, or the row's nets where there is none


    int last_column() const { return first_column + static_cast<int>(tokens.size()) - 1; }
    bool is_gate(int column) const { return (column - first_column) % 2 == 1; }
};

struct GatePlace {
    int column = 0;
    char side = 's'; // s shared, n or p for a split gate
    int track = 0;
    int line = 0;
};

struct PinPlace {
    std::string net;
    int track = 0;
    int first_column = 0;
    int last_column = 0;
    int line = 0;
};

struct IslandPlace {
    int first = 0;
    int last = 0;
    int line = 0;
    bool strap_left = true;
    bool strap_right = true;
    bool is_short = false;

    std::string text() const { return "columns=" + std::to_string(first) + "-" + std::to_string(last); }
};

// the section of a mixed cell whose NWell lies on the VDD rail, from its first column to the right edge
struct CorePlace {
    int first = 0;
    int last = 0;
    int line = 0;

    std::string text() const { return "columns=" + std::to_string(first) + "-" + std::to_string(last); }
};

enum class Ties { strip, end };

enum class CellClass { core, spacer, welltap };

struct Stick {
    std::string path;
    std::string cell;
    int sites = 0;
    std::vector<Port> ports;
    std::vector<std::string> nets;
    Ties ties = Ties::strip;
    CellClass cell_class = CellClass::core;
    std::vector<DeviceRow> rows;
    std::vector<GatePlace> gates;
    std::vector<PinPlace> pins;

    // always-on NWell islands, each by the columns of its ntap ring
    std::vector<IslandPlace> islands;
    std::vector<CorePlace> cores;

    const CorePlace* core() const { return cores.empty() ? nullptr : &cores.front(); }

    bool has_net(const std::string& name) const;
    const Port* port(const std::string& name) const;
};

// throws StickError as "FILE:LINE: ITEM: message"
Stick parse_stick(const std::string& text, const std::string& path, const Template& tech);
Stick read_stick(const std::string& path, const Template& tech);

} // namespace zarth
