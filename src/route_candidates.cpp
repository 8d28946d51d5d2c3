#include <algorithm>
#include <limits>
#include <set>

#include "route_model.h"

namespace beset::routing {

namespace {

bool contains_range(Coord a0, Coord a1, Coord b0, Coord b1) { return a0 <= b0 && a1 >= b1; }

}  // namespace

bool is_poly(Kind k) { return k == Kind::Column || k == Kind::Poly; }

bool is_metal1(Kind k) {
    return k == Kind::Fixed || k == Kind::Strip || k == Kind::Bar || k == Kind::Vertical || k == Kind::Gate;
}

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

Rect gap_between(const Rect &a, const Rect &b) {
    auto between = [](Coord a0, Coord a1, Coord b0, Coord b1) {
        Coord lo = std::min(a1, b1), hi = std::max(a0, b0);
        return lo < hi ? std::pair<Coord, Coord>{lo, hi} : std::pair<Coord, Coord>{hi, lo};
    };
    auto [x0, x1] = between(a.x0, a.x1, b.x0, b.x1);
    auto [y0, y1] = between(a.y0, a.y1, b.y0, b.y1);
    return {x0, y0, x1, y1};
}

int Candidates::net_index(const std::string &n) const {
    auto it = std::find(nets.begin(), nets.end(), n);
    return it == nets.end() ? -1 : static_cast<int>(it - nets.begin());
}

namespace {

// nets to route: every signal net with a terminal
void collect_nets(Candidates &k, const Circuit &c, const DeviceLayout &L) {
    for (const FixedMetal &m : L.metal1)
        if (!is_supply(m.net) && k.net_index(m.net) < 0) k.nets.push_back(m.net);
    for (const StripOption &o : L.strips)
        if (!is_supply(o.net) && k.net_index(o.net) < 0) k.nets.push_back(o.net);
    for (const GateOption &o : L.gate_options)
        if (k.net_index(o.net) < 0) k.nets.push_back(o.net);
    for (const GateColumn &g : L.gate_columns)
        if (!is_supply(g.net) && k.net_index(g.net) < 0) k.nets.push_back(g.net);

    for (const PortInfo &p : c.ports)
        if (!is_supply(p.name)) k.pins.push_back(p.name);
    for (const std::string &p : k.pins)
        if (k.net_index(p) < 0) throw SolveFailure("cell " + c.name + ": pin " + p + " has no terminal in the layout");
}

// fixed Metal1, contact options, Metal1 pieces, and Metal2 segments
void add_metal(Candidates &k, const DeviceLayout &L, const Sizes &z, const Template &t) {
    std::vector<Element> &elems = k.elems;
    const Coord W = L.width, H = L.height;
    auto meets_area = [&](const Rect &r) { return r.width() * r.height() >= z.m1_area_nm2; };
    for (const FixedMetal &m : L.metal1) {
        Element e{Kind::Fixed, m.rect, m.net};
        e.meets_area = true;
        elems.push_back(e);
    }
    for (size_t i = 0; i < L.strips.size(); ++i) {
        Element e{Kind::Strip, L.strips[i].metal, L.strips[i].net};
        e.option = static_cast<int>(i);
        e.meets_area = L.strips[i].meets_area;
        elems.push_back(e);
    }
    for (size_t i = 0; i < L.gate_options.size(); ++i) {
        Element e{Kind::Gate, L.gate_options[i].metal, ""};
        e.option = static_cast<int>(i);
        e.meets_area = meets_area(e.rect);
        e.landing = L.gate_options[i].wide;
        elems.push_back(e);
    }

    for (size_t i = 0; i < L.gate_columns.size(); ++i) {
        Element e{Kind::Column, L.gate_columns[i].stem, L.gate_columns[i].net};
        e.option = static_cast<int>(i);
        elems.push_back(e);
    }
    for (size_t i = 0; i < L.poly_straps.size(); ++i) {
        Element e{Kind::Poly, L.poly_straps[i].bar, ""};
        e.option = static_cast<int>(i);
        elems.push_back(e);
    }

    for (Coord x = t.m2_pitch; x <= W - t.m2_pitch; x += t.m2_pitch) k.metal2_x.push_back(x);

    // vertical lines on the diffusion slots and the gates; a line on every narrow gate contact and Metal2 track
    // as well made the model about a third larger and routed no more of the benchmark
    const Coord bh = z.bar_half_height, hw = z.m1_width / 2;
    const Coord edge = z.m1_space / 2;
    {
        std::set<Coord> xs(L.slot_x.begin(), L.slot_x.end());
        for (Coord x : xs)
            if (x - hw >= edge && x + hw <= W - edge) k.vertical_x.push_back(x);
    }

    // horizontal pieces between neighbouring lines; a wire is a run of them
    for (int j = 1; j < t.m1_tracks; ++j) {
        Coord y = t.m1_track_y(j);
        for (size_t i = 0; i + 1 < k.vertical_x.size(); ++i) {
            Element e{Kind::Bar, {k.vertical_x[i] - hw, y - bh, k.vertical_x[i + 1] + hw, y + bh}, ""};
            e.meets_area = meets_area(e.rect);
            elems.push_back(e);
        }
    }

    // Via1 landings on the Metal2 tracks: the landing alone, which must join Metal1 that meets the minimum area,
    // and landings long enough to meet it alone
    {
        Coord pad = z.via_pad_half_x;
        Coord length = std::max(2 * pad, snap_up((z.m1_area_nm2 + 2 * bh - 1) / (2 * bh), z.grid));
        Coord extra = length - 2 * pad;
        Coord half = snap_up((extra + 1) / 2, z.grid);
        for (int j = 1; j < t.m1_tracks; ++j) {
            Coord y = t.m1_track_y(j);
            for (Coord x : k.metal2_x) {
                std::set<std::pair<Coord, Coord>> seen;
                for (auto [left, right] : {std::pair<Coord, Coord>{0, 0}, {half, extra - half}, {extra, 0}, {0, extra}}) {
                    Rect r{x - pad - left, y - bh, x + pad + right, y + bh};
                    if (r.x0 < edge || r.x1 > W - edge || !seen.insert({r.x0, r.x1}).second) continue;
                    Element e{Kind::Bar, r, ""};
                    e.meets_area = meets_area(r);
                    e.landing = true;
                    elems.push_back(e);
                }
            }
        }
    }

    // vertical pieces between neighbouring tracks
    for (Coord x : k.vertical_x)
        for (int j = 1; j + 1 < t.m1_tracks; ++j) {
            Element e{Kind::Vertical, {x - hw, t.m1_track_y(j) - bh, x + hw, t.m1_track_y(j + 1) + bh}, ""};
            e.meets_area = meets_area(e.rect);
            elems.push_back(e);
        }

    k.first_metal2 = elems.size();
    for (Coord x : k.metal2_x) {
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
    k.end_metal2 = elems.size();
}

// allowed nets of each element, pruned against the fixed Metal1 and the inner nets' windows; an element that
// can't stand is dropped
void prune(Candidates &k, const DeviceLayout &L, const Sizes &z, Coord window) {
    std::vector<Element> &elems = k.elems;
    const int N = static_cast<int>(k.nets.size());
    const size_t E0 = elems.size();
    std::vector<std::vector<bool>> allowed(E0, std::vector<bool>(N, true));
    std::vector<bool> dropped(E0, false);
    for (size_t e = 0; e < E0; ++e) {
        if (elems[e].kind == Kind::Fixed || elems[e].kind == Kind::Strip) {
            int n = k.net_index(elems[e].fixed_net);
            for (int i = 0; i < N; ++i) allowed[e][i] = i == n;
            continue;
        }
        if (elems[e].kind == Kind::Column || elems[e].kind == Kind::Poly) {
            // poly: of its gate net, and apart from Metal1
            const std::string &net = elems[e].kind == Kind::Column ? L.gate_columns[elems[e].option].net
                                                                     : L.poly_straps[elems[e].option].net;
            int n = k.net_index(net);
            for (int i = 0; i < N; ++i) allowed[e][i] = i == n;
            if (n < 0) dropped[e] = true;
            continue;
        }
        if (elems[e].kind == Kind::Gate) {
            int n = k.net_index(L.gate_options[elems[e].option].net);
            for (int i = 0; i < N; ++i) allowed[e][i] = i == n;
        }
        if (elems[e].kind == Kind::Metal2) continue;
        for (size_t f = 0; f < E0 && !dropped[e]; ++f) {
            if (elems[f].kind != Kind::Fixed) continue;
            Relation r = relate(elems[e].rect, elems[f].rect, z.m1_space, z.m1_wide_space, z.m1_wide_width, z.m1_wide_run);
            if (r == Relation::Conflict) dropped[e] = true;
            if (r == Relation::Connect) {
                int n = k.net_index(elems[f].fixed_net);
                if (n < 0) dropped[e] = true;
                else
                    for (int i = 0; i < N; ++i) allowed[e][i] = allowed[e][i] && i == n;
            }
        }
        if (std::none_of(allowed[e].begin(), allowed[e].end(), [](bool b) { return b; })) dropped[e] = true;
    }

    // An inner net's wire stays within the window beyond its terminals' extent in x; pins may run anywhere, to
    // reach more Metal2 tracks.
    std::vector<Coord> lo(N, std::numeric_limits<Coord>::max()), hi(N, std::numeric_limits<Coord>::min());
    auto extend = [&](const std::string &net, const Rect &r) {
        int n = k.net_index(net);
        if (n < 0) return;
        lo[n] = std::min(lo[n], r.x0);
        hi[n] = std::max(hi[n], r.x1);
    };
    for (const StripOption &o : L.strips) extend(o.net, o.metal);
    for (const GateColumn &g : L.gate_columns) extend(g.net, g.stem);
    for (size_t e = 0; e < E0; ++e) {
        Kind kind = elems[e].kind;
        if (kind != Kind::Bar && kind != Kind::Vertical && kind != Kind::Metal2) continue;
        for (int n = 0; n < N; ++n) {
            if (std::find(k.pins.begin(), k.pins.end(), k.nets[n]) != k.pins.end() || lo[n] > hi[n]) continue;
            if (elems[e].rect.x1 < lo[n] - window || elems[e].rect.x0 > hi[n] + window) allowed[e][n] = false;
        }
        if (std::none_of(allowed[e].begin(), allowed[e].end(), [](bool b) { return b; })) dropped[e] = true;
    }

    std::vector<Element> kept;
    std::vector<std::vector<bool>> kept_allowed;
    for (size_t e = 0; e < E0; ++e)
        if (!dropped[e]) {
            kept.push_back(elems[e]);
            kept_allowed.push_back(allowed[e]);
        }
    k.first_metal2 = k.end_metal2 = kept.size();
    for (size_t e = 0; e < kept.size(); ++e)
        if (kept[e].kind == Kind::Metal2) {
            k.first_metal2 = std::min(k.first_metal2, e);
            k.end_metal2 = e + 1;
        }
    elems = kept;
    k.allowed = kept_allowed;
}

// via sites at every crossing of a Metal2 track and a Metal1 track, and one via element each
void add_vias(Candidates &k, const Sizes &z, const Template &t) {
    const int N = static_cast<int>(k.nets.size());
    const Coord bh = z.bar_half_height;
    for (Coord x : k.metal2_x)
        for (int j = 1; j < t.m1_tracks; ++j) {
            Site st{x, t.m1_track_y(j), j, {}, {}, {}, {}};
            st.pad = {x - z.via_pad_half_x, st.y - bh, x + z.via_pad_half_x, st.y + bh};
            for (size_t e = 0; e < k.elems.size(); ++e) {
                const Element &el = k.elems[e];
                if (el.landing && rect_contains(el.rect, st.pad)) st.metal1.push_back(static_cast<int>(e));
                if (el.kind == Kind::Metal2 && el.track_x == x) {
                    if (el.rect.y0 <= st.y - z.m2_end_past_via && el.rect.y1 >= st.y + z.m2_end_past_via) st.metal2.push_back(static_cast<int>(e));
                    Coord lo = st.y - z.m2_end_past_via - z.m2_space, hi = st.y + z.m2_end_past_via + z.m2_space;
                    if (el.rect.y1 > lo && el.rect.y0 < hi) st.metal2_near.push_back(static_cast<int>(e));
                }
            }
            k.sites.push_back(st);
        }
    for (size_t i = 0; i < k.sites.size(); ++i) {
        const Site &st = k.sites[i];
        Element v{Kind::Via, {st.x - z.via / 2, st.y - z.via / 2, st.x + z.via / 2, st.y + z.via / 2}, ""};
        v.site = static_cast<int>(i);
        k.elems.push_back(v);
        std::vector<bool> a(N, false);
        for (int n = 0; n < N; ++n)
            for (int m : st.metal1) a[n] = a[n] || k.allowed[m][n];
        if (st.metal2.empty()) std::fill(a.begin(), a.end(), false);
        k.allowed.push_back(a);
    }
}

}  // namespace

Candidates build_candidates(const Circuit &c, const DeviceLayout &L, const Sizes &z, const Template &t, Coord window) {
    Candidates k;
    collect_nets(k, c, L);
    add_metal(k, L, z, t);
    prune(k, L, z, window);
    add_vias(k, z, t);
    return k;
}

}  // namespace beset::routing
