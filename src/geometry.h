// Shapes of one generated cell, in database units of 1 nm.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace beset {

using Coord = std::int64_t;

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool operator==(const Rect &o) const {
        return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
    }
};

// layer names are the kit's (Activ, GatPoly, Cont, Metal1, Via1, Metal2, NWell, pSD, prBoundary);
// purpose is "drawing", "pin" or "boundary"
struct Shape {
    std::string layer;
    std::string purpose = "drawing";
    Rect rect;
    std::string net;  // empty where the shape carries no net (wells, implants, boundary)
};

struct Label {
    std::string layer;  // written on the layer's text purpose
    Coord x = 0, y = 0;
    std::string text;
};

enum class PinDirection { Input, Output, InOut, Tristate };
enum class PinUse { Signal, Power, Ground };

struct Pin {
    std::string name;
    PinDirection direction = PinDirection::Input;
    PinUse use = PinUse::Signal;
};

struct CellGeometry {
    std::string name;
    Coord width = 0;
    Coord height = 0;
    std::string site;
    Coord site_width = 0;
    std::vector<Pin> pins;  // in the order of the CDL ports
    std::vector<Shape> shapes;
    std::vector<Label> labels;
};

}  // namespace beset
