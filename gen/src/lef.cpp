#include "lef.hpp"

#include <algorithm>
#include <functional>
#include <set>
#include <tuple>
#include <sstream>

namespace zarth {

namespace {

std::string number(Coord value)
{
    std::ostringstream out;
    out << to_um(value);
    return out.str();
}

std::string rect(const Rect& box)
{
    return "RECT " + number(box.x1) + " " + number(box.y1) + " " + number(box.x2) + " " + number(box.y2) + " ;";
}

const char* header = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n";

// metal shapes that the filter picks, by layer
void layers(std::ostringstream& out, const Cell& cell, const Template& tech, const std::string& indent,
            const std::function<bool(const Shape&)>& wanted)
{
    for (const char* name : {"Metal1", "Metal2"}) {
        std::vector<Rect> boxes;
        for (const auto& shape : cell.layout.shapes)
            if (shape.layer == tech.layer(name) && wanted(shape))
                boxes.push_back(shape.box);
        if (boxes.empty())
            continue;
        std::sort(boxes.begin(), boxes.end(), [](const Rect& a, const Rect& b) {
            return std::tie(a.x1, a.y1, a.x2, a.y2) < std::tie(b.x1, b.y1, b.x2, b.y2);
        });
        boxes.erase(std::unique(boxes.begin(), boxes.end()), boxes.end());
        out << indent << "LAYER " << name << " ;\n";
        for (const auto& box : boxes)
            out << indent << "  " << rect(box) << "\n";
    }
}

const char* direction(PortUse use)
{
    switch (use) {
    case PortUse::input: return "INPUT";
    case PortUse::output: return "OUTPUT";
    default: return "INOUT";
    }
}

const char* usage(PortUse use)
{
    switch (use) {
    case PortUse::power: return "POWER";
    case PortUse::ground: return "GROUND";
    default: return "SIGNAL";
    }
}

const char* macro_class(CellClass kind)
{
    switch (kind) {
    case CellClass::spacer: return "CORE SPACER";
    case CellClass::welltap: return "CORE WELLTAP";
    default: return "CORE";
    }
}

} // namespace

std::string lef_site(const Template& tech)
{
    std::ostringstream out;
    out << header << "\n";
    out << "SITE " << tech.site_name << "\n";
    out << "  CLASS " << tech.site_class << " ;\n";
    out << "  SYMMETRY " << tech.site_symmetry << " ;\n";
    out << "  SIZE " << number(tech.site_width) << " BY " << number(tech.site_height) << " ;\n";
    out << "END " << tech.site_name << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string lef_macro(const Cell& cell, const Template& tech)
{
    const std::string& name = cell.stick.cell;
    std::ostringstream out;
    out << "MACRO " << name << "\n";
    out << "  CLASS " << macro_class(cell.stick.cell_class) << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << name << " 0 0 ;\n";
    out << "  SIZE " << number(cell.width) << " BY " << number(cell.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << tech.site_name << " ;\n";

    for (const auto& port : cell.stick.ports) {
        out << "  PIN " << port.name << "\n";
        out << "    DIRECTION " << direction(port.use) << " ;\n";
        out << "    USE " << usage(port.use) << " ;\n";
        if (port.use == PortUse::power || port.use == PortUse::ground)
            out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        layers(out, cell, tech, "      ", [&port](const Shape& shape) { return shape.net == port.name; });
        out << "    END\n";
        out << "  END " << port.name << "\n";
    }

    std::ostringstream obstruction;
    layers(obstruction, cell, tech, "    ",
           [&cell](const Shape& shape) { return cell.stick.port(shape.net) == nullptr; });
    if (!obstruction.str().empty())
        out << "  OBS\n" << obstruction.str() << "  END\n";
    out << "END " << name << "\n";
    return out.str();
}

std::string lef_library(const std::vector<Cell>& cells, const Template& tech)
{
    std::ostringstream out;
    out << header;
    for (const auto& cell : cells)
        out << "\n" << lef_macro(cell, tech);
    out << "\nEND LIBRARY\n";
    return out.str();
}

} // namespace zarth
