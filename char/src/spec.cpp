#include "spec.hpp"

#include "logic.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

namespace zarth::charlib {

using nlohmann::json;

namespace {

json read_json(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw CharError(path + ": cannot be read");
    try {
        return json::parse(in);
    } catch (const json::exception& error) {
        throw CharError(path + ": " + error.what());
    }
}

std::vector<double> parse_numbers(const std::string& text, const std::string& where)
{
    std::vector<double> values;
    std::stringstream in(text);
    std::string item;
    while (std::getline(in, item, ',')) {
        char* end = nullptr;
        const double value = std::strtod(item.c_str(), &end);
        while (end && *end == ' ')
            ++end;
        if (end == item.c_str() || (end && *end))
            throw CharError(where + ": '" + item + "' is no number");
        values.push_back(value);
    }
    return values;
}

std::string pin_name(const json& entry, const std::string& key, const std::string& where)
{
    if (!entry.contains(key))
        throw CharError(where + ": " + key + " is missing");
    const json& value = entry.at(key);
    if (!value.is_string() || value.get<std::string>().empty())
        throw CharError(where + ": " + key + " must be a non-empty string, not " + value.dump());
    return value.get<std::string>();
}

std::string pg_type_of(const CellSpec& cell, const std::string& pin)
{
    const auto found = cell.pg_pins.find(pin);
    return found == cell.pg_pins.end() ? "" : found->second;
}

SwitchSpec read_switch(const json& entry, const CellSpec& cell, const std::string& where)
{
    for (const char* key : {"inputs", "outputs", "threshold", "threshold_bracket"})
        if (entry.contains(key))
            throw CharError(where + ": a switch takes no " + key);

    SwitchSpec spec;
    spec.pin = pin_name(entry, "switch_pin", where);
    if (!entry.contains("switched_rail") || !entry.at("switched_rail").is_object())
        throw CharError(where + ": switched_rail is missing or is no object of pin, pg_function and switch_function");
    const json& rail = entry.at("switched_rail");
    const std::string in_rail = where + ": switched_rail";
    for (const auto& [key, value] : rail.items())
        if (key != "pin" && key != "pg_function" && key != "switch_function")
            throw CharError(in_rail + ": unknown key " + key);
    spec.rail = pin_name(rail, "pin", in_rail);
    spec.pg_function = pin_name(rail, "pg_function", in_rail);
    spec.switch_function = pin_name(rail, "switch_function", in_rail);

    // pg pins of a header
    if (pg_type_of(cell, spec.rail) != "internal_power")
        throw CharError(in_rail + ": pin " + spec.rail + " must be an internal_power pg pin");
    if (pg_type_of(cell, spec.pg_function) != "primary_power")
        throw CharError(in_rail + ": pg_function " + spec.pg_function + " must name a primary_power pg pin");
    std::map<std::string, int> kinds;
    for (const auto& [pin, type] : cell.pg_pins)
        ++kinds[type];
    if (kinds["internal_power"] != 1 || kinds["primary_power"] != 1 || kinds["primary_ground"] != 1)
        throw CharError(where + ": a switch needs exactly one primary_power, one internal_power and one "
                                "primary_ground pg pin");
    if (cell.pg_pins.count(spec.pin))
        throw CharError(where + ": switch_pin " + spec.pin + " is a pg pin");

    // the function must turn the rail off in exactly one state of the pin
    try {
        const Expression function = parse_expression(spec.switch_function);
        if (function.names() != std::set<std::string>{spec.pin})
            throw CharError(in_rail + ": switch_function \"" + spec.switch_function + "\" must name the switch pin "
                            + spec.pin + " and nothing else");
        if (function.eval({{spec.pin, false}}) == function.eval({{spec.pin, true}}))
            throw CharError(in_rail + ": switch_function \"" + spec.switch_function + "\" does not depend on "
                            + spec.pin);
    } catch (const ExpressionError& error) {
        throw CharError(in_rail + ": switch_function: " + error.what());
    }
    return spec;
}

bool is_power_type(const std::string& type)
{
    return type == "primary_power" || type == "backup_power";
}

bool is_ground_type(const std::string& type)
{
    return type == "primary_ground" || type == "backup_ground";
}

bool level_of(const json& value, const std::string& where)
{
    if (!value.is_number_integer() || (value.get<int>() != 0 && value.get<int>() != 1))
        throw CharError(where + " must be 0 or 1, not " + value.dump());
    return value.get<int>() == 1;
}

double number_of(const json& entry, const std::string& key, const std::string& where)
{
    if (!entry.contains(key))
        throw CharError(where + ": " + key + " is missing");
    if (!entry.at(key).is_number())
        throw CharError(where + ": " + key + " must be a number, not " + entry.at(key).dump());
    return entry.at(key).get<double>();
}

Bracket bracket_of(const json& brackets, const std::string& key, const std::string& where)
{
    const std::string in = where + ": brackets: " + key;
    if (!brackets.contains(key))
        throw CharError(in + " is missing");
    const json& value = brackets.at(key);
    if (!value.is_array() || value.size() != 2 || !value[0].is_number() || !value[1].is_number())
        throw CharError(in + " must be two numbers in ns, not " + value.dump());
    Bracket bracket{value[0].get<double>(), value[1].get<double>()};
    if (!(bracket.low < bracket.high))
        throw CharError(in + " must rise, not " + value.dump());
    return bracket;
}

FlopSpec read_flop(const json& entry, const CellSpec& cell, const std::string& where)
{
    const std::set<std::string> keys = {"name",          "role",           "pg_pins",      "clock",
                                        "data",          "output",         "held",         "related_pins",
                                        "stored_nodes",  "dynamic_nodes",  "retained_nodes", "retained_states",
                                        "pushout",       "brackets",       "seed_margin"};
    for (const auto& [key, value] : entry.items())
        if (!keys.count(key))
            throw CharError(where + ": unknown key " + key + " for role flipflop");

    FlopSpec spec;
    if (!entry.contains("clock") || !entry.at("clock").is_object())
        throw CharError(where + ": clock is missing or is no object of pin and edge");
    const json& clock = entry.at("clock");
    for (const auto& [key, value] : clock.items())
        if (key != "pin" && key != "edge")
            throw CharError(where + ": clock: unknown key " + key);
    spec.clock = pin_name(clock, "pin", where + ": clock");
    if (pin_name(clock, "edge", where + ": clock") != "falling")
        throw CharError(where + ": clock: edge must be falling, the only edge that is characterised, not "
                        + clock.at("edge").dump());
    spec.data = pin_name(entry, "data", where);
    spec.output = pin_name(entry, "output", where);

    std::vector<std::string> signals = {spec.clock, spec.data, spec.output};
    if (entry.contains("held")) {
        if (!entry.at("held").is_object())
            throw CharError(where + ": held must be an object of pin and level, not " + entry.at("held").dump());
        for (const auto& [pin, value] : entry.at("held").items()) {
            spec.held[pin] = level_of(value, where + ": held: " + pin);
            signals.push_back(pin);
        }
    }
    std::set<std::string> distinct;
    for (const auto& pin : signals) {
        if (pin.empty())
            throw CharError(where + ": a pin name is empty");
        if (cell.pg_pins.count(pin))
            throw CharError(where + ": " + pin + " is a pg pin");
        if (!distinct.insert(pin).second)
            throw CharError(where + ": " + pin + " is named twice");
    }

    // related supplies of every signal pin, and of nothing else
    if (!entry.contains("related_pins") || !entry.at("related_pins").is_object())
        throw CharError(where + ": related_pins is missing or is no object of pin and [power, ground]");
    const json& related = entry.at("related_pins");
    for (const auto& [pin, value] : related.items()) {
        const std::string in = where + ": related_pins: " + pin;
        if (!distinct.count(pin))
            throw CharError(in + " is no signal pin of the cell");
        if (!value.is_array() || value.size() != 2 || !value[0].is_string() || !value[1].is_string())
            throw CharError(in + " must be [power, ground], not " + value.dump());
        const std::string power = value[0].get<std::string>();
        const std::string ground = value[1].get<std::string>();
        if (!is_power_type(pg_type_of(cell, power)))
            throw CharError(in + ": " + power + " is no power pg pin");
        if (!is_ground_type(pg_type_of(cell, ground)))
            throw CharError(in + ": " + ground + " is no ground pg pin");
        spec.related[pin] = {power, ground};
    }
    for (const auto& pin : signals)
        if (!spec.related.count(pin))
            throw CharError(where + ": related_pins: " + pin + " is missing");

    if (!entry.contains("stored_nodes") || !entry.at("stored_nodes").is_object() || entry.at("stored_nodes").empty())
        throw CharError(where + ": stored_nodes is missing or is no object of inner node and 0 or 1");
    for (const auto& [node, value] : entry.at("stored_nodes").items()) {
        if (node.empty() || node.find_first_of(" .(){}") != std::string::npos)
            throw CharError(where + ": stored_nodes: '" + node + "' is no node name");
        spec.stored_nodes[node] = level_of(value, where + ": stored_nodes: " + node);
    }
    if (entry.contains("dynamic_nodes")) {
        if (!entry.at("dynamic_nodes").is_object())
            throw CharError(where + ": dynamic_nodes must be an object of stored node and clock level, not "
                            + entry.at("dynamic_nodes").dump());
        for (const auto& [node, value] : entry.at("dynamic_nodes").items()) {
            if (!spec.stored_nodes.count(node))
                throw CharError(where + ": dynamic_nodes: " + node + " is not in stored_nodes");
            spec.dynamic_nodes[node] = level_of(value, where + ": dynamic_nodes: " + node);
        }
    }

    if (entry.contains("retained_nodes")) {
        const json& retained = entry.at("retained_nodes");
        if (!retained.is_object() || retained.empty())
            throw CharError(where + ": retained_nodes must be an object of inner node and 0 or 1, not " + retained.dump());
        for (const auto& [node, value] : retained.items()) {
            if (node.empty() || node.find_first_of(" .(){}") != std::string::npos)
                throw CharError(where + ": retained_nodes: '" + node + "' is no node name");
            if (spec.stored_nodes.count(node))
                throw CharError(where + ": retained_nodes: " + node + " is a stored node too");
            spec.retained_nodes[node] = level_of(value, where + ": retained_nodes: " + node);
        }
    }

    // the states of the retained latch that every run is made in: 1 as retained_nodes gives it, 0 turned
    if (entry.contains("retained_states") != entry.contains("retained_nodes"))
        throw CharError(where + (entry.contains("retained_nodes")
                                     ? ": retained_states is missing, the states of retained_nodes to run in"
                                     : ": retained_states is given without retained_nodes"));
    if (entry.contains("retained_states")) {
        const json& states = entry.at("retained_states");
        if (!states.is_array() || states.empty() || states.size() > 2)
            throw CharError(where + ": retained_states must be a list of one or two of 0 and 1, not " + states.dump());
        for (const auto& value : states) {
            const bool state = level_of(value, where + ": retained_states: a state");
            if (std::find(spec.retained_states.begin(), spec.retained_states.end(), state)
                != spec.retained_states.end())
                throw CharError(where + ": retained_states: " + value.dump() + " is named twice");
            spec.retained_states.push_back(state);
        }
    }

    spec.pushout = number_of(entry, "pushout", where);
    if (!(spec.pushout > 0 && spec.pushout < 1))
        throw CharError(where + ": pushout must lie between 0 and 1, not " + number(spec.pushout));
    if (!entry.contains("brackets") || !entry.at("brackets").is_object())
        throw CharError(where + ": brackets is missing or is no object of setup, hold and pulse");
    for (const auto& [key, value] : entry.at("brackets").items())
        if (key != "setup" && key != "hold" && key != "pulse")
            throw CharError(where + ": brackets: unknown key " + key);
    spec.setup = bracket_of(entry.at("brackets"), "setup", where);
    spec.hold = bracket_of(entry.at("brackets"), "hold", where);
    spec.pulse = bracket_of(entry.at("brackets"), "pulse", where);
    if (!(spec.pulse.low > 0))
        throw CharError(where + ": brackets: pulse must start above 0 ns");
    spec.seed_margin = number_of(entry, "seed_margin", where);
    if (!(spec.seed_margin > 0))
        throw CharError(where + ": seed_margin must be positive");

    std::map<std::string, int> kinds;
    for (const auto& [pin, type] : cell.pg_pins)
        ++kinds[type];
    if (!kinds["primary_power"] || !kinds["primary_ground"])
        throw CharError(where + ": a flip-flop needs a primary_power and a primary_ground pg pin");
    return spec;
}

} // namespace

std::string expand_env(const std::string& text)
{
    std::string out;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '$') {
            out += text[i];
            continue;
        }
        std::size_t end = i + 1;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_'))
            ++end;
        const std::string name = text.substr(i + 1, end - i - 1);
        const char* value = std::getenv(name.c_str());
        if (name.empty() || !value)
            throw CharError("'" + text + "': $" + name + " is not set");
        out += value;
        i = end - 1;
    }
    return out;
}

