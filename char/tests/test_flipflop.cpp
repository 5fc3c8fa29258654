#include "characterise.hpp"
#include "decks.hpp"
#include "flipflop.hpp"
#include "liberty.hpp"
#include "ngspice.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

using namespace zarth::charlib;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
namespace fs = std::filesystem;

namespace {

const std::string root = ZARTH_ROOT;
const std::string work = ZARTH_WORK;

std::string write(const std::string& name, const std::string& text)
{
    fs::create_directories(work + "/flipflop");
    const std::string path = work + "/flipflop/" + name;
    std::ofstream(path) << text;
    return path;
}

const char* corners = R"({"index_cell": "sg13g2_inv_1", "corners": [
  {"name": "tt_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25, "slews": [0.0186, 0.3294], "loads": [0.001, 0.0648]}]})";

const std::string pg = R"("pg_pins": {"VDD": "primary_power", "VSS": "primary_ground", "TVDD": "backup_power", "TVSS": "backup_ground"})";
const std::string related = R"("related_pins": {"D": ["VDD", "VSS"], "Q": ["VDD", "VSS"], "CLK": ["TVDD", "TVSS"], "SAVE": ["TVDD", "TVSS"], "RESTORE": ["TVDD", "TVSS"]})";
const std::string rest = R"("stored_nodes": {"a": 1, "x": 0, "b": 0, "r": 1}, "dynamic_nodes": {"b": 1},
   "retained_nodes": {"bl": 1, "blb": 0}, "retained_states": [0], "pushout": 0.1,
   "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)";

std::string flop(const std::string& body, const std::string& library = R"("constraint_slews": [0, 1], )")
{
    return R"({"library": "zarth", )" + library + R"("cells": [{"name": "zarth_rdff_1", "role": "flipflop", )" + body
           + "}]}";
}

std::string good_body()
{
    return pg + R"(, "clock": {"pin": "CLK", "edge": "falling"}, "data": "D", "output": "Q", "held": {"SAVE": 0, "RESTORE": 0}, )"
           + related + ", " + rest;
}

Corner typical()
{
    Corner corner;
    corner.name = "tt_1p20V_25C";
    corner.process = "tt";
    corner.vdd = 1.2;
    corner.temp = 25;
    corner.slews = {0.0186, 0.3294};
    corner.loads = {0.001, 0.0648};
    return corner;
}

Library schematic_library()
{
    Library library = read_library(write("corners.json", corners), write("flop.json", flop(good_body())));
    library.corners = {typical()};
    library.search_step_ps = 10;
    return library;
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// the schematic stands in for the extracted netlist
std::string schematic(const std::string& name, const std::string& drop = "")
{
    std::istringstream in(read_text(root + "/cells/zarth_rdff_1.spice"));
    std::string text, line;
    while (std::getline(in, line))
        if (drop.empty() || line.rfind(drop + " ", 0) != 0)
            text += line + "\n";
    return write(name, text);
}

Outcome run_deck(const std::string& name, const std::string& deck)
{
    Job job;
    job.label = name;
    job.folder = work + "/flipflop/runs/" + name;
    job.deck = deck;
    job.measures = constraint_measures();
    return run_jobs({job}, RunOptions{}).front();
}

CellSpec rdff(const Library& library)
{
    CellSpec cell = library.cells.front();
    cell.ports = {"D", "CLK", "SAVE", "RESTORE", "Q", "TVDD", "TVSS", "VDD", "VSS"};
    return cell;
}

} // namespace

TEST_CASE("a flip-flop entry is read, and a missing or garbled key refused", "[spec]")
{
    const std::string good_corners = write("corners.json", corners);
    const Library library = read_library(good_corners, write("good.json", flop(good_body())));
    const FlopSpec& read = library.cells.front().flop;
    CHECK(read.clock == "CLK");
    CHECK(read.data == "D");
    CHECK(read.output == "Q");
    CHECK(read.held == std::map<std::string, bool>{{"RESTORE", false}, {"SAVE", false}});
    CHECK(read.related.at("CLK") == std::pair<std::string, std::string>{"TVDD", "TVSS"});
    CHECK(read.stored_nodes.at("x") == false);
    CHECK(read.dynamic_nodes.at("b") == true);
    CHECK(read.retained_nodes == std::map<std::string, bool>{{"bl", true}, {"blb", false}});
    CHECK(read.retained_states == std::vector<bool>{false});
    CHECK(read.pulse.high == 2.0);
    CHECK(library.constraint_slews == std::vector<std::size_t>{0, 1});

    const std::string clock = R"("clock": {"pin": "CLK", "edge": "falling"}, )";
    const std::string pins = R"("data": "D", "output": "Q", "held": {"SAVE": 0, "RESTORE": 0}, )";
    const std::vector<std::pair<std::string, std::string>> bad = {
        {pg + ", " + pins + related + ", " + rest, "clock is missing"},
        {pg + R"(, "clock": {"pin": "CLK", "edge": "rising"}, )" + pins + related + ", " + rest, "edge must be falling"},
        {pg + R"(, "clock": {"pin": "CLK", "egde": "falling"}, )" + pins + related + ", " + rest, "clock: unknown key egde"},
        {pg + ", " + clock + R"("output": "Q", "held": {"SAVE": 0, "RESTORE": 0}, )" + related + ", " + rest, "data is missing"},
        {pg + ", " + clock + R"("data": 7, "output": "Q", "held": {"SAVE": 0, "RESTORE": 0}, )" + related + ", " + rest,
         "data must be a non-empty string"},
        {pg + ", " + clock + R"("data": "D", "output": "Q", "held": {"SAVE": "low", "RESTORE": 0}, )" + related + ", " + rest,
         "held: SAVE must be 0 or 1"},
        {pg + ", " + clock + R"("data": "VDD", "output": "Q", "held": {"SAVE": 0, "RESTORE": 0}, )" + related + ", " + rest,
         "VDD is a pg pin"},
        {pg + ", " + clock + R"("data": "D", "output": "D", "held": {"SAVE": 0, "RESTORE": 0}, )" + related + ", " + rest,
         "D is named twice"},
        {pg + ", " + clock + pins + R"("related_pins": {"D": ["VDD", "VSS"], "Q": ["VDD", "VSS"], "CLK": ["TVDD", "TVSS"], "SAVE": ["TVDD", "TVSS"]}, )" + rest,
         "related_pins: RESTORE is missing"},
        {pg + ", " + clock + pins + R"("related_pins": {"D": ["VSS", "VDD"], "Q": ["VDD", "VSS"], "CLK": ["TVDD", "TVSS"], "SAVE": ["TVDD", "TVSS"], "RESTORE": ["TVDD", "TVSS"]}, )" + rest,
         "related_pins: D: VSS is no power pg pin"},
        {pg + ", " + clock + pins + R"("related_pins": {"D": "VDD", "Q": ["VDD", "VSS"], "CLK": ["TVDD", "TVSS"], "SAVE": ["TVDD", "TVSS"], "RESTORE": ["TVDD", "TVSS"]}, )" + rest,
         "related_pins: D must be [power, ground]"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {}, "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "stored_nodes is missing"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "dynamic_nodes": {"b": 1}, "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "dynamic_nodes: b is not in stored_nodes"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "pushout": 1.5, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "pushout must lie between 0 and 1"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "brackets: hold is missing"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "pushout": 0.1, "brackets": {"setup": [1.5, -0.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "brackets: setup must rise"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0, 2.0]}, "seed_margin": 0.5)",
         "pulse must start above 0 ns"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]})",
         "seed_margin is missing"},
        {good_body() + R"(, "inputs": ["D"])", "unknown key inputs for role flipflop"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "retained_nodes": {"a": 1}, "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "retained_nodes: a is a stored node too"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "retained_nodes": {"bl": 2}, "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "retained_nodes: bl must be 0 or 1"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "retained_nodes": {"bl": 1, "blb": 0}, "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "retained_states is missing"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "retained_states": [1], "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "retained_states is given without retained_nodes"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "retained_nodes": {"bl": 1, "blb": 0}, "retained_states": 1, "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "retained_states must be a list of one or two of 0 and 1, not 1"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "retained_nodes": {"bl": 1, "blb": 0}, "retained_states": [], "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "retained_states must be a list of one or two of 0 and 1, not []"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "retained_nodes": {"bl": 1, "blb": 0}, "retained_states": ["bl"], "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "retained_states: a state must be 0 or 1, not \"bl\""},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "retained_nodes": {"bl": 1, "blb": 0}, "retained_states": [0.5], "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "retained_states: a state must be 0 or 1, not 0.5"},
        {pg + ", " + clock + pins + related + R"(, "stored_nodes": {"a": 1}, "retained_nodes": {"bl": 1, "blb": 0}, "retained_states": [0, 0], "pushout": 0.1, "brackets": {"setup": [-0.5, 1.5], "hold": [-0.5, 0.5], "pulse": [0.01, 2.0]}, "seed_margin": 0.5)",
         "retained_states: 0 is named twice"},
    };
    for (std::size_t k = 0; k < bad.size(); ++k) {
        INFO(bad[k].first);
        try {
            read_library(good_corners, write("bad_flop" + std::to_string(k) + ".json", flop(bad[k].first)));
            FAIL("accepted");
        } catch (const CharError& error) {
            CHECK_THAT(std::string(error.what()), ContainsSubstring(bad[k].second));
        }
    }

    const std::vector<std::pair<std::string, std::string>> library_bad = {
        {"", "constraint_slews needs two indices"},
        {R"("constraint_slews": [1, 0], )", "constraint_slews must rise"},
        {R"("constraint_slews": [0, 2], )", "index 2 is past the 2 slews"},
        {R"("constraint_slews": "0, 1", )", "type must be array"},
        {R"("constraint_slews": [0, 1], "seeded_steps": 0, )", "seeded_steps must be positive"},
    };
    for (std::size_t k = 0; k < library_bad.size(); ++k) {
        INFO(library_bad[k].first);
        try {
            read_library(good_corners,
                         write("bad_library" + std::to_string(k) + ".json", flop(good_body(), library_bad[k].first)));
            FAIL("accepted");
        } catch (const CharError& error) {
            CHECK_THAT(std::string(error.what()), ContainsSubstring(library_bad[k].second));
        }
    }
}

