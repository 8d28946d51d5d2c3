#include "route.h"

#include <algorithm>
#include <set>

namespace beset {

namespace {

enum class Kind { Fixed, Bar, Vertical, Gate, Metal2, Via };

struct Element {
    Kind kind;
    Rect rect;
    std::string fixed_net;  // Fixed only
    int option = -1;        // Gate only
    int site = -1;          // Via only
    Coord track_x = 0;      // Metal2 only
};

struct Site {
    Coord x, y;
    int j;
    Rect pad;                 // Metal1 that a Via1 needs here
    std::vector<int> metal1;  // elements whose Metal1 holds the pad
    std::vector<int> metal2;  // Metal2 segments that cover a via here
    std::vector<int> metal2_near;  // Metal2 segments too close for a router via here
};

enum class Relation { None, Connect, Conflict };

bool contains_range(Coord a0, Coord a1, Coord b0, Coord b1) { return a0 <= b0 && a1 >= b1; }

Relation relate(const Rect &a, const Rect &b, Coord space, Coord wide_space, Coord wide_width, Coord wide_run) {
    if (rects_overlap(a, b)) {
        bool clean = contains_range(a.x0, a.x1, b.x0, b.x1) || contains_range(b.x0, b.x1, a.x0, a.x1) ||
                     contains_range(a.y0, a.y1, b.y0, b.y1) || contains_range(b.y0, b.y1, a.y0, a.y1);
        return clean ? Relation::Connect : Relation::Conflict;
    }
    double gap = rect_gap(a, b);
    if (gap == 0) return Relation::Conflict;
    Coord need = space;
    auto narrow = [](const Rect &r) { return std::min(r.width(), r.height()); };
    Coord run = std::max(std::min(a.x1, b.x1) - std::max(a.x0, b.x0), std::min(a.y1, b.y1) - std::max(a.y0, b.y0));
    if ((narrow(a) > wide_width || narrow(b) > wide_width) && run > wide_run) need = wide_space;
    return gap < need ? Relation::Conflict : Relation::None;
}

bool rect_contains(const Rect &outer, const Rect &inner) {
    return outer.x0 <= inner.x0 && outer.x1 >= inner.x1 && outer.y0 <= inner.y0 && outer.y1 >= inner.y1;
}

}  // namespace

RouteResult route_cell(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L, const Sizes &z,
                       const Template &t, int width_sites, const std::string &stage) {
    RouteResult result;
    const Coord W = L.width, H = L.height;
    z3::solver &s = checker.solver();

    // nets to route: every signal net with a terminal
    std::vector<std::string> nets;
    auto net_index = [&](const std::string &n) {
        auto it = std::find(nets.begin(), nets.end(), n);
        return it == nets.end() ? -1 : static_cast<int>(it - nets.begin());
    };
    for (const FixedMetal &m : L.metal1)
        if (!is_supply(m.net) && net_index(m.net) < 0) nets.push_back(m.net);
    for (const GateOption &o : L.gate_options)
        if (net_index(o.net) < 0) nets.push_back(o.net);
    const int N = static_cast<int>(nets.size());

    std::vector<std::string> pins;
    for (const PortInfo &p : c.ports)
        if (!is_supply(p.name)) pins.push_back(p.name);
    for (const std::string &p : pins)
        if (net_index(p) < 0) throw SolveFailure("cell " + c.name + ": pin " + p + " has no terminal in the layout");

    // candidate elements
    std::vector<Element> elems;
    for (const FixedMetal &m : L.metal1) elems.push_back({Kind::Fixed, m.rect, m.net});
    for (size_t i = 0; i < L.gate_options.size(); ++i) {
        Element e{Kind::Gate, L.gate_options[i].metal, ""};
        e.option = static_cast<int>(i);
        elems.push_back(e);
    }

    std::vector<Coord> metal2_x;
    for (Coord x = t.m2_pitch; x <= W - t.m2_pitch; x += t.m2_pitch) metal2_x.push_back(x);

    const Coord bh = z.bar_half_height;
    const Coord edge = z.m1_space / 2;
    std::set<Coord> lefts, rights;
    for (Coord x : L.slot_x) {
        lefts.insert(x - z.m1_width / 2);
        rights.insert(x + z.m1_width / 2);
    }
    for (Coord x : metal2_x) {
        lefts.insert(x - z.via_pad_half_x);
        rights.insert(x + z.via_pad_half_x);
    }
    for (const GateOption &o : L.gate_options) {
        lefts.insert(o.metal.x0);
        rights.insert(o.metal.x1);
    }
    // every wire joins a strip or a gate pad, which meet the minimum area alone, so a bar need only hold a via
    Coord bar_min = 2 * z.via_pad_half_x;
    for (int j = 1; j < t.m1_tracks; ++j) {
        Coord y = t.m1_track_y(j);
        for (Coord l : lefts)
            for (Coord r : rights)
                if (l >= edge && r <= W - edge && r - l >= bar_min) elems.push_back({Kind::Bar, {l, y - bh, r, y + bh}, ""});
    }
    for (Coord x : L.slot_x)
        for (int ja = 1; ja < t.m1_tracks; ++ja)
            for (int jb = ja + 1; jb < t.m1_tracks; ++jb)
                elems.push_back({Kind::Vertical, {x - z.m1_width / 2, t.m1_track_y(ja) - bh, x + z.m1_width / 2, t.m1_track_y(jb) + bh}, ""});

    size_t first_metal2 = elems.size();
    for (Coord x : metal2_x) {
        std::set<std::pair<Coord, Coord>> seen;
        for (int ja = 1; ja < t.m1_tracks; ++ja)
            for (int jb = ja; jb < t.m1_tracks; ++jb) {
                Coord y0 = t.m1_track_y(ja) - z.m2_end_past_via, y1 = t.m1_track_y(jb) + z.m2_end_past_via;
                std::vector<std::pair<Coord, Coord>> variants;
                Coord short_by = z.m2_min_length - (y1 - y0);
                if (short_by <= 0) variants.push_back({y0, y1});
                else {
                    // Metal2 line ends sit on the fine grid, with the minimum-area extension on either end
                    Coord half = snap_up((short_by + 1) / 2, z.grid);
                    variants.push_back({y0 - half, y1 + (short_by - half > 0 ? snap_up(short_by - half, z.grid) : 0)});
                    variants.push_back({y0 - snap_up(short_by, z.grid), y1});
                    variants.push_back({y0, y1 + snap_up(short_by, z.grid)});
                }
                for (auto [a, b] : variants) {
                    if (a < z.m2_space / 2 || b > H - z.m2_space / 2 || !seen.insert({a, b}).second) continue;
                    Element e{Kind::Metal2, {x - z.m2_width / 2, a, x + z.m2_width / 2, b}, ""};
                    e.track_x = x;
                    elems.push_back(e);
                }
            }
    }
    size_t end_metal2 = elems.size();

    // allowed nets of each element, pruned against the fixed Metal1
    const size_t E0 = elems.size();
    std::vector<std::vector<bool>> allowed(E0, std::vector<bool>(N, true));
    std::vector<bool> dropped(E0, false);
    for (size_t e = 0; e < E0; ++e) {
        if (elems[e].kind == Kind::Fixed) {
            int n = net_index(elems[e].fixed_net);
            for (int k = 0; k < N; ++k) allowed[e][k] = k == n;
            continue;
        }
        if (elems[e].kind == Kind::Gate) {
            int n = net_index(L.gate_options[elems[e].option].net);
            for (int k = 0; k < N; ++k) allowed[e][k] = k == n;
        }
        if (elems[e].kind == Kind::Metal2) continue;
        for (size_t f = 0; f < E0 && !dropped[e]; ++f) {
            if (elems[f].kind != Kind::Fixed) continue;
            Relation r = relate(elems[e].rect, elems[f].rect, z.m1_space, z.m1_wide_space, z.m1_wide_width, z.m1_wide_run);
            if (r == Relation::Conflict) dropped[e] = true;
            if (r == Relation::Connect) {
                int n = net_index(elems[f].fixed_net);
                if (n < 0) dropped[e] = true;
                else
                    for (int k = 0; k < N; ++k) allowed[e][k] = allowed[e][k] && k == n;
            }
        }
        if (std::none_of(allowed[e].begin(), allowed[e].end(), [](bool b) { return b; })) dropped[e] = true;
    }
    // a gate contact that can't stand is simply not an option
    {
        std::vector<Element> kept;
        std::vector<std::vector<bool>> kept_allowed;
        for (size_t e = 0; e < E0; ++e)
            if (!dropped[e]) {
                kept.push_back(elems[e]);
                kept_allowed.push_back(allowed[e]);
            }
        // recompute the Metal2 range after the compaction
        first_metal2 = end_metal2 = kept.size();
        for (size_t e = 0; e < kept.size(); ++e)
            if (kept[e].kind == Kind::Metal2) {
                first_metal2 = std::min(first_metal2, e);
                end_metal2 = e + 1;
            }
        elems = kept;
        allowed = kept_allowed;
    }

    // via sites
    std::vector<Site> sites;
    for (Coord x : metal2_x)
        for (int j = 1; j < t.m1_tracks; ++j) {
            Site st{x, t.m1_track_y(j), j, {}, {}, {}, {}};
            st.pad = {x - z.via_pad_half_x, st.y - bh, x + z.via_pad_half_x, st.y + bh};
            for (size_t e = 0; e < elems.size(); ++e) {
                const Element &el = elems[e];
                if ((el.kind == Kind::Bar || el.kind == Kind::Gate) && rect_contains(el.rect, st.pad)) st.metal1.push_back(static_cast<int>(e));
                if (el.kind == Kind::Metal2 && el.track_x == x) {
                    if (el.rect.y0 <= st.y - z.m2_end_past_via && el.rect.y1 >= st.y + z.m2_end_past_via) st.metal2.push_back(static_cast<int>(e));
                    Coord lo = st.y - z.m2_end_past_via - z.m2_space, hi = st.y + z.m2_end_past_via + z.m2_space;
                    if (el.rect.y1 > lo && el.rect.y0 < hi) st.metal2_near.push_back(static_cast<int>(e));
                }
            }
            sites.push_back(st);
        }
    for (size_t i = 0; i < sites.size(); ++i) {
        Element v{Kind::Via, {sites[i].x - z.via / 2, sites[i].y - z.via / 2, sites[i].x + z.via / 2, sites[i].y + z.via / 2}, ""};
        v.site = static_cast<int>(i);
        elems.push_back(v);
        std::vector<bool> a(N, false);
        for (int n = 0; n < N; ++n)
            for (int m : sites[i].metal1) a[n] = a[n] || allowed[m][n];
        if (sites[i].metal2.empty()) std::fill(a.begin(), a.end(), false);
        allowed.push_back(a);
    }
    const size_t E = elems.size();
    std::printf("route %s: %zu elements, %zu via sites, %d nets\n", stage.c_str(), E, sites.size(), N);

    // variables
    std::vector<std::vector<z3::expr>> u(E);
    std::vector<z3::expr> used;
    for (size_t e = 0; e < E; ++e) {
        z3::expr_vector any(ctx);
        for (int n = 0; n < N; ++n) {
            z3::expr v = ctx.bool_val(false);
            if (allowed[e][n]) {
                if (elems[e].kind == Kind::Fixed) v = ctx.bool_val(true);
                else v = ctx.bool_const((stage + "_u" + std::to_string(e) + "_" + std::to_string(n)).c_str());
            }
            u[e].push_back(v);
            any.push_back(v);
        }
        used.push_back(elems[e].kind == Kind::Fixed ? ctx.bool_val(true) : (any.empty() ? ctx.bool_val(false) : z3::mk_or(any)));
        if (elems[e].kind != Kind::Fixed) {
            z3::expr_vector live(ctx);
            for (int n = 0; n < N; ++n)
                if (allowed[e][n]) live.push_back(u[e][n]);
            if (live.size() > 1) s.add(z3::atmost(live, 1));
        }
    }

    // one contact per gate column
    std::map<int, z3::expr_vector> by_column;
    for (size_t e = 0; e < E; ++e)
        if (elems[e].kind == Kind::Gate) {
            int col = L.gate_options[elems[e].option].column;
            by_column.emplace(col, z3::expr_vector(ctx));
            by_column.at(col).push_back(used[e]);
        }
    std::set<int> columns_with_gates;
    for (const GateOption &o : L.gate_options) columns_with_gates.insert(o.column);
    for (int col : columns_with_gates) {
        if (!by_column.count(col)) {
            result.routed = false;
            return result;  // no contact can stand in this column at this placement
        }
        s.add(z3::atmost(by_column.at(col), 1) && z3::atleast(by_column.at(col), 1));
    }

    // geometry between pairs, and adjacency for connectivity
    std::vector<std::vector<int>> adjacent(E);
    for (size_t a = 0; a < E; ++a) {
        for (size_t b = a + 1; b < E; ++b) {
            const Element &ea = elems[a], &eb = elems[b];
            if (ea.kind == Kind::Fixed && eb.kind == Kind::Fixed) continue;
            bool m1a = ea.kind == Kind::Fixed || ea.kind == Kind::Bar || ea.kind == Kind::Vertical || ea.kind == Kind::Gate;
            bool m1b = eb.kind == Kind::Fixed || eb.kind == Kind::Bar || eb.kind == Kind::Vertical || eb.kind == Kind::Gate;
            if (m1a && m1b) {
                Relation r = relate(ea.rect, eb.rect, z.m1_space, z.m1_wide_space, z.m1_wide_width, z.m1_wide_run);
                if (r == Relation::Conflict) s.add(!used[a] || !used[b]);
                if (r == Relation::Connect) {
                    for (int n = 0; n < N; ++n) {
                        if (allowed[a][n]) s.add(z3::implies(u[a][n] && used[b], u[b][n]));
                        if (allowed[b][n]) s.add(z3::implies(u[b][n] && used[a], u[a][n]));
                    }
                    adjacent[a].push_back(static_cast<int>(b));
                    adjacent[b].push_back(static_cast<int>(a));
                }
            }
            if (ea.kind == Kind::Gate && eb.kind == Kind::Gate) {
                const GateOption &oa = L.gate_options[ea.option], &ob = L.gate_options[eb.option];
                if (oa.column != ob.column &&
                    (rects_overlap(oa.poly, ob.poly) || rect_gap(oa.poly, ob.poly) < z.poly_space))
                    s.add(!used[a] || !used[b]);
            }
            if (ea.kind == Kind::Metal2 && eb.kind == Kind::Metal2 && ea.track_x == eb.track_x) {
                if (rects_overlap(ea.rect, eb.rect) || rect_gap(ea.rect, eb.rect) < z.m2_space) s.add(!used[a] || !used[b]);
            }
        }
    }
    for (size_t e = 0; e < E; ++e) {
        if (elems[e].kind != Kind::Via) continue;
        const Site &st = sites[elems[e].site];
        for (int n = 0; n < N; ++n) {
            if (!allowed[e][n]) continue;
            z3::expr_vector m1(ctx), m2(ctx);
            for (int m : st.metal1)
                if (allowed[m][n]) m1.push_back(u[m][n]);
            for (int m : st.metal2) m2.push_back(u[m][n]);
            s.add(z3::implies(u[e][n], z3::mk_or(m1) && z3::mk_or(m2)));
        }
        for (int m : st.metal1) {
            adjacent[e].push_back(m);
            adjacent[m].push_back(static_cast<int>(e));
        }
        for (int m : st.metal2) {
            adjacent[e].push_back(m);
            adjacent[m].push_back(static_cast<int>(e));
        }
    }

    // connectivity, locally: a used element that is no terminal touches another of its net
    std::vector<bool> terminal(E, false);
    for (size_t e = 0; e < E; ++e) terminal[e] = elems[e].kind == Kind::Fixed || elems[e].kind == Kind::Gate;
    for (size_t e = 0; e < E; ++e) {
        if (elems[e].kind == Kind::Fixed) continue;
        for (int n = 0; n < N; ++n) {
            if (!allowed[e][n]) continue;
            z3::expr_vector touch(ctx);
            for (int f : adjacent[e])
                if (allowed[f][n]) touch.push_back(u[f][n]);
            s.add(z3::implies(u[e][n], touch.empty() ? ctx.bool_val(false) : z3::mk_or(touch)));
        }
    }
    // connectivity in full: reach[e][k] says that e is joined to its net's root within k steps
    const int depth = 16;
    {
        std::vector<int> root(N, -1), root_column(N, -1);
        for (size_t e = 0; e < E; ++e)
            if (elems[e].kind == Kind::Fixed) {
                int n = net_index(elems[e].fixed_net);
                if (n >= 0 && root[n] < 0) root[n] = static_cast<int>(e);
            }
        for (int n = 0; n < N; ++n)
            if (root[n] < 0)
                for (const GateOption &o : L.gate_options)
                    if (o.net == nets[n] && (root_column[n] < 0 || o.column < root_column[n])) root_column[n] = o.column;
        for (int n = 0; n < N; ++n) {
            std::vector<int> members;
            for (size_t e = 0; e < E; ++e)
                if (allowed[e][n]) members.push_back(static_cast<int>(e));
            std::vector<z3::expr> prev;
            std::map<int, int> index;
            for (size_t i = 0; i < members.size(); ++i) index[members[i]] = static_cast<int>(i);
            for (int e : members) {
                bool is_root = root[n] == e ||
                               (elems[e].kind == Kind::Gate && root[n] < 0 && L.gate_options[elems[e].option].column == root_column[n]);
                prev.push_back(is_root ? u[e][n] : ctx.bool_val(false));
            }
            for (int k = 1; k <= depth; ++k) {
                std::vector<z3::expr> next;
                for (size_t i = 0; i < members.size(); ++i) {
                    int e = members[i];
                    z3::expr r = ctx.bool_const((stage + "_r" + std::to_string(n) + "_" + std::to_string(e) + "_" + std::to_string(k)).c_str());
                    z3::expr_vector from(ctx);
                    from.push_back(prev[i]);
                    for (int f : adjacent[e])
                        if (index.count(f)) from.push_back(prev[index[f]]);
                    s.add(z3::implies(r, u[e][n] && z3::mk_or(from)));
                    next.push_back(r);
                }
                prev = next;
            }
            for (size_t i = 0; i < members.size(); ++i) s.add(z3::implies(u[members[i]][n], prev[i]));
        }
    }

    // hit points on each pin
    std::vector<std::vector<z3::expr>> hits(pins.size());
    for (size_t p = 0; p < pins.size(); ++p) {
        int n = net_index(pins[p]);
        for (const Site &st : sites) {
            z3::expr_vector pad(ctx);
            for (int m : st.metal1)
                if (allowed[m][n]) pad.push_back(u[m][n]);
            if (pad.empty()) continue;
            z3::expr_vector clear(ctx);
            for (int m : st.metal2_near) clear.push_back(!used[m]);
            z3::expr h = z3::mk_or(pad) && (clear.empty() ? ctx.bool_val(true) : z3::mk_and(clear));
            hits[p].push_back(h);
        }
    }
    auto count = [&](const std::vector<z3::expr> &v) {
        z3::expr sum = ctx.int_val(0);
        for (const z3::expr &h : v) sum = sum + z3::ite(h, ctx.int_val(1), ctx.int_val(0));
        return sum;
    };
    std::vector<z3::expr> pin_hits;
    z3::expr total = ctx.int_val(0);
    for (auto &h : hits) {
        pin_hits.push_back(count(h));
        total = total + pin_hits.back();
    }
    z3::expr metal2_used = ctx.int_val(0);
    for (size_t e = first_metal2; e < end_metal2; ++e)
        if (elems[e].kind == Kind::Metal2) metal2_used = metal2_used + z3::ite(used[e], ctx.int_val(1), ctx.int_val(0));

    auto evaluate = [&](const z3::model &m) {
        RouteObjective o;
        o.min_pin_hits = 1 << 30;
        for (auto &ph : pin_hits) o.min_pin_hits = std::min(o.min_pin_hits, m.eval(ph, true).get_numeral_int());
        if (pin_hits.empty()) o.min_pin_hits = 0;
        o.total_hits = m.eval(total, true).get_numeral_int();
        o.metal2_segments = m.eval(metal2_used, true).get_numeral_int();
        return o;
    };

    // Connectivity in full is added lazily: each solution is split into its pieces, and a piece of a net that
    // misses the net's first terminal gets a cut (a wire must leave it, or it must go).
    std::vector<int> first_terminal(N, -1);
    for (size_t e = 0; e < E; ++e)
        if (elems[e].kind == Kind::Fixed) {
            int n = net_index(elems[e].fixed_net);
            if (n >= 0 && first_terminal[n] < 0) first_terminal[n] = static_cast<int>(e);
        }
    const int max_cut_rounds = 400;
    int cut_rounds = 0;
    auto add_cuts = [&](const z3::model &m) {
        int added = 0;
        std::vector<int> net_of(E, -1);
        for (size_t e = 0; e < E; ++e)
            for (int n = 0; n < N; ++n)
                if (allowed[e][n] && m.eval(u[e][n], true).is_true()) net_of[e] = n;
        std::vector<int> piece(E, -1);
        int pieces = 0;
        for (int n = 0; n < N; ++n) {
            // pieces of net n; the one holding a gate pad of the first column or the first strip is the anchor
            std::vector<std::vector<int>> members;
            for (size_t e0 = 0; e0 < E; ++e0) {
                if (net_of[e0] != n || piece[e0] >= 0) continue;
                std::vector<int> stack{static_cast<int>(e0)}, list;
                piece[e0] = pieces;
                while (!stack.empty()) {
                    int e = stack.back();
                    stack.pop_back();
                    list.push_back(e);
                    for (int f : adjacent[e])
                        if (net_of[f] == n && piece[f] < 0) {
                            piece[f] = pieces;
                            stack.push_back(f);
                        }
                }
                members.push_back(list);
                ++pieces;
            }
            if (members.size() <= 1) continue;
            size_t anchor = 0;
            for (size_t k = 0; k < members.size(); ++k)
                for (int e : members[k])
                    if (e == first_terminal[n]) anchor = k;
            for (size_t k = 0; k < members.size(); ++k) {
                if (k == anchor) continue;
                std::set<int> inside(members[k].begin(), members[k].end());
                z3::expr_vector cut(ctx);
                for (int e : members[k]) {
                    for (int f : adjacent[e])
                        if (!inside.count(f) && allowed[f][n]) cut.push_back(u[f][n]);
                    if (elems[e].kind != Kind::Fixed) cut.push_back(!u[e][n]);
                }
                s.add(cut.empty() ? ctx.bool_val(false) : z3::mk_or(cut));
                ++added;
            }
        }
        return added;
    };
    // a check whose sat answer is connected; cuts stay, since every connected routing satisfies them
    auto connected_check = [&](const std::string &step, const z3::expr_vector &assume, z3::model *out) {
        while (true) {
            if (checker.check(stage + "/" + step, width_sites, assume) != z3::sat) return false;
            z3::model m = s.get_model();
            if (add_cuts(m) == 0) {
                *out = m;
                return true;
            }
            if (++cut_rounds > max_cut_rounds)
                throw SolveFailure("cell " + c.name + ": stage " + stage + "/" + step + " at width " +
                                   std::to_string(width_sites) + " sites needed more than " +
                                   std::to_string(max_cut_rounds) + " connectivity cut rounds");
        }
    };
    int guard_id = 0;
    auto guarded = [&](const z3::expr &bound) {
        z3::expr g = ctx.bool_const((stage + "_bound" + std::to_string(guard_id++)).c_str());
        s.add(z3::implies(g, bound));
        z3::expr_vector a(ctx);
        a.push_back(g);
        return a;
    };

    // lexicographic search by plain checks with tightening bounds
    z3::model best(ctx);
    z3::expr_vector at_least_one(ctx);
    for (auto &ph : pin_hits) at_least_one.push_back(ph >= 1);
    z3::expr first = at_least_one.empty() ? ctx.bool_val(true) : z3::mk_and(at_least_one);
    if (!connected_check("feasible", guarded(first), &best)) return result;
    RouteObjective obj = evaluate(best);
    while (true) {
        z3::expr_vector tighter(ctx);
        for (auto &ph : pin_hits) tighter.push_back(ph >= obj.min_pin_hits + 1);
        z3::model m(ctx);
        if (!connected_check("min_pin_hits>=" + std::to_string(obj.min_pin_hits + 1), guarded(z3::mk_and(tighter)), &m)) break;
        best = m;
        obj = evaluate(best);
    }
    for (auto &ph : pin_hits) s.add(ph >= obj.min_pin_hits);
    while (true) {
        z3::model m(ctx);
        if (!connected_check("total_hits>=" + std::to_string(obj.total_hits + 1), guarded(total >= obj.total_hits + 1), &m)) break;
        best = m;
        obj = evaluate(best);
    }
    s.add(total >= obj.total_hits);
    while (obj.metal2_segments > 0) {
        z3::model m(ctx);
        if (!connected_check("metal2_segments<=" + std::to_string(obj.metal2_segments - 1), guarded(metal2_used <= obj.metal2_segments - 1), &m)) break;
        best = m;
        obj = evaluate(best);
    }

    // shapes of the solution
    result.routed = true;
    result.objective = obj;
    std::set<Coord> tracks;
    for (size_t e = 0; e < E; ++e) {
        if (elems[e].kind == Kind::Fixed) continue;
        int net = -1;
        for (int n = 0; n < N; ++n)
            if (allowed[e][n] && best.eval(u[e][n], true).is_true()) net = n;
        if (net < 0) continue;
        const Element &el = elems[e];
        Shape sh;
        sh.net = nets[net];
        sh.rect = el.rect;
        switch (el.kind) {
        case Kind::Bar:
        case Kind::Vertical:
            sh.layer = "Metal1";
            result.shapes.push_back(sh);
            break;
        case Kind::Gate: {
            const GateOption &o = L.gate_options[el.option];
            result.shapes.push_back({"GatPoly", "drawing", o.poly, o.net});
            result.shapes.push_back({"Cont", "drawing", o.cont, o.net});
            result.shapes.push_back({"Metal1", "drawing", o.metal, o.net});
            break;
        }
        case Kind::Metal2:
            sh.layer = "Metal2";
            result.shapes.push_back(sh);
            tracks.insert(el.track_x);
            break;
        case Kind::Via:
            sh.layer = "Via1";
            result.shapes.push_back(sh);
            break;
        default:
            break;
        }
    }
    result.metal2_tracks.assign(tracks.begin(), tracks.end());
    for (size_t p = 0; p < pins.size(); ++p) {
        int n = net_index(pins[p]);
        for (const Site &st : sites) {
            bool pad = false, clear = true;
            for (int m : st.metal1)
                if (allowed[m][n] && best.eval(u[m][n], true).is_true()) pad = true;
            for (int m : st.metal2_near)
                if (best.eval(used[m], true).is_true()) clear = false;
            if (pad && clear) result.hit_points[pins[p]].push_back({st.x, st.y});
        }
    }
    return result;
}

}  // namespace beset