void read_kit_indices(const std::string& path, const std::string& cell, std::vector<double>& slews,
                      std::vector<double>& loads)
{
    std::ifstream in(path);
    if (!in)
        throw CharError(path + ": kit Liberty cannot be read");
    const std::regex start("^\\s*cell\\s*\\(\\s*\"?" + cell + "\"?\\s*\\)");
    const std::regex index("^\\s*index_([12])\\s*\\(\\s*\"([^\"]*)\"\\s*\\)");
    std::string line;
    int number = 0;
    bool inside = false;
    slews.clear();
    loads.clear();
    while (std::getline(in, line)) {
        ++number;
        if (!inside) {
            inside = std::regex_search(line, start);
            continue;
        }
        std::smatch match;
        if (!std::regex_search(line, match, index))
            continue;
        auto& target = match[1] == "1" ? slews : loads;
        if (target.empty())
            target = parse_numbers(match[2], path + ":" + std::to_string(number));
        if (!slews.empty() && !loads.empty())
            break;
    }
    if (slews.empty() || loads.empty())
        throw CharError(path + ": no index_1 and index_2 under cell " + cell);
    for (const auto* list : {&slews, &loads})
        for (std::size_t i = 1; i < list->size(); ++i)
            if (!((*list)[i] > (*list)[i - 1]))
                throw CharError(path + ": index points of " + cell + " do not rise");
}

