#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>

#include "characterise/refine.h"
#include "characterise/tables.h"
#include "constraints/constrain.h"
#include "constraints/criteria.h"
#include "core/cell_spec.h"
#include "core/error.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

std::vector<double> slews = {0.0186, 0.51636, 1.263, 2.5074};

LibertyHeader grid_header()
{
    LibertyHeader header;
    header.templates.push_back({"lu_table_template", constraint_template,
                                {"constrained_pin_transition", "related_pin_transition"}, {slews, slews}});
    header.templates.push_back({"lu_table_template", pulse_template, {"constrained_pin_transition"}, {slews}});
    return header;
}

CellSpec latch() { return read_cell_specs(source / "config/cells.toml").at("sg13g2_dlhrq_1"); }

bool contains(const std::vector<double> &axis, double value)
{
    return std::any_of(axis.begin(), axis.end(), [&](double x) { return std::fabs(x - value) < 1e-12; });
}

// a probe of known surfaces in seconds, counting what it was asked
struct Surface {
    std::function<double(const ConstraintJob &job)> value_ns;
    long asked = 0;

    ConstraintProbe probe()
    {
        return [this](const std::vector<ConstraintJob> &jobs) {
            std::vector<ProbedValue> values;
            for (auto &job : jobs) {
                ProbedValue probed;
                probed.value = value_ns(job) * 1e-9;
                probed.solver.served = true;
                probed.solver.centre = probed.value;
                values.push_back(probed);
            }
            asked += static_cast<long>(jobs.size());
            return values;
        };
    }
};

bool pulse_job(const ConstraintJob &job) { return check_of(job.constraint->timing_type) == Check::pulse; }

}

TEST(ConstraintRefine, MissJustPastHalfTheBound)
{
    EXPECT_FALSE(constraint_misses(0.1, 0.1 + 0.00249));
    EXPECT_TRUE(constraint_misses(0.1, 0.1 + 0.00251));
    EXPECT_TRUE(constraint_misses(-0.2, -0.2 - 0.00251));
    EXPECT_FALSE(constraint_misses(-0.2, -0.2 - 0.00249));
    EXPECT_THROW(constraint_misses(NAN, 0.1), RunError);
    EXPECT_THROW(constraint_misses(0.1, INFINITY), RunError);
}

TEST(ConstraintRefine, FlatTablesKeepTheKitGrid)
{
    CellSpec spec = latch();
    Surface flat{[](const ConstraintJob &job) { return 0.1 + 0.02 * job.constrained_slew - 0.03 * job.related_slew; }};
    ChosenGrids chosen = choose_constraint_grids(spec, grid_header(), flat.probe());
    for (auto &[key, grid] : chosen.grids) {
        EXPECT_EQ(grid.rows, slews);
        EXPECT_EQ(grid.columns.empty(), check_of(spec.constraints.at(key.first).timing_type) == Check::pulse);
    }
    EXPECT_TRUE(chosen.residual.empty());
    EXPECT_EQ(chosen.probes, flat.asked);
}

// a bend along the constrained slew alone, 38 ps at the first interval's midpoint, splits that axis and no other
TEST(ConstraintRefine, BendInOneAxisSplitsThatAxis)
{
    CellSpec spec = latch();
    auto bent = [](const ConstraintJob &job) {
        double x = job.constrained_slew;
        return pulse_job(job) ? 0.2 : 0.1 + 0.04 * std::exp(-x / 0.1) + 0.01 * job.related_slew;
    };
    Surface surface{bent};
    ChosenGrids chosen = choose_constraint_grids(spec, grid_header(), surface.probe());
    const ConstraintGrid &setup = chosen.grids.at({0, 0});
    EXPECT_GT(setup.rows.size(), slews.size());
    EXPECT_TRUE(contains(setup.rows, (slews[0] + slews[1]) / 2));
    EXPECT_EQ(setup.columns, slews);
    for (double kit : slews)
        EXPECT_TRUE(contains(setup.rows, kit));
    EXPECT_TRUE(std::is_sorted(setup.rows.begin(), setup.rows.end()));

    // every interval that is left passes at its midpoint, or is named as a residual
    for (size_t i = 1; i < setup.rows.size(); ++i) {
        double low = setup.rows[i - 1], high = setup.rows[i], middle = (low + high) / 2;
        ConstraintJob job;
        job.constraint = &spec.constraints[0];
        job.constrained_slew = middle;
        job.related_slew = slews[0];
        ConstraintJob at_low = job, at_high = job;
        at_low.constrained_slew = low;
        at_high.constrained_slew = high;
        double miss = std::fabs(bent(job) - (bent(at_low) + bent(at_high)) / 2);
        if (miss > constraint_refine_limit)
            EXPECT_FALSE(chosen.residual.empty()) << "interval " << low << " to " << high;
    }
}

