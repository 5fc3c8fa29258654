#include "stick.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace zarth {

namespace {

class Reader {
public:
    Reader(const std::string& path, const Template& tech) : path_(path), tech_(tech) {}

    [[noreturn]] void fail(int line, const std::string& item, const std::string& message) const
    {
        throw StickError(path_ + ":" + std::to_string(line) + ": " + printable(item) + ": " + message);
    }

    // bytes that a terminal cannot show, as \xNN, so that a binary line still names its text
    static std::string printable(const std::string& text)
    {
        static const char* digits = "0123456789abcdef";
        std::string out;
        for (unsigned char c : text) {
            if (c >= 0x20 && c < 0x7f) {
                out += static_cast<char>(c);
            } else {
                out += "\\x";
                out += digits[c >> 4];
                out += digits[c & 15];
            }
        }
        return out;
    }

    int integer(int line, const std::string& item, const std::string& text) const
    {
        std::size_t used = 0;
        int value = 0;
        try {
            value = std::stoi(text, &used);
        } catch (const std::exception&) {
            fail(line, item, "cannot read '" + text + "' as a whole number");
        }
        if (used != text.size())
            fail(line, item, "cannot read '" + text + "' as a whole number");
        return value;
    }

    Coord length(int line, const std::string& item, const std::string& text) const
    {
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            fail(line, item, "cannot read '" + text + "' as a length in um");
        }
        if (used != text.size() || !std::isfinite(value) || value <= 0)
            fail(line, item, "cannot read '" + text + "' as a length in um");
        return um(value);
    }

    // key=value words after the keyword
    std::map<std::string, std::string> options(int line, const std::vector<std::string>& words,
                                               std::size_t from, std::size_t to,
                                               const std::set<std::string>& allowed) const
    {
        std::map<std::string, std::string> found;
        for (std::size_t i = from; i < to; ++i) {
            auto equals = words[i].find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
                fail(line, words[i], "expected key=value");
            std::string key = words[i].substr(0, equals);
            if (!allowed.count(key))
                fail(line, words[i], "unknown key '" + key + "'");
            if (found.count(key))
                fail(line, words[i], "key '" + key + "' given twice");
            found[key] = words[i].substr(equals + 1);
        }
        return found;
    }

    int signal_track(int line, const std::string& item, int track) const
    {
        if (track < tech_.pin_first || track > tech_.pin_last)
            fail(line, item,
                 "track " + std::to_string(track) + " is outside the template (signal tracks are "
                     + std::to_string(tech_.pin_first) + " to " + std::to_string(tech_.pin_last) + ")");
        return track;
    }

private:
    std::string path_;
    const Template& tech_;
};

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream in(line);
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

bool is_name(const std::string& text)
{
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_'))
        return false;
    return std::all_of(text.begin(), text.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
}

} // namespace

bool Stick::has_net(const std::string& name) const
{
    return port(name) != nullptr || std::find(nets.begin(), nets.end(), name) != nets.end();
}

const Port* Stick::port(const std::string& name) const
{
    for (const auto& entry : ports)
        if (entry.name == name)
            return &entry;
    return nullptr;
}

