#pragma once

#include "decks.hpp"
#include "spec.hpp"
#include "table.hpp"

#include <map>
#include <string>
#include <vector>

namespace zarth::charlib {

enum class Constraint { setup, hold, pulse_high, pulse_low };

std::string constraint_name(Constraint kind);

// one constraint search: the bit that must be stored, and the slews of its data and clock edges
struct ConstraintPoint {
    Constraint kind = Constraint::setup;
    bool value = true;
    double data_slew = 0; // ns, setup and hold only
    double clock_slew = 0;
    bool retained = true; // the retained latch as cells.json gives it, or the other way round
};

// the states of the retained latch that cells.json names, or one run where the cell has none
std::vector<bool> retained_states(const CellSpec& cell);

// ", retained 1" or ", retained 0" for labels and titles, empty where the cell has no retained latch
std::string retained_text(const CellSpec& cell, bool retained);

// the data edge of a setup or hold search; a pulse moves no data edge at the clock
bool data_rises(const ConstraintPoint& point);

// clock to output delay and slew of one storing edge
std::string clock_arc_deck(const Library& library, const Corner& corner, const std::string& netlist,
                           const CellSpec& cell, bool value, double slew, double load, bool retained);
std::vector<std::string> clock_arc_measures();
Point clock_arc_point(const std::map<std::string, double>& values, const Corner& corner, bool value,
                      const std::string& where);

// searches over the time between the edges (setup, hold) or the pulse width, in ns
Bisection constraint_search(const Library& library, const Corner& corner, const CellSpec& cell,
                            const ConstraintPoint& point, const Bracket& bracket, int steps);
std::string constraint_deck(const Corner& corner, const std::string& netlist, const CellSpec& cell,
                            const ConstraintPoint& point, const Bisection& search);
std::vector<std::string> constraint_measures();

// the search result, once its reference run stored the bit and the longer end passed
double constraint_result(const std::map<std::string, double>& values, const Bisection& search,
                         const std::string& where);

// a bracket around a neighbour's result, wide enough for the change of both ramps
Bracket seeded_bracket(const ConstraintPoint& point, const ConstraintPoint& neighbour, double neighbour_result,
                       double margin);

// the widest of several pulse width lists, and the largest of several constraint tables, point by point
std::vector<double> widest(const std::vector<std::vector<double>>& lists);
std::vector<std::vector<double>> largest(const std::vector<std::vector<std::vector<double>>>& tables);

// charge of one input over a rising and a falling ramp at the middle slew
std::string flop_capacitance_deck(const Library& library, const Corner& corner, const std::string& netlist,
                                  const CellSpec& cell, const std::string& pin);

// inputs of a leakage state, with the held pins at their levels
std::map<std::string, bool> flop_inputs(const CellSpec& cell, bool clock_high, bool data_high);

// the stored bit equals the data, and the stored nodes are set to it before the operating point
std::string flop_leakage_deck(const Corner& corner, const std::string& netlist, const CellSpec& cell, bool clock_high,
                              bool data_high, bool retained);
std::vector<std::string> flop_leakage_measures(const CellSpec& cell, bool clock_high, bool data_high);

// leakage in pW, once every stored node, the retained latch and the output held their levels
double flop_leakage(const std::map<std::string, double>& values, const Corner& corner, const CellSpec& cell,
                    bool data_high, bool retained, const std::string& where);

} // namespace zarth::charlib
