#include "place.h"

#include <algorithm>
#include <functional>
#include <map>
#include <set>

namespace beset {

std::string left_net(const Mos &m, bool flip) { return flip ? m.drain : m.source; }
std::string right_net(const Mos &m, bool flip) { return flip ? m.source : m.drain; }

bool is_supply(const std::string &net) { return net == "VDD" || net == "VSS"; }
bool is_tie(const Mos &m) { return is_supply(m.gate); }

namespace {

// Euler trails needed to cover one row's diffusion graph (nets are vertices, devices are edges)
int row_trails(const std::vector<const Mos *> &row) {
    std::map<std::string, int> degree;
    std::map<std::string, std::string> parent;
    std::function<std::string(const std::string &)> find = [&](const std::string &a) -> std::string {
        if (parent[a] == a) return a;
        return parent[a] = find(parent[a]);
    };
    for (const Mos *m : row) {
        for (const std::string &n : {m->drain, m->source}) {
            if (!parent.count(n)) parent[n] = n;
            degree[n]++;
        }
        parent[find(m->drain)] = find(m->source);
    }
    std::map<std::string, int> odd;
    std::set<std::string> components;
    for (auto &[net, d] : degree) {
        components.insert(find(net));
        if (d % 2) odd[find(net)]++;
    }
    int trails = 0;
    for (const std::string &root : components) trails += std::max(1, odd[root] / 2);
    return trails;
}

}  // namespace

int column_lower_bound(const Circuit &c) {
    std::vector<const Mos *> nrow, prow;
    for (const Mos &m : c.devices) (m.type == MosType::Nmos ? nrow : prow).push_back(&m);
    int best = 0;
    for (auto *row : {&nrow, &prow}) {
        if (row->empty()) continue;
        int breaks = row_trails(*row) - 1;
        best = std::max(best, static_cast<int>(row->size()) + breaks);
    }
    return best;
}

Placer::Placer(z3::context &ctx, Checker &checker, const Circuit &c, int columns, int width_sites)
    : ctx_(ctx), checker_(checker), circuit_(c), columns_(columns), width_sites_(width_sites) {
    z3::solver &s = checker_.solver();
    const auto &devs = circuit_.devices;
    for (size_t d = 0; d < devs.size(); ++d) {
        column_.push_back(ctx_.int_const(("col_" + devs[d].name).c_str()));
        flip_.push_back(ctx_.bool_const(("flip_" + devs[d].name).c_str()));
        s.add(column_[d] >= 0 && column_[d] < columns_);
    }

    for (size_t a = 0; a < devs.size(); ++a) {
        for (size_t b = 0; b < devs.size(); ++b) {
            if (a == b) continue;
            const Mos &ma = devs[a], &mb = devs[b];
            if (ma.type == mb.type) {
                if (a < b) s.add(column_[a] != column_[b]);

                // neighbours share a diffusion only where the touching terminals are one net
                z3::expr_vector ok(ctx_);
                if (ma.w_nm == mb.w_nm) {
                    for (int fa = 0; fa < 2; ++fa)
                        for (int fb = 0; fb < 2; ++fb)
                            if (right_net(ma, fa) == left_net(mb, fb))
                                ok.push_back((fa ? flip_[a] : !flip_[a]) && (fb ? flip_[b] : !flip_[b]));
                }
                z3::expr share = ok.empty() ? ctx_.bool_val(false) : z3::mk_or(ok);
                s.add(z3::implies(column_[b] == column_[a] + 1, share));
            } else if (a < b) {
                // straight gate columns; a column cut between the rows only for a gate pair held on
                const Mos &p = ma.type == MosType::Pmos ? ma : mb;
                const Mos &n = ma.type == MosType::Pmos ? mb : ma;
                bool same_gate = p.gate == n.gate && !is_supply(p.gate);
                bool tied_pair = p.gate == "VSS" && is_supply(n.gate);
                if (!same_gate && !tied_pair) s.add(column_[a] != column_[b]);
            }
        }
        // the held-on pair escapes through the middle to the right edge, so it takes the last column
        if (is_tie(devs[a])) s.add(column_[a] == columns_ - 1);
    }
}

bool Placer::next(Placement &out) {
    z3::solver &s = checker_.solver();
    std::string stage = "placement/columns=" + std::to_string(columns_) + "/solution=" + std::to_string(found_ + 1);
    if (checker_.check(stage, width_sites_) != z3::sat) return false;
    z3::model model = s.get_model();

    out = Placement{};
    out.columns = columns_;
    out.nmos_at.assign(columns_, -1);
    out.pmos_at.assign(columns_, -1);
    z3::expr_vector differ(ctx_);
    for (size_t d = 0; d < circuit_.devices.size(); ++d) {
        int col = model.eval(column_[d], true).get_numeral_int();
        bool fl = model.eval(flip_[d], true).is_true();
        out.flip.push_back(fl);
        (circuit_.devices[d].type == MosType::Nmos ? out.nmos_at : out.pmos_at)[col] = static_cast<int>(d);
        differ.push_back(column_[d] != col);
        differ.push_back(fl ? !flip_[d] : flip_[d]);
    }
    s.add(z3::mk_or(differ));
    ++found_;
    return true;
}

}  // namespace beset
