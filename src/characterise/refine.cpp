#include "characterise/refine.h"
#include "core/error.h"

#include <algorithm>
#include <cmath>

namespace haste {

namespace {

const double relative_limit = 0.02;
const double absolute_limit = 0.001;   // ns

using Interval = std::pair<double, double>;

std::vector<Interval> intervals_of(const std::vector<double> &axis)
{
    std::vector<Interval> intervals;
    for (size_t i = 1; i < axis.size(); ++i)
        intervals.emplace_back(axis[i - 1], axis[i]);
    return intervals;
}

bool point_misses(const PointResult &low, const PointResult &high, const PointResult &middle)
{
    return misses(middle.delay, (low.delay + high.delay) / 2) || misses(middle.transition, (low.transition + high.transition) / 2);
}

// bilinear interpolation at a cell's centre is the mean of its corners
bool centre_misses(const PointResult &a, const PointResult &b, const PointResult &c, const PointResult &d,
                   const PointResult &centre)
{
    return misses(centre.delay, (a.delay + b.delay + c.delay + d.delay) / 4)
        || misses(centre.transition, (a.transition + b.transition + c.transition + d.transition) / 4);
}

void add_once(std::vector<Interval> &intervals, const Interval &interval)
{
    if (std::find(intervals.begin(), intervals.end(), interval) == intervals.end())
        intervals.push_back(interval);
}

void insert_sorted(std::vector<double> &axis, double value)
{
    if (std::find(axis.begin(), axis.end(), value) == axis.end())
        axis.insert(std::upper_bound(axis.begin(), axis.end(), value), value);
}

}

bool misses(double simulated, double interpolated)
{
    if (!std::isfinite(simulated) || !std::isfinite(interpolated))
        throw RunError("refinement was given a value that is not a number");
    return std::fabs(simulated - interpolated) > std::max(relative_limit * std::fabs(simulated), absolute_limit);
}

const PointResult &RefinedGrid::at(double slew, double load) const
{
    auto found = values.find({slew, load});
    if (found == values.end())
        throw RunError("refined grid has no value at slew " + std::to_string(slew) + " ns, load "
                       + std::to_string(load) + " pF");
    return found->second;
}

std::vector<RefinedGrid> refine_grids(const std::vector<double> &slews, const std::vector<double> &loads, size_t count,
                                      const GridSimulate &simulate, int levels)
{
    std::vector<RefinedGrid> grids(count);
    for (auto &grid : grids) {
        grid.slews = slews;
        grid.loads = loads;
    }

    // simulate the points that no earlier call gave
    auto fill = [&](const std::vector<std::vector<ArcPoint>> &wanted) {
        std::vector<std::vector<ArcPoint>> asked(count);
        for (size_t g = 0; g < count; ++g)
            for (auto &point : wanted[g])
                if (!grids[g].values.count({point.slew, point.load})
                    && std::none_of(asked[g].begin(), asked[g].end(),
                                    [&](const ArcPoint &p) { return p.slew == point.slew && p.load == point.load; }))
                    asked[g].push_back(point);
        bool any = std::any_of(asked.begin(), asked.end(), [](auto &points) { return !points.empty(); });
        if (!any)
            return;
        auto results = simulate(asked);
        if (results.size() != count)
            throw RunError("refinement simulation returned " + std::to_string(results.size()) + " grids for "
                           + std::to_string(count));
        for (size_t g = 0; g < count; ++g) {
            if (results[g].size() != asked[g].size())
                throw RunError("refinement simulation returned the wrong number of points");
            for (size_t k = 0; k < asked[g].size(); ++k)
                grids[g].values[{asked[g][k].slew, asked[g][k].load}] = results[g][k];
        }
    };
    auto crossings = [&]() {
        std::vector<std::vector<ArcPoint>> wanted(count);
        for (size_t g = 0; g < count; ++g)
            for (double slew : grids[g].slews)
                for (double load : grids[g].loads)
                    wanted[g].push_back({slew, load});
        return wanted;
    };

    fill(crossings());

    std::vector<std::vector<Interval>> slew_intervals(count, intervals_of(slews));
    std::vector<std::vector<Interval>> load_intervals(count, intervals_of(loads));
    // a cell is checked at its centre while either of its intervals is under test
    auto under_test = [&](size_t g, const Interval &slew, const Interval &load) {
        return std::find(slew_intervals[g].begin(), slew_intervals[g].end(), slew) != slew_intervals[g].end()
            || std::find(load_intervals[g].begin(), load_intervals[g].end(), load) != load_intervals[g].end();
    };
    for (int level = 0; level < levels; ++level) {
        // midpoints of the intervals under test, along every line of the other axis
        std::vector<std::vector<ArcPoint>> checks(count);
        for (size_t g = 0; g < count; ++g) {
            for (auto &[low, high] : slew_intervals[g])
                for (double load : grids[g].loads)
                    checks[g].push_back({(low + high) / 2, load});
            for (auto &[low, high] : load_intervals[g])
                for (double slew : grids[g].slews)
                    checks[g].push_back({slew, (low + high) / 2});
            for (auto &[slew_low, slew_high] : intervals_of(grids[g].slews))
                for (auto &[load_low, load_high] : intervals_of(grids[g].loads))
                    if (under_test(g, {slew_low, slew_high}, {load_low, load_high}))
                        checks[g].push_back({(slew_low + slew_high) / 2, (load_low + load_high) / 2});
        }
        fill(checks);

        bool added = false;
        for (size_t g = 0; g < count; ++g) {
            RefinedGrid &grid = grids[g];
            std::vector<Interval> split_slews, split_loads;
            for (auto &[low, high] : slew_intervals[g]) {
                double middle = (low + high) / 2;
                bool miss = std::any_of(grid.loads.begin(), grid.loads.end(), [&](double load) {
                    return point_misses(grid.at(low, load), grid.at(high, load), grid.at(middle, load));
                });
                if (miss)
                    split_slews.push_back({low, high});
            }
            for (auto &[low, high] : load_intervals[g]) {
                double middle = (low + high) / 2;
                bool miss = std::any_of(grid.slews.begin(), grid.slews.end(), [&](double slew) {
                    return point_misses(grid.at(slew, low), grid.at(slew, high), grid.at(slew, middle));
                });
                if (miss)
                    split_loads.push_back({low, high});
            }
            for (auto &slew : intervals_of(grid.slews))
                for (auto &load : intervals_of(grid.loads)) {
                    if (!under_test(g, slew, load))
                        continue;
                    const PointResult &centre = grid.at((slew.first + slew.second) / 2, (load.first + load.second) / 2);
                    if (centre_misses(grid.at(slew.first, load.first), grid.at(slew.first, load.second),
                                      grid.at(slew.second, load.first), grid.at(slew.second, load.second), centre)) {
                        add_once(split_slews, slew);
                        add_once(split_loads, load);
                    }
                }

            slew_intervals[g].clear();
            for (auto &[low, high] : split_slews) {
                double middle = (low + high) / 2;
                insert_sorted(grid.slews, middle);
                slew_intervals[g].push_back({low, middle});
                slew_intervals[g].push_back({middle, high});
                added = true;
            }
            load_intervals[g].clear();
            for (auto &[low, high] : split_loads) {
                double middle = (low + high) / 2;
                insert_sorted(grid.loads, middle);
                load_intervals[g].push_back({low, middle});
                load_intervals[g].push_back({middle, high});
                added = true;
            }
        }
        if (!added)
            break;
        fill(crossings());
    }
    return grids;
}

}