// the largest state sets the value, so a bend in the smaller state alone adds nothing, in either order of the states
TEST(ConstraintRefine, LargestStateDecidesInBothOrders)
{
    for (size_t bent_state : {0u, 1u}) {
        CellSpec spec = latch();
        Stimulus extra = spec.constraints.at(0).edges.at(0).states.at(0);
        spec.constraints[0].edges[0].states.push_back(extra);
        auto value = [bent_state](const ConstraintJob &job) {
            if (job.constraint->timing_type != "setup_falling" || job.edge != 0)
                return 0.1;
            double bend = 0.05 * std::exp(-job.constrained_slew / 0.1);
            return job.state == bent_state ? 0.0 + bend : 0.3;
        };
        Surface surface{value};
        ChosenGrids quiet = choose_constraint_grids(spec, grid_header(), surface.probe());
        EXPECT_EQ(quiet.grids.at({0, 0}).rows, slews) << "bent state " << bent_state;

        auto louder = [bent_state](const ConstraintJob &job) {
            if (job.constraint->timing_type != "setup_falling" || job.edge != 0)
                return 0.1;
            double bend = 0.05 * std::exp(-job.constrained_slew / 0.1);
            return job.state == bent_state ? 0.3 + bend : 0.3;
        };
        Surface loud{louder};
        ChosenGrids split = choose_constraint_grids(spec, grid_header(), loud.probe());
        EXPECT_GT(split.grids.at({0, 0}).rows.size(), slews.size()) << "bent state " << bent_state;
        // every state of every point was probed, and is kept for the chosen points
        for (double row : split.grids.at({0, 0}).rows)
            for (size_t state : {0u, 1u})
                EXPECT_EQ(split.probed.count({0, 0, state, row, slews[0]}), 1u);
    }
}

// a pulse width takes the delay rule: 2% or 1 ps
TEST(ConstraintRefine, PulseWidthsTakeTheDelayRule)
{
    CellSpec spec = latch();
    auto pulse_bend = [](double scale) {
        return [scale](const ConstraintJob &job) {
            if (!pulse_job(job))
                return 0.1;
            double x = job.constrained_slew;
            return 0.05 + scale * std::max(0.0, (x - slews[0]) * (slews[1] - x));
        };
    };
    // the bend at the first midpoint: scale times a quarter of the interval squared, against 2% of about 0.05 ns
    double quarter = std::pow((slews[1] - slews[0]) / 2, 2);
    Surface small{pulse_bend(0.0009 / quarter)};
    Surface large{pulse_bend(0.0011 / quarter)};
    ChosenGrids within = choose_constraint_grids(spec, grid_header(), small.probe());
    ChosenGrids past = choose_constraint_grids(spec, grid_header(), large.probe());
    for (auto &[key, grid] : within.grids)
        if (grid.columns.empty())
            EXPECT_EQ(grid.rows, slews);
    size_t split = 0;
    for (auto &[key, grid] : past.grids)
        if (grid.columns.empty() && contains(grid.rows, (slews[0] + slews[1]) / 2))
            ++split;
    EXPECT_EQ(split, 2u);
}

// a step never resolves, so the third level stops and the residual names it
TEST(ConstraintRefine, UnresolvedStepIsReportedAfterThreeLevels)
{
    CellSpec spec = latch();
    Surface step{[](const ConstraintJob &job) {
        if (job.constraint->timing_type != "hold_falling" || job.edge != 1)
            return 0.1;
        return job.constrained_slew < 0.3 ? 0.1 : 0.2;
    }};
    ChosenGrids chosen = choose_constraint_grids(spec, grid_header(), step.probe());
    ASSERT_FALSE(chosen.residual.empty());
    EXPECT_NE(chosen.residual.front().find("hold_falling"), std::string::npos);
    EXPECT_NE(chosen.residual.front().find("fall_constraint"), std::string::npos);
    // three halvings of the first interval and no more
    const ConstraintGrid &hold = chosen.grids.at({1, 1});
    double finest = INFINITY;
    for (size_t i = 1; i < hold.rows.size(); ++i)
        finest = std::min(finest, hold.rows[i] - hold.rows[i - 1]);
    EXPECT_NEAR(finest, (slews[1] - slews[0]) / 8, 1e-9);
}

