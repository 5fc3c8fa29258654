#include "gds.hpp"

#include <nlohmann/json.hpp>

#include <cstdint>
#include <exception>
#include <fstream>
#include <iostream>
#include <limits>
#include <set>
#include <stdexcept>
#include <string>

using json = nlohmann::json;

namespace {

void check_keys(const json& object, const std::set<std::string>& allowed, const std::string& where)
{
    if (!object.is_object())
        throw std::runtime_error(where + " is not an object");
    for (const auto& item : object.items())
        if (allowed.count(item.key()) == 0)
            throw std::runtime_error(where + " has unknown key \"" + item.key() + "\"");
}

const json& member(const json& object, const std::string& key, const std::string& where)
{
    const auto found = object.find(key);
    if (found == object.end())
        throw std::runtime_error(where + " lacks \"" + key + "\"");
    return *found;
}

// nlohmann converts a float to an integer silently, so test the kind first
zarth::Coord integer(const json& value, const std::string& where)
{
    if (value.is_number_unsigned()) {
        const auto number = value.get<std::uint64_t>();
        if (number > static_cast<std::uint64_t>(std::numeric_limits<zarth::Coord>::max()))
            throw std::runtime_error(where + " is out of range");
        return static_cast<zarth::Coord>(number);
    }
    if (value.is_number_integer())
        return value.get<zarth::Coord>();
    throw std::runtime_error(where + " is not an integer");
}

int small_integer(const json& value, const std::string& where)
{
    const zarth::Coord number = integer(value, where);
    if (number < std::numeric_limits<int>::min() || number > std::numeric_limits<int>::max())
        throw std::runtime_error(where + " is out of range");
    return static_cast<int>(number);
}

zarth::Layer layer_of(const json& object, const std::string& where)
{
    return {small_integer(member(object, "layer", where), where + " layer"),
            small_integer(member(object, "datatype", where), where + " datatype")};
}

zarth::Layout read_case(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    const json root = json::parse(file);

    check_keys(root, {"cell", "shapes", "labels"}, "case");
    const json& cell = member(root, "cell", "case");
    if (!cell.is_string())
        throw std::runtime_error("cell is not a string");

    zarth::Layout layout;
    layout.name = cell.get<std::string>();

    const json shapes = root.value("shapes", json::array());
    if (!shapes.is_array())
        throw std::runtime_error("shapes is not an array");
    for (std::size_t index = 0; index < shapes.size(); ++index) {
        const json& entry = shapes[index];
        const std::string where = "shape " + std::to_string(index);
        check_keys(entry, {"layer", "datatype", "box"}, where);

        const json& box = member(entry, "box", where);
        if (!box.is_array() || box.size() != 4)
            throw std::runtime_error(where + " box is not [x1, y1, x2, y2]");

        zarth::Shape shape;
        shape.layer = layer_of(entry, where);
        shape.box = {integer(box[0], where + " x1"), integer(box[1], where + " y1"),
                     integer(box[2], where + " x2"), integer(box[3], where + " y2")};
        layout.shapes.push_back(shape);
    }

    const json labels = root.value("labels", json::array());
    if (!labels.is_array())
        throw std::runtime_error("labels is not an array");
    for (std::size_t index = 0; index < labels.size(); ++index) {
        const json& entry = labels[index];
        const std::string where = "label " + std::to_string(index);
        check_keys(entry, {"layer", "datatype", "x", "y", "text"}, where);

        const json& text = member(entry, "text", where);
        if (!text.is_string())
            throw std::runtime_error(where + " text is not a string");

        zarth::Label label;
        label.layer = layer_of(entry, where);
        label.x = integer(member(entry, "x", where), where + " x");
        label.y = integer(member(entry, "y", where), where + " y");
        label.text = text.get<std::string>();
        layout.labels.push_back(label);
    }

    return layout;
}

} // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: gds_case CASE.json OUT.gds\n";
        return 2;
    }

    try {
        zarth::write_gds(read_case(argv[1]), argv[2]);
    } catch (const std::exception& error) {
        std::cerr << "gds_case: " << argv[1] << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}
