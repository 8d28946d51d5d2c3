#include "gds.h"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace beset {

namespace {

enum Record : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    PRESENTATION = 0x1701,
    STRING = 0x1906,
};

// horizontal and vertical centre
constexpr std::uint16_t centred = 0x0005;

class Stream {
  public:
    void record(Record type, const std::vector<unsigned char> &body = {}) {
        const std::size_t length = body.size() + 4;
        if (length > 0xFFFC)
            throw std::runtime_error("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes.insert(bytes.end(), body.begin(), body.end());
    }

    void int2(Record type, const std::vector<int> &values) {
        std::vector<unsigned char> body;
        for (int v : values) {
            if (v < std::numeric_limits<std::int16_t>::min() || v > std::numeric_limits<std::int16_t>::max())
                throw std::runtime_error("GDS 2-byte value out of range: " + std::to_string(v));
            const auto u = static_cast<std::uint16_t>(static_cast<std::int16_t>(v));
            body.push_back(static_cast<unsigned char>(u >> 8));
            body.push_back(static_cast<unsigned char>(u));
        }
        record(type, body);
    }

    void int4(Record type, const std::vector<Coord> &values) {
        std::vector<unsigned char> body;
        for (Coord v : values) {
            if (v < std::numeric_limits<std::int32_t>::min() || v > std::numeric_limits<std::int32_t>::max())
                throw std::runtime_error("GDS coordinate out of range: " + std::to_string(v));
            const auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(v));
            for (int shift = 24; shift >= 0; shift -= 8)
                body.push_back(static_cast<unsigned char>(u >> shift));
        }
        record(type, body);
    }

    void real8(Record type, const std::vector<double> &values) {
        std::vector<unsigned char> body;
        for (double v : values)
            for (unsigned char b : gds_real8(v))
                body.push_back(b);
        record(type, body);
    }

    void text(Record type, const std::string &s) {
        std::vector<unsigned char> body(s.begin(), s.end());
        if (body.size() % 2)
            body.push_back(0);
        record(type, body);
    }

    std::vector<unsigned char> bytes;

  private:
    void put16(std::uint16_t v) {
        bytes.push_back(static_cast<unsigned char>(v >> 8));
        bytes.push_back(static_cast<unsigned char>(v));
    }
};

int datatype_of(const Shape &shape, const LayerNumbers &numbers) {
    if (shape.purpose == "drawing" || shape.purpose == "boundary")
        return numbers.drawing;
    if (shape.purpose == "pin") {
        if (numbers.pin < 0)
            throw std::runtime_error("layer " + shape.layer + " has no pin purpose");
        return numbers.pin;
    }
    throw std::runtime_error("unknown purpose " + shape.purpose + " on layer " + shape.layer);
}

}  // namespace

std::array<unsigned char, 8> gds_real8(double value) {
    std::array<unsigned char, 8> out{};
    if (value == 0)
        return out;
    if (!std::isfinite(value))
        throw std::runtime_error("GDS real of a value that is not finite");

    unsigned char sign = 0;
    if (value < 0) {
        sign = 0x80;
        value = -value;
    }

    // value = f * 2^k with 0.5 <= f < 1; the mantissa is value / 16^e in [1/16, 1), taken exactly
    int k = 0;
    const double f = std::frexp(value, &k);
    const int e = k >= 0 ? (k + 3) / 4 : -((-k) / 4);
    if (e + 64 < 0 || e + 64 > 127)
        throw std::runtime_error("GDS real out of range");
    const auto mantissa = static_cast<std::uint64_t>(std::ldexp(f, 56 + k - 4 * e));

    out[0] = static_cast<unsigned char>(sign | (e + 64));
    for (int i = 1; i < 8; ++i)
        out[static_cast<std::size_t>(i)] = static_cast<unsigned char>(mantissa >> (8 * (7 - i)));
    return out;
}

std::vector<unsigned char> gds_bytes(const CellGeometry &cell, const Template &tmpl) {
    if (cell.name.empty())
        throw std::runtime_error("cannot write GDS of a cell without a name");

    Stream s;
    s.int2(HEADER, {600});
    s.int2(BGNLIB, std::vector<int>(12, 0));
    s.text(LIBNAME, "BESET");
    s.real8(UNITS, {1e-3, 1e-9});
    s.int2(BGNSTR, std::vector<int>(12, 0));
    s.text(STRNAME, cell.name);

    for (const Shape &shape : cell.shapes) {
        const Rect &r = shape.rect;
        if (r.x1 <= r.x0 || r.y1 <= r.y0)
            throw std::runtime_error("empty " + shape.layer + " box in " + cell.name);
        const LayerNumbers &numbers = tmpl.layer(shape.layer);
        s.record(BOUNDARY);
        s.int2(LAYER, {numbers.layer});
        s.int2(DATATYPE, {datatype_of(shape, numbers)});
        s.int4(XY, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
        s.record(ENDEL);
    }

    for (const Label &label : cell.labels) {
        if (label.text.empty())
            throw std::runtime_error("empty label on " + label.layer + " in " + cell.name);
        const LayerNumbers &numbers = tmpl.layer(label.layer);
        if (numbers.text < 0)
            throw std::runtime_error("layer " + label.layer + " has no text purpose");
        s.record(TEXT);
        s.int2(LAYER, {numbers.layer});
        s.int2(TEXTTYPE, {numbers.text});
        s.int2(PRESENTATION, {centred});
        s.int4(XY, {label.x, label.y});
        s.text(STRING, label.text);
        s.record(ENDEL);
    }

    s.record(ENDSTR);
    s.record(ENDLIB);
    return s.bytes;
}

void write_gds(const std::string &path, const CellGeometry &cell, const Template &tmpl) {
    const std::vector<unsigned char> bytes = gds_bytes(cell, tmpl);
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    out.write(reinterpret_cast<const char *>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

}  // namespace beset
