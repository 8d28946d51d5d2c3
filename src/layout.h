// Geometry core: the fixed shapes that a placement implies, and the sizes that the router works with.
#pragma once

#include <string>
#include <vector>

#include "cdl.h"
#include "geometry.h"
#include "place.h"
#include "rules.h"
#include "tmpl.h"

namespace beset {

// rule values in nm and the lengths derived from them
struct Sizes {
    Coord grid, gate_length;
    Coord cont, cont_space, cont_activ_enclosure, cont_poly_enclosure, poly_cont_to_activ, activ_cont_to_gate;
    Coord half_pitch;     // diffusion contact centre to gate centre
    Coord activ_ext;      // Activ beyond the outer contact centre
    Coord activ_space, poly_space, poly_endcap, poly_to_activ;
    Coord psd_activ_enclosure, nwell_activ_enclosure;  // of PMOS Activ
    Coord m1_width, m1_space, m1_endcap, m1_area_nm2, m1_wide_space, m1_wide_width, m1_wide_run;
    Coord via, via_space, via_m1_enclosure, via_m1_endcap;
    Coord m2_width, m2_space, m2_via_enclosure, m2_via_endcap, m2_area_nm2;
    Coord bar_half_height;  // horizontal Metal1 wires are as tall as a Via1 landing
    Coord via_pad_half_x;   // Metal1 around a Via1, endcaps along x
    Coord gate_pad_half_x, gate_pad_half_y;  // Metal1 over a gate contact
    Coord narrow_pad_half_x, narrow_pad_half_y;  // the least Metal1 over a gate contact
    Coord poly_pad_half;    // GatPoly around a gate contact
    Coord m2_min_length;
    Coord m2_end_past_via;  // Metal2 end beyond a via centre

    static Sizes from(const Rules &rules, Coord gate_length);
};

struct GateOption {
    int column = -1;
    std::string net;
    Coord xc = 0, yc = 0;
    Rect poly, cont, metal;
    bool wide = false;  // Metal1 that holds a Via1 landing and meets the minimum area alone
};

// One way to contact a diffusion slot: a run of its contacts under one Metal1 strip. Every contacted slot is a
// group, and exactly one option of each group is drawn.
struct StripOption {
    int group = -1;
    std::string net;
    Rect metal;
    std::vector<Rect> contacts;
    bool meets_area = false;  // alone, or through its rail
};

// A gate column that the routing joins to its net: by a contact of its own, or by a poly strap to a neighbour.
struct GateColumn {
    int column = -1;
    std::string net;
    Rect stem;
};

// GatPoly off the diffusion that joins the gates of two neighbouring columns of one net, so that one contact
// serves both. Gates over diffusion stay straight. The bar runs from stem to stem at a contact height in the
// channel or past a diffusion end, and the stem of a column that holds one row only is carried on to it.
struct PolyStrap {
    int column_a = -1, column_b = -1;  // column_a < column_b, with no device between them
    std::string net;
    Rect bar;
    std::vector<Rect> poly;  // the bar and the carried stems
};

struct FixedMetal {
    Rect rect;
    std::string net;
    std::string what;  // rail, strip, strap
};

struct DeviceLayout {
    Coord width = 0, height = 0, x0 = 0;
    std::vector<Coord> slot_x;
    std::vector<Shape> base;          // every fixed shape on every layer
    std::vector<FixedMetal> metal1;   // the fixed Metal1 pieces (rails and straps), with nets
    std::vector<Rect> poly;           // fixed GatPoly, for the gate-contact options
    std::vector<GateOption> gate_options;
    std::vector<GateColumn> gate_columns;  // every column but a held-on pair's
    std::vector<PolyStrap> poly_straps;
    std::vector<StripOption> strips;
    int strip_groups = 0;
    std::vector<Coord> pad_heights;   // gate-contact centres in the channel between the rows
};

// the extent that the devices need right of x0, and left of x0
Coord right_extent(const Circuit &c, const Placement &p, const Sizes &z, const Template &t);
Coord left_extent(const Sizes &z, const Template &t);

DeviceLayout build_devices(const Circuit &c, const Placement &p, Coord width, Coord x0, const Sizes &z,
                           const Template &t);

// Euclidean gap between two rectangles, 0 when they touch or overlap
double rect_gap(const Rect &a, const Rect &b);
bool rects_overlap(const Rect &a, const Rect &b);  // a shared area, not only an edge

}  // namespace beset
