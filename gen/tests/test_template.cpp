#include "template.hpp"

#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <fstream>
#include <sstream>

using nlohmann::json;

namespace {

const std::string root = ZARTH_ROOT;

json read_json(const std::string& path)
{
    std::ifstream in(path);
    REQUIRE(in);
    return json::parse(in);
}

json& at_path(json& document, const std::string& path)
{
    json* node = &document;
    std::stringstream parts(path);
    std::string part;
    while (std::getline(parts, part, '.')) {
        REQUIRE(node->contains(part));
        node = &(*node)[part];
    }
    return *node;
}

void remove_path(json& document, const std::string& path)
{
    auto dot = path.rfind('.');
    json& parent = dot == std::string::npos ? document : at_path(document, path.substr(0, dot));
    REQUIRE(parent.erase(path.substr(dot + 1)) == 1);
}

bool breaks(const zarth::Template& tech, const std::string& rule)
{
    auto broken = zarth::check_template(tech);
    return std::any_of(broken.begin(), broken.end(),
                       [&rule](const zarth::RuleBreak& entry) { return entry.rule == rule; });
}

} // namespace

TEST_CASE("the committed template holds every rule", "[template]")
{
    auto tech = zarth::read_template(root + "/tech/template.json");
    CHECK(zarth::check_template(tech).empty());
    CHECK(tech.site_width == 480);
    CHECK(tech.site_height == 6300);
    CHECK(tech.track_y(0) == 210);
    CHECK(tech.track_y(14) == 6090);
    CHECK(tech.column_x(1) == 720);
    CHECK(tech.island_top == tech.site_height - tech.nwell_overhang - 1800);

    // short island ring on track 5, its gates on track 6, NMOS below it on track 4
    CHECK(tech.short_island.bottom == 1890);
    CHECK(tech.ring_bottom_centre(tech.short_island) == tech.track_y(5));
    CHECK(tech.track_y(tech.short_island.gate_track) == 2730);
    CHECK(tech.short_island.pmos_top - tech.short_island.pmos_bottom == 230);
    CHECK(tech.short_island.bottom - tech.short_nmos_top == tech.rule("nwell_space_nactiv"));
    CHECK(tech.mixed_gap == tech.rule("nwell_space_different_net"));
}

TEST_CASE("each template rule holds at its limit and breaks just past it", "[template]")
{
    const json base = read_json(root + "/tech/template.json");
    const json cases = read_json(root + "/tests/cases/template/limits.json");
    REQUIRE(cases.size() >= 40);

    for (const auto& entry : cases) {
        const std::string key = entry.at("key");
        const std::string rule = entry.at("breaks");
        INFO(key << " for rule " << rule);

        json past = base;
        at_path(past, key) = entry.at("past");
        CHECK(breaks(zarth::parse_template(past), rule));
        CHECK_THROWS_AS(zarth::load_template(past), zarth::TemplateError);

        json at = base;
        at_path(at, key) = entry.at("at");
        CHECK_FALSE(breaks(zarth::parse_template(at), rule));
    }
}

TEST_CASE("a template with a missing or mistyped key is refused by name", "[template]")
{
    const json base = read_json(root + "/tech/template.json");
    const json cases = read_json(root + "/tests/cases/template/missing.json");
    for (const auto& entry : cases) {
        json changed = base;
        if (entry.contains("remove"))
            remove_path(changed, entry.at("remove"));
        else
            at_path(changed, entry.at("key")) = entry.at("value");
        const std::string says = entry.at("says");
        INFO(says);
        try {
            zarth::load_template(changed);
            FAIL("the template was accepted");
        } catch (const zarth::TemplateError& error) {
            CHECK(std::string(error.what()).find(says) != std::string::npos);
        }
    }
}

TEST_CASE("a garbled or missing template file is refused", "[template]")
{
    CHECK_THROWS_AS(zarth::read_template(root + "/tests/cases/template/garbled.json"), zarth::TemplateError);
    CHECK_THROWS_AS(zarth::read_template(root + "/tests/cases/template/absent.json"), zarth::TemplateError);
    CHECK_THROWS_AS(zarth::load_template(json::array()), zarth::TemplateError);
}
