#include "lef.h"

#include <algorithm>
#include <set>
#include <sstream>
#include <stdexcept>

namespace beset {

namespace {

const char *const metal_layers[] = {"Metal1", "Metal2"};

std::string um_text(Coord nm) {
    std::string text = nm < 0 ? "-" : "";
    const Coord magnitude = nm < 0 ? -nm : nm;
    text += std::to_string(magnitude / 1000);
    const Coord fraction = magnitude % 1000;
    if (fraction) {
        std::string digits = std::to_string(1000 + fraction).substr(1);
        digits.erase(digits.find_last_not_of('0') + 1);
        text += "." + digits;
    }
    return text;
}

std::string rect_line(const Rect &r) {
    return "RECT " + um_text(r.x0) + " " + um_text(r.y0) + " " + um_text(r.x1) + " " + um_text(r.y1) + " ;";
}

bool is_metal(const Shape &s) { return s.layer == "Metal1" || s.layer == "Metal2"; }

// rectangles of one layer in the order given, each once
std::vector<Rect> rects_on(const std::vector<const Shape *> &shapes, const std::string &layer) {
    std::vector<Rect> out;
    for (const Shape *s : shapes)
        if (s->layer == layer && std::find(out.begin(), out.end(), s->rect) == out.end())
            out.push_back(s->rect);
    return out;
}

const char *direction_text(PinDirection d) {
    switch (d) {
    case PinDirection::Input:
        return "INPUT";
    case PinDirection::Output:
        return "OUTPUT";
    case PinDirection::InOut:
        return "INOUT";
    case PinDirection::Tristate:
        return "OUTPUT TRISTATE";
    }
    throw std::logic_error("unknown pin direction");
}

const char *use_text(PinUse u) {
    switch (u) {
    case PinUse::Signal:
        return "SIGNAL";
    case PinUse::Power:
        return "POWER";
    case PinUse::Ground:
        return "GROUND";
    }
    throw std::logic_error("unknown pin use");
}

}  // namespace

std::string lef_text(const CellGeometry &cell, const std::string &header) {
    if (header.find('\n') != std::string::npos)
        throw std::runtime_error("the LEF header of " + cell.name + " must be one line");
    if (cell.name.empty() || cell.site.empty() || cell.width <= 0 || cell.height <= 0)
        throw std::runtime_error("cell '" + cell.name + "' has no name, site or size for its LEF");

    std::set<std::string> pin_names;
    for (const Pin &pin : cell.pins)
        if (pin.name.empty() || !pin_names.insert(pin.name).second)
            throw std::runtime_error("pin '" + pin.name + "' of " + cell.name + " is empty or given twice");

    for (const Shape &s : cell.shapes) {
        if (s.rect.x1 <= s.rect.x0 || s.rect.y1 <= s.rect.y0)
            throw std::runtime_error("empty " + s.layer + " box in " + cell.name);
        if (is_metal(s) && s.purpose != "drawing" && s.purpose != "pin")
            throw std::runtime_error(s.layer + " shape of " + cell.name + " has purpose " + s.purpose);
        if (is_metal(s) && s.purpose == "pin" && !pin_names.count(s.net))
            throw std::runtime_error(s.layer + " pin shape of " + cell.name + " on net '" + s.net +
                                     "', which is not a pin");
    }

    std::ostringstream out;
    out << "# " << header << "\n";
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n\n";

    out << "MACRO " << cell.name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name << " 0 0 ;\n";
    out << "  SIZE " << um_text(cell.width) << " BY " << um_text(cell.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << cell.site << " ;\n";

    for (const Pin &pin : cell.pins) {
        std::vector<const Shape *> shapes;
        for (const Shape &s : cell.shapes)
            if (is_metal(s) && (s.purpose == "drawing" || s.purpose == "pin") && s.net == pin.name)
                shapes.push_back(&s);
        if (shapes.empty())
            throw std::runtime_error("pin " + pin.name + " of " + cell.name + " has no Metal1 or Metal2 shape");

        out << "  PIN " << pin.name << "\n";
        out << "    DIRECTION " << direction_text(pin.direction) << " ;\n";
        out << "    USE " << use_text(pin.use) << " ;\n";
        if (pin.use != PinUse::Signal)
            out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        for (const char *layer : metal_layers) {
            const auto rects = rects_on(shapes, layer);
            if (rects.empty())
                continue;
            out << "      LAYER " << layer << " ;\n";
            for (const Rect &r : rects)
                out << "        " << rect_line(r) << "\n";
        }
        out << "    END\n";
        out << "  END " << pin.name << "\n";
    }

    std::vector<const Shape *> obstructions;
    for (const Shape &s : cell.shapes)
        if (is_metal(s) && s.purpose == "drawing" && !pin_names.count(s.net))
            obstructions.push_back(&s);
    if (!obstructions.empty()) {
        out << "  OBS\n";
        for (const char *layer : metal_layers) {
            const auto rects = rects_on(obstructions, layer);
            if (rects.empty())
                continue;
            out << "    LAYER " << layer << " ;\n";
            for (const Rect &r : rects)
                out << "      " << rect_line(r) << "\n";
        }
        out << "  END\n";
    }

    out << "END " << cell.name << "\n\n";
    out << "END LIBRARY\n";
    return out.str();
}

}  // namespace beset
