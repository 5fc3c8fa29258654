#include "gds.hpp"

#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

using namespace zarth;

namespace {

constexpr std::uint16_t header = 0x0002;
constexpr std::uint16_t bgnlib = 0x0102;
constexpr std::uint16_t libname = 0x0206;
constexpr std::uint16_t units = 0x0305;
constexpr std::uint16_t endlib = 0x0400;
constexpr std::uint16_t bgnstr = 0x0502;
constexpr std::uint16_t strname = 0x0606;
constexpr std::uint16_t endstr = 0x0700;
constexpr std::uint16_t boundary = 0x0800;
constexpr std::uint16_t text = 0x0c00;
constexpr std::uint16_t layer = 0x0d02;
constexpr std::uint16_t datatype = 0x0e02;
constexpr std::uint16_t xy = 0x1003;
constexpr std::uint16_t endel = 0x1100;
constexpr std::uint16_t texttype = 0x1602;
constexpr std::uint16_t presentation = 0x1701;
constexpr std::uint16_t string = 0x1906;

struct Record {
    std::uint16_t length = 0;
    std::uint16_t type = 0;
    std::string data;
};

std::uint16_t u16(const std::string& bytes, std::size_t at)
{
    return static_cast<std::uint16_t>(static_cast<unsigned char>(bytes[at]) << 8 |
                                      static_cast<unsigned char>(bytes[at + 1]));
}

std::int32_t i32(const std::string& bytes, std::size_t at)
{
    const std::uint32_t word = static_cast<std::uint32_t>(u16(bytes, at)) << 16 | u16(bytes, at + 2);
    return static_cast<std::int32_t>(word);
}

std::uint64_t u64(const std::string& bytes, std::size_t at)
{
    std::uint64_t word = 0;
    for (std::size_t index = 0; index < 8; ++index)
        word = word << 8 | static_cast<unsigned char>(bytes[at + index]);
    return word;
}

std::vector<Record> parse(const std::string& stream)
{
    std::vector<Record> records;
    std::size_t at = 0;
    while (at < stream.size()) {
        REQUIRE(at + 4 <= stream.size());
        Record record;
        record.length = u16(stream, at);
        record.type = u16(stream, at + 2);
        REQUIRE(record.length >= 4);
        REQUIRE(at + record.length <= stream.size());
        record.data = stream.substr(at + 4, record.length - 4u);
        records.push_back(record);
        at += record.length;
    }
    return records;
}

std::vector<std::int32_t> points(const Record& record)
{
    std::vector<std::int32_t> values;
    for (std::size_t at = 0; at + 4 <= record.data.size(); at += 4)
        values.push_back(i32(record.data, at));
    return values;
}

std::vector<const Record*> of_type(const std::vector<Record>& records, std::uint16_t type)
{
    std::vector<const Record*> found;
    for (const Record& record : records)
        if (record.type == type)
            found.push_back(&record);
    return found;
}

std::size_t locate(const std::vector<Record>& records, std::uint16_t type, std::size_t occurrence = 0)
{
    for (std::size_t at = 0; at < records.size(); ++at)
        if (records[at].type == type && occurrence-- == 0)
            return at;
    return records.size();
}

double decode_real8(std::uint64_t word)
{
    const int exponent = static_cast<int>((word >> 56) & 0x7f) - 64;
    const double mantissa = std::ldexp(static_cast<double>(word & 0x00ffffffffffffffull), -56);
    const double magnitude = std::ldexp(mantissa, 4 * exponent);
    return (word >> 63) != 0 ? -magnitude : magnitude;
}

Layout inverter()
{
    Layout layout;
    layout.name = "sg13_inv";
    layout.shapes.push_back({{1, 0}, {-300, -150, 1200, 900}, ""});
    layout.shapes.push_back({{8, 0}, {0, 0, 160, 3780}, "Y"});
    layout.shapes.push_back({{8, 0}, {-2000, -500, -1000, 500}, "A"});
    layout.shapes.push_back({{189, 4}, {0, 0, 960, 3780}, ""});
    layout.labels.push_back({{8, 25}, 80, 1890, "Y"});
    layout.labels.push_back({{8, 25}, -1500, 0, "VDD"});
    return layout;
}

} // namespace