TEST(ConstraintRefine, GarbledProbeFails)
{
    CellSpec spec = latch();
    ConstraintProbe short_probe = [](const std::vector<ConstraintJob> &jobs) {
        return std::vector<ProbedValue>(jobs.size() - 1);
    };
    EXPECT_THROW(choose_constraint_grids(spec, grid_header(), short_probe), RunError);
    Surface nan{[](const ConstraintJob &) { return NAN; }};
    EXPECT_THROW(choose_constraint_grids(spec, grid_header(), nan.probe()), RunError);
    ConstraintProbe failing = [](const std::vector<ConstraintJob> &) -> std::vector<ProbedValue> {
        throw RunError("ngspice stopped");
    };
    EXPECT_THROW(choose_constraint_grids(spec, grid_header(), failing), RunError);
}

TEST(ConstraintGrids, JobsAndTablesFollowEachTablesGrid)
{
    CellSpec spec = latch();
    ConstraintGrids grids = kit_grids(spec, grid_header());
    ConstraintGrid &first_grid = grids.at({0, 0});
    first_grid.rows = {0.0186, 0.2675, 0.51636, 1.263, 2.5074};
    first_grid.columns = {0.0186, 0.51636, 0.9, 1.263, 2.5074};
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grids);
    size_t on_first = std::count_if(jobs.begin(), jobs.end(), [&](const ConstraintJob &job) {
        return job.constraint == &spec.constraints[0] && job.edge == 0;
    });
    EXPECT_EQ(on_first, 25u * spec.constraints[0].edges[0].states.size());
    EXPECT_EQ(constraint_jobs(spec, kit_grids(spec, grid_header())).size(), constraint_jobs(spec, grid_header()).size());

    CellTables tables;
    tables.cell = spec.name;
    tables.corner = "typ_1p20V_125C";
    tables.constraints = empty_constraint_tables(spec, tables.corner, grids);
    const ConstraintTable &first = tables.constraints.at(0).tables.at("rise_constraint");
    EXPECT_EQ(first.index1, first_grid.rows);
    EXPECT_EQ(first.index2, first_grid.columns);
    EXPECT_EQ(first.values.size(), 5u);
    EXPECT_EQ(first.values.at(0).size(), 5u);
    ConstraintGrids read = written_grids(spec, tables);
    EXPECT_EQ(read.at({0, 0}).rows, first_grid.rows);
    EXPECT_EQ(read.at({0, 1}).rows, slews);

    // a missing or misshapen grid fails
    ConstraintGrids missing = grids;
    missing.erase({0, 0});
    EXPECT_THROW(constraint_jobs(spec, missing), InputError);
    ConstraintGrids misshapen = grids;
    misshapen.at({0, 0}).columns.clear();
    EXPECT_THROW(constraint_jobs(spec, misshapen), InputError);
    CellTables partial = tables;
    partial.constraints.pop_back();
    EXPECT_THROW(written_grids(spec, partial), InputError);
}

TEST(RefineGrid, ResidualPassSplitsNothing)
{
    std::vector<ArcPoint> asked;
    GridSimulate step = [&](const std::vector<std::vector<ArcPoint>> &wanted) {
        std::vector<std::vector<PointResult>> results(wanted.size());
        for (size_t g = 0; g < wanted.size(); ++g)
            for (auto &point : wanted[g]) {
                asked.push_back(point);
                PointResult result;
                result.delay = point.slew < 0.3 ? 0.1 : 0.2;
                result.transition = 0.05;
                results[g].push_back(result);
            }
        return results;
    };
    RefineRule rule;
    rule.levels = 1;
    rule.residual = true;
    std::vector<RefinedGrid> grids = refine_grids({0.0, 1.0}, {0.0, 1.0}, 1, step, rule);
    EXPECT_EQ(grids[0].slews, (std::vector<double>{0.0, 0.5, 1.0}));
    ASSERT_FALSE(grids[0].residual.empty());
    EXPECT_DOUBLE_EQ(grids[0].residual.front().slew, 0.25);
    EXPECT_DOUBLE_EQ(grids[0].residual.front().simulated, 0.1);
    EXPECT_DOUBLE_EQ(grids[0].residual.front().interpolated, 0.15);

    rule.residual = false;
    std::vector<RefinedGrid> plain = refine_grids({0.0, 1.0}, {0.0, 1.0}, 1, step, rule);
    EXPECT_TRUE(plain[0].residual.empty());
    EXPECT_EQ(plain[0].slews, grids[0].slews);
}

