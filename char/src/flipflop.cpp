#include "flipflop.hpp"

#include "logic.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace zarth::charlib {

namespace {

constexpr double lead = 0.1;   // ns before the first edge
constexpr double gap = 0.5;    // ns between the edges that set the state
constexpr double settle = 0.5; // ns from the last ramp to the sample of the output
constexpr double tail = 1.0;   // ns after the last edge
constexpr double held_band = 0.1; // share of the supply within which a node holds its level
const std::string param = "tsearch";

// a time in ns, fixed or moved by the searched parameter
struct Moment {
    double at = 0;
    int sign = 0;
};

std::string point_time(const Moment& moment)
{
    if (moment.sign == 0)
        return number(moment.at) + "n";
    return "{(" + number(moment.at) + (moment.sign > 0 ? " + " : " - ") + param + ")*1e-9}";
}

// the moment in seconds, with the parameter taken from a control variable or a number
std::string control_seconds(const Moment& moment, const std::string& value)
{
    return "((" + number(moment.at) + " + (" + std::to_string(moment.sign) + ") * (" + value + ")) * 1e-9)";
}

// straight ramps between the rails, each placed by its 50 percent point
class Waveform {
public:
    Waveform(double vdd, bool high) : vdd_(vdd), high_(high) { points_.push_back({"0", level()}); }

    void edge(const Moment& middle, double ramp)
    {
        const std::string from = level();
        high_ = !high_;
        points_.push_back({point_time({middle.at - ramp / 2, middle.sign}), from});
        points_.push_back({point_time({middle.at + ramp / 2, middle.sign}), level()});
    }

    // the searched width between the 50 percent points; under one ramp the pulse is a triangle
    void pulse(double start, double ramp)
    {
        const std::string from = level();
        const std::string to = high_ ? "0" : number(vdd_);
        const std::string r = number(ramp);
        const std::string rise = "(" + r + " + min(" + param + ", " + r + "))/2";
        const std::string top = "{" + from + " + (" + to + " - " + from + ")*(" + r + " + min(" + param + ", " + r
                                + "))/(2*" + r + ")}";
        const std::string begin = number(start - ramp / 2);
        const std::string end = "(" + number(start + ramp / 2) + " + " + param + ")";
        points_.push_back({begin + "n", from});
        points_.push_back({"{(" + begin + " + " + rise + ")*1e-9}", top});
        // 1 fs keeps the times rising where the two ramps meet
        points_.push_back({"{(" + end + " - " + rise + ")*1e-9 + 1e-15}", top});
        points_.push_back({"{" + end + "*1e-9}", from});
    }

    std::string source(const std::string& name, const std::string& node) const
    {
        std::string text = name + " " + node + " 0 pwl(";
        for (std::size_t k = 0; k < points_.size(); ++k)
            text += (k ? " " : "") + points_[k].first + " " + points_[k].second;
        return text + ")\n";
    }

private:
    std::string level() const { return high_ ? number(vdd_) : "0"; }

