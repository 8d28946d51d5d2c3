// GDSII stream writer of our own.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "geometry.h"
#include "tmpl.h"

namespace beset {

// One library, one structure, boxes as BOUNDARY records, labels as TEXT on the layer's text purpose.
// Fixed timestamps so that equal inputs give equal bytes. Database unit 1 nm, user unit 1 um.
std::vector<unsigned char> gds_bytes(const CellGeometry &cell, const Template &tmpl);
void write_gds(const std::string &path, const CellGeometry &cell, const Template &tmpl);

// 8-byte GDSII real (excess-64, base 16), exact for every double in range
std::array<unsigned char, 8> gds_real8(double value);

}  // namespace beset