TEST_CASE("real-8 encoding of the units", "[gds]")
{
    // these are the exact values of the doubles 1e-3 and 1e-9, which klayout writes too;
    // the often quoted 0x3e4189374bc6a7ef and 0x3944b82fa09b5a53 are one unit off in the last place
    CHECK(gds_real8(1e-3) == 0x3e4189374bc6a7f0ull);
    CHECK(gds_real8(1e-9) == 0x3944b82fa09b5a54ull);

    CHECK(decode_real8(gds_real8(1e-3)) == 1e-3);
    CHECK(decode_real8(gds_real8(1e-9)) == 1e-9);
}

TEST_CASE("real-8 encoding of exact values", "[gds]")
{
    CHECK(gds_real8(0.0) == 0x0000000000000000ull);
    CHECK(gds_real8(1.0) == 0x4110000000000000ull);
    CHECK(gds_real8(-1.0) == 0xc110000000000000ull);
    CHECK(gds_real8(0.5) == 0x4080000000000000ull);
    CHECK(gds_real8(0.0625) == 0x4010000000000000ull);
    CHECK(gds_real8(10.0) == 0x41a0000000000000ull);
    CHECK(gds_real8(16.0) == 0x4210000000000000ull);
    CHECK(gds_real8(-2.5) == 0xc128000000000000ull);

    for (double value : {3.14159, -0.001, 1e-6, 123456.789, 1e70, -1e-70})
        CHECK(decode_real8(gds_real8(value)) == value);

    CHECK_THROWS_AS(gds_real8(std::nan("")), std::invalid_argument);
    CHECK_THROWS_AS(gds_real8(std::numeric_limits<double>::infinity()), std::invalid_argument);
    CHECK_THROWS_AS(gds_real8(1e100), std::invalid_argument);
    CHECK_THROWS_AS(gds_real8(1e-100), std::invalid_argument);
}

TEST_CASE("record framing", "[gds]")
{
    const std::string stream = gds_stream(inverter());
    const std::vector<Record> records = parse(stream);

    REQUIRE(records.size() > 4);
    CHECK(records.front().type == header);
    CHECK(u16(records.front().data, 0) == 600);
    CHECK(records[1].type == bgnlib);
    CHECK(records[2].type == libname);
    CHECK(records[3].type == units);
    CHECK(records.back().type == endlib);
    CHECK(records[records.size() - 2].type == endstr);

    for (const Record& record : records)
        CHECK(record.length % 2 == 0);
    CHECK(stream.size() % 2 == 0);

    REQUIRE(records[3].data.size() == 16);
    CHECK(u64(records[3].data, 0) == gds_real8(1e-3));
    CHECK(u64(records[3].data, 8) == gds_real8(1e-9));
}

TEST_CASE("fixed timestamps", "[gds]")
{
    const std::vector<Record> records = parse(gds_stream(inverter()));
    const auto library = of_type(records, bgnlib);
    const auto structure = of_type(records, bgnstr);
    REQUIRE(library.size() == 1);
    REQUIRE(structure.size() == 1);
    CHECK(library.front()->data == std::string(24, '\0'));
    CHECK(structure.front()->data == std::string(24, '\0'));
}

TEST_CASE("names padded to even length", "[gds]")
{
    Layout layout = inverter();
    layout.name = "odd";
    const std::vector<Record> records = parse(gds_stream(layout, "lib"));

    const auto library = of_type(records, libname);
    REQUIRE(library.size() == 1);
    CHECK(library.front()->data == std::string("lib\0", 4));

    const auto structure = of_type(records, strname);
    REQUIRE(structure.size() == 1);
    CHECK(structure.front()->data == std::string("odd\0", 4));

    const auto strings = of_type(records, string);
    REQUIRE(strings.size() == 2);
    CHECK(strings[0]->data == std::string("Y\0", 2));
    CHECK(strings[1]->data == std::string("VDD\0", 4));

    layout.name = "even";
    const std::vector<Record> renamed = parse(gds_stream(layout));
    const auto even = of_type(renamed, strname);
    REQUIRE(even.size() == 1);
    CHECK(even.front()->data == "even");
}

