#pragma once

#include "cell.hpp"
#include "template.hpp"

#include <string>
#include <vector>

namespace zarth {

std::string lef_site(const Template& tech);
std::string lef_macro(const Cell& cell, const Template& tech);
std::string lef_library(const std::vector<Cell>& cells, const Template& tech);

} // namespace zarth
