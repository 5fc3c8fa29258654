#pragma once

#include "characterise.hpp"

#include <string>

namespace zarth::charlib {

std::string liberty_name(const Library& library, const Corner& corner);

std::string liberty_text(const Library& library, const CornerResult& result);

} // namespace zarth::charlib