TEST_CASE("the retained latch is started in the states that the entry names, and only in those", "[flipflop]")
{
    const std::string good_corners = write("corners.json", corners);
    Library library = schematic_library();
    const Corner corner = typical();
    const CellSpec one = rdff(library);
    CHECK(retained_states(one) == std::vector<bool>{false});
    CHECK(retained_text(one, false) == ", retained 0");

    // every deck of the cell starts the latch turned from retained_nodes: bl low and blb high
    const std::string arc = clock_arc_deck(library, corner, "cell.spice", one, true, 0.0186, 0.001, false);
    CHECK_THAT(arc, ContainsSubstring(".ic v(xdut.bl)=0\n"));
    CHECK_THAT(arc, ContainsSubstring(".ic v(xdut.blb)=1.2\n"));
    const std::string capacitance = flop_capacitance_deck(library, corner, "cell.spice", one, "D");
    CHECK_THAT(capacitance, ContainsSubstring(".ic v(xdut.bl)=0\n"));
    CHECK_THAT(capacitance, ContainsSubstring(".ic v(xdut.blb)=1.2\n"));

    const auto replaced = [](std::string text, const std::string& from, const std::string& to) {
        const std::size_t at = text.find(from);
        REQUIRE(at != std::string::npos);
        return text.replace(at, from.size(), to);
    };
    const std::string both = replaced(good_body(), R"("retained_states": [0])", R"("retained_states": [1, 0])");
    const Library two = read_library(good_corners, write("both.json", flop(both)));
    CHECK(retained_states(two.cells.front()) == std::vector<bool>{true, false});
    CellSpec first = rdff(two);
    CHECK_THAT(flop_capacitance_deck(library, corner, "cell.spice", first, "D"), ContainsSubstring(".ic v(xdut.bl)=1.2\n"));

    // a cell without a retained latch runs once, with no initial condition
    const std::string none = replaced(good_body(), R"("retained_nodes": {"bl": 1, "blb": 0}, "retained_states": [0], )", "");
    CellSpec plain = rdff(read_library(good_corners, write("none.json", flop(none))));
    CHECK(retained_states(plain) == std::vector<bool>{true});
    CHECK(retained_text(plain, true).empty());
    CHECK(clock_arc_deck(library, corner, "cell.spice", plain, true, 0.0186, 0.001, true).find(".ic") == std::string::npos);
}

