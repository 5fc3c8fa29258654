#pragma once

#include "geometry.hpp"

#include <cstdint>
#include <string>

namespace zarth {

// excess-64 base-16 real, as the 8 bytes of a big-endian word
std::uint64_t gds_real8(double value);

std::string gds_stream(const Layout& layout, const std::string& library = "zarth");

// throws std::runtime_error naming the path on any I/O error
void write_gds(const Layout& layout, const std::string& path);

} // namespace zarth
