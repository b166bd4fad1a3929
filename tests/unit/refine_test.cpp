#include <gtest/gtest.h>

#include <cmath>

#include "characterise/refine.h"
#include "core/error.h"

using namespace haste;

namespace {

PointResult point(double delay, double transition = 0.1)
{
    PointResult result;
    result.delay = delay;
    result.transition = transition;
    return result;
}

// a surface that is linear in load, with a chosen value at slew 0.5 between slews 0 and 1
struct Surface {
    double middle_delay = 0.15;     // ns at slew 0.5; the line gives 0.15
    double middle_transition = 0.2;
    int calls = 0;
    std::vector<ArcPoint> asked;

    PointResult at(double slew, double load) const
    {
        double delay = 0.1 + 0.1 * slew + 0.01 * load;
        double transition = 0.1 + 0.2 * slew;
        if (slew == 0.5) {
            delay = middle_delay + 0.01 * load;
            transition = middle_transition;
        }
        return point(delay, transition);
    }

    GridSimulate simulate()
    {
        return [this](const std::vector<std::vector<ArcPoint>> &wanted) {
            ++calls;
            std::vector<std::vector<PointResult>> results(wanted.size());
            for (size_t g = 0; g < wanted.size(); ++g)
                for (auto &p : wanted[g]) {
                    asked.push_back(p);
                    results[g].push_back(at(p.slew, p.load));
                }
            return results;
        };
    }
};

bool contains(const std::vector<double> &axis, double value)
{
    return std::find(axis.begin(), axis.end(), value) != axis.end();
}

}

TEST(RefineMiss, JustOverTwoPercentAndOverOnePicosecondMisses)
{
    // 100 ps simulated: 2% is 2 ps
    EXPECT_TRUE(misses(0.100, 0.100 - 0.00201));
    EXPECT_TRUE(misses(0.100, 0.100 + 0.00201));
}

TEST(RefineMiss, JustUnderTwoPercentDoesNot)
{
    EXPECT_FALSE(misses(0.100, 0.100 - 0.00199));
    EXPECT_FALSE(misses(0.100, 0.100 + 0.00199));
}

TEST(RefineMiss, OverTwoPercentButUnderOnePicosecondDoesNot)
{
    // 20 ps simulated: 0.9 ps is 4.5% yet under 1 ps
    EXPECT_FALSE(misses(0.020, 0.020 - 0.0009));
    EXPECT_FALSE(misses(0.020, 0.020 + 0.0009));
    EXPECT_TRUE(misses(0.020, 0.020 + 0.00101));
}

TEST(RefineMiss, GarbledValueFails)
{
    EXPECT_THROW(misses(std::nan(""), 0.1), RunError);
    EXPECT_THROW(misses(0.1, INFINITY), RunError);
}

TEST(RefineGrid, LinearSurfaceGainsNoPoint)
{
    Surface surface;
    auto grids = refine_grids({0.0, 1.0, 2.0}, {0.0, 1.0}, 1, surface.simulate());
    EXPECT_EQ(grids[0].slews, (std::vector<double>{0.0, 1.0, 2.0}));
    EXPECT_EQ(grids[0].loads, (std::vector<double>{0.0, 1.0}));
    // the grid, then one round of midpoint checks
    EXPECT_EQ(surface.calls, 2);
}

TEST(RefineGrid, MidpointJustOverTheLimitIsAdded)
{
    Surface surface;
    surface.middle_delay = 0.15 * 1.0205;
    auto grids = refine_grids({0.0, 1.0, 2.0}, {0.0, 1.0}, 1, surface.simulate());
    EXPECT_TRUE(contains(grids[0].slews, 0.5));
    EXPECT_FALSE(contains(grids[0].slews, 1.5));
    EXPECT_EQ(grids[0].loads.size(), 2u);
    // every crossing of the new grid has a value
    for (double slew : grids[0].slews)
        for (double load : grids[0].loads)
            EXPECT_NO_THROW(grids[0].at(slew, load));
}

TEST(RefineGrid, MidpointJustUnderTheLimitIsNotAdded)
{
    Surface surface;
    surface.middle_delay = 0.15 * 1.0195;
    auto grids = refine_grids({0.0, 1.0, 2.0}, {0.0, 1.0}, 1, surface.simulate());
    EXPECT_FALSE(contains(grids[0].slews, 0.5));
}

TEST(RefineGrid, MidpointOverTwoPercentButUnderOnePicosecondIsNotAdded)
{
    Surface surface;
    // about 0.9 ps on 15 ps is 6%
    auto grids = refine_grids({0.0, 1.0, 2.0}, {0.0, 1.0}, 1, [&](const std::vector<std::vector<ArcPoint>> &wanted) {
        std::vector<std::vector<PointResult>> results(1);
        for (auto &p : wanted[0])
            results[0].push_back(point(p.slew == 0.5 ? 0.015 + 0.0009 : 0.010 + 0.010 * p.slew, 0.1));
        return results;
    });
    EXPECT_FALSE(contains(grids[0].slews, 0.5));
}

TEST(RefineGrid, TransitionMissAloneAddsThePoint)
{
    Surface surface;
    surface.middle_transition = 0.2 * 1.05;
    auto grids = refine_grids({0.0, 1.0, 2.0}, {0.0, 1.0}, 1, surface.simulate());
    EXPECT_TRUE(contains(grids[0].slews, 0.5));
}

