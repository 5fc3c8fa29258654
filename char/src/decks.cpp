#include "decks.hpp"

#include "logic.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace zarth::charlib {

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string dut_line(const std::string& cell, const std::vector<std::string>& ports)
{
    std::string line = "xdut";
    for (const auto& port : ports)
        line += " " + lower(port);
    return line + " " + cell + "\n";
}

bool is_power(const std::string& type)
{
    return type == "primary_power" || type == "backup_power";
}

std::string level(bool high, const Corner& corner)
{
    return high ? number(corner.vdd) : "0";
}

std::map<std::string, bool> pg_levels(const std::map<std::string, std::string>& pg_pins)
{
    std::map<std::string, bool> levels;
    for (const auto& [pin, type] : pg_pins)
        levels[pin] = is_power(type);
    return levels;
}

std::string rail_sources(const Corner& corner, const std::map<std::string, bool>& levels)
{
    std::string text;
    for (const auto& [pin, high] : levels)
        text += "vpg_" + lower(pin) + " " + lower(pin) + " 0 " + level(high, corner) + "\n";
    return text;
}

std::string supplies(const Corner& corner, const std::map<std::string, std::string>& pg_pins)
{
    return rail_sources(corner, pg_levels(pg_pins));
}

std::vector<std::string> leakage_names(const std::map<std::string, bool>& levels,
                                       const std::map<std::string, bool>& inputs)
{
    std::vector<std::string> names;
    for (const auto& [pin, high] : levels)
        if (high)
            names.push_back("p_vpg_" + lower(pin));
    for (const auto& [pin, value] : inputs)
        if (value)
            names.push_back("p_vin_" + lower(pin));
    return names;
}

std::string leakage_control(const std::vector<std::string>& names, const Corner& corner)
{
    std::ostringstream deck;
    deck << ".control\nop\n";
    for (const auto& name : names)
        deck << "let " << name << " = -i(" << name.substr(2) << ") * " << number(corner.vdd) << "\n";
    for (const auto& name : names)
        deck << "echo \"zc " << name << " $&" << name << "\"\n";
    return deck.str();
}

Point edge_point(const std::map<std::string, double>& values, const Corner& corner, bool output_rises,
                const std::string& where)
{
    const double rail = output_rises ? corner.vdd : 0;
    if (std::abs(values.at("v_end") - rail) > 0.05 * corner.vdd)
        throw CharError(where + ": the output ends at " + number(values.at("v_end")) + " V, not at " + number(rail)
                        + " V");
    Point point;
    point.delay = (values.at("t_out") - values.at("t_in")) * 1e9;
    point.slew = (values.at("t_second") - values.at("t_first")) * 1e9;
    if (!(point.slew > 0))
        throw CharError(where + ": the output slew is not positive");
    return point;
}

namespace {

std::string leakage_text(const Corner& corner, const std::string& netlist, const std::string& title,
                         const std::string& cell, const std::vector<std::string>& ports,
                         const std::map<std::string, bool>& levels, const std::map<std::string, bool>& inputs)
{
    std::ostringstream deck;
    deck << "* zarthchar " << cell << " " << corner.name << " leakage " << title << "\n";
    deck << model_header(corner, netlist);
    deck << rail_sources(corner, levels);
    for (const auto& [pin, value] : inputs)
        deck << "vin_" << lower(pin) << " " << lower(pin) << " 0 " << level(value, corner) << "\n";
    deck << dut_line(cell, ports);

    // power from every source at a supply level, inputs included, in W
    deck << leakage_control(leakage_names(levels, inputs), corner);
    deck << ".endc\n.end\n";
    return deck.str();
}

std::map<std::string, bool> switch_levels(const CellSpec& cell, bool rail_high)
{
    auto levels = pg_levels(cell.pg_pins);
    levels.at(cell.power_switch.rail) = rail_high;
    return levels;
}

} // namespace

std::string supply_of(const std::string& type, const Corner& corner)
{
    return is_power(type) ? number(corner.vdd) : "0";
}

