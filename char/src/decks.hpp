#pragma once

#include "spec.hpp"
#include "table.hpp"

#include <map>
#include <string>
#include <vector>

namespace zarth::charlib {

struct ArcPoint {
    std::string cell;
    std::vector<std::string> ports;
    std::map<std::string, std::string> pg_pins;
    std::string input;
    std::string output;
    bool input_rises = true;
    bool output_rises = true;
    std::map<std::string, bool> side;
    double slew = 0;
    double load = 0;
};

struct Bisection {
    std::string param;
    double low = 0;
    double high = 0;
    int steps = 12;
    std::string analysis = "op";
    std::vector<std::string> predicate; // control lines that set the vector okv to 0 or 1
    std::vector<std::string> prelude;   // control lines run once before the search
};

struct BisectionResult {
    double low = 0;
    double high = 0;
    double value() const { return (low + high) / 2; }
};

std::string model_header(const Corner& corner, const std::string& netlist);

// straight input ramp, 20 to 80 percent in slew
double ramp_time(double slew);
double start_time();
double stop_time(double slew, double load);
double max_step(const Library& library, double load);

std::string arc_deck(const Library& library, const Corner& corner, const std::string& netlist, const ArcPoint& point);
std::vector<std::string> arc_measures(const ArcPoint& point);

std::string leakage_deck(const Corner& corner, const std::string& netlist, const std::string& cell,
                         const std::vector<std::string>& ports, const std::map<std::string, std::string>& pg_pins,
                         const std::map<std::string, bool>& inputs);
std::vector<std::string> leakage_measures(const std::map<std::string, std::string>& pg_pins,
                                          const std::map<std::string, bool>& inputs);

// a switch's rail is off when its switch_function holds
bool switch_off(const CellSpec& cell, bool pin_high);

std::string switch_leakage_deck(const Corner& corner, const std::string& netlist, const CellSpec& cell,
                                bool pin_high);
std::vector<std::string> switch_leakage_measures(const CellSpec& cell, bool pin_high);

// gate charge of the switch pin over a rising and a falling ramp, with the rail held at the supply
std::string switch_capacitance_deck(const Library& library, const Corner& corner, const std::string& netlist,
                                    const CellSpec& cell);
std::vector<std::string> switch_capacitance_measures();

std::string bisection_control(const Bisection& search);
std::vector<std::string> bisection_measures();
BisectionResult bisection_result(const std::map<std::string, double>& values, const Bisection& search,
                                 const std::string& where);

// a search seeded from a neighbouring grid point
Bisection seeded(Bisection search, double neighbour, double half_width, int steps);

// switching threshold search of a cell, over its stated bracket
Bisection threshold_search(const Library& library, const Corner& corner, const CellSpec& cell,
                           const std::string& input, const std::string& output);

std::string threshold_deck(const Library& library, const Corner& corner, const std::string& netlist,
                           const CellSpec& cell, const std::string& input, const std::string& output,
                           const std::map<std::string, bool>& side);

std::string supply_of(const std::string& type, const Corner& corner);

// deck pieces shared by the cell kinds
std::string lower(std::string text);
std::string dut_line(const std::string& cell, const std::vector<std::string>& ports);
bool is_power(const std::string& type);
std::string level(bool high, const Corner& corner);
std::map<std::string, bool> pg_levels(const std::map<std::string, std::string>& pg_pins);
std::string rail_sources(const Corner& corner, const std::map<std::string, bool>& levels);
std::string supplies(const Corner& corner, const std::map<std::string, std::string>& pg_pins);
// power from every source at a supply level, inputs included
std::vector<std::string> leakage_names(const std::map<std::string, bool>& levels,
                                       const std::map<std::string, bool>& inputs);
// an operating point that prints each of those powers, in W
std::string leakage_control(const std::vector<std::string>& names, const Corner& corner);

// delay and slew of an output edge that must end at its rail
Point edge_point(const std::map<std::string, double>& values, const Corner& corner, bool output_rises,
                const std::string& where);

} // namespace zarth::charlib