Stick parse_stick(const std::string& text, const std::string& path, const Template& tech)
{
    Reader reader(path, tech);
    Stick stick;
    stick.path = path;

    std::istringstream in(text);
    std::string raw;
    int number = 0;
    std::map<std::string, int> first_seen;

    while (std::getline(in, raw)) {
        ++number;
        auto hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        auto words = split(raw);
        if (words.empty())
            continue;
        const std::string& keyword = words[0];

        if (keyword == "cell") {
            if (words.size() != 2 || !is_name(words[1]))
                reader.fail(number, raw, "expected 'cell NAME'");
            if (!stick.cell.empty())
                reader.fail(number, words[1], "a second cell line");
            stick.cell = words[1];
        } else if (keyword == "sites") {
            if (words.size() != 2)
                reader.fail(number, raw, "expected 'sites COUNT'");
            stick.sites = reader.integer(number, words[1], words[1]);
            if (stick.sites < 1)
                reader.fail(number, words[1], "a cell needs at least one site");
        } else if (keyword == "port") {
            if (words.size() != 3 || !is_name(words[1]))
                reader.fail(number, raw, "expected 'port NAME input|output|inout|power|ground'");
            static const std::map<std::string, PortUse> uses = {
                {"input", PortUse::input}, {"output", PortUse::output}, {"inout", PortUse::inout},
                {"power", PortUse::power}, {"ground", PortUse::ground}};
            auto use = uses.find(words[2]);
            if (use == uses.end())
                reader.fail(number, words[2], "unknown port use");
            if (stick.has_net(words[1]))
                reader.fail(number, words[1], "net declared twice");
            stick.ports.push_back({words[1], use->second});
        } else if (keyword == "nets") {
            for (std::size_t i = 1; i < words.size(); ++i) {
                if (!is_name(words[i]))
                    reader.fail(number, words[i], "not a net name");
                if (stick.has_net(words[i]))
                    reader.fail(number, words[i], "net declared twice");
                stick.nets.push_back(words[i]);
            }
        } else if (keyword == "ties") {
            if (words.size() != 2 || (words[1] != "strip" && words[1] != "end"))
                reader.fail(number, raw, "expected 'ties strip' or 'ties end'");
            stick.ties = words[1] == "strip" ? Ties::strip : Ties::end;
        } else if (keyword == "class") {
            static const std::map<std::string, CellClass> classes = {
                {"core", CellClass::core}, {"spacer", CellClass::spacer}, {"welltap", CellClass::welltap}};
            if (words.size() != 2 || !classes.count(words[1]))
                reader.fail(number, raw, "expected 'class core|spacer|welltap'");
            stick.cell_class = classes.at(words[1]);
        } else if (keyword == "device") {
            auto colon = std::find(words.begin(), words.end(), ":");
            if (colon == words.end() || words.size() < 3)
                reader.fail(number, raw, "expected 'device KIND w=W [l=L] [at=COLUMN] : NET GATE NET ...'");
            if (!tech.devices.count(words[1]))
                reader.fail(number, words[1], "unknown device '" + words[1] + "'");
            const auto& region = tech.devices.at(words[1]);
            std::size_t colon_at = static_cast<std::size_t>(colon - words.begin());
            auto keys = reader.options(number, words, 2, colon_at, {"w", "l", "at"});
            if (!keys.count("w"))
                reader.fail(number, raw, "device without w=");
            DeviceRow row;
            row.device = words[1];
            row.type = region.type;
            row.width = reader.length(number, "w=" + keys["w"], keys["w"]);
            row.length = keys.count("l") ? reader.length(number, "l=" + keys["l"], keys["l"]) : um(0.13);
            row.first_column = keys.count("at") ? reader.integer(number, "at=" + keys["at"], keys["at"]) : 0;
            row.line = number;
            row.tokens.assign(words.begin() + static_cast<long>(colon_at) + 1, words.end());
            if (keys.count("at")) {
                row.placed_by = "at=" + keys["at"];
            } else {
                for (const auto& token : row.tokens)
                    row.placed_by += (row.placed_by.empty() ? "" : " ") + token;
            }
            if (row.tokens.size() < 3 || row.tokens.size() % 2 == 0)
                reader.fail(number, raw, "a row is NET GATE NET ... and starts and ends on a diffusion");
            for (const auto& token : row.tokens)
                if (!stick.has_net(token))
                    reader.fail(number, token, "unknown net '" + token + "'");
            if (row.width > region.top - region.bottom)
                reader.fail(number, "w=" + keys["w"],
                            "wider than the template's " + region.name + " region");
            if (row.length < tech.poly_width)
                reader.fail(number, "l=" + keys["l"], "shorter than the kit's least gate length");
            if (tech.m2_pitch - row.length / 2 - tech.contact / 2 < tech.rule("contact_to_gate"))
                reader.fail(number, "l=" + keys["l"], "too long for a diffusion contact on the next column");
            stick.rows.push_back(row);
        } else if (keyword == "gate") {
            if (words.size() < 3)
                reader.fail(number, raw, "expected 'gate COLUMN [n|p] track=TRACK'");
            GatePlace gate;
            gate.column = reader.integer(number, words[1], words[1]);
            gate.line = number;
            std::size_t next = 2;
            if (words[2] == "n" || words[2] == "p") {
                gate.side = words[2][0];
                next = 3;
            }
            auto keys = reader.options(number, words, next, words.size(), {"track"});
            if (!keys.count("track"))
                reader.fail(number, raw, "gate without track=");
            gate.track = reader.signal_track(number, "track=" + keys["track"],
                                             reader.integer(number, "track=" + keys["track"], keys["track"]));
            stick.gates.push_back(gate);
        } else if (keyword == "island") {
            const std::string form = "expected 'island columns=FIRST-LAST [straps=left|right|both] [form=full|short]'";
            if (words.size() < 2 || words.size() > 4)
                reader.fail(number, raw, form);
            auto keys = reader.options(number, words, 1, words.size(), {"columns", "straps", "form"});
            if (!keys.count("columns"))
                reader.fail(number, raw, form);
            IslandPlace island;
            island.line = number;
            if (keys.count("straps")) {
                const std::string& straps = keys["straps"];
                if (straps != "left" && straps != "right" && straps != "both")
                    reader.fail(number, "straps=" + straps, "expected left, right or both");
                island.strap_left = straps != "right";
                island.strap_right = straps != "left";
            }
            if (keys.count("form")) {
                if (keys["form"] != "full" && keys["form"] != "short")
                    reader.fail(number, "form=" + keys["form"], "expected full or short");
                island.is_short = keys["form"] == "short";
            }
            const std::string& span = keys["columns"];
            auto dash = span.find('-');
            if (dash == std::string::npos)
                reader.fail(number, "columns=" + span, "expected FIRST-LAST");
            island.first = reader.integer(number, "columns=" + span, span.substr(0, dash));
            island.last = reader.integer(number, "columns=" + span, span.substr(dash + 1));
            if (island.first >= island.last)
                reader.fail(number, "columns=" + span, "the island's first column must lie left of its last");
            for (const auto& other : stick.islands)
                if (island.first <= other.last && other.first <= island.last)
                    reader.fail(number, "columns=" + span, "overlaps the island of line " + std::to_string(other.line));
            stick.islands.push_back(island);
        } else if (keyword == "core") {
            if (words.size() != 2)
                reader.fail(number, raw, "expected 'core columns=FIRST-LAST'");
            auto keys = reader.options(number, words, 1, words.size(), {"columns"});
            if (!keys.count("columns"))
                reader.fail(number, raw, "expected 'core columns=FIRST-LAST'");
            if (!stick.cores.empty())
                reader.fail(number, raw, "a second core line (line " + std::to_string(stick.cores.front().line) + ")");
            CorePlace core;
            core.line = number;
            const std::string& span = keys["columns"];
            auto dash = span.find('-');
            if (dash == std::string::npos)
                reader.fail(number, "columns=" + span, "expected FIRST-LAST");
            core.first = reader.integer(number, "columns=" + span, span.substr(0, dash));
            core.last = reader.integer(number, "columns=" + span, span.substr(dash + 1));
            if (core.first >= core.last)
                reader.fail(number, "columns=" + span, "the core's first column must lie left of its last");
            stick.cores.push_back(core);
        } else if (keyword == "pin") {
            if (words.size() != 4)
                reader.fail(number, raw, "expected 'pin NET track=TRACK columns=FIRST-LAST'");
            PinPlace pin;
            pin.net = words[1];
            pin.line = number;
            if (!stick.has_net(pin.net))
                reader.fail(number, pin.net, "unknown net '" + pin.net + "'");
            auto keys = reader.options(number, words, 2, words.size(), {"track", "columns"});
            if (!keys.count("track") || !keys.count("columns"))
                reader.fail(number, raw, "expected 'pin NET track=TRACK columns=FIRST-LAST'");
            pin.track = reader.signal_track(number, "track=" + keys["track"],
                                            reader.integer(number, "track=" + keys["track"], keys["track"]));
            const std::string& span = keys["columns"];
            auto dash = span.find('-');
            if (dash == std::string::npos)
                reader.fail(number, "columns=" + span, "expected FIRST-LAST");
            pin.first_column = reader.integer(number, "columns=" + span, span.substr(0, dash));
            pin.last_column = reader.integer(number, "columns=" + span, span.substr(dash + 1));
            stick.pins.push_back(pin);
        } else {
            reader.fail(number, keyword, "unknown keyword");
        }
    }

    if (stick.cell.empty())
        reader.fail(number, "cell", "no cell line");
    if (stick.sites < 1)
        reader.fail(number, "sites", "no sites line");
    if (!stick.port("VDD") || stick.port("VDD")->use != PortUse::power)
        reader.fail(number, "VDD", "a row cell needs the power port VDD");
    if (!stick.port("VSS") || stick.port("VSS")->use != PortUse::ground)
        reader.fail(number, "VSS", "a row cell needs the ground port VSS");

    // the core runs from its first column to the right edge, right of every island
    if (const CorePlace* core = stick.core()) {
        if (core->last != stick.sites - 1)
            reader.fail(core->line, core->text(),
                        "the core section must end on the cell's last column, " + std::to_string(stick.sites - 1));
        if (stick.islands.empty())
            reader.fail(core->line, core->text(), "a core section needs an island beside it");
        for (const auto& island : stick.islands)
            if (island.last >= core->first)
                reader.fail(core->line, core->text(),
                            "the core section must lie right of the island of line " + std::to_string(island.line));
    }

    // columns inside the cell, rows apart
    const int columns = stick.sites;
    for (const auto& row : stick.rows) {
        if (row.first_column < 0 || row.last_column() >= columns)
            reader.fail(row.line, row.placed_by,
                        "row reaches past the cell's " + std::to_string(columns) + " columns");
    }
    for (std::size_t i = 0; i < stick.rows.size(); ++i)
        for (std::size_t j = i + 1; j < stick.rows.size(); ++j) {
            const auto& a = stick.rows[i];
            const auto& b = stick.rows[j];
            bool apart = b.first_column >= a.last_column() + 2 || a.first_column >= b.last_column() + 2;
            if (a.type == b.type && !apart)
                reader.fail(b.line, b.placed_by,
                            "row needs a free column between it and the row of line " + std::to_string(a.line));
        }

    auto gate_net = [&stick](int column, char type) -> const std::string* {
        for (const auto& row : stick.rows)
            if (row.type == type && column >= row.first_column && column <= row.last_column()
                && row.is_gate(column))
                return &row.tokens[static_cast<std::size_t>(column - row.first_column)];
        return nullptr;
    };
    for (const auto& gate : stick.gates) {
        const std::string* n = gate_net(gate.column, 'n');
        const std::string* p = gate_net(gate.column, 'p');
        if (!n && !p)
            reader.fail(gate.line, std::to_string(gate.column), "no gate in this column");
        if (gate.side == 'n' && !n)
            reader.fail(gate.line, std::to_string(gate.column), "no NMOS gate in this column");
        if (gate.side == 'p' && !p)
            reader.fail(gate.line, std::to_string(gate.column), "no PMOS gate in this column");
    }

    for (const auto& pin : stick.pins) {
        const Port* port = stick.port(pin.net);
        if (!port || port->use == PortUse::power || port->use == PortUse::ground)
            reader.fail(pin.line, pin.net, "a pin needs a signal port");
        if (pin.first_column < 0 || pin.last_column >= columns || pin.first_column > pin.last_column)
            reader.fail(pin.line, pin.net, "pin columns lie outside the cell");
        if (pin.last_column - pin.first_column + 1 < tech.pin_metal2_tracks)
            reader.fail(pin.line, pin.net,
                        "a pin must reach " + std::to_string(tech.pin_metal2_tracks) + " Metal2 tracks");
    }
    for (const auto& port : stick.ports) {
        if (port.use == PortUse::power || port.use == PortUse::ground)
            continue;
        bool placed = std::any_of(stick.pins.begin(), stick.pins.end(),
                                  [&port](const PinPlace& pin) { return pin.net == port.name; });
        if (!placed)
            reader.fail(number, port.name, "signal port without a pin line");
    }
    return stick;
}

Stick read_stick(const std::string& path, const Template& tech)
{
    std::ifstream in(path);
    if (!in)
        throw StickError(path + ":0: " + path + ": cannot read the file");
    std::stringstream text;
    text << in.rdbuf();
    return parse_stick(text.str(), path, tech);
}

} // namespace zarth