    double vdd_;
    bool high_;
    std::vector<std::pair<std::string, std::string>> points_;
};

// waveforms and times of one constraint run; the clock starts high and its first fall stores the opposite bit
struct Plan {
    Waveform clock;
    Waveform data;
    Moment edge;          // the storing clock edge, from which the delay is taken
    double window = 0;    // ns, start of the output measure
    double sample = 0;    // ns, where the output must hold the bit
    double stop = 0;      // ns
    double reference = 0; // parameter of the reference run
};

Plan plan_of(const Corner& corner, const ConstraintPoint& point, double low, double high)
{
    const double fast = ramp_time(corner.slews.front());
    const double data_ramp = ramp_time(point.data_slew);
    const double clock_ramp = ramp_time(point.clock_slew);
    const bool value = point.value;
    Plan plan{Waveform(corner.vdd, true), Waveform(corner.vdd, !value), {}, 0, 0, 0, 0};

    const double store_opposite = lead + fast / 2;
    plan.clock.edge({store_opposite}, fast);
    double recovery = 0;

    switch (point.kind) {
    case Constraint::setup: {
        plan.reference = (data_ramp + clock_ramp) / 2 + gap;
        const double longest = std::max(high, plan.reference);
        const double shortest = std::min(low, plan.reference);
        const double open = store_opposite + gap;
        plan.clock.edge({open}, fast);
        const double edge = open + fast / 2 + gap + longest + data_ramp / 2;
        plan.data.edge({edge, -1}, data_ramp);
        plan.clock.edge({edge}, clock_ramp);
        plan.edge = {edge};
        plan.window = edge - clock_ramp / 2;
        plan.sample = edge + std::max(clock_ramp / 2, data_ramp / 2 - shortest) + settle;
        recovery = plan.sample + lead;
        break;
    }
    case Constraint::hold: {
        plan.reference = (data_ramp + clock_ramp) / 2 + gap;
        const double longest = std::max(high, plan.reference);
        const double shortest = std::min(low, plan.reference);
        const double open = store_opposite + gap;
        plan.clock.edge({open}, fast);
        const double arrive = open + gap;
        plan.data.edge({arrive}, fast);
        const double edge = arrive + fast / 2 + gap + std::max(data_ramp / 2 - shortest, clock_ramp / 2);
        plan.clock.edge({edge}, clock_ramp);
        plan.data.edge({edge, 1}, data_ramp);
        plan.edge = {edge};
        plan.window = edge - clock_ramp / 2;
        plan.sample = edge + std::max(clock_ramp / 2, longest + data_ramp / 2) + settle;
        recovery = plan.sample + lead;
        plan.data.edge({recovery}, fast);
        break;
    }
    case Constraint::pulse_high: {
        plan.reference = clock_ramp + gap;
        const double longest = std::max(high, plan.reference);
        const double arrive = store_opposite + gap;
        plan.data.edge({arrive}, fast);
        const double start = arrive + fast / 2 + gap + clock_ramp / 2;
        plan.clock.pulse(start, clock_ramp);
        plan.edge = {start, 1};
        plan.window = start - clock_ramp / 2;
        plan.sample = start + longest + clock_ramp / 2 + settle;
        recovery = plan.sample + lead;
        break;
    }
    case Constraint::pulse_low: {
        plan.reference = clock_ramp + gap;
        const double longest = std::max(high, plan.reference);
        const double open = store_opposite + gap;
        plan.clock.edge({open}, fast);
        const double arrive = open + gap;
        plan.data.edge({arrive}, fast);
        const double start = arrive + fast / 2 + gap + clock_ramp / 2;
        plan.clock.pulse(start, clock_ramp);
        plan.edge = {start};
        plan.window = start - clock_ramp / 2;
        plan.sample = start + longest + clock_ramp / 2 + settle;
        // the clock is high here, so the recovery pulse is a low one
        recovery = plan.sample + lead;
        plan.clock.edge({recovery + lead}, fast);
        plan.clock.edge({recovery + lead + gap}, fast);
        plan.stop = recovery + lead + gap + tail;
        return plan;
    }
    }

    // a last clock pulse stores the bit in every case, so the output measure always finds its crossing
    plan.clock.edge({recovery + lead}, fast);
    plan.clock.edge({recovery + lead + gap}, fast);
    plan.stop = recovery + lead + gap + tail;
    return plan;
}

std::string held_sources(const CellSpec& cell, const Corner& corner, const std::string& except = "")
{
    std::string text;
    for (const auto& [pin, high] : cell.flop.held)
        if (pin != except)
            text += "vheld_" + lower(pin) + " " + lower(pin) + " 0 " + level(high, corner) + "\n";
    return text;
}

std::string output_edge(bool value)
{
    return value ? "rise" : "fall";
}

// the retained latch, whose state the pins do not set, is started in the state asked for
std::string retained_lines(const CellSpec& cell, const Corner& corner, bool retained, const std::string& card)
{
    std::string text;
    for (const auto& [node, high] : cell.flop.retained_nodes)
        text += card + " v(xdut." + node + ")=" + level(high == retained, corner) + "\n";
    return text;
}

} // namespace

std::string retained_text(const CellSpec& cell, bool retained)
{
    return cell.flop.retained_nodes.empty() ? "" : std::string(", retained ") + (retained ? "1" : "0");
}

std::vector<bool> retained_states(const CellSpec& cell)
{
    return cell.flop.retained_nodes.empty() ? std::vector<bool>{true} : cell.flop.retained_states;
}