std::string model_header(const Corner& corner, const std::string& netlist)
{
    const std::string models = expand_env("$PDK_ROOT") + "/ihp-sg13g2/libs.tech/ngspice/models/";
    const std::string dio = corner.process == "tt" || corner.process == "ss" || corner.process == "ff"
                                ? corner.process
                                : "tt";
    std::string text;
    text += ".lib " + models + "cornerMOSlv.lib mos_" + corner.process + "\n";
    text += ".lib " + models + "cornerMOShv.lib mos_" + corner.process + "\n";
    text += ".lib " + models + "cornerRES.lib res_typ\n";
    text += ".lib " + models + "cornerCAP.lib cap_typ\n";
    text += ".lib " + models + "cornerHBT.lib hbt_typ\n";
    text += ".lib " + models + "cornerDIO.lib dio_" + dio + "\n";
    text += ".temp " + number(corner.temp) + "\n";
    text += ".include " + netlist + "\n";
    return text;
}

double ramp_time(double slew)
{
    return slew / 0.6;
}

double start_time()
{
    return 0.02;
}

double stop_time(double slew, double load)
{
    return start_time() + ramp_time(slew) + 2.0 + 40.0 * load;
}

double max_step(const Library& library, double load)
{
    // unit inverter edge, 20 ps plus 4 kohm times the load
    const double edge_ns = 0.02 + 4.0 * load;
    return std::clamp(edge_ns * 1000 / 20, library.step_ps_min, library.step_ps_max) / 1000;
}

std::vector<std::string> arc_measures(const ArcPoint& point)
{
    std::vector<std::string> names = {"t_in", "t_out", "t_first", "t_second", "q_in", "v_end"};
    for (const auto& [pin, type] : point.pg_pins)
        if (is_power(type))
            names.push_back("q_" + lower(pin));
    return names;
}

std::string arc_deck(const Library& library, const Corner& corner, const std::string& netlist, const ArcPoint& point)
{
    const double vdd = corner.vdd;
    const double t0 = start_time();
    const double t1 = t0 + ramp_time(point.slew);
    const double tstop = stop_time(point.slew, point.load);
    const std::string in = lower(point.input);
    const std::string out = lower(point.output);
    const double from = point.input_rises ? 0 : vdd;
    const double to = point.input_rises ? vdd : 0;
    const char* in_edge = point.input_rises ? "rise" : "fall";
    const char* out_edge = point.output_rises ? "rise" : "fall";
    const double first = point.output_rises ? 0.2 * vdd : 0.8 * vdd;
    const double second = point.output_rises ? 0.8 * vdd : 0.2 * vdd;

    std::ostringstream deck;
    deck << "* zarthchar " << point.cell << " " << corner.name << " " << point.input << " " << in_edge << " to "
         << point.output << " " << out_edge << ", slew " << number(point.slew) << " ns, load " << number(point.load)
         << " pF\n";
    deck << model_header(corner, netlist);
    deck << supplies(corner, point.pg_pins);
    deck << "vin " << in << " 0 pwl(0 " << number(from) << " " << number(t0) << "n " << number(from) << " "
         << number(t1) << "n " << number(to) << ")\n";
    for (const auto& [pin, value] : point.side)
        deck << "vside_" << lower(pin) << " " << lower(pin) << " 0 " << (value ? number(vdd) : "0") << "\n";
    deck << dut_line(point.cell, point.ports);
    deck << "cload " << out << " 0 " << number(point.load) << "p\n";
    deck << ".control\n";
    deck << "tran " << number(max_step(library, point.load)) << "n " << number(tstop) << "n 0 "
         << number(max_step(library, point.load)) << "n\n";
    deck << "meas tran t_in when v(" << in << ")=" << number(vdd / 2) << " " << in_edge << "=1\n";
    deck << "meas tran t_out when v(" << out << ")=" << number(vdd / 2) << " " << out_edge << "=1\n";
    deck << "meas tran t_first when v(" << out << ")=" << number(first) << " " << out_edge << "=1\n";
    deck << "meas tran t_second when v(" << out << ")=" << number(second) << " " << out_edge << "=1\n";
    deck << "meas tran q_in integ i(vin) from=0 to=" << number(tstop) << "n\n";
    for (const auto& [pin, type] : point.pg_pins)
        if (is_power(type))
            deck << "meas tran q_" << lower(pin) << " integ i(vpg_" << lower(pin) << ") from=0 to=" << number(tstop)
                 << "n\n";
    deck << "let v_end = v(" << out << ")[length(v(" << out << ")) - 1]\n";
    for (const auto& name : arc_measures(point))
        deck << "echo \"zc " << name << " $&" << name << "\"\n";
    deck << ".endc\n.end\n";
    return deck.str();
}

