#pragma once

#include <functional>
#include <map>
#include <utility>
#include <vector>

#include "characterise/arc_sim.h"

namespace haste {

// the interpolated value is off by more than 2% of the simulated one or 1 ps, whichever is larger (ns)
bool misses(double simulated, double interpolated);

struct RefinedGrid {
    std::vector<double> slews;
    std::vector<double> loads;
    // every simulated point, the grid's crossings and the midpoints that were checked
    std::map<std::pair<double, double>, PointResult> values;

    const PointResult &at(double slew, double load) const;
};

// index of the side state with the largest delay; the first such on a tie
size_t slowest(const std::vector<PointResult> &candidates);

// simulates, for each grid, the points asked of it; results in the same order
using GridSimulate = std::function<std::vector<std::vector<PointResult>>(const std::vector<std::vector<ArcPoint>> &)>;

// refines count grids in step, all starting from the same axes, so that each call simulates every grid's points at once
std::vector<RefinedGrid> refine_grids(const std::vector<double> &slews, const std::vector<double> &loads, size_t count,
                                      const GridSimulate &simulate, int levels = 2);

}
