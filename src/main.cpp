#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>

#include <sys/resource.h>

#include "cdl.h"
#include "gds.h"
#include "layout.h"
#include "lef.h"
#include "place.h"
#include "report.h"
#include "route.h"
#include "rules.h"
#include "search.h"
#include "solve.h"
#include "tmpl.h"

using namespace beset;

namespace {

struct Options {
    std::string pdk_root, kit = "ihp-sg13g2", template_path = "tech/template.toml", circuit, cell, out = "build";
    std::string supplement_path = "tech/rules_supplement.toml";
    SolveSettings solve;
    int max_extra_columns = 4;
    int placements_per_width = 4;
    int unroutable_per_columns = 2;  // layouts proved unroutable at one column count before the next is tried
};

void usage() {
    std::fprintf(stderr,
                 "usage: beset --circuit cells/CELL.sp --cell CELL [--pdk-root DIR] [--kit ihp-sg13g2]\n"
                 "             [--template tech/template.toml] [--rule-supplement tech/rules_supplement.toml]\n"
                 "             [--out build] [--seed N] [--rlimit N] [--step-rlimit N] [--search-rlimit N]\n"
                 "             [--compare-rlimit N] [--detour N] [--net-window NM] [--max-extra-columns N]\n"
                 "             [--unroutable-per-columns N]\n");
}

Options parse(int argc, char **argv) {
    Options o;
    if (const char *p = std::getenv("PDK_ROOT")) o.pdk_root = p;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error("option " + a + " needs a value");
            return argv[++i];
        };
        // a count of resource units or a seed: digits only, so that "2e9" or "20M" is refused, not cut short
        auto count = [&]() -> unsigned long long {
            std::string v = value();
            if (v.empty() || v.size() > 19 || v.find_first_not_of("0123456789") != std::string::npos)
                throw std::runtime_error("option " + a + " takes a whole number, not '" + v + "'");
            return std::stoull(v);
        };
        if (a == "--pdk-root") o.pdk_root = value();
        else if (a == "--kit") o.kit = value();
        else if (a == "--template") o.template_path = value();
        else if (a == "--rule-supplement") o.supplement_path = value();
        else if (a == "--circuit") o.circuit = value();
        else if (a == "--cell") o.cell = value();
        else if (a == "--out") o.out = value();
        else if (a == "--seed") {
            unsigned long long seed = count();
            if (seed > 0xffffffffULL) throw std::runtime_error("option --seed takes a number below 2^32");
            o.solve.seed = static_cast<unsigned>(seed);
        }
        // z3 reads an rlimit of 0 as no limit at all
        else if (a == "--rlimit" || a == "--step-rlimit") {
            unsigned long long units = count();
            if (units == 0) throw std::runtime_error("option " + a + " takes a limit above 0");
            (a == "--rlimit" ? o.solve.rlimit : o.solve.step_rlimit) = units;
        }
        else if (a == "--search-rlimit") o.solve.search_rlimit = count();
        else if (a == "--compare-rlimit") o.solve.compare_rlimit = count();
        else if (a == "--net-window") {
            unsigned long long nm = count();
            if (nm > 100000) throw std::runtime_error("option --net-window takes a distance in nm up to 100000");
            o.solve.net_window = static_cast<long long>(nm);
        }
        else if (a == "--unroutable-per-columns") {
            unsigned long long layouts = count();
            if (layouts < 1 || layouts > 64) throw std::runtime_error("option --unroutable-per-columns takes a number from 1 to 64");
            o.unroutable_per_columns = static_cast<int>(layouts);
        }
        else if (a == "--max-extra-columns") {
            unsigned long long extra = count();
            if (extra > 16) throw std::runtime_error("option --max-extra-columns takes a number up to 16");
            o.max_extra_columns = static_cast<int>(extra);
        }
        else if (a == "--detour") {
            unsigned long long steps = count();
            if (steps > 64) throw std::runtime_error("option --detour takes a number of steps up to 64");
            o.solve.detour = static_cast<int>(steps);
        }
        else throw std::runtime_error("unknown option " + a);
    }
    if (o.circuit.empty() || o.cell.empty()) throw std::runtime_error("--circuit and --cell are required");
    if (o.pdk_root.empty()) throw std::runtime_error("no --pdk-root given and PDK_ROOT is not set");
    return o;
}

