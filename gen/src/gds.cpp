#include "gds.hpp"

#include <cerrno>
#include <cmath>
#include <cstring>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace zarth {
namespace {

enum class Record : std::uint16_t {
    header = 0x0002,
    bgnlib = 0x0102,
    libname = 0x0206,
    units = 0x0305,
    endlib = 0x0400,
    bgnstr = 0x0502,
    strname = 0x0606,
    endstr = 0x0700,
    boundary = 0x0800,
    text = 0x0c00,
    layer = 0x0d02,
    datatype = 0x0e02,
    xy = 0x1003,
    endel = 0x1100,
    texttype = 0x1602,
    presentation = 0x1701,
    string = 0x1906,
};

constexpr std::uint16_t stream_version = 600;
constexpr std::size_t max_record_length = 65534;
constexpr std::size_t max_text_length = 512;
constexpr int max_layer = 65535;

// font 0, middle, centre
constexpr std::uint16_t centred = 0x0005;

class Payload {
public:
    Payload& u16(std::uint16_t value)
    {
        bytes_.push_back(static_cast<char>(value >> 8));
        bytes_.push_back(static_cast<char>(value & 0xff));
        return *this;
    }

    Payload& i32(std::int32_t value)
    {
        const auto word = static_cast<std::uint32_t>(value);
        u16(static_cast<std::uint16_t>(word >> 16));
        return u16(static_cast<std::uint16_t>(word & 0xffff));
    }

    Payload& u64(std::uint64_t value)
    {
        for (int shift = 56; shift >= 0; shift -= 8)
            bytes_.push_back(static_cast<char>((value >> shift) & 0xff));
        return *this;
    }

    Payload& ascii(const std::string& text)
    {
        bytes_ += text;
        if (bytes_.size() % 2 != 0)
            bytes_.push_back('\0');
        return *this;
    }

    const std::string& bytes() const { return bytes_; }

private:
    std::string bytes_;
};

void put(std::string& out, Record type, const Payload& payload = Payload())
{
    const std::size_t length = 4 + payload.bytes().size();
    if (length > max_record_length)
        throw std::invalid_argument("gds: record too long");

    out.push_back(static_cast<char>(length >> 8));
    out.push_back(static_cast<char>(length & 0xff));
    const auto code = static_cast<std::uint16_t>(type);
    out.push_back(static_cast<char>(code >> 8));
    out.push_back(static_cast<char>(code & 0xff));
    out += payload.bytes();
}

[[noreturn]] void reject(const std::string& where, const std::string& problem)
{
    throw std::invalid_argument("gds: " + where + ": " + problem);
}

std::string describe(const Layer& layer)
{
    return std::to_string(layer.number) + "/" + std::to_string(layer.datatype);
}

void check_name(const std::string& name, const std::string& where, std::size_t limit)
{
    if (name.empty())
        reject(where, "empty name");
    if (name.find('\0') != std::string::npos)
        reject(where, "name contains a NUL character");
    if (name.size() > limit)
        reject(where, "name longer than " + std::to_string(limit) + " characters");
}

void check_layer(const Layer& layer, const std::string& where)
{
    if (layer.number < 0 || layer.number > max_layer)
        reject(where, "layer " + describe(layer) + " outside 0.." + std::to_string(max_layer));
    if (layer.datatype < 0 || layer.datatype > max_layer)
        reject(where, "datatype " + describe(layer) + " outside 0.." + std::to_string(max_layer));
}

std::int32_t coordinate(Coord value, const std::string& where)
{
    if (value < std::numeric_limits<std::int32_t>::min() ||
        value > std::numeric_limits<std::int32_t>::max())
        reject(where, "coordinate " + std::to_string(value) + " does not fit in 32 bits");
    return static_cast<std::int32_t>(value);
}

Payload timestamps()
{
    Payload stamp;
    for (int field = 0; field < 12; ++field)
        stamp.u16(0);
    return stamp;
}

void put_shape(std::string& out, const Shape& shape, const std::string& where)
{
    check_layer(shape.layer, where);
    if (shape.box.empty())
        reject(where, "empty box on " + describe(shape.layer));

    const std::int32_t x1 = coordinate(shape.box.x1, where);
    const std::int32_t y1 = coordinate(shape.box.y1, where);
    const std::int32_t x2 = coordinate(shape.box.x2, where);
    const std::int32_t y2 = coordinate(shape.box.y2, where);

    put(out, Record::boundary);
    put(out, Record::layer, Payload().u16(static_cast<std::uint16_t>(shape.layer.number)));
    put(out, Record::datatype, Payload().u16(static_cast<std::uint16_t>(shape.layer.datatype)));
    put(out, Record::xy,
        Payload().i32(x1).i32(y1).i32(x2).i32(y1).i32(x2).i32(y2).i32(x1).i32(y2).i32(x1).i32(y1));
    put(out, Record::endel);
}

void put_label(std::string& out, const Label& label, const std::string& where)
{
    check_layer(label.layer, where);
    check_name(label.text, where, max_text_length);
    const std::int32_t x = coordinate(label.x, where);
    const std::int32_t y = coordinate(label.y, where);

    put(out, Record::text);
    put(out, Record::layer, Payload().u16(static_cast<std::uint16_t>(label.layer.number)));
    put(out, Record::texttype, Payload().u16(static_cast<std::uint16_t>(label.layer.datatype)));
    put(out, Record::presentation, Payload().u16(centred));
    put(out, Record::xy, Payload().i32(x).i32(y));
    put(out, Record::string, Payload().ascii(label.text));
    put(out, Record::endel);
}

} // namespace