std::string constraint_name(Constraint kind)
{
    switch (kind) {
    case Constraint::setup:
        return "setup";
    case Constraint::hold:
        return "hold";
    case Constraint::pulse_high:
        return "high pulse";
    case Constraint::pulse_low:
        return "low pulse";
    }
    return "";
}

bool data_rises(const ConstraintPoint& point)
{
    // a hold search moves the data away from the stored bit
    return point.kind == Constraint::hold ? !point.value : point.value;
}

std::string clock_arc_deck(const Library& library, const Corner& corner, const std::string& netlist,
                           const CellSpec& cell, bool value, double slew, double load, bool retained)
{
    const FlopSpec& flop = cell.flop;
    const double vdd = corner.vdd;
    const double fast = ramp_time(corner.slews.front());
    const double ramp = ramp_time(slew);
    Waveform clock(vdd, true);
    Waveform data(vdd, !value);
    const double store_opposite = lead + fast / 2;
    clock.edge({store_opposite}, fast);

    // the data arrives while the clock is low, so that the delay carries no push-out from a short setup
    data.edge({store_opposite + gap}, fast);
    const double open = store_opposite + 2 * gap;
    clock.edge({open}, fast);
    const double edge = open + fast / 2 + gap + ramp / 2;
    clock.edge({edge}, ramp);
    const double stop = edge + ramp / 2 + 2.0 + 40.0 * load;
    const double from = edge - ramp / 2;
    const std::string out = lower(flop.output);
    const std::string rail_edge = output_edge(value);
    const double first = value ? 0.2 * vdd : 0.8 * vdd;
    const double second = value ? 0.8 * vdd : 0.2 * vdd;
    const double step = max_step(library, load);

    std::ostringstream deck;
    deck << "* zarthchar " << cell.name << " " << corner.name << " " << flop.clock << " fall to " << flop.output
         << " " << rail_edge << ", slew " << number(slew) << " ns, load " << number(load) << " pF"
         << retained_text(cell, retained) << "\n";
    deck << model_header(corner, netlist);
    deck << supplies(corner, cell.pg_pins);
    deck << clock.source("vin", lower(flop.clock));
    deck << data.source("vdata", lower(flop.data));
    deck << held_sources(cell, corner);
    deck << dut_line(cell.name, cell.ports);
    deck << retained_lines(cell, corner, retained, ".ic");
    deck << "cload " << out << " 0 " << number(load) << "p\n";
    deck << ".control\n";
    deck << "tran " << number(step) << "n " << number(stop) << "n 0 " << number(step) << "n\n";
    deck << "meas tran t_in when v(" << lower(flop.clock) << ")=" << number(vdd / 2) << " fall=last\n";
    deck << "meas tran t_out when v(" << out << ")=" << number(vdd / 2) << " " << rail_edge << "=1 from="
         << number(from) << "n\n";
    deck << "meas tran t_first when v(" << out << ")=" << number(first) << " " << rail_edge << "=1 from="
         << number(from) << "n\n";
    deck << "meas tran t_second when v(" << out << ")=" << number(second) << " " << rail_edge << "=1 from="
         << number(from) << "n\n";
    deck << "let v_end = v(" << out << ")[length(v(" << out << ")) - 1]\n";
    for (const auto& name : clock_arc_measures())
        deck << "echo \"zc " << name << " $&" << name << "\"\n";
    deck << ".endc\n.end\n";
    return deck.str();
}

std::vector<std::string> clock_arc_measures()
{
    return {"t_in", "t_out", "t_first", "t_second", "v_end"};
}

Point clock_arc_point(const std::map<std::string, double>& values, const Corner& corner, bool value,
                      const std::string& where)
{
    const Point point = edge_point(values, corner, value, where);
    if (!(point.delay > 0))
        throw CharError(where + ": the output crosses half the supply before the clock does");
    return point;
}

