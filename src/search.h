// The layout search's own arithmetic: how layouts are ranked before any routing model is built, and how far a
// search went.
#pragma once

#include <string>
#include <vector>

#include "cdl.h"
#include "layout.h"
#include "place.h"
#include "report.h"
#include "route.h"
#include "solve.h"
#include "tmpl.h"

namespace beset {

// Diffusion slots whose strip can take a Via1 straight off it: a Metal2 track strictly inside the cell lies
// close enough that the landing there holds the strip's width (within the landing's half width less the strip's).
int slots_near_tracks(const DeviceLayout &L, const Sizes &z, const Template &t);

// What a layout is ranked by, in this order: its width (narrower first), its placement's gate islands (fewer
// first), its slots near Metal2 tracks (more first), its placement's span (less first), and the rank of its origin
// among its placement's.
struct LayoutEstimate {
    int sites = 0;
    int islands = 0;
    int near_tracks = 0;
    int span = 0;
    int origin = 0;
};

// Indices of the layouts, the least estimate first; equal estimates keep their given order.
std::vector<size_t> rank_layouts(const std::vector<LayoutEstimate> &estimates);

// How far a search went, for the message of a cell that did not route: the widths tried, and at each the layouts
// tried and what came of them.
std::string search_summary(const SearchRecord &search);

// The counts that bound the search, beside the solver's limits in SolveSettings.
struct SearchOptions {
    int max_extra_columns = 4;
    int placements_per_columns = 16;  // placements drawn at one column count
    int layouts_per_columns = 16;     // layouts checked at one column count while no routing is in hand
    // units of a layout's first check while no routing is in hand; 0 runs it at the check limit, where unknown
    // stops the cell
    unsigned long long probe_rlimit = 25000000;
    // units of the screen (screen_layout) before a first check while no routing is in hand; 0 for no screen
    unsigned long long screen_rlimit = 25000000;
    int origins_per_placement = 5;  // 0 for every origin on the grid
};

// Up to count positions of the leftmost diffusion slot between lo and hi, in the order they are tried: lo, the first
// positions that put a slot and then a gate on a Metal2 track, and then points spread evenly over the range (hi,
// the middle, the quarters and so on). Every origin on the grid where count is 0 or not below their number.
std::vector<Coord> origin_choices(Coord lo, Coord hi, int count, const Sizes &z, const Template &t);
// every origin on the grid between lo and hi
std::vector<Coord> grid_origins(Coord lo, Coord hi, const Sizes &z);

struct SearchResult {
    int status = 1;  // the generator's exit status: 0 routed, 1 no route or the search budget spent, 3 undecided
    std::string message;
    RouteResult best;
    DeviceLayout layout;
    Placement placement;
    int sites = 0;
};

// Places and routes the cell, narrowest width first, and records every check and the search's counts in the
// report (solves, search, chosen_layout, outcome and message).
SearchResult search_cell(const Circuit &circuit, const Sizes &z, const Template &tmpl, const SolveSettings &solve,
                         const SearchOptions &options, CellReport &report);

}  // namespace beset