std::uint64_t gds_real8(double value)
{
    if (!std::isfinite(value))
        throw std::invalid_argument("gds: real value is not finite");
    if (value == 0.0)
        return 0;

    const std::uint64_t sign = value < 0 ? std::uint64_t{1} << 63 : 0;
    int binary_exponent = 0;
    const double fraction = std::frexp(std::fabs(value), &binary_exponent);

    // smallest power of 16 above the value, so the mantissa lies in [1/16, 1)
    const int exponent =
        binary_exponent > 0 ? (binary_exponent + 3) / 4 : -(-binary_exponent / 4);
    if (exponent < -64 || exponent > 63)
        throw std::invalid_argument("gds: real value outside the excess-64 range");

    // the shift is 53 to 56 bits, so every bit of the double survives and no rounding occurs
    const auto mantissa =
        static_cast<std::uint64_t>(std::ldexp(fraction, 56 + binary_exponent - 4 * exponent));
    return sign | (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
}

std::string gds_stream(const Layout& layout, const std::string& library)
{
    check_name(library, "library", max_record_length);
    const std::string cell = "cell \"" + layout.name + "\"";
    check_name(layout.name, cell, max_record_length);

    std::string out;

    // library
    put(out, Record::header, Payload().u16(stream_version));
    put(out, Record::bgnlib, timestamps());
    put(out, Record::libname, Payload().ascii(library));
    put(out, Record::units, Payload().u64(gds_real8(1e-3)).u64(gds_real8(1e-9)));

    // structure
    put(out, Record::bgnstr, timestamps());
    put(out, Record::strname, Payload().ascii(layout.name));
    for (std::size_t index = 0; index < layout.shapes.size(); ++index)
        put_shape(out, layout.shapes[index], cell + ", shape " + std::to_string(index));
    for (std::size_t index = 0; index < layout.labels.size(); ++index)
        put_label(out, layout.labels[index], cell + ", label " + std::to_string(index));
    put(out, Record::endstr);

    put(out, Record::endlib);
    return out;
}

void write_gds(const Layout& layout, const std::string& path)
{
    const std::string bytes = gds_stream(layout);

    errno = 0;
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file) {
        const std::string reason = errno != 0 ? std::strerror(errno) : "open failed";
        throw std::runtime_error("gds: cannot open " + path + ": " + reason);
    }

    file.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    file.close();
    if (!file)
        throw std::runtime_error("gds: cannot write " + path);
}

} // namespace zarth