Bisection constraint_search(const Library& library, const Corner& corner, const CellSpec& cell,
                            const ConstraintPoint& point, const Bracket& bracket, int steps)
{
    const FlopSpec& flop = cell.flop;
    const Plan plan = plan_of(corner, point, std::min(bracket.low, bracket.high),
                              std::max(bracket.low, bracket.high));
    const double vdd = corner.vdd;
    const std::string out = lower(flop.output);
    const std::string step = number(library.search_step_ps / 1000);
    const std::string bit = point.value ? number(vdd) : "0";
    const std::string band = number(held_band * vdd);
    const std::vector<std::string> measures = {
        "meas tran t_q when v(" + out + ")=" + number(vdd / 2) + " " + output_edge(point.value)
            + "=last from=" + number(plan.window) + "n",
        "meas tran q_s find v(" + out + ") at=" + number(plan.sample) + "n",
    };

    Bisection search;
    search.param = param;
    search.low = bracket.low;
    search.high = bracket.high;
    search.steps = steps;
    search.analysis = "tran " + step + "n " + number(plan.stop) + "n 0 " + step + "n";
    search.prelude = {"set searched = " + number(plan.reference),
                      "alterparam " + param + " = " + number(plan.reference), "reset", search.analysis};
    search.prelude.insert(search.prelude.end(), measures.begin(), measures.end());
    search.prelude.push_back("let ref_delay = t_q - " + control_seconds(plan.edge, "$searched"));
    search.prelude.push_back("let ref_ok = abs(q_s - " + bit + ") le " + band);
    search.prelude.push_back("echo \"zc ref_delay $&ref_delay\"");
    search.prelude.push_back("echo \"zc ref_ok $&ref_ok\"");
    search.prelude.push_back("set ref_delay = \"$&ref_delay\"");

    // the bit is stored when the output holds it, and its delay has grown by no more than the pushout
    search.predicate = measures;
    search.predicate.push_back("let okv = ((t_q - " + control_seconds(plan.edge, "$searched") + ") le "
                               + number(1 + flop.pushout) + " * $ref_delay) and (abs(q_s - " + bit + ") le " + band
                               + ")");
    return search;
}

std::string constraint_deck(const Corner& corner, const std::string& netlist, const CellSpec& cell,
                            const ConstraintPoint& point, const Bisection& search)
{
    const FlopSpec& flop = cell.flop;
    const Plan plan = plan_of(corner, point, std::min(search.low, search.high), std::max(search.low, search.high));
    std::ostringstream deck;
    deck << "* zarthchar " << cell.name << " " << corner.name << " " << constraint_name(point.kind);
    if (point.kind == Constraint::setup || point.kind == Constraint::hold)
        deck << " of " << flop.data << " " << (data_rises(point) ? "rise" : "fall") << " to " << flop.clock
             << " fall, data slew " << number(point.data_slew) << " ns,";
    deck << " clock slew " << number(point.clock_slew) << " ns, storing " << (point.value ? 1 : 0)
         << retained_text(cell, point.retained) << "\n";
    deck << model_header(corner, netlist);
    deck << ".param " << param << "=" << number(plan.reference) << "\n";
    deck << supplies(corner, cell.pg_pins);
    deck << plan.clock.source("vclock", lower(flop.clock));
    deck << plan.data.source("vdata", lower(flop.data));
    deck << held_sources(cell, corner);
    deck << dut_line(cell.name, cell.ports);
    deck << retained_lines(cell, corner, point.retained, ".ic");
    deck << "cload " << lower(flop.output) << " 0 " << number(corner.loads.front()) << "p\n";
    deck << ".control\n" << bisection_control(search) << ".endc\n.end\n";
    return deck.str();
}

std::vector<std::string> constraint_measures()
{
    auto names = bisection_measures();
    names.push_back("ref_delay");
    names.push_back("ref_ok");
    return names;
}

double constraint_result(const std::map<std::string, double>& values, const Bisection& search,
                         const std::string& where)
{
    if (values.at("ref_ok") != 1)
        throw CharError(where + ": the reference run did not store the bit");
    if (!(values.at("ref_delay") > 0))
        throw CharError(where + ": the reference run gave a delay of " + number(values.at("ref_delay")) + " s");
    const BisectionResult found = bisection_result(values, search, where);
    const bool high_end_passes = (search.high > search.low ? values.at("ok_high") : values.at("ok_low")) == 1;
    if (!high_end_passes)
        throw CharError(where + ": the longer end of " + number(search.low) + " to " + number(search.high)
                        + " ns fails and the shorter passes");
    return found.value();
}

