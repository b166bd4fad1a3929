#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterise/arc_sim.h"

namespace haste {

// the interpolated value is off by more than 2% of the simulated one or 1 ps, whichever is larger (ns)
bool misses(double simulated, double interpolated);

// a probe left missing after the last level, ns
struct ResidualMiss {
    double slew = 0;
    double load = 0;
    double simulated = 0;
    double interpolated = 0;
};

struct RefinedGrid {
    std::vector<double> slews;
    std::vector<double> loads;
    // every simulated point, the grid's crossings and the midpoints that were checked
    std::map<std::pair<double, double>, PointResult> values;
    // with RefineRule::residual, the probes of the last level's new intervals that still miss
    std::vector<ResidualMiss> residual;

    const PointResult &at(double slew, double load) const;
};

// when an interval gains its midpoint, and how often
struct RefineRule {
    std::function<bool(double simulated, double interpolated)> misses = haste::misses;
    int levels = 2;
    // probe the intervals that the last level made once more, without splitting them, into RefinedGrid::residual
    bool residual = false;
    // a cell whose centre misses splits both of its intervals; otherwise the centre is also set against the two lines
    // through it, and only the axis whose line misses is split
    bool centre_splits_both = true;
    // a first-axis interval is also probed at its quarter points, and split at its midpoint where any probe misses
    bool quarter_points = false;
};

// index of the side state with the largest delay; the first such on a tie
size_t slowest(const std::vector<PointResult> &candidates);

// simulates, for each grid, the points asked of it; results in the same order
using GridSimulate = std::function<std::vector<std::vector<PointResult>>(const std::vector<std::vector<ArcPoint>> &)>;

// refines count grids in step, all starting from the same axes, so that each call simulates every grid's points at once
std::vector<RefinedGrid> refine_grids(const std::vector<double> &slews, const std::vector<double> &loads, size_t count,
                                      const GridSimulate &simulate, const RefineRule &rule = {});

// results per request and point of one batch, named by stage in progress lines
using EdgeBatch = std::function<std::vector<std::vector<PointResult>>(const std::vector<EdgeRequest> &requests,
                                                                     const std::string &stage)>;

// a simulator besides ngspice that refines the grids of the arc edges it serves. It is asked for one side state a
// request, and the slowest state is kept per point by the same rule as ngspice's.
struct GridProbe {
    std::string method;               // how a served edge's grid was chosen, as the tables record it
    std::function<bool(const ArcSpec &arc, const EdgeSpec &edge)> serves;
    EdgeBatch simulate;

    bool active() const { return serves && simulate; }
};

struct EdgeGrid {
    const ArcSpec *arc = nullptr;
    const EdgeSpec *edge = nullptr;
    // fill's values at every crossing, with the midpoints that fill probed on an unserved edge
    RefinedGrid grid;
    std::string chosen_by;            // "ngspice" or the probe's method
};

// every arc edge of the cell refined from the given axes: in probe where it serves the edge, else in fill, whose
// requests take every side state (state -1). fill gives every value kept. Its first batch carries each served edge's
// whole chosen grid with the others' first points, and later batches the unserved edges' probes.
std::vector<EdgeGrid> edge_grids(const CellSpec &spec, const std::vector<double> &slews,
                                 const std::vector<double> &loads, const EdgeBatch &fill, const GridProbe &probe = {});

}