TEST_CASE("the pulse width and constraint that serve every state are the largest, whatever the order", "[flipflop]")
{
    const std::vector<double> zero = {0.20, 0.50, 1.40};
    const std::vector<double> one = {0.30, 0.40, 1.40};
    CHECK(widest({zero, one}) == std::vector<double>{0.30, 0.50, 1.40});
    CHECK(widest({one, zero}) == std::vector<double>{0.30, 0.50, 1.40});
    CHECK_THROWS_AS(widest({zero, {0.3}}), CharError);
    CHECK_THROWS_AS(widest({}), CharError);

    const std::vector<std::vector<double>> first = {{0.14, -0.02}, {0.27, 0.20}};
    const std::vector<std::vector<double>> second = {{0.15, -0.05}, {0.26, 0.20}};
    const std::vector<std::vector<double>> expected = {{0.15, -0.02}, {0.27, 0.20}};
    CHECK(largest({first, second}) == expected);
    CHECK(largest({second, first}) == expected);
    CHECK_THROWS_AS(largest({first, {{0.1}}}), CharError);
}

TEST_CASE("a seeded bracket is centred on its neighbour and covers both ramp changes", "[flipflop]")
{
    const ConstraintPoint near{Constraint::setup, true, 0.0186, 0.0186};
    const ConstraintPoint point{Constraint::setup, true, 0.0186, 0.3294};
    const Bracket bracket = seeded_bracket(point, near, 0.14, 0.5);
    const double half = 0.5 + (0.3294 - 0.0186) / 0.6 / 2;
    CHECK_THAT(bracket.low, WithinAbs(0.14 - half, 1e-12));
    CHECK_THAT(bracket.high, WithinAbs(0.14 + half, 1e-12));

    // a pulse has two clock edges, so its width moves by the whole ramp change
    const ConstraintPoint pulse{Constraint::pulse_high, true, 0, 0.3294};
    const ConstraintPoint pulse_near{Constraint::pulse_high, true, 0, 0.0186};
    CHECK_THAT(seeded_bracket(pulse, pulse_near, 0.2, 0.5).high, WithinAbs(0.2 + 0.5 + (0.3294 - 0.0186) / 0.6, 1e-12));

    // a hold search moves the data away from the stored bit
    CHECK(data_rises({Constraint::setup, true, 0, 0}));
    CHECK_FALSE(data_rises({Constraint::hold, true, 0, 0}));
}