void write_text(const std::string &path, const std::string &text) {
    std::filesystem::create_directories(std::filesystem::path(path).parent_path());
    std::ofstream f(path, std::ios::binary);
    if (!f) throw std::runtime_error("cannot write " + path);
    f << text;
}

using Clock = std::chrono::steady_clock;
double since(Clock::time_point t0) { return std::chrono::duration<double>(Clock::now() - t0).count(); }

// x0 choices for the leftmost diffusion slot: the extremes, and positions that put a slot on a Metal2 track
std::vector<Coord> origin_choices(Coord lo, Coord hi, const Sizes &z, const Template &t) {
    std::set<Coord> picks{lo};
    for (Coord x = lo; x <= hi; x += z.grid) {
        if (x % t.m2_pitch == 0 || (x + z.half_pitch) % t.m2_pitch == 0) picks.insert(x);
        if (picks.size() >= 3) break;
    }
    return {picks.begin(), picks.end()};
}

// every origin on the grid between lo and hi
size_t origin_count(Coord lo, Coord hi, const Sizes &z) { return hi < lo ? 0 : static_cast<size_t>((hi - lo) / z.grid) + 1; }

WidthRecord &width_record(SearchRecord &search, int sites) {
    for (WidthRecord &w : search.widths)
        if (w.sites == sites) return w;
    WidthRecord w;
    w.sites = sites;
    auto at = std::find_if(search.widths.begin(), search.widths.end(), [&](const WidthRecord &o) { return o.sites > sites; });
    return *search.widths.insert(at, w);
}

// the largest resident size of this process so far
long peak_memory_kb() {
    struct rusage usage;
    if (getrusage(RUSAGE_SELF, &usage) != 0) throw std::runtime_error("getrusage failed");
    return usage.ru_maxrss;
}

unsigned long long units_spent(const CellReport &r) {
    unsigned long long sum = 0;
    for (const SolveRecord &s : r.solves) sum += s.rlimit_used;
    return sum;
}

}  // namespace

