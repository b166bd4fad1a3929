#include "characterise/refine.h"
#include "core/error.h"
#include "spice/runner.h"

#include <algorithm>
#include <cmath>
#include <memory>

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
                                      const GridSimulate &simulate, const RefineRule &rule)
{
    if (!rule.misses)
        throw std::logic_error("refinement needs a rule for a miss");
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
    // an interval of the first axis is probed at its midpoint, and with quarter points at its quarters too; the
    // midpoint is formed as a split forms it, so that both name the same point
    std::vector<double> shares = rule.quarter_points ? std::vector<double>{0.25, 0.5, 0.75} : std::vector<double>{0.5};
    auto inside = [](double low, double high, double share) {
        return share == 0.5 ? (low + high) / 2 : low + share * (high - low);
    };

    // the residual pass probes the last level's new intervals once more and splits nothing
    int passes = rule.levels + (rule.residual ? 1 : 0);
    for (int level = 0; level < passes; ++level) {
        bool last = level == rule.levels;

        // midpoints of the intervals under test, along every line of the other axis
        std::vector<std::vector<ArcPoint>> checks(count);
        for (size_t g = 0; g < count; ++g) {
            for (auto &[low, high] : slew_intervals[g])
                for (double load : grids[g].loads)
                    for (double share : shares)
                        checks[g].push_back({inside(low, high, share), load});
            for (auto &[low, high] : load_intervals[g])
                for (double slew : grids[g].slews)
                    checks[g].push_back({slew, (low + high) / 2});
            for (auto &[slew_low, slew_high] : intervals_of(grids[g].slews))
                for (auto &[load_low, load_high] : intervals_of(grids[g].loads)) {
                    if (!under_test(g, {slew_low, slew_high}, {load_low, load_high}))
                        continue;
                    double slew_middle = (slew_low + slew_high) / 2, load_middle = (load_low + load_high) / 2;
                    checks[g].push_back({slew_middle, load_middle});
                    if (rule.centre_splits_both)
                        continue;
                    checks[g].push_back({slew_middle, load_low});
                    checks[g].push_back({slew_middle, load_high});
                    checks[g].push_back({slew_low, load_middle});
                    checks[g].push_back({slew_high, load_middle});
                }
        }
        fill(checks);

        bool added = false;
        for (size_t g = 0; g < count; ++g) {
            RefinedGrid &grid = grids[g];
            auto judge = [&](const ArcPoint &point, const PointResult &simulated, double interpolated_delay,
                             double interpolated_transition) {
                bool miss = rule.misses(simulated.delay, interpolated_delay)
                         || rule.misses(simulated.transition, interpolated_transition);
                if (miss && last)
                    grid.residual.push_back({point.slew, point.load, simulated.delay, interpolated_delay});
                return miss;
            };
            auto along = [&](const ArcPoint &low, const ArcPoint &high, double share) {
                ArcPoint point{inside(low.slew, high.slew, share), inside(low.load, high.load, share)};
                const PointResult &a = grid.at(low.slew, low.load), &b = grid.at(high.slew, high.load);
                return judge(point, grid.at(point.slew, point.load), inside(a.delay, b.delay, share),
                             inside(a.transition, b.transition, share));
            };

            std::vector<Interval> split_slews, split_loads;
            for (auto &[low, high] : slew_intervals[g]) {
                bool miss = false;
                for (double load : grid.loads)
                    for (double share : shares)
                        miss = along({low, load}, {high, load}, share) || miss;
                if (miss)
                    split_slews.push_back({low, high});
            }
            for (auto &[low, high] : load_intervals[g]) {
                bool miss = false;
                for (double slew : grid.slews)
                    miss = along({slew, low}, {slew, high}, 0.5) || miss;
                if (miss)
                    split_loads.push_back({low, high});
            }
            for (auto &slew : intervals_of(grid.slews))
                for (auto &load : intervals_of(grid.loads)) {
                    if (!under_test(g, slew, load))
                        continue;
                    ArcPoint middle{(slew.first + slew.second) / 2, (load.first + load.second) / 2};
                    const PointResult &a = grid.at(slew.first, load.first), &b = grid.at(slew.first, load.second),
                                      &c = grid.at(slew.second, load.first), &d = grid.at(slew.second, load.second);
                    const PointResult &centre = grid.at(middle.slew, middle.load);
                    if (!judge(middle, centre, (a.delay + b.delay + c.delay + d.delay) / 4,
                               (a.transition + b.transition + c.transition + d.transition) / 4))
                        continue;
                    if (rule.centre_splits_both) {
                        add_once(split_slews, slew);
                        add_once(split_loads, load);
                        continue;
                    }

                    // the centre against each line through it names the bent axis; a bend shared by both splits both
                    auto line_misses = [&](const PointResult &one, const PointResult &other) {
                        return rule.misses(centre.delay, (one.delay + other.delay) / 2)
                            || rule.misses(centre.transition, (one.transition + other.transition) / 2);
                    };
                    bool along_slew = line_misses(grid.at(slew.first, middle.load), grid.at(slew.second, middle.load));
                    bool along_load = line_misses(grid.at(middle.slew, load.first), grid.at(middle.slew, load.second));
                    if (along_slew || !along_load)
                        add_once(split_slews, slew);
                    if (along_load || !along_slew)
                        add_once(split_loads, load);
                }
            if (last)
                continue;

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

namespace {

std::string edge_label(const CellSpec &spec, const ArcSpec &arc, const EdgeSpec &edge)
{
    return spec.name + " " + arc.related_pin + "-" + arc.pin + " " + arc.timing_type + " " + edge.output;
}

std::string point_label(const ArcPoint &point)
{
    return "slew " + spice_number(point.slew) + " ns, load " + spice_number(point.load) + " pF";
}

std::vector<ArcPoint> crossings_of(const RefinedGrid &grid)
{
    std::vector<ArcPoint> points;
    for (double slew : grid.slews)
        for (double load : grid.loads)
            points.push_back({slew, load});
    return points;
}

// every side state of every asked point in the probe, the slowest kept per point
GridSimulate probe_states(const CellSpec &spec, const std::vector<EdgeGrid> &edges, const std::vector<size_t> &served,
                          const GridProbe &probe)
{
    auto call = std::make_shared<int>(0);
    return [&spec, &edges, served, &probe, call](const std::vector<std::vector<ArcPoint>> &wanted) {
        std::vector<EdgeRequest> requests;
        std::vector<size_t> owner;
        for (size_t k = 0; k < served.size(); ++k) {
            const EdgeGrid &entry = edges[served[k]];
            if (wanted[k].empty())
                continue;
            if (entry.edge->states.empty())
                throw InputError(edge_label(spec, *entry.arc, *entry.edge) + " has no side state");
            for (size_t state = 0; state < entry.edge->states.size(); ++state) {
                requests.push_back({entry.arc, entry.edge, wanted[k], static_cast<int>(state), ""});
                owner.push_back(k);
            }
        }
        std::string stage = spec.name + " " + probe.method + (*call == 0 ? " grid" : " refine " + std::to_string(*call));
        ++*call;

        std::vector<std::vector<PointResult>> results;
        try {
            results = probe.simulate(requests, stage);
        } catch (const RunError &error) {
            throw RunError(spec.name + " grid probe in " + probe.method + ": " + error.what());
        }
        if (results.size() != requests.size())
            throw RunError(spec.name + " grid probe in " + probe.method + " returned " + std::to_string(results.size())
                           + " requests for " + std::to_string(requests.size()));

        std::vector<std::vector<std::vector<PointResult>>> candidates(served.size());
        for (size_t r = 0; r < requests.size(); ++r) {
            size_t k = owner[r];
            const EdgeGrid &entry = edges[served[k]];
            std::string label = edge_label(spec, *entry.arc, *entry.edge) + " state " + std::to_string(requests[r].state);
            if (results[r].size() != wanted[k].size())
                throw RunError(label + ": " + probe.method + " returned " + std::to_string(results[r].size())
                               + " points for " + std::to_string(wanted[k].size()));
            candidates[k].resize(wanted[k].size());
            for (size_t p = 0; p < wanted[k].size(); ++p) {
                const PointResult &value = results[r][p];
                if (!std::isfinite(value.delay) || !std::isfinite(value.transition))
                    throw RunError(label + " at " + point_label(wanted[k][p]) + ": " + probe.method
                                   + " gave no delay or transition for the grid probe");
                candidates[k][p].push_back(value);
            }
        }
        std::vector<std::vector<PointResult>> kept(served.size());
        for (size_t k = 0; k < served.size(); ++k)
            for (auto &states : candidates[k])
                kept[k].push_back(states[slowest(states)]);
        return kept;
    };
}

}

std::vector<EdgeGrid> edge_grids(const CellSpec &spec, const std::vector<double> &slews,
                                 const std::vector<double> &loads, const EdgeBatch &fill, const GridProbe &probe)
{
    std::vector<EdgeGrid> edges;
    std::vector<size_t> served, unserved;
    for (auto &arc : spec.arcs)
        for (auto &edge : arc.edges) {
            bool by_probe = probe.active() && probe.serves(arc, edge);
            (by_probe ? served : unserved).push_back(edges.size());
            edges.push_back({&arc, &edge, {}, by_probe ? probe.method : "ngspice"});
        }

    // the served edges' grids, chosen on the probe's values alone
    std::vector<RefinedGrid> chosen;
    if (!served.empty())
        chosen = refine_grids(slews, loads, served.size(), probe_states(spec, edges, served, probe));

    // ngspice: the chosen grids ride with the first batch of the unserved edges' refinement
    int call = 0;
    auto spice = [&](const std::vector<std::vector<ArcPoint>> &wanted) {
        std::vector<EdgeRequest> requests;
        for (size_t k = 0; k < unserved.size(); ++k)
            requests.push_back({edges[unserved[k]].arc, edges[unserved[k]].edge, wanted[k], -1, ""});
        if (call == 0)
            for (size_t k = 0; k < served.size(); ++k)
                requests.push_back({edges[served[k]].arc, edges[served[k]].edge, crossings_of(chosen[k]), -1, ""});
        std::string stage = spec.name + (call == 0 ? " grid" : " refine " + std::to_string(call));
        auto results = fill(requests, stage);
        if (results.size() != requests.size())
            throw RunError(stage + ": ngspice returned " + std::to_string(results.size()) + " requests for "
                           + std::to_string(requests.size()));
        for (size_t r = 0; r < requests.size(); ++r)
            if (results[r].size() != requests[r].points.size())
                throw RunError(stage + ": ngspice returned " + std::to_string(results[r].size()) + " points for "
                               + std::to_string(requests[r].points.size()) + " of "
                               + edge_label(spec, *requests[r].arc, *requests[r].edge));
        if (call == 0)
            for (size_t k = 0; k < served.size(); ++k) {
                RefinedGrid &grid = edges[served[k]].grid;
                grid.slews = chosen[k].slews;
                grid.loads = chosen[k].loads;
                const EdgeRequest &request = requests[unserved.size() + k];
                for (size_t p = 0; p < request.points.size(); ++p)
                    grid.values[{request.points[p].slew, request.points[p].load}] = results[unserved.size() + k][p];
            }
        ++call;
        results.resize(unserved.size());
        return results;
    };
    std::vector<RefinedGrid> probed = refine_grids(slews, loads, unserved.size(), spice);
    if (call == 0 && !served.empty())
        spice(std::vector<std::vector<ArcPoint>>(unserved.size()));
    for (size_t k = 0; k < unserved.size(); ++k)
        edges[unserved[k]].grid = probed[k];
    return edges;
}

}
