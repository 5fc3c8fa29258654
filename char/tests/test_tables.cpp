#include "characterise.hpp"
#include "table.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

using namespace zarth::charlib;
using Catch::Matchers::WithinRel;

namespace {

ArcGrid state(const std::string& when, double delay, double slew)
{
    Point point;
    point.delay = delay;
    point.slew = slew;
    return {when, Grid(1, std::vector<Point>{point, point})};
}

} // namespace

TEST_CASE("the slowest side state is chosen whatever the order", "[tables]")
{
    const ArcGrid fast = state("B", 0.10, 0.30);
    const ArcGrid slow = state("!B", 0.12, 0.20);

    for (const auto& order : {std::vector<ArcGrid>{fast, slow}, std::vector<ArcGrid>{slow, fast}}) {
        const Grid picked = slowest(order);
        CHECK(picked[0][1].delay == 0.12);
        CHECK(picked[0][1].slew == 0.20);
    }

    CHECK_THROWS_AS(slowest({}), CharError);
    ArcGrid other = fast;
    other.grid[0].pop_back();
    CHECK_THROWS_AS(slowest({fast, other}), CharError);
}

TEST_CASE("a grid point takes its figures from the measures", "[tables]")
{
    Corner corner;
    corner.name = "tt_1p20V_25C";
    corner.vdd = 1.2;
    std::map<std::string, double> values = {
        {"t_in", 1.0e-9},  {"t_out", 1.1e-9},   {"t_first", 1.05e-9}, {"t_second", 1.15e-9},
        {"q_in", 3e-15},   {"q_vdd", -10e-15},  {"v_end", 1.19},      {"t_stop", 4e-9},
    };

    // output rise: supply charge less the load's CV2 and the leakage
    const Point rise = point_from(values, corner, false, true, 0.005, 1e-9, "case");
    CHECK_THAT(rise.delay, WithinRel(0.1, 1e-9));
    CHECK_THAT(rise.slew, WithinRel(0.1, 1e-9));
    CHECK_THAT(rise.energy, WithinRel((10e-15 * 1.2 - 1e-9 * 4e-9 - 0.005e-12 * 1.44) * 1e12, 1e-9));

    // a falling input hands charge back to its source, a rising one draws it
    CHECK_THAT(rise.input_charge, WithinRel(3e-3, 1e-9));
    CHECK_THROWS_AS(point_from(values, corner, true, false, 0.005, 0, "case"), CharError);
    values["q_in"] = -3e-15;
    values["v_end"] = 0.01;
    CHECK_THAT(point_from(values, corner, true, false, 0.005, 0, "case").input_charge, WithinRel(3e-3, 1e-9));
    CHECK_THROWS_AS(point_from(values, corner, false, false, 0.005, 0, "case"), CharError);
    values["q_in"] = 3e-15;
    values["v_end"] = 1.19;

    // the output must end within 5 % of the supply of its rail
    values["v_end"] = 1.141;
    CHECK_NOTHROW(point_from(values, corner, false, true, 0.005, 0, "case"));
    values["v_end"] = 1.139;
    CHECK_THROWS_AS(point_from(values, corner, false, true, 0.005, 0, "case"), CharError);
    values["v_end"] = 0.059;
    CHECK_NOTHROW(point_from(values, corner, false, false, 0.005, 0, "case"));
    values["v_end"] = 0.061;
    CHECK_THROWS_AS(point_from(values, corner, false, false, 0.005, 0, "case"), CharError);
    values["v_end"] = 1.19;
    values["t_second"] = values["t_first"];
    CHECK_THROWS_AS(point_from(values, corner, false, true, 0.005, 0, "case"), CharError);
}
