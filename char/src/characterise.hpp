#pragma once

#include "logic.hpp"
#include "ngspice.hpp"
#include "spec.hpp"
#include "table.hpp"

#include <map>
#include <string>
#include <vector>

namespace zarth::charlib {

struct ArcResult {
    std::string input;
    std::string output;
    Sense sense = Sense::negative;
    std::string timing_type = "combinational";
    Grid rise; // output rising
    Grid fall;
};

// constraint tables of a flip-flop, in ns
struct ConstraintTables {
    std::vector<double> slews; // of the data pin along the rows and of the clock along the columns
    // rise and fall name the data pin's edge
    std::vector<std::vector<double>> setup_rise;
    std::vector<std::vector<double>> setup_fall;
    std::vector<std::vector<double>> hold_rise;
    std::vector<std::vector<double>> hold_fall;
    std::vector<double> pulse_high; // by clock slew
    std::vector<double> pulse_low;
};

struct SearchRecord {
    std::string kind;
    bool value = false;
    bool retained = true;
    double data_slew = 0;
    double clock_slew = 0;
    double low = 0; // bracket, ns
    double high = 0;
    int steps = 0;
    double result = 0;
    double reference_delay = 0; // ns
};

struct PinCapacitance {
    double rise = 0;
    double fall = 0;
};

struct Leakage {
    std::string when;
    double power = 0; // pW
};

struct Threshold {
    std::string input;
    std::string output;
    std::string when;
    double volts = 0;
};

struct CellResult {
    CellSpec spec;
    std::vector<ArcResult> arcs;
    std::map<std::string, PinCapacitance> capacitance;
    std::vector<Leakage> leakage;
    std::vector<Threshold> thresholds;
    ConstraintTables constraints; // role flipflop only
    std::vector<SearchRecord> searches;
};

struct CornerResult {
    Corner corner;
    std::vector<CellResult> cells;
    int runs = 0;
    double slowest_seconds = 0;
    std::string slowest_label;
    std::vector<std::pair<std::string, double>> seconds; // each run, in job order
};

struct Settings {
    std::string extracted = "build/extracted";
    std::string out = "build";
    RunOptions run;
};

std::vector<CornerResult> characterise(const Library& library, const Settings& settings);

// one grid point from the measures of its run, in ns, pF and pJ
Point point_from(const std::map<std::string, double>& values, const Corner& corner, bool input_rises,
                 bool output_rises, double load, double leakage_watts, const std::string& where);

// switch pin capacitance from the charges of its rising and falling ramp, in pF
PinCapacitance switch_capacitance(const std::map<std::string, double>& values, const Corner& corner,
                                  const std::string& where);

// leakage of a switch with its rail off, or on, in pW
double switch_leakage(const CellResult& cell, bool off);

} // namespace zarth::charlib