std::vector<std::string> read_ports(const std::string& netlist, const std::string& cell)
{
    std::ifstream in(netlist);
    if (!in)
        throw CharError(netlist + ": extracted netlist cannot be read");
    std::string line;
    while (std::getline(in, line)) {
        std::stringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        for (auto& c : keyword)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (keyword != ".subckt" || name != cell)
            continue;
        std::vector<std::string> ports;
        std::string port;
        while (words >> port)
            ports.push_back(port);
        return ports;
    }
    throw CharError(netlist + ": no subcircuit " + cell);
}

double read_lef_area(const std::string& lef, const std::string& cell)
{
    std::ifstream in(lef);
    if (!in)
        throw CharError(lef + ": LEF cannot be read");
    std::string line;
    bool inside = false;
    const std::regex size("^\\s*SIZE\\s+([0-9.]+)\\s+BY\\s+([0-9.]+)\\s*;");
    while (std::getline(in, line)) {
        std::stringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (keyword == "MACRO")
            inside = name == cell;
        std::smatch match;
        if (inside && std::regex_search(line, match, size))
            return std::stod(match[1]) * std::stod(match[2]);
    }
    throw CharError(lef + ": no SIZE for macro " + cell);
}

Library read_library(const std::string& corners_json, const std::string& cells_json)
{
    Library library;
    const json corners = read_json(corners_json);
    const json cells = read_json(cells_json);

    try {
        library.name = cells.at("library").get<std::string>();
        library.step_ps_min = corners.value("step_ps_min", library.step_ps_min);
        library.step_ps_max = corners.value("step_ps_max", library.step_ps_max);
        library.threshold_steps = cells.value("threshold_steps", library.threshold_steps);
        library.seeded_steps = cells.value("seeded_steps", library.seeded_steps);
        library.search_step_ps = corners.value("search_step_ps", library.search_step_ps);
        library.constraint_slews = cells.value("constraint_slews", library.constraint_slews);
        const std::string index_cell = corners.at("index_cell").get<std::string>();
        for (const auto& entry : corners.at("corners")) {
            Corner corner;
            corner.name = entry.at("name").get<std::string>();
            corner.process = entry.at("process").get<std::string>();
            corner.vdd = entry.at("vdd").get<double>();
            corner.temp = entry.at("temp").get<double>();
            if (entry.contains("slews") || entry.contains("loads")) {
                // a small stated grid, for tests of the characteriser itself
                corner.slews = entry.at("slews").get<std::vector<double>>();
                corner.loads = entry.at("loads").get<std::vector<double>>();
            } else {
                corner.kit_liberty = expand_env(entry.at("kit_liberty").get<std::string>());
            }
            if (corner.process != "tt" && corner.process != "ss" && corner.process != "ff" && corner.process != "sf"
                && corner.process != "fs")
                throw CharError(corners_json + ": corner " + corner.name + ": unknown process " + corner.process);
            if (!(corner.vdd > 0))
                throw CharError(corners_json + ": corner " + corner.name + ": vdd must be positive");
            if (!corner.kit_liberty.empty())
                read_kit_indices(corner.kit_liberty, index_cell, corner.slews, corner.loads);
            if (corner.slews.empty() || corner.loads.empty())
                throw CharError(corners_json + ": corner " + corner.name + " has no grid");
            library.corners.push_back(corner);
        }

        std::set<std::string> names;
        for (const auto& entry : cells.at("cells")) {
            CellSpec cell;
            cell.name = entry.at("name").get<std::string>();
            if (!names.insert(cell.name).second)
                throw CharError(cells_json + ": cell " + cell.name + " is listed twice");
            const std::string where = cells_json + ": cell " + cell.name;
            cell.role = entry.value("role", cell.role);
            if (cell.role != "logic" && cell.role != "welltap" && cell.role != "filler" && cell.role != "switch"
                && cell.role != "flipflop")
                throw CharError(where + ": unknown role " + cell.role);
            const bool is_switch = cell.role == "switch";
            for (const auto& [pin, type] : entry.at("pg_pins").items()) {
                const std::string kind = type.get<std::string>();
                if (kind != "primary_power" && kind != "primary_ground" && kind != "backup_power"
                    && kind != "backup_ground" && kind != "internal_power")
                    throw CharError(where + ": pg pin " + pin + ": unknown type " + kind);
                if (kind == "internal_power" && !is_switch)
                    throw CharError(where + ": pg pin " + pin + ": internal_power is only for the rail of a switch");
                cell.pg_pins[pin] = kind;
            }
            for (const char* key : {"switch_pin", "switched_rail"})
                if (!is_switch && entry.contains(key))
                    throw CharError(where + ": " + key + " is only for role switch");
            if (is_switch)
                cell.power_switch = read_switch(entry, cell, where);
            if (cell.role == "flipflop") {
                cell.flop = read_flop(entry, cell, where);
                library.cells.push_back(cell);
                continue;
            }
            cell.inputs = entry.value("inputs", std::vector<std::string>{});
            const json outputs = entry.value("outputs", json::object());
            for (const auto& [pin, function] : outputs.items()) {
                const std::string text = function.get<std::string>();
                const Expression parsed = parse_expression(text);
                for (const auto& name : parsed.names())
                    if (std::find(cell.inputs.begin(), cell.inputs.end(), name) == cell.inputs.end())
                        throw CharError(cells_json + ": cell " + cell.name + ": function of " + pin
                                        + " names " + name + ", which is no input");
                cell.functions[pin] = text;
            }
            if (cell.role == "logic" && cell.functions.empty())
                throw CharError(cells_json + ": cell " + cell.name + " has logic but no output function");
            cell.threshold = entry.value("threshold", false);
            if (entry.contains("threshold_bracket")) {
                const auto bracket = entry.at("threshold_bracket").get<std::vector<double>>();
                if (bracket.size() != 2)
                    throw CharError(cells_json + ": cell " + cell.name + ": threshold_bracket needs two values");
                cell.threshold_bracket = {bracket[0], bracket[1]};
            }
            library.cells.push_back(cell);
        }
    } catch (const json::exception& error) {
        throw CharError(cells_json + " or " + corners_json + ": " + error.what());
    } catch (const ExpressionError& error) {
        throw CharError(cells_json + ": " + error.what());
    }
    if (library.corners.empty() || library.cells.empty())
        throw CharError(cells_json + ": no corner or no cell");

    // constraint tables take a few of the corner's slews
    const bool flops = std::any_of(library.cells.begin(), library.cells.end(),
                                   [](const CellSpec& cell) { return cell.role == "flipflop"; });
    if (flops) {
        const auto& picked = library.constraint_slews;
        if (picked.size() < 2)
            throw CharError(cells_json + ": constraint_slews needs two indices or more for the flip-flops");
        for (std::size_t k = 1; k < picked.size(); ++k)
            if (!(picked[k] > picked[k - 1]))
                throw CharError(cells_json + ": constraint_slews must rise");
        for (const auto& corner : library.corners)
            if (picked.back() >= corner.slews.size())
                throw CharError(cells_json + ": constraint_slews index " + std::to_string(picked.back())
                                + " is past the " + std::to_string(corner.slews.size()) + " slews of corner "
                                + corner.name);
        if (library.seeded_steps < 1 || library.threshold_steps < 1)
            throw CharError(cells_json + ": threshold_steps and seeded_steps must be positive");
        if (!(library.search_step_ps > 0))
            throw CharError(corners_json + ": search_step_ps must be positive");
    }
    return library;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

} // namespace zarth::charlib