TEST_CASE("a search result needs a stored reference, a bracket and a passing longer end", "[flipflop]")
{
    Bisection search;
    search.param = "tsearch";
    search.low = -0.5;
    search.high = 1.5;
    search.steps = 12;
    const double width = 2.0 / 4096;
    const std::map<std::string, double> good = {{"ref_ok", 1}, {"ref_delay", 1.8e-10}, {"ok_low", 0},
                                                {"ok_high", 1}, {"low", 0.143}, {"high", 0.143 + width}};
    CHECK_THAT(constraint_result(good, search, "case"), WithinAbs(0.143 + width / 2, 1e-12));

    auto with = [&](const std::string& name, double value) {
        auto values = good;
        values[name] = value;
        return values;
    };
    const std::vector<std::pair<std::map<std::string, double>, std::string>> bad = {
        {with("ref_ok", 0), "reference run did not store the bit"},
        {with("ref_delay", -1e-12), "reference run gave a delay"},
        {with("ok_low", 1), "not bracketed"},
        {with("ok_high", 0), "not bracketed"},
        {with("high", 0.143 + 2 * width), "did not narrow"},
    };
    for (const auto& [values, says] : bad) {
        INFO(says);
        try {
            constraint_result(values, search, "case");
            FAIL("accepted");
        } catch (const CharError& error) {
            CHECK_THAT(std::string(error.what()), ContainsSubstring(says));
        }
    }
    auto inverted = good;
    inverted["ok_low"] = 1;
    inverted["ok_high"] = 0;
    CHECK_THROWS_WITH(constraint_result(inverted, search, "case"), ContainsSubstring("the longer end"));

    // ends given the other way round
    Bisection swapped = search;
    std::swap(swapped.low, swapped.high);
    auto turned = good;
    std::swap(turned.at("ok_low"), turned.at("ok_high"));
    CHECK_THAT(constraint_result(turned, swapped, "case"), WithinAbs(0.143 + width / 2, 1e-12));
}