TEST_CASE("boundaries and texts", "[gds]")
{
    const Layout layout = inverter();
    const std::vector<Record> records = parse(gds_stream(layout));

    CHECK(of_type(records, boundary).size() == layout.shapes.size());
    CHECK(of_type(records, text).size() == layout.labels.size());
    CHECK(of_type(records, endel).size() == layout.shapes.size() + layout.labels.size());

    // first boundary
    std::size_t at = locate(records, boundary);
    REQUIRE(at + 4 < records.size());
    CHECK(records[at + 1].type == layer);
    CHECK(u16(records[at + 1].data, 0) == 1);
    CHECK(records[at + 2].type == datatype);
    CHECK(u16(records[at + 2].data, 0) == 0);
    CHECK(records[at + 3].type == xy);
    CHECK(points(records[at + 3]) ==
          std::vector<std::int32_t>{-300, -150, 1200, -150, 1200, 900, -300, 900, -300, -150});
    CHECK(records[at + 4].type == endel);

    // boundary layer
    const auto layers = of_type(records, layer);
    REQUIRE(layers.size() == 6);
    CHECK(u16(layers[3]->data, 0) == 189);
    const auto datatypes = of_type(records, datatype);
    REQUIRE(datatypes.size() == 4);
    CHECK(u16(datatypes[3]->data, 0) == 4);

    // second text
    at = locate(records, text, 1);
    REQUIRE(at + 6 < records.size());
    CHECK(records[at + 1].type == layer);
    CHECK(u16(records[at + 1].data, 0) == 8);
    CHECK(records[at + 2].type == texttype);
    CHECK(u16(records[at + 2].data, 0) == 25);
    CHECK(records[at + 3].type == presentation);
    CHECK(u16(records[at + 3].data, 0) == 0x0005);
    CHECK(records[at + 4].type == xy);
    CHECK(points(records[at + 4]) == std::vector<std::int32_t>{-1500, 0});
    CHECK(records[at + 5].type == string);
    CHECK(records[at + 6].type == endel);
}

TEST_CASE("layer and coordinate limits are accepted", "[gds]")
{
    Layout layout;
    layout.name = "limits";
    const Coord low = std::numeric_limits<std::int32_t>::min();
    const Coord high = std::numeric_limits<std::int32_t>::max();
    layout.shapes.push_back({{65535, 65535}, {low, low, high, high}, ""});
    layout.shapes.push_back({{0, 0}, {0, 0, 1, 1}, ""});
    layout.labels.push_back({{65535, 0}, low, high, std::string(512, 'x')});

    const std::vector<Record> records = parse(gds_stream(layout));
    const auto coordinates = of_type(records, xy);
    REQUIRE(coordinates.size() == 3);
    CHECK(points(*coordinates[0]) ==
          std::vector<std::int32_t>{std::numeric_limits<std::int32_t>::min(),
                                    std::numeric_limits<std::int32_t>::min(),
                                    std::numeric_limits<std::int32_t>::max(),
                                    std::numeric_limits<std::int32_t>::min(),
                                    std::numeric_limits<std::int32_t>::max(),
                                    std::numeric_limits<std::int32_t>::max(),
                                    std::numeric_limits<std::int32_t>::min(),
                                    std::numeric_limits<std::int32_t>::max(),
                                    std::numeric_limits<std::int32_t>::min(),
                                    std::numeric_limits<std::int32_t>::min()});
    CHECK(u16(of_type(records, layer).front()->data, 0) == 65535);
}

