// The routing model's parts, shared by route_candidates.cpp, route_model.cpp and route_search.cpp.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "route.h"

namespace beset::routing {

// Column is a gate column's poly, always there and of its gate net; Poly is a strap that may join two columns.
enum class Kind { Fixed, Strip, Bar, Vertical, Gate, Metal2, Via, Column, Poly };

struct Element {
    Kind kind;
    Rect rect;
    std::string fixed_net;  // Fixed and Strip
    int option = -1;        // Gate, Strip, Column and Poly: the index in the layout's list
    int site = -1;          // Via only
    Coord track_x = 0;      // Metal2 only
    bool meets_area = false;  // Metal1 that meets the minimum area alone
    bool landing = false;     // Metal1 that may carry a Via1
};

bool is_metal1(Kind k);
bool is_poly(Kind k);  // a gate column or a strap, which joins no metal

struct Site {
    Coord x, y;
    int j;
    Rect pad;                      // Metal1 that a Via1 needs here
    std::vector<int> metal1;       // elements whose Metal1 holds the pad
    std::vector<int> metal2;       // Metal2 segments that cover a via here
    std::vector<int> metal2_near;  // Metal2 segments too close for a router via here
};

enum class Relation { None, Connect, Conflict };

// two Metal1 shapes: joined cleanly, too close, or apart
Relation relate(const Rect &a, const Rect &b, Coord space, Coord wide_space, Coord wide_width, Coord wide_run);
bool rect_contains(const Rect &outer, const Rect &inner);
// the space between two shapes that do not overlap: their gap along x or y, across their common extent the other
// way (a corner box where they lie apart both ways); a shape that contains it leaves no notch between the two
Rect gap_between(const Rect &a, const Rect &b);

// Candidates (route_candidates.cpp): every piece of metal and every via that a routing may use, with the nets
// each may carry.
struct Candidates {
    std::vector<std::string> nets;  // signal nets with a terminal
    std::vector<std::string> pins;  // signal ports
    std::vector<Element> elems;
    std::vector<std::vector<bool>> allowed;  // element x net
    std::vector<Site> sites;
    std::vector<Coord> metal2_x;
    std::vector<Coord> vertical_x;  // x of every vertical Metal1 line
    size_t first_metal2 = 0, end_metal2 = 0;

    int net_index(const std::string &n) const;
};

// window: how far in x an inner net's wire may run beyond its terminals (pins are not held)
Candidates build_candidates(const Circuit &c, const DeviceLayout &L, const Sizes &z, const Template &t, Coord window);

// The model (route_model.cpp): one variable per element and net, the conflicts between elements, and the
// connectivity of every net. Variable names leave out the stage (which holds the placement's rank): every layout
// is solved in a context of its own, and so one layout gets one routing whatever rank its placement has.
class Model {
  public:
    Model(z3::context &ctx, z3::solver &s, const Candidates &k, const DeviceLayout &L, const Sizes &z, int detour,
          const std::string &stage);

    // exactly one contact option per contacted slot, at most one per gate column, at most one strap per pair of
    // columns; false when a column has neither a contact option nor a strap
    bool add_choices();
    void add_conflicts();
    // With reach false, only what holds locally: every used metal element that is not its net's root touches
    // another of its net, and wires do not dangle; poly still reaches a contact. That alone allows islands.
    void add_connectivity(bool reach = true);
    // Wherever a net has used metal on both sides of a vertical line, some used metal of the net meets the line.
    // Every connected routing keeps this, so it removes no routing; it lets the solver see a congested stretch at
    // once, where the reach alone shows it only element by element, and it is what a screen keeps of the reach.
    void add_crossings();
    // every net holds Metal1 that meets the minimum area alone
    void add_area();

    z3::context &ctx;
    z3::solver &s;
    const Candidates &k;
    const DeviceLayout &L;
    const Sizes &z;
    int detour;  // SolveSettings::detour
    std::string stage;
    std::vector<std::vector<z3::expr>> u;  // element x net
    std::vector<z3::expr> used;
    std::vector<std::vector<int>> adjacent;       // joined in metal: Metal1, Via1, Metal2 and the contacts
    std::vector<std::vector<int>> poly_adjacent;  // joined in poly: a contact or a strap to its column
    std::vector<int> root_group;                  // net -> the contact group holding its root, or -1
    std::map<int, z3::expr> picked;               // gate contact -> picked as its net's root
    z3::expr root_of(size_t e, int n) const;      // e is its net's root (false where it never can be)
};

// Steps from a net's root to each member through the candidates: the least and the greatest over the members
// that may be the root, or -1 and -1 where no such member reaches it. links hold element ids; members outside the
// list are not crossed.
struct Band {
    int lo = -1, hi = -1;
};
std::vector<Band> reach_bands(const std::vector<int> &members, const std::vector<std::vector<int>> &links,
                              const std::vector<bool> &may_be_root);

// Every used member is joined to a root through used members, reached within the detour beyond its band's hi;
// used and root are given per member, and a root that is false never is one.
void add_banded_reach(z3::context &ctx, z3::solver &s, const std::vector<int> &members,
                      const std::vector<std::vector<int>> &links, const std::vector<z3::expr> &used,
                      const std::vector<z3::expr> &root, int detour, const std::string &name);

// The objective and the search (route_search.cpp): hit points, the lexicographic search with its connectivity
// cuts, and the shapes of the best solution.
// Without a comparison, probe above 0 caps the first check, and a first check that spends it is Undecided.
RouteResult search_routing(Model &m, Checker &checker, const Circuit &c, int width_sites,
                           const Comparison *against = nullptr, unsigned long long probe = 0);
// the first check's question (a hit point on every pin) put to a screen's model, within cap units
z3::check_result screen_check(Model &m, Checker &checker, int width_sites, unsigned long long cap);

}  // namespace beset::routing
