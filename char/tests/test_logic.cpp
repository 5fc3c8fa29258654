#include "logic.hpp"

#include <catch2/catch_test_macros.hpp>

using namespace zarth::charlib;

TEST_CASE("liberty functions evaluate", "[logic]")
{
    const Expression nand = parse_expression("!(A & B)");
    CHECK(nand.eval({{"A", true}, {"B", true}}) == false);
    CHECK(nand.eval({{"A", false}, {"B", true}}) == true);

    const Expression mixed = parse_expression("A' + B*C ^ 1");
    CHECK(mixed.eval({{"A", true}, {"B", true}, {"C", true}}) == false);
    CHECK(mixed.eval({{"A", false}, {"B", false}, {"C", false}}) == true);
    CHECK(mixed.names() == std::set<std::string>{"A", "B", "C"});
}

TEST_CASE("a garbled function is refused with its column", "[logic]")
{
    CHECK_THROWS_AS(parse_expression("!(A & B"), ExpressionError);
    CHECK_THROWS_AS(parse_expression("A &"), ExpressionError);
    CHECK_THROWS_AS(parse_expression("A # B"), ExpressionError);
    CHECK_THROWS_AS(parse_expression(""), ExpressionError);
    try {
        parse_expression("A B");
        FAIL("accepted");
    } catch (const ExpressionError& error) {
        CHECK(std::string(error.what()).find("column 3") != std::string::npos);
    }
}

TEST_CASE("side states and senses follow the function", "[logic]")
{
    const std::vector<std::string> inputs = {"A", "B"};

    const auto nand = side_states(parse_expression("!(A & B)"), inputs, "A");
    REQUIRE(nand.size() == 1);
    CHECK(nand[0].values.at("B") == true);
    CHECK(sense_of(nand) == Sense::negative);

    const auto either = side_states(parse_expression("A | B"), inputs, "A");
    REQUIRE(either.size() == 1);
    CHECK(either[0].values.at("B") == false);
    CHECK(sense_of(either) == Sense::positive);

    const auto exclusive = side_states(parse_expression("A ^ B"), inputs, "A");
    CHECK(exclusive.size() == 2);
    CHECK(sense_of(exclusive) == Sense::non_unate);

    CHECK(side_states(parse_expression("B"), inputs, "A").empty());
    CHECK_THROWS_AS(side_states(parse_expression("A"), inputs, "C"), ExpressionError);
    CHECK(when_text({{"A", true}, {"B", false}}) == "A&!B");
}