TEST_CASE("determinism", "[gds]")
{
    const Layout layout = inverter();
    const std::string first = gds_stream(layout);
    const std::string second = gds_stream(layout);
    CHECK(first == second);
    CHECK(gds_stream(inverter()) == first);
}

TEST_CASE("rejected names", "[gds]")
{
    Layout layout = inverter();
    layout.name = "";
    CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);
    layout.name = std::string("in\0v", 4);
    CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);

    CHECK_THROWS_AS(gds_stream(inverter(), ""), std::invalid_argument);

    layout = inverter();
    layout.labels[0].text = "";
    CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);
    layout.labels[0].text = std::string(513, 'x');
    CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);
}

TEST_CASE("rejected rectangles", "[gds]")
{
    const Rect bad[] = {
        {0, 0, 0, 100},     // zero width
        {0, 0, 100, 0},     // zero height
        {100, 0, 0, 100},   // inverted in x
        {0, 100, 100, 0},   // inverted in y
        {50, 50, 50, 50},   // point
    };
    for (const Rect& box : bad) {
        Layout layout = inverter();
        layout.shapes[1].box = box;
        CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);
    }
}

TEST_CASE("rejected coordinates", "[gds]")
{
    const Coord above = Coord{std::numeric_limits<std::int32_t>::max()} + 1;
    const Coord below = Coord{std::numeric_limits<std::int32_t>::min()} - 1;

    for (int field = 0; field < 4; ++field) {
        Layout layout = inverter();
        Rect& box = layout.shapes[2].box;
        switch (field) {
        case 0: box.x1 = below; break;
        case 1: box.y1 = below; break;
        case 2: box.x2 = above; break;
        default: box.y2 = above; break;
        }
        CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);
    }

    Layout layout = inverter();
    layout.labels[1].x = above;
    CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);
    layout = inverter();
    layout.labels[1].y = below;
    CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);
}

TEST_CASE("rejected layers and datatypes", "[gds]")
{
    for (const Layer bad : {Layer{-1, 0}, Layer{65536, 0}, Layer{8, -1}, Layer{8, 65536}}) {
        Layout layout = inverter();
        layout.shapes[0].layer = bad;
        CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);

        layout = inverter();
        layout.labels[0].layer = bad;
        CHECK_THROWS_AS(gds_stream(layout), std::invalid_argument);
    }
}

TEST_CASE("error messages name the cell and element", "[gds]")
{
    Layout layout = inverter();
    layout.shapes[2].box = {0, 0, 0, 0};
    try {
        gds_stream(layout);
        FAIL("no exception");
    } catch (const std::invalid_argument& error) {
        const std::string message = error.what();
        CHECK(message.find("sg13_inv") != std::string::npos);
        CHECK(message.find("shape 2") != std::string::npos);
    }
}

TEST_CASE("write_gds writes the stream", "[gds]")
{
    const std::filesystem::path path =
        std::filesystem::temp_directory_path() / "zarth_test_gds_write.gds";
    const Layout layout = inverter();
    write_gds(layout, path.string());

    std::ifstream file(path, std::ios::binary);
    const std::string written((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    CHECK(written == gds_stream(layout));
    file.close();
    std::filesystem::remove(path);
}

TEST_CASE("write_gds names the path on I/O errors", "[gds]")
{
    const Layout layout = inverter();
    for (const std::string path : {"/nonexistent-zarth-directory/cell.gds", "/dev/full"}) {
        try {
            write_gds(layout, path);
            FAIL("no exception for " << path);
        } catch (const std::runtime_error& error) {
            CHECK(std::string(error.what()).find(path) != std::string::npos);
        }
    }
}

TEST_CASE("write_gds leaves no file for a rejected layout", "[gds]")
{
    const std::filesystem::path path =
        std::filesystem::temp_directory_path() / "zarth_test_gds_rejected.gds";
    std::filesystem::remove(path);
    Layout layout = inverter();
    layout.name = "";
    CHECK_THROWS_AS(write_gds(layout, path.string()), std::invalid_argument);
    CHECK_FALSE(std::filesystem::exists(path));
}