Bracket seeded_bracket(const ConstraintPoint& point, const ConstraintPoint& neighbour, double neighbour_result,
                       double margin)
{
    // a threshold anywhere in a ramp moves from its 50 percent point by half the ramp at most, and a pulse has
    // two clock edges
    const bool pulse = point.kind == Constraint::pulse_high || point.kind == Constraint::pulse_low;
    const double change = std::abs(ramp_time(point.data_slew) - ramp_time(neighbour.data_slew))
                          + (pulse ? 2 : 1) * std::abs(ramp_time(point.clock_slew) - ramp_time(neighbour.clock_slew));
    const double half = margin + change / 2;
    return {neighbour_result - half, neighbour_result + half};
}

std::vector<double> widest(const std::vector<std::vector<double>>& lists)
{
    if (lists.empty())
        throw CharError("no pulse widths to choose from");
    std::vector<double> found = lists.front();
    for (const auto& list : lists) {
        if (list.size() != found.size())
            throw CharError("pulse width lists of other lengths");
        for (std::size_t k = 0; k < found.size(); ++k)
            found[k] = std::max(found[k], list[k]);
    }
    return found;
}

std::vector<std::vector<double>> largest(const std::vector<std::vector<std::vector<double>>>& tables)
{
    if (tables.empty())
        throw CharError("no constraint tables to choose from");
    std::vector<std::vector<double>> found = tables.front();
    for (const auto& table : tables) {
        if (table.size() != found.size())
            throw CharError("constraint tables of other shapes");
        for (std::size_t i = 0; i < found.size(); ++i) {
            if (table[i].size() != found[i].size())
                throw CharError("constraint tables of other shapes");
            for (std::size_t j = 0; j < found[i].size(); ++j)
                found[i][j] = std::max(found[i][j], table[i][j]);
        }
    }
    return found;
}

std::string flop_capacitance_deck(const Library& library, const Corner& corner, const std::string& netlist,
                                  const CellSpec& cell, const std::string& pin)
{
    const FlopSpec& flop = cell.flop;
    const double vdd = corner.vdd;
    const double fast = ramp_time(corner.slews.front());
    const double slew = corner.slews[corner.slews.size() / 2];
    const double ramp = ramp_time(slew);

    // the clock stores a 0 and opens the first latch, then the pin leaves its rest level and comes back
    Waveform clock(vdd, true);
    clock.edge({lead + fast / 2}, fast);
    clock.edge({lead + fast / 2 + gap}, fast);
    const bool starts_high = pin == flop.clock || (flop.held.count(pin) && flop.held.at(pin));
    Waveform moved = pin == flop.clock ? clock : Waveform(vdd, starts_high);
    const double first = lead + fast + 2 * gap + ramp / 2;
    const double second = first + ramp + gap;
    const double stop = second + ramp / 2 + gap;
    moved.edge({first}, ramp);
    moved.edge({second}, ramp);
    const std::string from = number(first - ramp / 2) + "n";
    const std::string split = number(second - ramp / 2) + "n";
    const std::string to = number(stop) + "n";

    std::ostringstream deck;
    deck << "* zarthchar " << cell.name << " " << corner.name << " " << pin << " capacitance, slew " << number(slew)
         << " ns\n";
    deck << model_header(corner, netlist);
    deck << supplies(corner, cell.pg_pins);
    deck << moved.source("vin", lower(pin));
    if (pin != flop.clock)
        deck << clock.source("vclock", lower(flop.clock));
    if (pin != flop.data)
        deck << "vdata " << lower(flop.data) << " 0 0\n";
    deck << held_sources(cell, corner, pin);
    deck << dut_line(cell.name, cell.ports);
    // the retained latch in the first state that cells.json names
    deck << retained_lines(cell, corner, retained_states(cell).front(), ".ic");
    deck << ".control\n";
    const double step = max_step(library, 0);
    deck << "tran " << number(step) << "n " << to << " 0 " << number(step) << "n\n";
    deck << "meas tran " << (starts_high ? "q_fall" : "q_rise") << " integ i(vin) from=" << from << " to=" << split
         << "\n";
    deck << "meas tran " << (starts_high ? "q_rise" : "q_fall") << " integ i(vin) from=" << split << " to=" << to
         << "\n";
    for (const auto& name : switch_capacitance_measures())
        deck << "echo \"zc " << name << " $&" << name << "\"\n";
    deck << ".endc\n.end\n";
    return deck.str();
}