int main(int argc, char **argv) {
    std::setvbuf(stdout, nullptr, _IOLBF, 0);  // the log follows the search line by line
    Options opt;
    try {
        opt = parse(argc, argv);
    } catch (const std::exception &e) {
        std::fprintf(stderr, "beset: %s\n", e.what());
        usage();
        return 2;
    }

    CellReport report;
    report.cell = opt.cell;
    try {
        auto t_start = Clock::now();
        Rules rules = Rules::load(opt.pdk_root, opt.kit);
        rules.add_supplement(opt.supplement_path);
        Template tmpl = Template::load(opt.template_path);
        Circuit circuit = read_cdl(opt.circuit, opt.cell);
        report.stage_seconds["read"] = since(t_start);

        std::set<Coord> lengths;
        for (const Mos &m : circuit.devices) lengths.insert(m.l_nm);
        if (lengths.size() != 1) throw std::runtime_error("cell " + opt.cell + ": every device must have one gate length");
        Sizes z = Sizes::from(rules, *lengths.begin());

        z3::context ctx;
        Checker checker(ctx, opt.solve, opt.cell);

        int lower = column_lower_bound(circuit);
        std::printf("cell %s: %zu devices, column lower bound %d\n", opt.cell.c_str(), circuit.devices.size(), lower);
        report.devices = static_cast<int>(circuit.devices.size());
        report.search.lower_bound_columns = lower;
        report.search.lower_bound_sites =
            static_cast<int>(snap_up(2 * left_extent(z, tmpl) + 2 * lower * z.half_pitch, tmpl.site_width) / tmpl.site_width);
        report.search.rlimit_per_check = opt.solve.rlimit;
        report.search.step_rlimit = opt.solve.step_rlimit;
        report.search.search_rlimit = opt.solve.search_rlimit;
        report.search.compare_rlimit = opt.solve.compare_rlimit;
        report.search.net_window = opt.solve.net_window;
        report.search.unroutable_per_columns = opt.unroutable_per_columns;
        report.search.detour = opt.solve.detour;

        // a report is written however the search ends
        auto stop = [&](const std::string &outcome, const std::string &message, int status) {
            report.peak_memory_kb = peak_memory_kb();
            report.outcome = outcome;
            report.message = message;
            report.stage_seconds["total"] = since(t_start);
            write_text(opt.out + "/beset/" + opt.cell + ".json", report_json(report));
            std::fprintf(stderr, "beset: %s\n", message.c_str());
            return status;
        };

        // the checks so far, with those of the column count under way, whose records join the report at its end
        auto budget_spent = [&](const Checker *placing) {
            unsigned long long spent = units_spent(report);
            if (placing)
                for (const SolveRecord &rec : placing->records()) spent += rec.rlimit_used;
            return opt.solve.search_rlimit > 0 && spent > opt.solve.search_rlimit;
        };

        auto t_place = Clock::now();
        double route_seconds = 0;
        bool done = false;
        RouteResult best;
        DeviceLayout best_layout;
        Placement best_place;
        int best_sites = 0;
        unsigned long long compared = 0;  // units of the layouts routed as comparisons
        bool rank_placements = true;
        for (int columns = lower; columns <= lower + opt.max_extra_columns && !done; ++columns) {
            z3::context pctx;
            Checker pcheck(pctx, opt.solve, opt.cell);
            // the placement fixes the column order, not the width, which follows from it
            Placer placer(pctx, pcheck, circuit, columns, -1);
            if (!rank_placements) placer.stop_ranking();
            std::vector<Placement> placements;
            bool exhausted = false;
            while (static_cast<int>(placements.size()) < opt.placements_per_width) {
                Placement p;
                bool found;
                try {
                    found = placer.next(p);
                } catch (const SolveFailure &e) {
                    for (const SolveRecord &rec : pcheck.records()) report.solves.push_back(rec);
                    return stop("undecided", e.what(), 3);
                }
                if (!found) {
                    exhausted = true;
                    break;
                }
                placements.push_back(p);
            }
            // a bound check left undecided here would most likely be left undecided at the next count too
            rank_placements = placer.ranking();

            // every layout of these placements, ranked before any routing model is built
            struct Layout {
                int placement;
                Coord x0, width;
                int sites;
            };
            std::vector<Layout> layouts;
            std::vector<LayoutEstimate> estimates;
            std::set<int> widths_here;
            for (size_t k = 0; k < placements.size(); ++k) {
                const Placement &p = placements[k];
                Coord need = left_extent(z, tmpl) + right_extent(circuit, p, z, tmpl);
                Coord width = snap_up(need, tmpl.site_width);
                int sites = static_cast<int>(width / tmpl.site_width);
                widths_here.insert(sites);
                Coord lo = left_extent(z, tmpl), hi = width - right_extent(circuit, p, z, tmpl);
                std::vector<Coord> origins = origin_choices(lo, hi, z, tmpl);
                WidthRecord &record = width_record(report.search, sites);
                record.placements_tried++;
                if (origins.size() < origin_count(lo, hi, z)) record.all_origins_tried = false;
                int density = placement_density(circuit, p), span = placement_span(circuit, p);
                for (size_t o = 0; o < origins.size(); ++o) {
                    layouts.push_back({static_cast<int>(k), origins[o], width, sites});
                    estimates.push_back({sites, density, span, static_cast<int>(o)});
                }
            }
            if (!exhausted)
                for (int sites : widths_here) width_record(report.search, sites).all_placements_tried = false;

            int unroutable_here = 0;
            for (size_t index : rank_layouts(estimates)) {
                const Layout &at = layouts[index];
                const Placement &p = placements[at.placement];
                const int sites = at.sites;
                // proofs of unroutability are dear, so a column count gives up after a few of them
                if (!done && unroutable_here >= opt.unroutable_per_columns) {
                    width_record(report.search, sites).untried++;
                    continue;
                }
                // A wider layout can't win, and one as wide as the routing in hand is compared with it while the
                // comparison's units last. The ranking puts narrower layouts first, so none comes up after a routing;
                // one would be routed in full, since any routing there wins.
                bool compare = done && sites == best_sites;
                if (done && sites > best_sites) {
                    width_record(report.search, sites).wider++;
                    continue;
                }
                if (compare && compared >= opt.solve.compare_rlimit) {
                    width_record(report.search, sites).not_compared++;
                    continue;
                }
                Comparison against{best.objective, compare ? opt.solve.compare_rlimit - compared : 0};

                DeviceLayout L = build_devices(circuit, p, at.width, at.x0, z, tmpl);
                auto t_route = Clock::now();
                std::string stage = "routing/columns=" + std::to_string(columns) + "/placement=" +
                                    std::to_string(at.placement + 1) + "/x0=" + std::to_string(at.x0);
                z3::context rctx;
                Checker rcheck(rctx, opt.solve, opt.cell, Core::Sat);
                RouteResult r;
                bool undecided = false;
                std::string failure;
                try {
                    r = route_cell(rctx, rcheck, circuit, L, z, tmpl, sites, stage, compare ? &against : nullptr);
                } catch (const SolveFailure &e) {
                    undecided = true;
                    failure = e.what();
                }
                route_seconds += since(t_route);
                for (const SolveRecord &rec : rcheck.records()) {
                    report.solves.push_back(rec);
                    if (compare) compared += rec.rlimit_used;
                }
                WidthRecord &after = width_record(report.search, sites);
                after.origins_tried++;
                if (undecided) {
                    after.undecided++;
                    if (!done) {
                        for (const SolveRecord &rec : pcheck.records()) report.solves.push_back(rec);
                        return stop("undecided", failure, 3);
                    }
                    // with a routing in hand, an undecided layout is counted and the search goes on
                    std::printf("%s; a routing is in hand, so the search goes on\n", failure.c_str());
                } else if (r.outcome == RouteOutcome::Routed) {
                    after.routed++;
                } else if (r.outcome == RouteOutcome::Unroutable) {
                    after.unroutable++;
                    ++unroutable_here;
                } else if (r.outcome == RouteOutcome::NotBetter) {
                    after.not_better++;
                } else {
                    after.not_compared++;
                    std::printf("%s: the comparison's units ran out at %s; the routing in hand is kept\n", stage.c_str(),
                                r.undecided_steps.empty() ? "its first check" : r.undecided_steps.back().c_str());
                }
                bool better = r.routed() && (!done || better_layout(sites, r.objective, best_sites, best.objective));
                if (better) {
                    best = r;
                    best_layout = L;
                    best_place = p;
                    best_sites = sites;
                    report.chosen_layout = stage;
                    done = true;
                }
                if (budget_spent(&pcheck)) {
                    if (!done) {
                        for (const SolveRecord &rec : pcheck.records()) report.solves.push_back(rec);
                        return stop("search budget spent",
                                    "cell " + opt.cell + ": the search spent its " + std::to_string(opt.solve.search_rlimit) +
                                        " resource units at width " + std::to_string(sites) + " sites (columns=" +
                                        std::to_string(columns) + ") without a routing; " + search_summary(report.search),
                                    1);
                    }
                    break;
                }
            }
            for (const SolveRecord &rec : pcheck.records()) report.solves.push_back(rec);
            if (budget_spent(nullptr)) break;
        }
        report.stage_seconds["place_and_route"] = since(t_place);
        report.stage_seconds["routing"] = route_seconds;
        if (!done) {
            int widest = report.search.widths.empty() ? 0 : report.search.widths.back().sites;
            return stop("no route", "cell " + opt.cell + ": no placement routes within " + std::to_string(opt.max_extra_columns) +
                                        " columns above the lower bound " + std::to_string(lower) + " (widest tried " +
                                        std::to_string(widest) + " sites); " + search_summary(report.search),
                        1);
        }
        report.outcome = "routed";
        report.undecided_steps = best.undecided_steps;

        // the cell's shapes
        auto t_write = Clock::now();
        CellGeometry g;
        g.name = opt.cell;
        g.width = best_layout.width;
        g.height = best_layout.height;
        g.site = tmpl.site;
        g.site_width = tmpl.site_width;
        for (const PortInfo &pi : circuit.ports) {
            Pin pin;
            pin.name = pi.name;
            if (pi.name == "VDD") pin.use = PinUse::Power, pin.direction = PinDirection::InOut;
            else if (pi.name == "VSS") pin.use = PinUse::Ground, pin.direction = PinDirection::InOut;
            else pin.direction = pi.direction == 'O' ? PinDirection::Output : pi.direction == 'B' ? PinDirection::InOut : PinDirection::Input;
            g.pins.push_back(pin);
        }
        g.shapes = best_layout.base;
        for (const Shape &s : best.shapes) g.shapes.push_back(s);

        // pin purpose copies and labels
        std::set<std::string> pin_names;
        for (const Pin &p : g.pins) pin_names.insert(p.name);
        std::vector<Shape> pin_shapes;
        std::map<std::string, Rect> label_at;
        for (const Shape &s : g.shapes) {
            if (s.layer != "Metal1" || !pin_names.count(s.net)) continue;
            Shape p = s;
            p.purpose = "pin";
            pin_shapes.push_back(p);
            bool rail = (s.net == "VDD" || s.net == "VSS") && s.rect.width() == g.width;
            if (rail || (!is_supply(s.net) && !label_at.count(s.net))) label_at[s.net] = s.rect;
        }
        for (const Shape &p : pin_shapes) g.shapes.push_back(p);
        for (const Pin &p : g.pins) {
            Coord x, y;
            auto hp = best.hit_points.find(p.name);
            if (hp != best.hit_points.end() && !hp->second.empty()) {
                x = hp->second.front().first;
                y = hp->second.front().second;
            } else if (label_at.count(p.name)) {
                const Rect &r = label_at.at(p.name);
                x = (r.x0 + r.x1) / 2;
                y = (r.y0 + r.y1) / 2;
            } else {
                throw std::runtime_error("pin " + p.name + " has no Metal1 to label");
            }
            g.labels.push_back({"Metal1", x, y, p.name});
        }

        std::string cdl = "* generated by beset from " + opt.circuit + "; do not edit\n" + write_cdl(circuit);
        write_text(opt.out + "/cdl/" + opt.cell + ".cdl", cdl);
        std::filesystem::create_directories(opt.out + "/gds");
        write_gds(opt.out + "/gds/" + opt.cell + ".gds", g, tmpl);
        write_text(opt.out + "/lef/" + opt.cell + ".lef", lef_text(g));
        write_text(opt.out + "/beset/" + opt.cell + ".shapes.json", shapes_json(g));
        report.stage_seconds["write"] = since(t_write);

        report.width_nm = g.width;
        report.width_sites = best_sites;
        for (const std::string &p : pin_names) {
            if (is_supply(p)) continue;
            report.hit_points[p] = static_cast<int>(best.hit_points[p].size());
            report.hit_point_xy[p] = best.hit_points[p];
        }
        report.metal2_tracks_used = best.metal2_tracks;
        report.metal2_segments = best.objective.metal2_segments;
        for (int col = 0; col < best_place.columns; ++col) {
            int n = best_place.nmos_at[col], q = best_place.pmos_at[col];
            report.row_order_nmos.push_back(n >= 0 ? circuit.devices[n].name : "");
            report.row_order_pmos.push_back(q >= 0 ? circuit.devices[q].name : "");
        }
        for (const ReplicaPair &pair : replica_pairs(circuit)) {
            const auto &[a, b] = pair.devices.front();
            report.replicas.push_back({pair.first, pair.second, best_place.flip[a] == best_place.flip[b] ? "repeat" : "mirror"});
        }
        report.stage_seconds["total"] = since(t_start);
        report.peak_memory_kb = peak_memory_kb();
        write_text(opt.out + "/beset/" + opt.cell + ".json", report_json(report));

        std::printf("cell %s: %d sites (%.3f um), min pin hit points %d, total %d, Metal2 segments %d\n",
                    opt.cell.c_str(), best_sites, g.width / 1000.0, best.objective.min_pin_hits,
                    best.objective.total_hits, best.objective.metal2_segments);
        for (auto &[stage, sec] : report.stage_seconds) std::printf("stage %s %s wall_s=%.2f\n", opt.cell.c_str(), stage.c_str(), sec);
        return 0;
    } catch (const SolveFailure &e) {
        std::fprintf(stderr, "beset: %s\n", e.what());
        return 3;
    } catch (const std::exception &e) {
        std::fprintf(stderr, "beset: cell %s: %s\n", opt.cell.c_str(), e.what());
        return 1;
    }
}