TEST_CASE("a job that waits for another writes its deck from the other's outcome", "[ngspice]")
{
    const std::string divider = read_text(root + "/tests/cases/bisection/divider.sp");
    Job first;
    first.label = "first";
    first.folder = work + "/flipflop/jobs/first";
    first.deck = divider + ".control\nop\nlet tap = v(x)\necho \"zc tap $&tap\"\n.endc\n.end\n";
    first.measures = {"tap"};
    Job second = first;
    second.label = "second";
    second.folder = work + "/flipflop/jobs/second";
    second.deck.clear();
    second.after = 0;
    second.prepare = [divider](const Outcome& outcome) {
        return divider + ".control\nop\nlet tap = v(x) + " + number(outcome.values.at("tap"))
               + "\necho \"zc tap $&tap\"\n.endc\n.end\n";
    };
    const auto outcomes = run_jobs({first, second}, RunOptions{"ngspice", 2});
    REQUIRE(outcomes[0].ok);
    REQUIRE(outcomes[1].ok);
    CHECK_THAT(outcomes[1].values.at("tap"), WithinAbs(2 * outcomes[0].values.at("tap"), 1e-6));

    Job refused = second;
    refused.prepare = [](const Outcome&) -> std::string { throw CharError("no deck"); };
    const auto failed = run_jobs({first, refused}, RunOptions{"ngspice", 2});
    CHECK_FALSE(failed[1].ok);
    CHECK(failed[1].error == "no deck");

    Job checked = first;
    checked.verify = [](const Outcome&) { throw CharError("tap out of range"); };
    CHECK(run_jobs({checked}, RunOptions{}).front().error == "tap out of range");

    Job ahead = second;
    ahead.after = 1;
    CHECK_THROWS_AS(run_jobs({ahead, first}, RunOptions{}), CharError);
}

TEST_CASE("the liberty of a flip-flop carries its ff group, edge arc and constraints", "[flipflop]")
{
    Library library = schematic_library();
    CornerResult result;
    result.corner = typical();
    CellResult& cell = result.cells.emplace_back();
    cell.spec = rdff(library);
    cell.spec.area = 10;
    for (const auto* pin : {"CLK", "D", "SAVE", "RESTORE"})
        cell.capacitance[pin] = {0.01, 0.012};
    cell.leakage = {{"!CLK&!D&!RESTORE&!SAVE", 400}, {"CLK&D&!RESTORE&!SAVE", 500}};
    ConstraintTables& tables = cell.constraints;
    tables.slews = {0.0186, 0.3294};
    const std::vector<std::vector<double>> table = {{0.14, 0.09}, {0.27, 0.2}};
    tables.setup_rise = tables.setup_fall = tables.hold_rise = tables.hold_fall = table;
    tables.pulse_high = {0.19, 0.39};
    tables.pulse_low = {0.15, 0.35};
    ArcResult& arc = cell.arcs.emplace_back();
    arc.input = "CLK";
    arc.output = "Q";
    arc.timing_type = "falling_edge";
    arc.rise = arc.fall = Grid(2, std::vector<Point>(2, Point{0.2, 0.05, 0, 0}));

    const std::string text = liberty_text(library, result);
    for (const std::string line : {
             "lu_table_template (constraint_2x2) {\n    variable_1 : constrained_pin_transition;\n"
             "    variable_2 : related_pin_transition;",
             "lu_table_template (pulse_2) {\n    variable_1 : related_pin_transition;",
             "ff (IQ, IQN) {\n      clocked_on : \"!CLK\";\n      next_state : \"D\";",
             "pin (CLK) {\n      direction : input;\n      clock : true;\n      related_power_pin : TVDD;\n"
             "      related_ground_pin : TVSS;",
             "timing_type : min_pulse_width;\n        rise_constraint (pulse_2) {\n          index_1 (\"0.0186, 0.3294\");\n"
             "          values ( \"0.19, 0.39\" );",
             "pin (D) {\n      direction : input;\n      related_power_pin : VDD;",
             "timing_type : setup_falling;\n        rise_constraint (constraint_2x2) {",
             "timing_type : hold_falling;",
             "pin (SAVE) {\n      direction : input;\n      related_power_pin : TVDD;",
             "pg_pin (TVDD) {\n      voltage_name : TVDD;\n      pg_type : backup_power;",
             "pg_pin (TVSS) {\n      voltage_name : TVSS;\n      pg_type : backup_ground;",
             "function : \"IQ\";",
             "related_pin : \"CLK\";\n        timing_type : falling_edge;\n        cell_rise (delay_7x7)",
             "when : \"CLK&D&!RESTORE&!SAVE\";\n      value : 500;",
         }) {
        INFO(line);
        CHECK(text.find(line) != std::string::npos);
    }
    CHECK(text.find("timing_sense") == std::string::npos);
    CHECK(text.find("internal_power") == std::string::npos);
}

