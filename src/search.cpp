#include "search.h"

#include <algorithm>
#include <map>
#include <numeric>
#include <tuple>

namespace beset {

int placement_density(const Circuit &c, const Placement &p) {
    const std::map<std::string, std::pair<int, int>> extent = net_extents(c, p);

    // the gap after position g lies between g and g + 1
    int most = 0;
    for (int g = 0; g < 2 * p.columns; ++g) {
        int crossing = 0;
        for (const auto &[net, lohi] : extent) crossing += lohi.first <= g && lohi.second > g ? 1 : 0;
        most = std::max(most, crossing);
    }
    return most;
}

std::vector<size_t> rank_layouts(const std::vector<LayoutEstimate> &estimates) {
    std::vector<size_t> order(estimates.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
        const LayoutEstimate &x = estimates[a], &y = estimates[b];
        return std::tie(x.sites, x.origin, x.density, x.span) < std::tie(y.sites, y.origin, y.density, y.span);
    });
    return order;
}

namespace {

std::string counted(int n, const std::string &word) { return std::to_string(n) + " " + word + (n == 1 ? "" : "s"); }

}  // namespace

std::string search_summary(const SearchRecord &search) {
    if (search.widths.empty()) return "no width tried";
    std::string text = "widths tried: ";
    for (size_t i = 0; i < search.widths.size(); ++i) {
        const WidthRecord &w = search.widths[i];
        text += (i ? "; " : "") + counted(w.sites, "site") + ", " + counted(w.origins_tried, "layout") + " of " +
                counted(w.placements_tried, "placement") + " tried: " + std::to_string(w.routed) + " routed, " +
                std::to_string(w.unroutable) + " unroutable, " + std::to_string(w.undecided) + " undecided";
        if (w.untried) text += ", " + counted(w.untried, "layout") + " left untried";
        if (!w.all_placements_tried) text += ", further placements not tried";
        if (!w.all_origins_tried) text += ", other origins on the grid not tried";
    }
    return text;
}

}  // namespace beset
