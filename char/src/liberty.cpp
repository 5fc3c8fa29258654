#include "liberty.hpp"

#include <algorithm>
#include <cstdio>
#include <numeric>
#include <sstream>

namespace zarth::charlib {

namespace {

std::string joined(const std::vector<double>& values)
{
    std::string text;
    for (const auto value : values)
        text += (text.empty() ? "" : ", ") + number(value);
    return text;
}

void table(std::ostringstream& out, const std::string& indent, const std::string& name, const std::string& templ,
           const Corner& corner, const Grid& grid, double Point::*field)
{
    out << indent << name << " (" << templ << ") {\n";
    out << indent << "  index_1 (\"" << joined(corner.slews) << "\");\n";
    out << indent << "  index_2 (\"" << joined(corner.loads) << "\");\n";
    out << indent << "  values ( \\\n";
    for (std::size_t i = 0; i < grid.size(); ++i) {
        std::vector<double> row;
        for (const auto& point : grid[i])
            row.push_back(point.*field);
        out << indent << "    \"" << joined(row) << "\"" << (i + 1 < grid.size() ? ", \\" : " \\") << "\n";
    }
    out << indent << "  );\n";
    out << indent << "}\n";
}

const char* sense_text(Sense sense)
{
    return sense == Sense::positive ? "positive_unate" : "negative_unate";
}

std::string power_pin(const CellSpec& cell, bool power)
{
    for (const auto& [pin, type] : cell.pg_pins)
        if (type == (power ? "primary_power" : "primary_ground"))
            return pin;
    return "";
}

std::string values_row(const std::vector<double>& row)
{
    return "\"" + joined(row) + "\"";
}

void constraint_table(std::ostringstream& out, const std::string& name, const std::string& templ,
                      const std::vector<double>& slews, const std::vector<std::vector<double>>& table)
{
    const std::string indent = "          ";
    out << "        " << name << " (" << templ << ") {\n";
    out << indent << "index_1 (\"" << joined(slews) << "\");\n";
    out << indent << "index_2 (\"" << joined(slews) << "\");\n";
    out << indent << "values ( \\\n";
    for (std::size_t i = 0; i < table.size(); ++i)
        out << indent << "  " << values_row(table[i]) << (i + 1 < table.size() ? ", \\" : " \\") << "\n";
    out << indent << ");\n";
    out << "        }\n";
}

void pulse_table(std::ostringstream& out, const std::string& name, const std::string& templ,
                 const std::vector<double>& slews, const std::vector<double>& widths)
{
    out << "        " << name << " (" << templ << ") {\n";
    out << "          index_1 (\"" << joined(slews) << "\");\n";
    out << "          values ( " << values_row(widths) << " );\n";
    out << "        }\n";
}

std::string constraint_template(std::size_t count)
{
    return "constraint_" + std::to_string(count) + "x" + std::to_string(count);
}

std::string pulse_template(std::size_t count)
{
    return "pulse_" + std::to_string(count);
}

void signal_pin_head(std::ostringstream& out, const std::string& pin, const std::string& direction,
                     const FlopSpec& flop)
{
    out << "    pin (" << pin << ") {\n";
    out << "      direction : " << direction << ";\n";
    if (pin == flop.clock)
        out << "      clock : true;\n";
    out << "      related_power_pin : " << flop.related.at(pin).first << ";\n";
    out << "      related_ground_pin : " << flop.related.at(pin).second << ";\n";
}

void flop_pins(std::ostringstream& out, const Corner& corner, const CellResult& cell)
{
    const FlopSpec& flop = cell.spec.flop;
    const ConstraintTables& tables = cell.constraints;
    const std::string constraint = constraint_template(tables.slews.size());
    const std::string pulse = pulse_template(tables.slews.size());

    out << "    ff (IQ, IQN) {\n";
    out << "      clocked_on : \"!" << flop.clock << "\";\n";
    out << "      next_state : \"" << flop.data << "\";\n";
    out << "    }\n";

    std::vector<std::string> inputs = {flop.clock, flop.data};
    for (const auto& [pin, level] : flop.held)
        inputs.push_back(pin);
    for (const auto& pin : inputs) {
        const PinCapacitance& cap = cell.capacitance.at(pin);
        signal_pin_head(out, pin, "input", flop);
        out << "      capacitance : " << number((cap.rise + cap.fall) / 2) << ";\n";
        out << "      rise_capacitance : " << number(cap.rise) << ";\n";
        out << "      fall_capacitance : " << number(cap.fall) << ";\n";
        out << "      max_transition : " << number(corner.slews.back()) << ";\n";
        if (pin == flop.clock) {
            out << "      timing () {\n";
            out << "        related_pin : \"" << flop.clock << "\";\n";
            out << "        timing_type : min_pulse_width;\n";
            pulse_table(out, "rise_constraint", pulse, tables.slews, tables.pulse_high);
            pulse_table(out, "fall_constraint", pulse, tables.slews, tables.pulse_low);
            out << "      }\n";
        }
        if (pin == flop.data) {
            for (const bool setup : {true, false}) {
                out << "      timing () {\n";
                out << "        related_pin : \"" << flop.clock << "\";\n";
                out << "        timing_type : " << (setup ? "setup_falling" : "hold_falling") << ";\n";
                constraint_table(out, "rise_constraint", constraint, tables.slews,
                                 setup ? tables.setup_rise : tables.hold_rise);
                constraint_table(out, "fall_constraint", constraint, tables.slews,
                                 setup ? tables.setup_fall : tables.hold_fall);
                out << "      }\n";
            }
        }
        out << "    }\n";
    }

    signal_pin_head(out, flop.output, "output", flop);
    out << "      function : \"IQ\";\n";
    out << "      max_capacitance : " << number(corner.loads.back()) << ";\n";
    for (const auto& arc : cell.arcs) {
        out << "      timing () {\n";
        out << "        related_pin : \"" << arc.input << "\";\n";
        out << "        timing_type : " << arc.timing_type << ";\n";
        table(out, "        ", "cell_rise", "delay_7x7", corner, arc.rise, &Point::delay);
        table(out, "        ", "rise_transition", "delay_7x7", corner, arc.rise, &Point::slew);
        table(out, "        ", "cell_fall", "delay_7x7", corner, arc.fall, &Point::delay);
        table(out, "        ", "fall_transition", "delay_7x7", corner, arc.fall, &Point::slew);
        out << "      }\n";
    }
    out << "    }\n";
}

} // namespace

std::string liberty_name(const Library& library, const Corner& corner)
{
    return library.name + "_" + corner.name;
}

std::string liberty_text(const Library& library, const CornerResult& result)
{
    const Corner& corner = result.corner;
    const std::string name = liberty_name(library, corner);
    std::ostringstream out;

    out << "/* generated by zarthchar from the extracted netlists of signoff extract; do not edit */\n";
    out << "library (" << name << ") {\n";
    out << "  delay_model : table_lookup;\n";
    out << "  capacitive_load_unit (1, pf);\n";
    out << "  current_unit : \"1uA\";\n";
    out << "  leakage_power_unit : \"1pW\";\n";
    out << "  pulling_resistance_unit : \"1kohm\";\n";
    out << "  time_unit : \"1ns\";\n";
    out << "  voltage_unit : \"1V\";\n";
    out << "  input_threshold_pct_rise : 50;\n";
    out << "  input_threshold_pct_fall : 50;\n";
    out << "  output_threshold_pct_rise : 50;\n";
    out << "  output_threshold_pct_fall : 50;\n";
    out << "  slew_lower_threshold_pct_rise : 20;\n";
    out << "  slew_lower_threshold_pct_fall : 20;\n";
    out << "  slew_upper_threshold_pct_rise : 80;\n";
    out << "  slew_upper_threshold_pct_fall : 80;\n";
    out << "  slew_derate_from_library : 1;\n";
    out << "  nom_process : 1;\n";
    out << "  nom_temperature : " << number(corner.temp) << ";\n";
    out << "  nom_voltage : " << number(corner.vdd) << ";\n";
    out << "  default_max_transition : " << number(corner.slews.back()) << ";\n";
    out << "  default_fanout_load : 1;\n";
    out << "  default_inout_pin_cap : 0;\n";
    out << "  default_input_pin_cap : 0;\n";
    out << "  default_output_pin_cap : 0;\n";
    out << "  default_leakage_power_density : 0;\n";
    out << "  default_cell_leakage_power : 0;\n";
    out << "  voltage_map (VDD, " << number(corner.vdd) << ");\n";
    out << "  voltage_map (TVDD, " << number(corner.vdd) << ");\n";
    out << "  voltage_map (VSS, 0);\n";
    out << "  voltage_map (TVSS, 0);\n";
    out << "  operating_conditions (" << corner.name << ") {\n";
    out << "    process : 1;\n";
    out << "    temperature : " << number(corner.temp) << ";\n";
    out << "    voltage : " << number(corner.vdd) << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << corner.name << ";\n";
    out << "  lu_table_template (delay_7x7) {\n";
    out << "    variable_1 : input_net_transition;\n";
    out << "    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (\"" << joined(corner.slews) << "\");\n";
    out << "    index_2 (\"" << joined(corner.loads) << "\");\n";
    out << "  }\n";
    out << "  power_lut_template (energy_7x7) {\n";
    out << "    variable_1 : input_transition_time;\n";
    out << "    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (\"" << joined(corner.slews) << "\");\n";
    out << "    index_2 (\"" << joined(corner.loads) << "\");\n";
    out << "  }\n";
    const bool flops = std::any_of(result.cells.begin(), result.cells.end(),
                                   [](const CellResult& cell) { return cell.spec.role == "flipflop"; });
    if (flops) {
        std::vector<double> slews;
        for (const auto index : library.constraint_slews)
            slews.push_back(corner.slews[index]);
        out << "  lu_table_template (" << constraint_template(slews.size()) << ") {\n";
        out << "    variable_1 : constrained_pin_transition;\n";
        out << "    variable_2 : related_pin_transition;\n";
        out << "    index_1 (\"" << joined(slews) << "\");\n";
        out << "    index_2 (\"" << joined(slews) << "\");\n";
        out << "  }\n";
        out << "  lu_table_template (" << pulse_template(slews.size()) << ") {\n";
        out << "    variable_1 : related_pin_transition;\n";
        out << "    index_1 (\"" << joined(slews) << "\");\n";
        out << "  }\n";
    }

    for (const auto& cell : result.cells) {
        const CellSpec& spec = cell.spec;
        out << "  cell (" << spec.name << ") {\n";
        out << "    area : " << number(spec.area) << ";\n";
        if (spec.role == "filler") {
            out << "    is_filler_cell : true;\n";
            out << "    dont_touch : true;\n";
            out << "    dont_use : true;\n";
        } else if (spec.role == "welltap") {
            out << "    dont_touch : true;\n";
            out << "    dont_use : true;\n";
        } else if (spec.role == "switch") {
            out << "    switch_cell_type : coarse_grain;\n";
            out << "    dont_touch : true;\n";
            out << "    dont_use : true;\n";
        }

        double total = 0;
        for (const auto& leak : cell.leakage)
            total += leak.power;
        out << "    cell_leakage_power : "
            << number(cell.leakage.empty() ? 0 : total / static_cast<double>(cell.leakage.size())) << ";\n";
        for (const auto& leak : cell.leakage) {
            if (leak.when.empty())
                continue;
            out << "    leakage_power () {\n";
            out << "      when : \"" << leak.when << "\";\n";
            if (spec.role == "switch")
                out << "      related_pg_pin : " << spec.power_switch.pg_function << ";\n";
            out << "      value : " << number(leak.power) << ";\n";
            out << "    }\n";
        }
        for (const auto& [pin, type] : spec.pg_pins) {
            out << "    pg_pin (" << pin << ") {\n";
            out << "      voltage_name : " << pin << ";\n";
            out << "      pg_type : " << type << ";\n";
            if (spec.role == "switch") {
                const bool rail = pin == spec.power_switch.rail;
                out << "      direction : " << (rail ? "output" : "input") << ";\n";
                if (rail) {
                    out << "      pg_function : \"" << spec.power_switch.pg_function << "\";\n";
                    out << "      switch_function : \"" << spec.power_switch.switch_function << "\";\n";
                }
            }
            out << "    }\n";
        }
        if (spec.role == "flipflop") {
            flop_pins(out, corner, cell);
            out << "  }\n";
            continue;
        }

        const std::string power = power_pin(spec, true);
        const std::string ground = power_pin(spec, false);
        std::vector<std::string> inputs = spec.inputs;
        if (spec.role == "switch")
            inputs.push_back(spec.power_switch.pin);
        for (const auto& input : inputs) {
            const auto found = cell.capacitance.find(input);
            const PinCapacitance cap = found == cell.capacitance.end() ? PinCapacitance{} : found->second;
            out << "    pin (" << input << ") {\n";
            out << "      direction : input;\n";
            if (spec.role == "switch")
                out << "      switch_pin : true;\n";
            out << "      related_power_pin : " << power << ";\n";
            out << "      related_ground_pin : " << ground << ";\n";
            out << "      capacitance : " << number((cap.rise + cap.fall) / 2) << ";\n";
            out << "      rise_capacitance : " << number(cap.rise) << ";\n";
            out << "      fall_capacitance : " << number(cap.fall) << ";\n";
            out << "      max_transition : " << number(corner.slews.back()) << ";\n";
            out << "    }\n";
        }
        for (const auto& [output, function] : spec.functions) {
            out << "    pin (" << output << ") {\n";
            out << "      direction : output;\n";
            out << "      function : \"" << function << "\";\n";
            out << "      related_power_pin : " << power << ";\n";
            out << "      related_ground_pin : " << ground << ";\n";
            out << "      max_capacitance : " << number(corner.loads.back()) << ";\n";
            for (const auto& arc : cell.arcs) {
                if (arc.output != output)
                    continue;
                out << "      timing () {\n";
                out << "        related_pin : \"" << arc.input << "\";\n";
                out << "        timing_sense : " << sense_text(arc.sense) << ";\n";
                out << "        timing_type : combinational;\n";
                table(out, "        ", "cell_rise", "delay_7x7", corner, arc.rise, &Point::delay);
                table(out, "        ", "rise_transition", "delay_7x7", corner, arc.rise, &Point::slew);
                table(out, "        ", "cell_fall", "delay_7x7", corner, arc.fall, &Point::delay);
                table(out, "        ", "fall_transition", "delay_7x7", corner, arc.fall, &Point::slew);
                out << "      }\n";
            }
            for (const auto& arc : cell.arcs) {
                if (arc.output != output)
                    continue;
                out << "      internal_power () {\n";
                out << "        related_pin : \"" << arc.input << "\";\n";
                out << "        related_pg_pin : " << power << ";\n";
                table(out, "        ", "rise_power", "energy_7x7", corner, arc.rise, &Point::energy);
                table(out, "        ", "fall_power", "energy_7x7", corner, arc.fall, &Point::energy);
                out << "      }\n";
            }
            out << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

} // namespace zarth::charlib
