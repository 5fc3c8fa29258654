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
            cell.role = entry.value("role", cell.role);
            if (cell.role != "logic" && cell.role != "welltap" && cell.role != "filler")
                throw CharError(cells_json + ": cell " + cell.name + ": unknown role " + cell.role);
            for (const auto& [pin, type] : entry.at("pg_pins").items()) {
                const std::string kind = type.get<std::string>();
                if (kind != "primary_power" && kind != "primary_ground" && kind != "backup_power"
                    && kind != "backup_ground")
                    throw CharError(cells_json + ": cell " + cell.name + ": pg pin " + pin + ": unknown type "
                                    + kind);
                cell.pg_pins[pin] = kind;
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
    return library;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

} // namespace zarth::charlib