// 1.5 ps of bend along each axis in the first cell: no line misses, the centre misses by 3 ps, so both axes split
TEST(ConstraintRefine, BendSharedByBothAxesSplitsBoth)
{
    CellSpec spec = latch();
    double quarter = std::pow((slews[1] - slews[0]) / 2, 2);
    auto bump = [quarter](double x) { return 0.0015 / quarter * std::max(0.0, (x - slews[0]) * (slews[1] - x)); };
    Surface surface{[&](const ConstraintJob &job) {
        if (pulse_job(job))
            return 0.2;
        return 0.1 + bump(job.constrained_slew) + bump(job.related_slew);
    }};
    ChosenGrids chosen = choose_constraint_grids(spec, grid_header(), surface.probe());
    double middle = (slews[0] + slews[1]) / 2;
    const ConstraintGrid &setup = chosen.grids.at({0, 0});
    EXPECT_TRUE(contains(setup.rows, middle));
    EXPECT_TRUE(contains(setup.columns, middle));
    EXPECT_EQ(setup.rows.size(), 5u);
    EXPECT_EQ(setup.columns.size(), 5u);
}

TEST(CommittedConstraints, TakenOnlyOnTheBaseGridOfTheSameCellAndCorner)
{
    CellSpec spec = latch();
    ConstraintGrids grids = kit_grids(spec, grid_header());
    grids.at({0, 0}).rows = {0.0186, 0.2675, 0.51636, 1.263, 2.5074};
    CellTables base;
    base.cell = spec.name;
    base.corner = "typ_1p20V_125C";
    base.constraints = empty_constraint_tables(spec, base.corner, grids);
    CellTables committed = base;
    committed.corner = "aged_10y_125C";
    committed.constraints = empty_constraint_tables(spec, committed.corner, grids);
    committed.constraints.at(0).tables.at("rise_constraint").values.at(1).at(2) = 0.123;

    std::vector<ConstraintData> taken = committed_constraints(spec, "aged_10y_125C", committed, base);
    EXPECT_DOUBLE_EQ(taken.at(0).tables.at("rise_constraint").values.at(1).at(2), 0.123);

    // another corner, another cell, a table bisected elsewhere, a missing table or another grid fails
    EXPECT_THROW(committed_constraints(spec, "typ_1p20V_25C", committed, base), InputError);
    CellTables other_cell = committed;
    other_cell.cell = "sg13g2_dfrbp_2";
    EXPECT_THROW(committed_constraints(spec, "aged_10y_125C", other_cell, base), InputError);
    CellTables elsewhere = committed;
    elsewhere.constraints.at(2).corner = "typ_1p20V_125C";
    EXPECT_THROW(committed_constraints(spec, "aged_10y_125C", elsewhere, base), InputError);
    CellTables partial = committed;
    partial.constraints.pop_back();
    EXPECT_THROW(committed_constraints(spec, "aged_10y_125C", partial, base), InputError);
    CellTables kit_grid = committed;
    kit_grid.constraints = empty_constraint_tables(spec, kit_grid.corner, kit_grids(spec, grid_header()));
    EXPECT_THROW(committed_constraints(spec, "aged_10y_125C", kit_grid, base), InputError);
}

// a pulse width's largest state can bend near one end of an interval and leave its midpoint on the line: a 5 ps bump
// at the first quarter point splits the interval, while the midpoint alone would not
TEST(ConstraintRefine, PulseWidthQuarterPointCatchesABendNearTheEnd)
{
    CellSpec spec = latch();
    double quarter = slews[0] + (slews[1] - slews[0]) / 4;
    Surface surface{[quarter](const ConstraintJob &job) {
        double bump = std::max(0.0, 0.005 * (1 - std::fabs(job.constrained_slew - quarter) / 0.06));
        return 0.2 + bump;
    }};
    ChosenGrids chosen = choose_constraint_grids(spec, grid_header(), surface.probe());
    double middle = (slews[0] + slews[1]) / 2;
    for (auto &[key, grid] : chosen.grids) {
        bool pulse = grid.columns.empty();
        EXPECT_EQ(contains(grid.rows, middle), pulse) << spec.constraints.at(key.first).timing_type;
    }
}
