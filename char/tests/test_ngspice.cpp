#include "decks.hpp"
#include "ngspice.hpp"

#include <catch2/catch_test_macros.hpp>

#include <filesystem>
#include <fstream>
#include <sstream>

using namespace zarth::charlib;
namespace fs = std::filesystem;

namespace {

const std::string root = ZARTH_ROOT;
const std::string work = ZARTH_WORK;

std::string write_log(const std::string& name, const std::string& text)
{
    fs::create_directories(work + "/logs");
    const std::string path = work + "/logs/" + name;
    std::ofstream(path) << text;
    return path;
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// one bisection of the divider, in its own run folder
Outcome run_search(const std::string& name, const Bisection& search)
{
    Job job;
    job.label = name;
    job.folder = work + "/bisection/" + name;
    job.deck = read_text(root + "/tests/cases/bisection/divider.sp") + ".control\n" + bisection_control(search)
               + ".endc\n.end\n";
    job.measures = bisection_measures();
    return run_jobs({job}, RunOptions{}).front();
}

Bisection divider(double low, double high, const std::string& test)
{
    Bisection search;
    search.param = "rx";
    search.low = low;
    search.high = high;
    search.steps = 12;
    search.predicate = {"let okv = v(x) " + test + " 0.4"};
    return search;
}

} // namespace

TEST_CASE("results are read from the log", "[ngspice]")
{
    const std::vector<std::string> names = {"t_in", "q_vdd"};
    const int good = 0;

    const Outcome ok = read_log(write_log("ok", "zc t_in 1.5E-10\nzc q_vdd -2e-15\n"), good, names);
    REQUIRE(ok.ok);
    CHECK(ok.values.at("t_in") == 1.5e-10);

    const Outcome measure = read_log(
        write_log("measure", " meas tran t_in when v(a)=0.6 rise=1 failed!\nzc t_in \nzc q_vdd 1\n"), good, names);
    CHECK_FALSE(measure.ok);
    CHECK(measure.error == "measure t_in did not trigger");

    const Outcome error = read_log(write_log("error", "Error: no such vector\nzc t_in 1\nzc q_vdd 1\n"), good, names);
    CHECK_FALSE(error.ok);
    CHECK(error.error.find("Error: no such vector") != std::string::npos);

    CHECK_FALSE(read_log(write_log("missing", "zc t_in 1\n"), good, names).ok);
    CHECK_FALSE(read_log(write_log("empty", "zc t_in 1\nzc q_vdd \n"), good, names).ok);
    CHECK_FALSE(read_log(write_log("garbled", "zc t_in 1\nzc q_vdd 1x\n"), good, names).ok);
    CHECK_FALSE(read_log(write_log("extra", "zc t_in 1 2\nzc q_vdd 1\n"), good, names).ok);
    CHECK_FALSE(read_log(work + "/logs/absent", good, names).ok);

    const int exit_one = 1 << 8;
    const Outcome exited = read_log(write_log("exited", "zc t_in 1\nzc q_vdd 1\n"), exit_one, names);
    CHECK_FALSE(exited.ok);
    CHECK(exited.error.find("exit 1") != std::string::npos);
}

TEST_CASE("the bisection finds a known threshold from both sides", "[bisection]")
{
    // the tap is 0.4 V at rx = 1.5 kohm, and 12 steps leave a bracket of 1000 / 4096 ohm
    for (const auto& [name, test] : {std::pair{"pass_below", "gt"}, std::pair{"pass_above", "lt"}}) {
        for (const auto& [low, high] : {std::pair{1000.0, 2000.0}, std::pair{2000.0, 1000.0}}) {
            INFO(name << " " << low << " to " << high);
            const Bisection search = divider(low, high, test);
            const Outcome outcome = run_search(std::string(name) + "_" + std::to_string(int(low)), search);
            REQUIRE(outcome.ok);
            const BisectionResult found = bisection_result(outcome.values, search, name);
            CHECK(std::abs(found.value() - 1500) < 0.3);
            CHECK(std::abs(found.high - found.low) < 0.3);
        }
    }
}

TEST_CASE("a seeded bisection narrows from its neighbour", "[bisection]")
{
    const Bisection search = seeded(divider(0, 0, "gt"), 1480, 40, 6);
    CHECK(search.low == 1440);
    CHECK(search.high == 1520);
    const Outcome outcome = run_search("seeded", search);
    REQUIRE(outcome.ok);
    const BisectionResult found = bisection_result(outcome.values, search, "seeded");
    CHECK(std::abs(found.value() - 1500) < 1.3);
}

TEST_CASE("a threshold just outside the bracket fails", "[bisection]")
{
    for (const auto& [low, high] : {std::pair{1000.0, 1499.0}, std::pair{1501.0, 2000.0}}) {
        const Bisection search = divider(low, high, "gt");
        const Outcome outcome = run_search("outside_" + std::to_string(int(low)), search);
        REQUIRE(outcome.ok);
        try {
            bisection_result(outcome.values, search, "divider");
            FAIL("a bracket of " << low << " to " << high << " was accepted");
        } catch (const CharError& error) {
            CHECK(std::string(error.what()).find("divider: not bracketed") == 0);
        }
    }
}

TEST_CASE("a garbled pass test fails the bisection", "[bisection]")
{
    const Bisection search = divider(1000, 2000, "gt");
    CHECK_THROWS_AS(bisection_result({{"ok_low", 0.5}, {"ok_high", 0}, {"low", 1}, {"high", 2}}, search, "case"),
                    CharError);
    CHECK_THROWS_AS(bisection_result({{"ok_low", 1}, {"ok_high", 0}, {"low", 1000}, {"high", 2000}}, search, "case"),
                    CharError);
}