std::vector<std::string> leakage_measures(const std::map<std::string, std::string>& pg_pins,
                                          const std::map<std::string, bool>& inputs)
{
    return leakage_names(pg_levels(pg_pins), inputs);
}

std::string leakage_deck(const Corner& corner, const std::string& netlist, const std::string& cell,
                         const std::vector<std::string>& ports, const std::map<std::string, std::string>& pg_pins,
                         const std::map<std::string, bool>& inputs)
{
    const std::string title = inputs.empty() ? std::string("always") : when_text(inputs);
    return leakage_text(corner, netlist, title, cell, ports, pg_levels(pg_pins), inputs);
}

bool switch_off(const CellSpec& cell, bool pin_high)
{
    const SwitchSpec& spec = cell.power_switch;
    return parse_expression(spec.switch_function).eval({{spec.pin, pin_high}});
}

// off, the rail is held at 0 V and takes the channel leakage from the supply
std::string switch_leakage_deck(const Corner& corner, const std::string& netlist, const CellSpec& cell,
                                bool pin_high)
{
    const bool off = switch_off(cell, pin_high);
    const std::map<std::string, bool> inputs = {{cell.power_switch.pin, pin_high}};
    const std::string title = when_text(inputs) + (off ? ", switch off" : ", switch on");
    return leakage_text(corner, netlist, title, cell.name, cell.ports, switch_levels(cell, !off), inputs);
}

std::vector<std::string> switch_leakage_measures(const CellSpec& cell, bool pin_high)
{
    return leakage_names(switch_levels(cell, !switch_off(cell, pin_high)), {{cell.power_switch.pin, pin_high}});
}

std::vector<std::string> switch_capacitance_measures()
{
    return {"q_rise", "q_fall"};
}

std::string switch_capacitance_deck(const Library& library, const Corner& corner, const std::string& netlist,
                                    const CellSpec& cell)
{
    const double vdd = corner.vdd;
    const double slew = corner.slews[corner.slews.size() / 2];
    const double settle = 0.5;
    const double rise_start = start_time();
    const double rise_end = rise_start + ramp_time(slew);
    const double fall_start = rise_end + settle;
    const double fall_end = fall_start + ramp_time(slew);
    const double tstop = fall_end + settle;
    const double step = max_step(library, 0);
    const std::string pin = lower(cell.power_switch.pin);

    std::ostringstream deck;
    deck << "* zarthchar " << cell.name << " " << corner.name << " " << cell.power_switch.pin
         << " capacitance, slew " << number(slew) << " ns\n";
    deck << model_header(corner, netlist);
    deck << rail_sources(corner, switch_levels(cell, true));
    deck << "vin " << pin << " 0 pwl(0 0 " << number(rise_start) << "n 0 " << number(rise_end) << "n "
         << number(vdd) << " " << number(fall_start) << "n " << number(vdd) << " " << number(fall_end) << "n 0)\n";
    deck << dut_line(cell.name, cell.ports);
    deck << ".control\n";
    deck << "tran " << number(step) << "n " << number(tstop) << "n 0 " << number(step) << "n\n";
    deck << "meas tran q_rise integ i(vin) from=0 to=" << number(fall_start) << "n\n";
    deck << "meas tran q_fall integ i(vin) from=" << number(fall_start) << "n to=" << number(tstop) << "n\n";
    for (const auto& name : switch_capacitance_measures())
        deck << "echo \"zc " << name << " $&" << name << "\"\n";
    deck << ".endc\n.end\n";
    return deck.str();
}