TEST_CASE("the setup search of the schematic gives one time from either end", "[flipflop][ngspice]")
{
    const Library library = schematic_library();
    const Corner corner = typical();
    CellSpec cell = rdff(library);
    const std::string netlist = fs::absolute(schematic("zarth_rdff_1.spice")).string();
    const ConstraintPoint point{Constraint::setup, true, 0.0186, 0.0186};

    const Bisection search = constraint_search(library, corner, cell, point, {-0.5, 1.5}, 12);
    const Outcome forward = run_deck("forward", constraint_deck(corner, netlist, cell, point, search));
    REQUIRE(forward.ok);
    const double found = constraint_result(forward.values, search, "forward");
    INFO("setup " << found << " ns");
    CHECK(found > 0.05);
    CHECK(found < 0.5);

    // the same ends in the other order
    const Bisection backward = constraint_search(library, corner, cell, point, {1.5, -0.5}, 12);
    const Outcome turned = run_deck("backward", constraint_deck(corner, netlist, cell, point, backward));
    REQUIRE(turned.ok);
    CHECK_THAT(constraint_result(turned.values, backward, "backward"), WithinAbs(found, 1e-6));

    // an upper end one final step short of the time is not bracketed, one step past it is
    const double step = 2.0 / 4096;
    const Bisection short_end = constraint_search(library, corner, cell, point, {found - 0.3, found - step}, 12);
    const Outcome missed = run_deck("short_end", constraint_deck(corner, netlist, cell, point, short_end));
    REQUIRE(missed.ok);
    CHECK_THROWS_WITH(constraint_result(missed.values, short_end, "short_end"),
                      ContainsSubstring("not bracketed"));
    const Bisection long_end = constraint_search(library, corner, cell, point, {found - 0.3, found + step}, 12);
    const Outcome caught = run_deck("long_end", constraint_deck(corner, netlist, cell, point, long_end));
    REQUIRE(caught.ok);
    CHECK_THAT(constraint_result(caught.values, long_end, "long_end"), WithinAbs(found, step));

    // a deck that halves one step fewer than its search states
    const std::string deck = std::regex_replace(constraint_deck(corner, netlist, cell, point, search),
                                                std::regex("repeat 12"), "repeat 11");
    const Outcome fewer = run_deck("fewer", deck);
    REQUIRE(fewer.ok);
    CHECK_THROWS_WITH(constraint_result(fewer.values, search, "fewer"),
                      ContainsSubstring("did not narrow"));
}

TEST_CASE("a setup search whose output never falls fails on its measure", "[flipflop][ngspice]")
{
    const Library library = schematic_library();
    const Corner corner = typical();
    const CellSpec cell = rdff(library);
    // the output inverter without its nmos
    const std::string netlist = fs::absolute(schematic("stuck.spice", "xqn")).string();
    const ConstraintPoint point{Constraint::setup, false, 0.0186, 0.0186};
    const Bisection search = constraint_search(library, corner, cell, point, {-0.5, 1.5}, 12);
    const Outcome outcome = run_deck("stuck", constraint_deck(corner, netlist, cell, point, search));
    CHECK_FALSE(outcome.ok);
    CHECK(outcome.error == "measure t_q did not trigger");
}
