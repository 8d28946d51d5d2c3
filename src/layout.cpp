#include "layout.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

namespace beset {

namespace {

Coord half_up(Coord v, Coord grid) { return snap_up((v + 1) / 2, grid); }

Coord area_length(Coord area_nm2, Coord width, Coord grid) {
    return snap_up((area_nm2 + width - 1) / width, grid);
}

Shape shape(const std::string &layer, Rect r, const std::string &net = "", const std::string &purpose = "drawing") {
    Shape s;
    s.layer = layer;
    s.purpose = purpose;
    s.rect = r;
    s.net = net;
    return s;
}

}  // namespace

Sizes Sizes::from(const Rules &r, Coord gate_length) {
    Sizes z{};
    z.grid = r.grid();
    z.gate_length = gate_length;
    if (gate_length < r.nm("Gat_a")) throw std::runtime_error("gate length below rule Gat_a");
    z.cont = r.nm("Cnt_a");
    z.cont_space = r.nm("Cnt_b");
    z.cont_activ_enclosure = r.nm("Cnt_c");
    z.cont_poly_enclosure = r.nm("Cnt_d");
    z.poly_cont_to_activ = r.nm("Cnt_e");
    z.activ_cont_to_gate = r.nm("Cnt_f");
    z.activ_space = r.nm("Act_b");
    z.psd_activ_enclosure = r.nm("pSD_c");
    z.nwell_activ_enclosure = r.nm("NW_c");
    z.poly_space = r.nm("Gat_b");
    z.poly_endcap = r.nm("Gat_c");
    z.poly_to_activ = r.nm("Gat_d");
    z.m1_width = r.nm("M1_a");
    z.m1_space = r.nm("M1_b");
    z.m1_endcap = r.nm("M1_c1");
    z.m1_area_nm2 = static_cast<Coord>(std::llround(r.um("M1_d") * 1e6));
    z.m1_wide_space = r.nm("M1_e");
    z.m1_wide_width = r.nm("M1_e_w");
    z.m1_wide_run = r.nm("M1_e_cr");
    z.via = r.nm("V1_a");
    z.via_space = r.nm("V1_b");
    z.via_m1_enclosure = r.nm("V1_c");
    z.via_m1_endcap = r.nm("V1_c1");
    z.m2_width = r.nm("Mn_a");
    z.m2_space = r.nm("Mn_b");
    z.m2_via_enclosure = r.nm("Mn_c");
    z.m2_via_endcap = r.nm("Mn_c1");
    z.m2_area_nm2 = static_cast<Coord>(std::llround(r.um("Mn_d") * 1e6));

    z.half_pitch = snap_up(z.cont / 2 + z.activ_cont_to_gate + half_up(gate_length, z.grid), z.grid);
    z.activ_ext = z.cont / 2 + z.cont_activ_enclosure;
    Coord act_c = r.nm("Act_c");
    if (z.half_pitch - gate_length / 2 + z.activ_ext < act_c) z.activ_ext = act_c + gate_length / 2 - z.half_pitch;

    z.bar_half_height = std::max(z.via / 2 + z.via_m1_enclosure, z.m1_width / 2);
    z.via_pad_half_x = z.via / 2 + z.via_m1_endcap;
    // Metal1 over a gate contact holds a Via1 landing and meets the minimum area on its own, so every
    // wire that reaches it may be short
    z.gate_pad_half_x = std::max(z.via_pad_half_x, z.cont / 2 + z.m1_endcap);
    z.gate_pad_half_y = std::max(z.bar_half_height, half_up(area_length(z.m1_area_nm2, 2 * z.gate_pad_half_x, z.grid), z.grid));
    z.narrow_pad_half_x = std::max(z.m1_width / 2, z.cont / 2 + r.nm("M1_c"));
    z.narrow_pad_half_y = z.cont / 2 + z.m1_endcap;
    z.poly_pad_half = z.cont / 2 + z.cont_poly_enclosure;
    z.m2_min_length = area_length(z.m2_area_nm2, z.m2_width, z.grid);
    z.m2_end_past_via = z.via / 2 + z.m2_via_endcap;
    if (z.m2_width < z.via + 2 * z.m2_via_enclosure) z.m2_width = z.via + 2 * z.m2_via_enclosure;
    return z;
}

double rect_gap(const Rect &a, const Rect &b) {
    double dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    double dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return std::sqrt(dx * dx + dy * dy);
}

bool rects_overlap(const Rect &a, const Rect &b) {
    return std::min(a.x1, b.x1) > std::max(a.x0, b.x0) && std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
}

namespace {

bool has_tie_column(const Placement &p, const Circuit &c) {
    int last = p.columns - 1;
    for (int idx : {p.nmos_at[last], p.pmos_at[last]})
        if (idx >= 0 && is_tie(c.devices[idx])) return true;
    return false;
}

struct TieEscape {
    Coord x_strap_vss, x_strap_vdd;
};

TieEscape tie_positions(Coord x_last_slot, const Sizes &z) {
    TieEscape t;
    t.x_strap_vss = x_last_slot + std::max(z.activ_ext + z.poly_cont_to_activ + z.cont / 2,
                                           z.m1_width + z.m1_space);
    t.x_strap_vss = snap_up(t.x_strap_vss - x_last_slot, z.grid) + x_last_slot;
    t.x_strap_vdd = t.x_strap_vss + z.m1_width + z.m1_space;
    return t;
}

}  // namespace

// The pSD and NWell edges lie a fixed overhang past the cell's edge, so a cell checked alone must hold its
// PMOS Activ their enclosure less the overhang inside; in a row the neighbour's layers continue them.
Coord left_extent(const Sizes &z, const Template &t) {
    Coord activ_in = std::max({z.activ_space / 2, z.psd_activ_enclosure - t.psd_overhang,
                               z.nwell_activ_enclosure - t.nwell_overhang});
    return std::max(z.activ_ext + activ_in, z.poly_pad_half + z.poly_space / 2);
}

Coord right_extent(const Circuit &c, const Placement &p, const Sizes &z, const Template &t) {
    Coord span = 2 * p.columns * z.half_pitch;
    if (has_tie_column(p, c)) {
        TieEscape t = tie_positions(span, z);
        return t.x_strap_vdd + std::max(z.poly_pad_half + z.poly_space / 2, z.m1_width / 2 + z.m1_space / 2);
    }
    return span + left_extent(z, t);
}

DeviceLayout build_devices(const Circuit &c, const Placement &p, Coord width, Coord x0, const Sizes &z,
                           const Template &t) {
    DeviceLayout L;
    L.width = width;
    L.height = t.height;
    L.x0 = x0;
    const Coord H = t.height, W = width;
    const int slots = 2 * p.columns + 1;
    for (int s = 0; s < slots; ++s) L.slot_x.push_back(x0 + s * z.half_pitch);

    // boundary, wells, implants, taps and rails
    L.base.push_back(shape("prBoundary", {0, 0, W, H}, "", "boundary"));
    L.base.push_back(shape("NWell", {-t.nwell_overhang, t.nwell_y0, W + t.nwell_overhang, t.nwell_y1}));
    L.base.push_back(shape("pSD", {-t.psd_overhang, t.psd_tap_y0, W + t.psd_overhang, t.psd_tap_y1}));
    L.base.push_back(shape("pSD", {-t.psd_overhang, t.psd_pmos_y0, W + t.psd_overhang, t.psd_pmos_y1}));
    L.base.push_back(shape("Activ", {0, t.ptap_y0, W, t.ptap_y1}, "VSS"));
    L.base.push_back(shape("Activ", {0, t.ntap_y0, W, t.ntap_y1}, "VDD"));
    Coord ptap_mid = (t.ptap_y0 + t.ptap_y1) / 2, ntap_mid = (t.ntap_y0 + t.ntap_y1) / 2;
    for (Coord x = t.tap_cont_first; x <= W - t.tap_cont_first; x += t.tap_cont_pitch) {
        L.base.push_back(shape("Cont", {x - z.cont / 2, ptap_mid - z.cont / 2, x + z.cont / 2, ptap_mid + z.cont / 2}, "VSS"));
        L.base.push_back(shape("Cont", {x - z.cont / 2, ntap_mid - z.cont / 2, x + z.cont / 2, ntap_mid + z.cont / 2}, "VDD"));
    }
    Rect vss_rail{0, -t.rail_half_width, W, t.rail_half_width};
    Rect vdd_rail{0, H - t.rail_half_width, W, H + t.rail_half_width};
    L.metal1.push_back({vss_rail, "VSS", "rail"});
    L.metal1.push_back({vdd_rail, "VDD", "rail"});

    // how many places each diffusion net is reached from
    std::map<std::string, std::set<std::pair<int, int>>> diffusion_places;  // net -> (row, slot)
    std::set<std::string> gate_nets, ports;
    for (const auto &pi : c.ports) ports.insert(pi.name);
    for (const Mos &m : c.devices) gate_nets.insert(m.gate);
    for (int row = 0; row < 2; ++row) {
        const auto &at = row == 0 ? p.nmos_at : p.pmos_at;
        for (int col = 0; col < p.columns; ++col) {
            if (at[col] < 0) continue;
            const Mos &m = c.devices[at[col]];
            diffusion_places[left_net(m, p.flip[at[col]])].insert({row, 2 * col});
            diffusion_places[right_net(m, p.flip[at[col]])].insert({row, 2 * col + 2});
        }
    }

    Coord nmos_top_max = t.nmos_activ_y0, pmos_bottom_min = t.pmos_activ_y1;

    // diffusion rows
    for (int row = 0; row < 2; ++row) {
        const auto &at = row == 0 ? p.nmos_at : p.pmos_at;
        int col = 0;
        while (col < p.columns) {
            if (at[col] < 0) { ++col; continue; }
            int first = col;
            while (col + 1 < p.columns && at[col + 1] >= 0) ++col;
            int last = col;
            ++col;

            Coord w = c.devices[at[first]].w_nm;
            Coord y0 = row == 0 ? t.nmos_activ_y0 : t.pmos_activ_y1 - w;
            Coord y1 = row == 0 ? t.nmos_activ_y0 + w : t.pmos_activ_y1;
            if (row == 0) nmos_top_max = std::max(nmos_top_max, y1);
            else pmos_bottom_min = std::min(pmos_bottom_min, y0);
            L.base.push_back(shape("Activ", {L.slot_x[2 * first] - z.activ_ext, y0, L.slot_x[2 * last + 2] + z.activ_ext, y1}));

            // contact options: every run of contacts that touches one end of the diffusion, and all of them
            for (int s = 2 * first; s <= 2 * last + 2; s += 2) {
                int dev = s / 2 <= last && s / 2 >= first ? at[s / 2] : at[s / 2 - 1];
                const Mos &m = c.devices[dev];
                std::string net = (s / 2 <= last && s / 2 >= first) ? left_net(m, p.flip[dev]) : right_net(m, p.flip[dev]);
                bool contacted = ports.count(net) || is_supply(net) || gate_nets.count(net) ||
                                 diffusion_places[net].size() > 1;
                if (!contacted) continue;
                Coord pitch = z.cont + z.cont_space;
                Coord room = w - 2 * z.cont_activ_enclosure;
                int n = static_cast<int>((room + z.cont_space) / pitch);
                if (n < 1) throw std::runtime_error("device " + m.name + " is too narrow for a contact");
                Coord span = n * z.cont + (n - 1) * z.cont_space;
                Coord cy0 = y0 + ((w - span) / 2 / z.grid) * z.grid;
                Coord x = L.slot_x[s];
                int group = L.strip_groups++;
                std::vector<std::pair<int, int>> runs{{0, n - 1}};
                for (int k = 0; k + 1 < n; ++k) {
                    runs.push_back({0, k});
                    runs.push_back({n - 1 - k, n - 1});
                }
                for (auto [lo, hi] : runs) {
                    // a supply strip runs to its rail, so only the runs on the rail's side differ
                    if (net == "VSS" && lo != 0) continue;
                    if (net == "VDD" && hi != n - 1) continue;
                    StripOption o;
                    o.group = group;
                    o.net = net;
                    for (int k = lo; k <= hi; ++k) {
                        Coord yk = cy0 + k * pitch;
                        o.contacts.push_back({x - z.cont / 2, yk, x + z.cont / 2, yk + z.cont});
                    }
                    Rect strip{x - z.m1_width / 2, cy0 + lo * pitch - z.m1_endcap, x + z.m1_width / 2, cy0 + hi * pitch + z.cont + z.m1_endcap};
                    Coord need = area_length(z.m1_area_nm2, z.m1_width, z.grid);
                    bool full = lo == 0 && hi == n - 1;
                    if (full && strip.height() < need) {
                        Coord grow = half_up(need - strip.height(), z.grid);
                        strip.y0 -= grow;
                        strip.y1 += grow;
                    }
                    if (net == "VSS") strip.y0 = -t.rail_half_width;
                    if (net == "VDD") strip.y1 = H + t.rail_half_width;
                    o.metal = strip;
                    o.meets_area = is_supply(net) || strip.height() >= need;
                    L.strips.push_back(o);
                }
            }
        }
    }

    // gate-contact heights in the channel: the lowest, the highest, and the Metal1 tracks between
    Coord low = snap_up(std::max(nmos_top_max + z.poly_cont_to_activ + z.cont / 2, nmos_top_max + z.poly_to_activ + z.poly_pad_half), z.grid);
    Coord high = std::min(pmos_bottom_min - z.poly_cont_to_activ - z.cont / 2, pmos_bottom_min - z.poly_to_activ - z.poly_pad_half);
    high = (high / z.grid) * z.grid;
    if (low > high) throw std::runtime_error("no room between the rows for a gate contact");
    {
        std::set<Coord> heights{low, high};
        for (int j = 1; j < t.m1_tracks; ++j)
            if (t.m1_track_y(j) >= low && t.m1_track_y(j) <= high) heights.insert(t.m1_track_y(j));
        L.pad_heights.assign(heights.begin(), heights.end());
    }

    // gate columns
    std::string nmos_hold;   // the gate net of the held-on NMOS, once its contact is drawn
    bool pmos_hold = false;
    for (int col = 0; col < p.columns; ++col) {
        int n = p.nmos_at[col], q = p.pmos_at[col];
        if (n < 0 && q < 0) continue;
        Coord xg = L.slot_x[2 * col + 1];
        Coord half_l = z.gate_length / 2;
        bool tie = (n >= 0 && is_tie(c.devices[n])) || (q >= 0 && is_tie(c.devices[q]));

        if (tie) {
            // held-on pair: each half leaves through the middle to a contact right of the last diffusion,
            // and a Metal1 strap takes it to the opposite rail. Several such columns run their arms on to one
            // contact of each net, drawn with the first of them.
            TieEscape e = tie_positions(L.slot_x.back() - x0, z);
            Coord xs = x0 + e.x_strap_vss, xd = x0 + e.x_strap_vdd;
            Coord arm_n0 = nmos_top_max + z.poly_to_activ, arm_n1 = arm_n0 + z.gate_length;
            Coord arm_p1 = pmos_bottom_min - z.poly_to_activ, arm_p0 = arm_p1 - z.gate_length;
            if (arm_p0 - arm_n1 < z.poly_space) throw std::runtime_error("no room between the rows for a held-on gate pair");
            if (n >= 0) {
                const Mos &m = c.devices[n];
                const std::string &g = m.gate;
                Coord yc = arm_n1 - z.poly_pad_half;
                L.base.push_back(shape("GatPoly", {xg - half_l, t.nmos_activ_y0 - z.poly_endcap, xg + half_l, arm_n1}, g));
                L.base.push_back(shape("GatPoly", {xg - half_l, arm_n0, xd, arm_n1}, g));
                if (nmos_hold.empty()) {
                    nmos_hold = g;
                    L.base.push_back(shape("GatPoly", {xd - z.poly_pad_half, yc - z.poly_pad_half, xd + z.poly_pad_half, yc + z.poly_pad_half}, g));
                    L.base.push_back(shape("Cont", {xd - z.cont / 2, yc - z.cont / 2, xd + z.cont / 2, yc + z.cont / 2}, g));
                    Rect strap = g == "VDD" ? Rect{xd - z.m1_width / 2, yc - z.cont / 2 - z.m1_endcap, xd + z.m1_width / 2, H + t.rail_half_width}
                                            : Rect{xd - z.m1_width / 2, -t.rail_half_width, xd + z.m1_width / 2, yc + z.cont / 2 + z.m1_endcap};
                    L.metal1.push_back({strap, g, "strap"});
                } else if (g != nmos_hold) {
                    throw std::runtime_error("held-on NMOS " + m.name + " has gate " + g + " where another has " + nmos_hold +
                                             ", and their arms would meet");
                }
                L.poly.push_back({xg - half_l, t.nmos_activ_y0 - z.poly_endcap, xg + half_l, arm_n1});
                L.poly.push_back({xg - half_l, arm_n0, xd + z.poly_pad_half, arm_n1});
            }
            if (q >= 0) {
                const Mos &m = c.devices[q];
                if (m.gate != "VSS") throw std::runtime_error("PMOS " + m.name + " held by a gate other than VSS");
                Coord yc = arm_n1 + z.poly_space + z.poly_pad_half;
                if (yc - z.poly_pad_half > arm_p1 || yc + z.poly_pad_half < arm_p0)
                    throw std::runtime_error("PMOS hold contact does not meet its arm");
                L.base.push_back(shape("GatPoly", {xg - half_l, arm_p0, xg + half_l, t.pmos_activ_y1 + z.poly_endcap}, "VSS"));
                L.base.push_back(shape("GatPoly", {xg - half_l, arm_p0, xs, arm_p1}, "VSS"));
                if (!pmos_hold) {
                    pmos_hold = true;
                    L.base.push_back(shape("GatPoly", {xs - z.poly_pad_half, yc - z.poly_pad_half, xs + z.poly_pad_half, yc + z.poly_pad_half}, "VSS"));
                    L.base.push_back(shape("Cont", {xs - z.cont / 2, yc - z.cont / 2, xs + z.cont / 2, yc + z.cont / 2}, "VSS"));
                    L.metal1.push_back({{xs - z.m1_width / 2, -t.rail_half_width, xs + z.m1_width / 2, yc + z.cont / 2 + z.m1_endcap}, "VSS", "strap"});
                }
                L.poly.push_back({xg - half_l, arm_p0, xg + half_l, t.pmos_activ_y1 + z.poly_endcap});
                L.poly.push_back({xg - half_l, arm_p0, xs + z.poly_pad_half, arm_p1});
            }
            continue;
        }

        std::string net = n >= 0 ? c.devices[n].gate : c.devices[q].gate;
        Coord stem_lo = n >= 0 ? t.nmos_activ_y0 - z.poly_endcap : pmos_bottom_min - z.poly_endcap;
        Coord stem_hi = q >= 0 ? t.pmos_activ_y1 + z.poly_endcap : nmos_top_max + z.poly_endcap;
        Rect stem{xg - half_l, stem_lo, xg + half_l, stem_hi};
        L.base.push_back(shape("GatPoly", stem, net));
        L.poly.push_back(stem);
        L.gate_columns.push_back({col, net, stem});

        // wide contacts on the gate or on a neighbouring slot, narrow ones on the gate or just off it
        Coord narrow_shift = ((2 * z.half_pitch - half_l - z.poly_space - z.poly_pad_half) / z.grid) * z.grid;
        std::vector<std::pair<Coord, bool>> shifts{{-z.half_pitch, true}, {0, true}, {z.half_pitch, true}, {0, false}};
        if (narrow_shift > 0) {
            shifts.push_back({-narrow_shift, false});
            shifts.push_back({narrow_shift, false});
        }
        for (Coord yc : L.pad_heights) {
            for (auto [shift, wide] : shifts) {
                // a wide pad off the tracks holds no via, and the narrow one does its other job in less room
                if (wide && yc % t.m1_pitch != 0) continue;
                GateOption o;
                o.column = col;
                o.net = net;
                o.wide = wide;
                o.xc = xg + shift;
                o.yc = yc;
                o.poly = {std::min(xg - half_l, o.xc - z.poly_pad_half), yc - z.poly_pad_half,
                          std::max(xg + half_l, o.xc + z.poly_pad_half), yc + z.poly_pad_half};
                // a half column's stem is carried on to the contact
                if (yc - z.poly_pad_half > stem_hi) o.poly.y0 = stem_hi;
                if (yc + z.poly_pad_half < stem_lo) o.poly.y1 = stem_lo;
                if (o.poly.y0 == stem_hi || o.poly.y1 == stem_lo) {
                    o.poly.x0 = std::min(o.poly.x0, xg - half_l);
                    o.poly.x1 = std::max(o.poly.x1, xg + half_l);
                }
                o.cont = {o.xc - z.cont / 2, yc - z.cont / 2, o.xc + z.cont / 2, yc + z.cont / 2};
                if (wide)
                    o.metal = {o.xc - z.gate_pad_half_x, yc - z.gate_pad_half_y, o.xc + z.gate_pad_half_x, yc + z.gate_pad_half_y};
                else
                    o.metal = {o.xc - z.narrow_pad_half_x, yc - z.narrow_pad_half_y, o.xc + z.narrow_pad_half_x, yc + z.narrow_pad_half_y};
                if (o.poly.x0 < z.poly_space / 2 || o.poly.x1 > W - z.poly_space / 2) continue;
                if (o.metal.x0 < z.m1_space / 2 || o.metal.x1 > W - z.m1_space / 2) continue;
                L.gate_options.push_back(o);
            }
        }
    }

    // an option whose poly comes too close to another column's fixed poly is dropped
    std::vector<GateOption> kept;
    for (const GateOption &o : L.gate_options) {
        bool ok = true;
        Coord xg = L.slot_x[2 * o.column + 1];
        for (const Rect &r : L.poly) {
            bool own = r.x0 <= xg && r.x1 >= xg && r.x1 - r.x0 == z.gate_length;
            if (own) continue;
            if (rects_overlap(r, o.poly) || rect_gap(r, o.poly) < z.poly_space) ok = false;
        }
        if (ok) kept.push_back(o);
    }
    L.gate_options = kept;

    // poly straps between neighbouring columns of one net, at the contact heights in the channel and past both
    // diffusion ends; a column that holds one row only has its stem carried on to the bar, as its contacts do.
    // Each keeps the poly spacing from every other fixed poly shape.
    for (size_t i = 0; i + 1 < L.gate_columns.size(); ++i) {
        const GateColumn &a = L.gate_columns[i], &b = L.gate_columns[i + 1];
        if (a.net != b.net) continue;
        bool between = false;
        for (int col = a.column + 1; col < b.column; ++col)
            between = between || p.nmos_at[col] >= 0 || p.pmos_at[col] >= 0;
        if (between) continue;
        const Coord half_w = z.gate_length / 2;
        std::vector<Coord> heights = L.pad_heights;
        // past the diffusion ends, as close to the diffusion as the poly may come, where both columns reach there
        if (a.stem.y0 < t.nmos_activ_y0 && b.stem.y0 < t.nmos_activ_y0)
            heights.push_back(t.nmos_activ_y0 - z.poly_to_activ - half_w);
        if (a.stem.y1 > t.pmos_activ_y1 && b.stem.y1 > t.pmos_activ_y1)
            heights.push_back(t.pmos_activ_y1 + z.poly_to_activ + half_w);
        for (Coord yc : heights) {
            PolyStrap ps{a.column, b.column, a.net, {a.stem.x0, yc - half_w, b.stem.x1, yc + half_w}, {}};
            ps.poly.push_back(ps.bar);
            for (const GateColumn *g : {&a, &b}) {
                if (ps.bar.y0 > g->stem.y1) ps.poly.push_back({g->stem.x0, g->stem.y1, g->stem.x1, ps.bar.y1});
                if (ps.bar.y1 < g->stem.y0) ps.poly.push_back({g->stem.x0, ps.bar.y0, g->stem.x1, g->stem.y0});
            }
            bool ok = true;
            for (const Rect &f : L.poly) {
                if (f == a.stem || f == b.stem) continue;
                for (const Rect &r : ps.poly)
                    if (rects_overlap(r, f) || rect_gap(r, f) < z.poly_space) ok = false;
            }
            if (ok) L.poly_straps.push_back(ps);
        }
    }

    for (const FixedMetal &m : L.metal1) L.base.push_back(shape("Metal1", m.rect, m.net));
    return L;
}

}  // namespace beset
