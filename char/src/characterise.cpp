#include "characterise.hpp"

#include "decks.hpp"
#include "flipflop.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <tuple>

namespace zarth::charlib {

namespace fs = std::filesystem;

namespace {

std::string side_text(const std::map<std::string, bool>& side)
{
    return side.empty() ? "" : ", side " + when_text(side);
}

// work that turns a finished run into part of a result
struct Pending {
    Job job;
    std::size_t corner = 0;
    std::size_t after = SIZE_MAX; // the work whose run this one's deck waits for
    std::function<void(const Outcome&, const std::vector<Outcome>&)> apply;
};

// leakage power is the sum of the measures, in pW
std::function<void(const Outcome&, const std::vector<Outcome>&)> leakage_into(CellResult* target, std::size_t slot,
                                                                              const std::string& label)
{
    return [target, slot, label](const Outcome& outcome, const std::vector<Outcome>&) {
        double watts = 0;
        for (const auto& [name, value] : outcome.values)
            watts += value;
        if (!(watts >= 0))
            throw CharError(label + ": the supplies take in current");
        target->leakage[slot].power = watts * 1e12;
    };
}

using Table = std::vector<std::vector<double>>;

std::string slew_text(const std::string& pin, double slew)
{
    return pin + " slew " + number(slew) + " ns";
}

// constraint searches, leakage, capacitance and clock arcs of a flip-flop, in each state of its retained latch
void flop_work(const Library& library, const Corner& corner, CellResult& cell, const std::string& netlist,
               const std::string& folder, std::vector<Pending>& work)
{
    const CellSpec& spec = cell.spec;
    const FlopSpec& flop = spec.flop;
    const std::string head = spec.name + " " + corner.name + " ";
    const std::vector<bool> retained = retained_states(spec);
    std::vector<double> slews;
    for (const auto index : library.constraint_slews)
        slews.push_back(corner.slews[index]);
    const std::size_t count = slews.size();
    cell.constraints.slews = slews;
    CellResult* target = &cell;

    // one table or width list for each kind, bit and retained state, each slot filled by its search
    using Key = std::tuple<int, bool, bool>;
    auto tables = std::make_shared<std::map<Key, Table>>();
    auto widths = std::make_shared<std::map<Key, std::vector<double>>>();
    for (const Constraint kind : {Constraint::setup, Constraint::hold, Constraint::pulse_high, Constraint::pulse_low})
        for (const bool value : {true, false})
            for (const bool state : retained) {
                const Key key{static_cast<int>(kind), value, state};
                if (kind == Constraint::setup || kind == Constraint::hold)
                    (*tables)[key] = Table(count, std::vector<double>(count));
                else
                    (*widths)[key] = std::vector<double>(count);
            }

    auto search_job = [&](const ConstraintPoint& point, const std::string& label, const std::string& name,
                          std::shared_ptr<Bisection> search, double* slot) {
        Pending pending;
        pending.job.label = label;
        pending.job.folder = folder + "/" + name;
        pending.job.measures = constraint_measures();
        pending.job.verify = [search, label](const Outcome& outcome) {
            constraint_result(outcome.values, *search, label);
        };
        pending.apply = [target, search, label, point, slot](const Outcome& outcome, const std::vector<Outcome>&) {
            *slot = constraint_result(outcome.values, *search, label);
            target->searches.push_back({constraint_name(point.kind), point.value, point.retained, point.data_slew,
                                        point.clock_slew, search->low, search->high, search->steps, *slot,
                                        outcome.values.at("ref_delay") * 1e9});
        };
        return pending;
    };

    // a seeded search waits for its neighbour and centres its bracket on the neighbour's result
    auto seed = [&](Pending& pending, std::size_t neighbour, const ConstraintPoint& point, const ConstraintPoint& near,
                    std::shared_ptr<Bisection> search) {
        pending.after = neighbour;
        const CellSpec* cell_spec = &spec;
        pending.job.prepare = [&library, &corner, netlist, cell_spec, point, near, search](const Outcome& outcome) {
            const double centre = (outcome.values.at("low") + outcome.values.at("high")) / 2;
            Bracket bracket = seeded_bracket(point, near, centre, cell_spec->flop.seed_margin);
            // no pulse is narrower than the hand bracket's start
            if (point.kind == Constraint::pulse_high || point.kind == Constraint::pulse_low)
                bracket.low = std::max(bracket.low, cell_spec->flop.pulse.low);
            *search = constraint_search(library, corner, *cell_spec, point, bracket, library.seeded_steps);
            return constraint_deck(corner, netlist, *cell_spec, point, *search);
        };
    };

    auto start = [&](Pending& pending, const ConstraintPoint& point, const Bracket& hand,
                     std::shared_ptr<Bisection> search) {
        *search = constraint_search(library, corner, spec, point, hand, library.threshold_steps);
        pending.job.deck = constraint_deck(corner, netlist, spec, point, *search);
    };

    // setup and hold, each row seeded from the one above and each point from its left neighbour
    for (const Constraint kind : {Constraint::setup, Constraint::hold}) {
        const Bracket hand = kind == Constraint::setup ? flop.setup : flop.hold;
        for (const bool value : {true, false}) {
            for (const bool state : retained) {
                const bool rises = data_rises({kind, value, 0, 0, state});
                Table& table = tables->at(Key{static_cast<int>(kind), value, state});
                std::vector<std::vector<std::size_t>> index(count, std::vector<std::size_t>(count));
                for (std::size_t i = 0; i < count; ++i) {
                    for (std::size_t j = 0; j < count; ++j) {
                        const ConstraintPoint point{kind, value, slews[i], slews[j], state};
                        const std::string label = head + constraint_name(kind) + " of " + flop.data + " "
                                                  + (rises ? "rise" : "fall") + " to " + flop.clock + " fall, "
                                                  + slew_text(flop.data, slews[i]) + ", "
                                                  + slew_text(flop.clock, slews[j]) + retained_text(spec, state);
                        const std::string name = constraint_name(kind) + "_" + (rises ? "rise" : "fall") + "_r"
                                                 + std::to_string(state) + "_" + std::to_string(i) + "_"
                                                 + std::to_string(j);
                        auto search = std::make_shared<Bisection>();
                        Pending pending = search_job(point, label, name, search, &table[i][j]);
                        if (i == 0 && j == 0) {
                            start(pending, point, hand, search);
                        } else {
                            const std::size_t near_i = j > 0 ? i : i - 1;
                            const std::size_t near_j = j > 0 ? j - 1 : 0;
                            seed(pending, index[near_i][near_j], point,
                                 {kind, value, slews[near_i], slews[near_j], state}, search);
                        }
                        index[i][j] = work.size();
                        work.push_back(pending);
                    }
                }
            }
        }
    }

    // pulse widths, each seeded from the next faster clock
    for (const Constraint kind : {Constraint::pulse_high, Constraint::pulse_low}) {
        for (const bool value : {false, true}) {
            for (const bool state : retained) {
                auto& list = widths->at(Key{static_cast<int>(kind), value, state});
                for (std::size_t j = 0; j < count; ++j) {
                    const ConstraintPoint point{kind, value, 0, slews[j], state};
                    const std::string label = head + constraint_name(kind) + " of " + flop.clock + ", "
                                              + slew_text(flop.clock, slews[j]) + ", storing " + (value ? "1" : "0")
                                              + retained_text(spec, state);
                    const std::string name = std::string(kind == Constraint::pulse_high ? "pulse_high_" : "pulse_low_")
                                             + (value ? "1_r" : "0_r") + std::to_string(state) + "_" + std::to_string(j);
                    auto search = std::make_shared<Bisection>();
                    Pending pending = search_job(point, label, name, search, &list[j]);
                    if (j == 0)
                        start(pending, point, flop.pulse, search);
                    else
                        seed(pending, work.size() - 1, point, {kind, value, 0, slews[j - 1], state}, search);
                    work.push_back(pending);
                }
            }
        }
    }

    // each constraint serves for either retained state, and each width for either bit as well
    Pending merge;
    merge.apply = [target, tables, widths, retained](const Outcome&, const std::vector<Outcome>&) {
        auto gather = [&](Constraint kind, bool value) {
            std::vector<Table> found;
            for (const bool state : retained)
                found.push_back(tables->at(Key{static_cast<int>(kind), value, state}));
            return largest(found);
        };
        auto pulse = [&](Constraint kind) {
            std::vector<std::vector<double>> found;
            for (const bool value : {false, true})
                for (const bool state : retained)
                    found.push_back(widths->at(Key{static_cast<int>(kind), value, state}));
            return widest(found);
        };
        ConstraintTables& result = target->constraints;
        // a rising data edge stores a 1 in a setup run and keeps a 0 in a hold run
        result.setup_rise = gather(Constraint::setup, true);
        result.setup_fall = gather(Constraint::setup, false);
        result.hold_rise = gather(Constraint::hold, false);
        result.hold_fall = gather(Constraint::hold, true);
        result.pulse_high = pulse(Constraint::pulse_high);
        result.pulse_low = pulse(Constraint::pulse_low);
    };
    work.push_back(merge);

    // clock to output, storing 1 for the rising table and 0 for the falling one, the slower retained state
    const std::size_t arc_slot = cell.arcs.size();
    ArcResult& arc = cell.arcs.emplace_back();
    arc.input = flop.clock;
    arc.output = flop.output;
    arc.timing_type = "falling_edge";
    const std::size_t rows = corner.slews.size();
    const std::size_t columns = corner.loads.size();
    auto grids = std::make_shared<std::map<bool, std::vector<ArcGrid>>>();
    for (const bool value : {true, false}) {
        for (const bool state : retained) {
            auto& list = (*grids)[value];
            list.push_back({"retained " + std::to_string(state), Grid(rows, std::vector<Point>(columns))});
            const std::size_t slot = list.size() - 1;
            for (std::size_t i = 0; i < rows; ++i) {
                for (std::size_t j = 0; j < columns; ++j) {
                    Pending pending;
                    pending.job.label = head + flop.clock + " fall to " + flop.output + (value ? " rise" : " fall")
                                        + ", slew " + number(corner.slews[i]) + " ns, load "
                                        + number(corner.loads[j]) + " pF" + retained_text(spec, state);
                    pending.job.folder = folder + "/" + flop.clock + "_" + flop.output
                                         + (value ? "_rise_r" : "_fall_r") + std::to_string(state) + "_"
                                         + std::to_string(i) + "_" + std::to_string(j);
                    pending.job.deck = clock_arc_deck(library, corner, netlist, spec, value, corner.slews[i],
                                                      corner.loads[j], state);
                    pending.job.measures = clock_arc_measures();
                    const std::string label = pending.job.label;
                    pending.apply = [grids, value, slot, i, j, &corner, label](const Outcome& outcome,
                                                                              const std::vector<Outcome>&) {
                        (*grids)[value][slot].grid[i][j] = clock_arc_point(outcome.values, corner, value, label);
                    };
                    work.push_back(pending);
                }
            }
        }
    }
    Pending slowest_state;
    slowest_state.apply = [target, arc_slot, grids](const Outcome&, const std::vector<Outcome>&) {
        ArcResult& result = target->arcs[arc_slot];
        result.rise = slowest(grids->at(true));
        result.fall = slowest(grids->at(false));
    };
    work.push_back(slowest_state);

    // capacitance of every input
    std::vector<std::string> inputs = {flop.clock, flop.data};
    for (const auto& [pin, high] : flop.held)
        inputs.push_back(pin);
    for (const auto& pin : inputs) {
        Pending pending;
        pending.job.label = head + pin + " capacitance";
        pending.job.folder = folder + "/capacitance_" + pin;
        pending.job.deck = flop_capacitance_deck(library, corner, netlist, spec, pin);
        pending.job.measures = switch_capacitance_measures();
        const std::string label = pending.job.label;
        pending.apply = [target, pin, &corner, label](const Outcome& outcome, const std::vector<Outcome>&) {
            target->capacitance[pin] = switch_capacitance(outcome.values, corner, label);
        };
        work.push_back(pending);
    }

    // leakage of the clock and data states, the stored bit equal to the data, the mean of the retained states
    for (const bool clock_high : {false, true}) {
        for (const bool data_high : {false, true}) {
            const std::string when = when_text(flop_inputs(spec, clock_high, data_high));
            const std::size_t slot = cell.leakage.size();
            cell.leakage.push_back({when, 0});
            for (const bool state : retained) {
                Pending pending;
                pending.job.label = head + "leakage " + when + retained_text(spec, state);
                pending.job.folder = folder + "/leakage_" + std::to_string(clock_high) + std::to_string(data_high)
                                     + "_r" + std::to_string(state);
                pending.job.deck = flop_leakage_deck(corner, netlist, spec, clock_high, data_high, state);
                pending.job.measures = flop_leakage_measures(spec, clock_high, data_high);
                const std::string label = pending.job.label;
                const double share = 1.0 / static_cast<double>(retained.size());
                pending.apply = [target, slot, data_high, state, share, &corner, label](const Outcome& outcome,
                                                                                       const std::vector<Outcome>&) {
                    target->leakage[slot].power +=
                        share * flop_leakage(outcome.values, corner, target->spec, data_high, state, label);
                };
                work.push_back(pending);
            }
        }
    }
}

} // namespace

Point point_from(const std::map<std::string, double>& values, const Corner& corner, bool input_rises,
                 bool output_rises, double load, double leakage_watts, const std::string& where)
{
    const double vdd = corner.vdd;
    Point point = edge_point(values, corner, output_rises, where);

    double supplied = 0;
    for (const auto& [name, value] : values)
        if (name.rfind("q_", 0) == 0 && name != "q_in")
            supplied += -value * vdd;
    double energy = supplied - leakage_watts * values.at("t_stop");
    if (output_rises)
        energy -= load * 1e-12 * vdd * vdd;
    point.energy = energy * 1e12;

    const double charge = input_rises ? -values.at("q_in") : values.at("q_in");
    if (!(charge > 0))
        throw CharError(where + ": the input source gave a charge of the wrong sense");
    point.input_charge = charge * 1e12;
    return point;
}

PinCapacitance switch_capacitance(const std::map<std::string, double>& values, const Corner& corner,
                                  const std::string& where)
{
    PinCapacitance capacitance;
    capacitance.rise = -values.at("q_rise") / corner.vdd * 1e12;
    capacitance.fall = values.at("q_fall") / corner.vdd * 1e12;
    if (!(capacitance.rise > 0) || !(capacitance.fall > 0))
        throw CharError(where + ": the input source gave a charge of the wrong sense (" + number(capacitance.rise)
                        + " pF rising, " + number(capacitance.fall) + " pF falling)");
    return capacitance;
}

double switch_leakage(const CellResult& cell, bool off)
{
    const CellSpec& spec = cell.spec;
    for (bool pin_high : {false, true}) {
        if (switch_off(spec, pin_high) != off)
            continue;
        const std::string when = when_text({{spec.power_switch.pin, pin_high}});
        for (const auto& leak : cell.leakage)
            if (leak.when == when)
                return leak.power;
        throw CharError(spec.name + ": no leakage for " + when + ", the switch " + (off ? "off" : "on") + " state");
    }
    throw CharError(spec.name + ": switch_function has no " + (off ? "off" : "on") + " state");
}

std::vector<CornerResult> characterise(const Library& library, const Settings& settings)
{
    std::vector<CornerResult> results;
    std::vector<Pending> work;
    results.reserve(library.corners.size());

    for (const auto& corner : library.corners) {
        const std::size_t first_work = work.size();
        CornerResult& corner_result = results.emplace_back();
        corner_result.corner = corner;
        corner_result.cells.reserve(library.cells.size());

        for (const auto& spec : library.cells) {
            CellResult& cell = corner_result.cells.emplace_back();
            cell.spec = spec;
            const std::string netlist = fs::absolute(settings.extracted + "/" + spec.name + ".spice").string();
            const std::string folder = settings.out + "/char/" + corner.name + "/" + spec.name;
            try {
                cell.spec.ports = read_ports(netlist, spec.name);
            } catch (const CharError& error) {
                throw CharError(spec.name + " " + corner.name + " netlist: " + error.what());
            }
            const CellSpec& cell_spec = cell.spec;

            // leakage and capacitance of a switch, one run each
            if (spec.role == "switch") {
                CellResult* target = &cell;
                for (bool pin_high : {false, true}) {
                    Pending pending;
                    const std::string when = when_text({{spec.power_switch.pin, pin_high}});
                    pending.job.label = spec.name + " " + corner.name + " leakage " + when
                                        + (switch_off(cell_spec, pin_high) ? ", switch off" : ", switch on");
                    pending.job.folder = folder + "/leakage_" + std::to_string(pin_high);
                    pending.job.deck = switch_leakage_deck(corner, netlist, cell_spec, pin_high);
                    pending.job.measures = switch_leakage_measures(cell_spec, pin_high);
                    const std::size_t slot = cell.leakage.size();
                    cell.leakage.push_back({when, 0});
                    pending.apply = leakage_into(target, slot, pending.job.label);
                    work.push_back(pending);
                }

                Pending pending;
                const std::string pin = spec.power_switch.pin;
                pending.job.label = spec.name + " " + corner.name + " " + pin + " capacitance";
                pending.job.folder = folder + "/capacitance_" + pin;
                pending.job.deck = switch_capacitance_deck(library, corner, netlist, cell_spec);
                pending.job.measures = switch_capacitance_measures();
                const std::string label = pending.job.label;
                pending.apply = [target, pin, corner, label](const Outcome& outcome, const std::vector<Outcome>&) {
                    target->capacitance[pin] = switch_capacitance(outcome.values, corner, label);
                };
                work.push_back(pending);
                continue;
            }

            if (spec.role == "flipflop") {
                flop_work(library, corner, cell, netlist, folder, work);
                continue;
            }

            // leakage of every input state
            const std::size_t states = std::size_t{1} << spec.inputs.size();
            auto leak_index = std::make_shared<std::map<std::string, std::size_t>>();
            for (std::size_t code = 0; code < states; ++code) {
                std::map<std::string, bool> inputs;
                for (std::size_t i = 0; i < spec.inputs.size(); ++i)
                    inputs[spec.inputs[i]] = (code >> i) & 1;
                const std::string when = when_text(inputs);
                Pending pending;
                pending.job.label = spec.name + " " + corner.name + " leakage " + (when.empty() ? "always" : when);
                pending.job.folder = folder + "/leakage_" + std::to_string(code);
                pending.job.deck = leakage_deck(corner, netlist, spec.name, cell_spec.ports, spec.pg_pins, inputs);
                pending.job.measures = leakage_measures(spec.pg_pins, inputs);
                const std::size_t slot = cell.leakage.size();
                cell.leakage.push_back({when, 0});
                (*leak_index)[when] = work.size();
                pending.apply = leakage_into(&cell, slot, pending.job.label);
                work.push_back(pending);
            }

            if (spec.role != "logic")
                continue;

            for (const auto& [output, text] : spec.functions) {
                const Expression function = parse_expression(text);
                for (const auto& input : spec.inputs) {
                    const auto sides = side_states(function, spec.inputs, input);
                    if (sides.empty())
                        continue;
                    const Sense sense = sense_of(sides);
                    if (sense == Sense::non_unate)
                        throw CharError(spec.name + " " + corner.name + " " + input + " to " + output
                                        + ": non-unate arcs are not handled yet");
                    const std::size_t arc_slot = cell.arcs.size();
                    ArcResult& arc = cell.arcs.emplace_back();
                    arc.input = input;
                    arc.output = output;
                    arc.sense = sense;
                    const std::size_t rows = corner.slews.size();
                    const std::size_t columns = corner.loads.size();
                    auto grids = std::make_shared<std::map<bool, std::vector<ArcGrid>>>();
                    for (bool input_rises : {true, false}) {
                        auto& list = (*grids)[input_rises];
                        for (const auto& side : sides)
                            list.push_back({when_text(side.values), Grid(rows, std::vector<Point>(columns))});
                    }

                    for (bool input_rises : {true, false}) {
                        for (std::size_t s = 0; s < sides.size(); ++s) {
                            const auto& side = sides[s];
                            const bool output_rises = input_rises == side.output_follows;
                            auto final_inputs = side.values;
                            final_inputs[input] = input_rises;
                            const std::string final_when = when_text(final_inputs);
                            const std::size_t leak_job = leak_index->at(final_when);

                            for (std::size_t i = 0; i < rows; ++i) {
                                for (std::size_t j = 0; j < columns; ++j) {
                                    ArcPoint point;
                                    point.cell = spec.name;
                                    point.ports = cell_spec.ports;
                                    point.pg_pins = spec.pg_pins;
                                    point.input = input;
                                    point.output = output;
                                    point.input_rises = input_rises;
                                    point.output_rises = output_rises;
                                    point.side = side.values;
                                    point.slew = corner.slews[i];
                                    point.load = corner.loads[j];

                                    Pending pending;
                                    pending.job.label = spec.name + " " + corner.name + " " + input
                                                        + (input_rises ? " rise" : " fall") + side_text(side.values)
                                                        + ", slew " + number(point.slew) + " ns, load "
                                                        + number(point.load) + " pF";
                                    pending.job.folder = folder + "/" + input + "_" + output + "_"
                                                         + (input_rises ? "rise" : "fall") + "_s" + std::to_string(s)
                                                         + "_" + std::to_string(i) + "_" + std::to_string(j);
                                    pending.job.deck = arc_deck(library, corner, netlist, point);
                                    pending.job.measures = arc_measures(point);
                                    const double t_stop = stop_time(point.slew, point.load) * 1e-9;
                                    const Corner corner_copy = corner;
                                    const std::string label = pending.job.label;
                                    pending.apply = [grids, input_rises, s, i, j, output_rises, point, t_stop,
                                                     corner_copy, label, leak_job](const Outcome& outcome,
                                                                                   const std::vector<Outcome>& all) {
                                        auto values = outcome.values;
                                        values["t_stop"] = t_stop;
                                        double leak_watts = 0;
                                        for (const auto& [name, value] : all[leak_job].values)
                                            if (name.rfind("p_vpg_", 0) == 0)
                                                leak_watts += value;
                                        (*grids)[input_rises][s].grid[i][j] = point_from(
                                            values, corner_copy, input_rises, output_rises, point.load, leak_watts,
                                            label);
                                    };
                                    work.push_back(pending);
                                }
                            }
                        }
                    }

                    // tables from the slowest side state, once every run is in
                    Pending merge;
                    CellResult* target = &cell;
                    const std::size_t middle_row = rows / 2;
                    const std::size_t middle_column = columns / 2;
                    const bool negative = sense == Sense::negative;
                    const double vdd = corner.vdd;
                    merge.apply = [grids, target, arc_slot, negative, middle_row, middle_column, vdd,
                                   input](const Outcome&, const std::vector<Outcome>&) {
                        ArcResult& result = target->arcs[arc_slot];
                        // the input edge that moves the output up
                        const bool rise_input = !negative;
                        result.rise = slowest((*grids)[rise_input]);
                        result.fall = slowest((*grids)[!rise_input]);
                        // an input's capacitance comes from its first arc and first side state
                        if (!target->capacitance.count(input)) {
                            auto& capacitance = target->capacitance[input];
                            capacitance.rise =
                                (*grids)[true].front().grid[middle_row][middle_column].input_charge / vdd;
                            capacitance.fall =
                                (*grids)[false].front().grid[middle_row][middle_column].input_charge / vdd;
                        }
                    };
                    work.push_back(merge);

                    if (spec.threshold) {
                        for (std::size_t s = 0; s < sides.size(); ++s) {
                            Pending pending;
                            pending.job.label = spec.name + " " + corner.name + " switching threshold " + input
                                                + " to " + output + side_text(sides[s].values);
                            pending.job.folder = folder + "/threshold_" + input + "_" + output + "_s"
                                                 + std::to_string(s);
                            pending.job.deck = threshold_deck(library, corner, netlist, cell_spec, input, output,
                                                              sides[s].values);
                            pending.job.measures = bisection_measures();
                            const Bisection search = threshold_search(library, corner, cell_spec, input, output);
                            const std::string label = pending.job.label;
                            const std::string when = when_text(sides[s].values);
                            pending.apply = [target, search, label, input, output, when](
                                                const Outcome& outcome, const std::vector<Outcome>&) {
                                const auto found = bisection_result(outcome.values, search, label);
                                target->thresholds.push_back({input, output, when, found.value()});
                            };
                            work.push_back(pending);
                        }
                    }
                }
            }
        }
        for (std::size_t k = first_work; k < work.size(); ++k)
            work[k].corner = results.size() - 1;
    }

    std::vector<Job> jobs;
    std::vector<std::size_t> job_of(work.size(), SIZE_MAX);
    for (std::size_t k = 0; k < work.size(); ++k) {
        if (work[k].job.folder.empty())
            continue;
        job_of[k] = jobs.size();
        jobs.push_back(work[k].job);
        if (work[k].after != SIZE_MAX)
            jobs.back().after = job_of[work[k].after];
    }
    const std::vector<Outcome> outcomes = run_jobs(jobs, settings.run);

    // first failure in job order, so that the message does not depend on timing
    for (std::size_t k = 0; k < jobs.size(); ++k)
        if (!outcomes[k].ok && !outcomes[k].error.empty())
            throw CharError(jobs[k].label + ": " + outcomes[k].error + " (" + jobs[k].folder + "/run.log)");
    for (std::size_t k = 0; k < jobs.size(); ++k)
        if (!outcomes[k].ok)
            throw CharError(jobs[k].label + ": the run was not started");

    std::vector<Outcome> by_work(work.size());
    for (std::size_t k = 0; k < work.size(); ++k)
        if (job_of[k] != SIZE_MAX)
            by_work[k] = outcomes[job_of[k]];
    for (std::size_t k = 0; k < work.size(); ++k)
        work[k].apply(by_work[k], by_work);

    for (std::size_t k = 0; k < work.size(); ++k) {
        if (job_of[k] == SIZE_MAX)
            continue;
        CornerResult& result = results[work[k].corner];
        const Outcome& outcome = outcomes[job_of[k]];
        ++result.runs;
        result.seconds.emplace_back(work[k].job.label, outcome.seconds);
        if (outcome.seconds > result.slowest_seconds) {
            result.slowest_seconds = outcome.seconds;
            result.slowest_label = work[k].job.label;
        }
    }
    return results;
}

} // namespace zarth::charlib