std::map<std::string, bool> flop_inputs(const CellSpec& cell, bool clock_high, bool data_high)
{
    std::map<std::string, bool> inputs = cell.flop.held;
    inputs[cell.flop.clock] = clock_high;
    inputs[cell.flop.data] = data_high;
    return inputs;
}

std::string flop_leakage_deck(const Corner& corner, const std::string& netlist, const CellSpec& cell, bool clock_high,
                              bool data_high, bool retained)
{
    const FlopSpec& flop = cell.flop;
    const auto inputs = flop_inputs(cell, clock_high, data_high);
    const auto levels = pg_levels(cell.pg_pins);
    std::ostringstream deck;
    deck << "* zarthchar " << cell.name << " " << corner.name << " leakage " << when_text(inputs) << ", storing "
         << (data_high ? 1 : 0) << retained_text(cell, retained) << "\n";
    deck << model_header(corner, netlist);
    deck << rail_sources(corner, levels);
    for (const auto& [pin, value] : inputs)
        deck << "vin_" << lower(pin) << " " << lower(pin) << " 0 " << level(value, corner) << "\n";
    deck << dut_line(cell.name, cell.ports);

    // the loops are bistable, so every stored node is started at the bit
    for (const auto& [node, follows] : flop.stored_nodes)
        deck << ".nodeset v(xdut." << node << ")=" << level(follows == data_high, corner) << "\n";

    // a node that only its charge holds would drift to where its leakage balances, so it is held at its bit by a
    // source whose own current is left out
    for (const auto& [node, clock_level] : flop.dynamic_nodes)
        if (clock_level == clock_high)
            deck << "vcharge_" << node << " xdut." << node << " 0 "
                 << level(flop.stored_nodes.at(node) == data_high, corner) << "\n";
    deck << ".nodeset v(" << lower(flop.output) << ")=" << level(data_high, corner) << "\n";
    deck << retained_lines(cell, corner, retained, ".nodeset");

    deck << leakage_control(leakage_names(levels, inputs), corner);
    for (const auto& [node, follows] : flop.stored_nodes)
        deck << "echo \"zc n_" << node << " $&v(xdut." << node << ")\"\n";
    for (const auto& [node, high] : flop.retained_nodes)
        deck << "echo \"zc n_" << node << " $&v(xdut." << node << ")\"\n";
    deck << "echo \"zc n_" << lower(flop.output) << " $&v(" << lower(flop.output) << ")\"\n";
    deck << ".endc\n.end\n";
    return deck.str();
}

std::vector<std::string> flop_leakage_measures(const CellSpec& cell, bool clock_high, bool data_high)
{
    auto names = leakage_names(pg_levels(cell.pg_pins), flop_inputs(cell, clock_high, data_high));
    for (const auto& [node, follows] : cell.flop.stored_nodes)
        names.push_back("n_" + node);
    for (const auto& [node, high] : cell.flop.retained_nodes)
        names.push_back("n_" + node);
    names.push_back("n_" + lower(cell.flop.output));
    return names;
}

double flop_leakage(const std::map<std::string, double>& values, const Corner& corner, const CellSpec& cell,
                    bool data_high, bool retained, const std::string& where)
{
    // every level as the data, so the retained latch is turned to match
    auto expected = cell.flop.stored_nodes;
    expected[lower(cell.flop.output)] = true;
    for (const auto& [node, high] : cell.flop.retained_nodes)
        expected[node] = (high == retained) == data_high;
    for (const auto& [node, follows] : expected) {
        const double rail = follows == data_high ? corner.vdd : 0;
        const double volts = values.at("n_" + node);
        if (std::abs(volts - rail) > held_band * corner.vdd)
            throw CharError(where + ": the operating point lost the stored bit, node " + node + " is at "
                            + number(volts) + " V, not " + number(rail) + " V");
    }
    double watts = 0;
    for (const auto& [name, value] : values)
        if (name.rfind("p_", 0) == 0)
            watts += value;
    if (!(watts >= 0))
        throw CharError(where + ": the supplies take in current");
    return watts * 1e12;
}

} // namespace zarth::charlib