TEST(RefineGrid, LoadIntervalsAreCheckedAtEverySlew)
{
    auto grids = refine_grids({0.0, 1.0}, {0.0, 1.0, 2.0}, 1, [](const std::vector<std::vector<ArcPoint>> &wanted) {
        std::vector<std::vector<PointResult>> results(1);
        for (auto &p : wanted[0]) {
            // bends only at the last slew, in the upper load interval
            double delay = 0.1 + 0.1 * p.load;
            if (p.slew == 1.0 && p.load == 1.5)
                delay *= 1.1;
            results[0].push_back(point(delay));
        }
        return results;
    });
    EXPECT_TRUE(contains(grids[0].loads, 1.5));
    EXPECT_FALSE(contains(grids[0].loads, 0.5));
}

TEST(RefineGrid, StopsAfterTwoLevels)
{
    int calls = 0;
    // a square root bends everywhere, so every level splits near zero
    auto grids = refine_grids({0.0, 1.0}, {0.0, 1.0}, 1, [&](const std::vector<std::vector<ArcPoint>> &wanted) {
        ++calls;
        std::vector<std::vector<PointResult>> results(1);
        for (auto &p : wanted[0])
            results[0].push_back(point(std::sqrt(p.slew) + 0.1, 0.1));
        return results;
    });
    // at 0.75 the square root is straight enough
    EXPECT_EQ(grids[0].slews, (std::vector<double>{0.0, 0.25, 0.5, 1.0}));
    // grid, checks, checks: the checked midpoints are already every new crossing
    EXPECT_EQ(calls, 3);
}

TEST(RefineGrid, GridsRefineIndependently)
{
    Surface bent;
    bent.middle_delay = 0.2;
    auto grids = refine_grids({0.0, 1.0, 2.0}, {0.0, 1.0}, 2, [&](const std::vector<std::vector<ArcPoint>> &wanted) {
        std::vector<std::vector<PointResult>> results(2);
        Surface straight;
        for (auto &p : wanted[0])
            results[0].push_back(straight.at(p.slew, p.load));
        for (auto &p : wanted[1])
            results[1].push_back(bent.at(p.slew, p.load));
        return results;
    });
    EXPECT_FALSE(contains(grids[0].slews, 0.5));
    EXPECT_TRUE(contains(grids[1].slews, 0.5));
}

TEST(RefineGrid, ShortAnswerFails)
{
    EXPECT_THROW(refine_grids({0.0, 1.0}, {0.0, 1.0}, 1,
                              [](const std::vector<std::vector<ArcPoint>> &) {
                                  return std::vector<std::vector<PointResult>>(1);
                              }),
                 RunError);
}

TEST(Slowest, PicksTheLargestDelayInEitherOrder)
{
    EXPECT_EQ(slowest({point(0.2), point(0.3)}), 1u);
    EXPECT_EQ(slowest({point(0.3), point(0.2)}), 0u);
    EXPECT_EQ(slowest({point(0.1), point(0.3), point(0.2)}), 1u);
    EXPECT_THROW(slowest({}), RunError);
}

namespace {

// linear along every grid line, with a bump only at the centre of the cell (1..2, 10..20)
GridSimulate centre_bump(double bump, std::vector<ArcPoint> &asked)
{
    return [bump, &asked](const std::vector<std::vector<ArcPoint>> &wanted) {
        std::vector<std::vector<PointResult>> results(wanted.size());
        for (size_t g = 0; g < wanted.size(); ++g)
            for (auto &p : wanted[g]) {
                asked.push_back(p);
                double delay = 0.1 + 0.05 * p.slew + 0.002 * p.load;
                if (p.slew == 1.5 && p.load == 15.0)
                    delay += bump;
                results[g].push_back(point(delay, 0.1));
            }
        return results;
    };
}

}

static RefineRule one_level()
{
    RefineRule rule;
    rule.levels = 1;
    return rule;
}

TEST(RefineGrid, CellCentreMissSplitsBothIntervals)
{
    std::vector<ArcPoint> asked;
    // corners around the centre give 0.205 ns: 2% is 4.1 ps
    auto grids = refine_grids({0.0, 1.0, 2.0}, {0.0, 10.0, 20.0}, 1, centre_bump(0.0042, asked), one_level());
    EXPECT_TRUE(contains(grids[0].slews, 1.5));
    EXPECT_TRUE(contains(grids[0].loads, 15.0));
    EXPECT_FALSE(contains(grids[0].slews, 0.5));
    EXPECT_FALSE(contains(grids[0].loads, 5.0));
}

TEST(RefineGrid, CellCentreJustInsideAddsNothing)
{
    std::vector<ArcPoint> asked;
    auto grids = refine_grids({0.0, 1.0, 2.0}, {0.0, 10.0, 20.0}, 1, centre_bump(0.0040, asked), one_level());
    EXPECT_EQ(grids[0].slews.size(), 3u);
    EXPECT_EQ(grids[0].loads.size(), 3u);
    bool centre_checked = std::any_of(asked.begin(), asked.end(),
                                      [](const ArcPoint &p) { return p.slew == 1.5 && p.load == 15.0; });
    EXPECT_TRUE(centre_checked);
}
