#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace zarth::charlib {

struct CharError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
    std::string kit_liberty;
    std::vector<double> slews;
    std::vector<double> loads;
};

struct Bracket {
    double low = 0;
    double high = 0;
};

struct SwitchSpec {
    std::string pin;             // switch pin
    std::string rail;            // switched pg pin
    std::string pg_function;     // pg pin that the rail follows while on
    std::string switch_function; // condition under which the rail is off
};

// a flip-flop with one clock, one data pin and one output that follows the stored bit
struct FlopSpec {
    std::string clock;
    std::string data;
    std::string output;
    std::map<std::string, bool> held;                                    // pins held at one level throughout
    std::map<std::string, std::pair<std::string, std::string>> related; // signal pin: power and ground pg pin
    std::map<std::string, bool> stored_nodes; // inner nodes at the stored bit (true) or at its complement
    std::map<std::string, bool> dynamic_nodes; // stored nodes that only their charge holds at this clock level
    // a latch that the held pins cut off from the data path, started in one state (true) or the other
    std::map<std::string, bool> retained_nodes;
    // the states in which the latch is started, each run in every one of them; true as retained_nodes gives it
    std::vector<bool> retained_states;
    double pushout = 0.1;                     // growth of the clock to output delay that a constraint allows
    Bracket setup;                            // hand brackets of the searches, ns
    Bracket hold;
    Bracket pulse;
    double seed_margin = 0.05; // ns added to half the ramp change, around a neighbour's result
};

struct CellSpec {
    std::string name;
    std::string role = "logic";
    std::map<std::string, std::string> pg_pins;
    std::vector<std::string> inputs;
    std::map<std::string, std::string> functions;
    std::vector<std::string> ports;
    double area = 0;
    bool threshold = false;
    Bracket threshold_bracket{0.25, 0.75};
    SwitchSpec power_switch; // role switch only
    FlopSpec flop;           // role flipflop only
};

struct Library {
    std::string name;
    std::vector<Corner> corners;
    std::vector<CellSpec> cells;
    double step_ps_min = 1;
    double step_ps_max = 20;
    int threshold_steps = 12;
    int seeded_steps = 6;
    double search_step_ps = 5;
    std::vector<std::size_t> constraint_slews; // indices into each corner's slews
};

// index points of the kit's Liberty, first delay table of the named cell
void read_kit_indices(const std::string& path, const std::string& cell, std::vector<double>& slews,
                      std::vector<double>& loads);

// port order of the subcircuit in an extracted netlist
std::vector<std::string> read_ports(const std::string& netlist, const std::string& cell);

// SIZE of a macro in a LEF file, in um squared
double read_lef_area(const std::string& lef, const std::string& cell);

std::string expand_env(const std::string& text);

Library read_library(const std::string& corners_json, const std::string& cells_json);

// six significant digits, for decks and liberty
std::string number(double value);

} // namespace zarth::charlib