std::string bisection_control(const Bisection& search)
{
    auto trial = [&](const std::string& value, const std::string& result) {
        std::string text = "set searched = " + value + "\nalterparam " + search.param + " = " + value + "\nreset\n"
                           + search.analysis + "\n";
        for (const auto& line : search.predicate)
            text += line + "\n";
        text += "set " + result + " = \"$&okv\"\n";
        return text;
    };

    std::ostringstream control;
    for (const auto& line : search.prelude)
        control << line << "\n";
    control << "set low = " << number(search.low) << "\n";
    control << "set high = " << number(search.high) << "\n";
    control << trial("$low", "ok_low");
    control << trial("$high", "ok_high");
    control << "echo \"zc ok_low $ok_low\"\n";
    control << "echo \"zc ok_high $ok_high\"\n";
    control << "if $ok_low ne $ok_high\n";
    control << "repeat " << search.steps << "\n";
    control << "let mid = ($low + $high) / 2\n";
    control << "set midv = \"$&mid\"\n";
    control << trial("$midv", "ok_mid");
    control << "if $ok_mid eq $ok_low\nset low = \"$midv\"\nelse\nset high = \"$midv\"\nend\n";
    control << "end\n";
    control << "end\n";
    control << "echo \"zc low $low\"\n";
    control << "echo \"zc high $high\"\n";
    return control.str();
}

std::vector<std::string> bisection_measures()
{
    return {"ok_low", "ok_high", "low", "high"};
}

BisectionResult bisection_result(const std::map<std::string, double>& values, const Bisection& search,
                                 const std::string& where)
{
    const double ok_low = values.at("ok_low");
    const double ok_high = values.at("ok_high");
    for (double ok : {ok_low, ok_high})
        if (ok != 0 && ok != 1)
            throw CharError(where + ": the pass test gave " + number(ok) + ", not 0 or 1");
    if (ok_low == ok_high)
        throw CharError(where + ": not bracketed, " + search.param + " = " + number(search.low) + " and "
                        + number(search.high) + " both " + (ok_low == 1 ? "pass" : "fail"));
    BisectionResult result{values.at("low"), values.at("high")};
    const double width = std::abs(search.high - search.low) / std::pow(2.0, search.steps);
    if (std::abs(result.high - result.low) > 1.01 * width + 1e-6 * std::abs(search.high - search.low))
        throw CharError(where + ": the bisection did not narrow to " + number(width));
    return result;
}

Bisection seeded(Bisection search, double neighbour, double half_width, int steps)
{
    search.low = neighbour - half_width;
    search.high = neighbour + half_width;
    search.steps = steps;
    return search;
}

Bisection threshold_search(const Library& library, const Corner& corner, const CellSpec& cell,
                           const std::string& input, const std::string& output)
{
    Bisection search;
    search.param = "vsweep";
    search.low = cell.threshold_bracket.low * corner.vdd;
    search.high = cell.threshold_bracket.high * corner.vdd;
    search.steps = library.threshold_steps;
    search.predicate = {"let okv = v(" + lower(output) + ") gt v(" + lower(input) + ")"};
    return search;
}

std::string threshold_deck(const Library& library, const Corner& corner, const std::string& netlist,
                           const CellSpec& cell, const std::string& input, const std::string& output,
                           const std::map<std::string, bool>& side)
{
    const Bisection search = threshold_search(library, corner, cell, input, output);

    std::ostringstream deck;
    deck << "* zarthchar " << cell.name << " " << corner.name << " switching threshold of " << input << " to "
         << output << "\n";
    deck << model_header(corner, netlist);
    deck << ".param vsweep=" << number(search.low) << "\n";
    deck << supplies(corner, cell.pg_pins);
    deck << "vin " << lower(input) << " 0 {vsweep}\n";
    for (const auto& [pin, value] : side)
        deck << "vside_" << lower(pin) << " " << lower(pin) << " 0 " << (value ? number(corner.vdd) : "0") << "\n";
    deck << dut_line(cell.name, cell.ports);
    deck << ".control\n" << bisection_control(search) << ".endc\n.end\n";
    return deck.str();
}

} // namespace zarth::charlib
