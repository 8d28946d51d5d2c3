// The layout search's own arithmetic: how layouts are ranked before any routing model is built, and how far a
// search went.
#pragma once

#include <string>
#include <vector>

#include "cdl.h"
#include "place.h"
#include "report.h"

namespace beset {

// The most signal nets (not VDD or VSS) that cross one gap between neighbouring terminal positions, in half
// columns as placement_span counts them: the Metal1 tracks that the busiest stretch of the cell must find.
int placement_density(const Circuit &c, const Placement &p);

// What a layout is ranked by, least first in this order: its width, the rank of its origin among its placement's
// (so that every placement's first origin comes before any second one), the placement's density, and its span.
struct LayoutEstimate {
    int sites = 0;
    int density = 0;
    int span = 0;
    int origin = 0;
};

// Indices of the layouts, the least estimate first; equal estimates keep their given order.
std::vector<size_t> rank_layouts(const std::vector<LayoutEstimate> &estimates);

// How far a search went, for the message of a cell that did not route: the widths tried, and at each the layouts
// tried and what came of them.
std::string search_summary(const SearchRecord &search);

}  // namespace beset
