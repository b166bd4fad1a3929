#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "characterise/tables.h"
#include "constraints/bisect.h"
#include "constraints/constrain.h"
#include "constraints/criteria.h"
#include "constraints/trial.h"
#include "core/cell_spec.h"
#include "core/error.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

const double low_end = -bisection_span / 2;
const double high_end = bisection_span / 2;

// passes at and above its boundary, or at and below it, counting batches and trials
struct Boundary {
    std::vector<double> limits;       // s
    bool pass_above = true;
    long trials = 0;
    std::vector<std::vector<Trial>> batches;

    explicit Boundary(std::vector<double> at = {}, bool above = true) : limits(std::move(at)), pass_above(above) {}

    std::vector<bool> operator()(const std::vector<Trial> &batch)
    {
        trials += static_cast<long>(batch.size());
        batches.push_back(batch);
        std::vector<bool> verdicts;
        for (auto &trial : batch) {
            double limit = limits.at(trial.start);
            verdicts.push_back(pass_above ? trial.offset >= limit : trial.offset <= limit);
        }
        return verdicts;
    }

    // every offset tried for one start, in order
    std::vector<double> tried(size_t start) const
    {
        std::vector<double> offsets;
        for (auto &batch : batches)
            for (auto &trial : batch)
                if (trial.start == start)
                    offsets.push_back(trial.offset);
        return offsets;
    }
};

BisectionStart around_solver(double centre, const std::string &what)
{
    BisectionStart start{low_end, high_end, centre, what};
    start.margin = solver_margin;
    return start;
}

void expect_resolved_on(const BisectionResult &result, double boundary, bool pass_above)
{
    EXPECT_LE(result.bracket.width(), bisection_resolution * (1 + 1e-6));
    if (pass_above) {
        EXPECT_GE(result.bracket.pass, boundary);
        EXPECT_LT(result.bracket.fail, boundary);
    } else {
        EXPECT_LE(result.bracket.pass, boundary);
        EXPECT_GT(result.bracket.fail, boundary);
    }
}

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

std::vector<BisectionStart> full_starts(const std::vector<ConstraintJob> &jobs)
{
    std::vector<BisectionStart> starts;
    for (size_t k = 0; k < jobs.size(); ++k) {
        auto [low, high] = start_offsets(check_of(jobs[k].constraint->timing_type));
        starts.push_back({low, high, std::nullopt, "job " + std::to_string(k)});
    }
    return starts;
}

std::vector<PlacedBisection> placed(const std::vector<ConstraintJob> &jobs, const std::vector<BisectionStart> &starts)
{
    std::vector<PlacedBisection> entries;
    for (size_t k = 0; k < jobs.size(); ++k)
        entries.push_back({jobs[k], "", starts[k]});
    return entries;
}

// a boundary in ns that differs at every point and is positive, so pulse widths have one too
double boundary_ns(const ConstraintJob &job, size_t index)
{
    return 0.2 + 0.01 * static_cast<double>(index % 7) + 0.07 * static_cast<double>(job.row)
           + 0.04 * static_cast<double>(job.column);
}

// base tables holding the boundary in every state
CellTables base_of(const CellSpec &spec, const std::vector<ConstraintJob> &jobs)
{
    CellTables base;
    base.cell = spec.name;
    base.corner = "typ_1p20V_125C";
    base.constraints = empty_constraint_tables(spec, base.corner, slews, slews, slews);
    for (size_t k = 0; k < jobs.size(); ++k) {
        const ConstraintJob &job = jobs[k];
        size_t index = static_cast<size_t>(job.constraint - spec.constraints.data());
        ConstraintTable &table
            = base.constraints.at(index).tables.at(constraint_table_name(job.constraint->edges[job.edge]));
        table.state_values.at(job.state).at(job.row).at(job.column) = boundary_ns(job, k);
    }
    take_largest_states(base.constraints);
    return base;
}

// a solver that serves every entry, 1.2 ps below each boundary, and fails on the chosen one
SolverBisector fake_solver(const std::vector<double> &limits, size_t failing, int &calls)
{
    return [limits, failing, &calls](const Corner &, const std::string &, const std::vector<PlacedBisection> &entries) {
        ++calls;
        std::vector<SolverBracket> brackets(entries.size());
        for (size_t k = 0; k < entries.size(); ++k) {
            brackets[k].served = true;
            if (k == failing)
                brackets[k].failure = "no pass and fail pair in the full bracket";
            else
                brackets[k].centre = limits.at(k) - 1.2e-12;
        }
        return brackets;
    };
}

Corner fresh_corner()
{
    Corner corner;
    corner.name = "typ_1p20V_125C";
    return corner;
}

}

TEST(SolverBracket, HoldsInEightTrials)
{
    // 6 ps halved six times is 0.094 ps
    for (bool pass_above : {true, false}) {
        double centre = 0.4127e-9;
        Boundary fake{{centre + 1.234e-12}, pass_above};
        auto results = bisect_all({around_solver(centre, "held")}, std::ref(fake));
        ASSERT_EQ(results.size(), 1u);
        ASSERT_EQ(fake.batches.at(0).size(), 2u);
        EXPECT_NEAR(fake.batches[0][0].offset, centre - 3e-12, 1e-21);
        EXPECT_NEAR(fake.batches[0][1].offset, centre + 3e-12, 1e-21);
        EXPECT_EQ(fake.trials, 8);
        EXPECT_TRUE(results[0].predicted);
        EXPECT_TRUE(results[0].held);
        expect_resolved_on(results[0], fake.limits[0], pass_above);
        EXPECT_FALSE(results[0].bracket.resolved(0.09e-12));
    }
}

TEST(SolverBracket, MissJustAboveOrBelowWidensSixPicosecondsFromTheKeptEnd)
{
    // trials pass at large offsets; the boundary 0.05 ps past either end of the 3 ps bracket
    double centre = 1.0e-9;
    for (double sign : {1.0, -1.0}) {
        double boundary = centre + sign * 3.05e-12;
        double kept = centre + sign * 3e-12;
        Boundary fake{{boundary}};
        auto results = bisect_all({around_solver(centre, "just past")}, std::ref(fake));
        std::vector<double> tried = fake.tried(0);
        ASSERT_GE(tried.size(), 3u);
        EXPECT_NEAR(tried[2], kept + sign * 6e-12, 1e-21) << sign;
        // 6 ps from the kept end, halved six times
        EXPECT_EQ(fake.trials, 2 + 1 + 6);
        EXPECT_TRUE(results[0].predicted);
        EXPECT_FALSE(results[0].held);
        expect_resolved_on(results[0], boundary, true);
        for (double end : {results[0].bracket.pass, results[0].bracket.fail})
            EXPECT_LE(std::fabs(end - kept), 6e-12 + 1e-21) << sign;
    }
}

TEST(SolverBracket, FurtherMissDoublesSixTwelveTwentyFour)
{
    double centre = 1.0e-9;
    for (double sign : {1.0, -1.0}) {
        double boundary = centre + sign * 20e-12;
        Boundary fake{{boundary}};
        auto results = bisect_all({around_solver(centre, "far")}, std::ref(fake));
        std::vector<double> tried = fake.tried(0);
        ASSERT_GE(tried.size(), 5u);
        double kept = centre + sign * 3e-12;
        EXPECT_NEAR(tried[2], kept + sign * 6e-12, 1e-21);
        EXPECT_NEAR(tried[3], kept + sign * 12e-12, 1e-21);
        EXPECT_NEAR(tried[4], kept + sign * 24e-12, 1e-21);
        // the last two tries, 12 ps apart, halved seven times
        EXPECT_EQ(fake.trials, 2 + 3 + 7);
        expect_resolved_on(results[0], boundary, true);
    }
}

TEST(SolverBracket, MarginsOfOneBatchWidenEachByItsOwn)
{
    // a solver start and a 50 ps start that both miss above share the batches
    Boundary fake{{1.0e-9 + 5e-12, 1.0e-9 + 60e-12}};
    auto results = bisect_all({around_solver(1.0e-9, "solver"), {low_end, high_end, 1.0e-9, "prediction"}},
                              std::ref(fake));
    ASSERT_GE(fake.batches.size(), 2u);
    ASSERT_EQ(fake.batches[1].size(), 2u);
    EXPECT_NEAR(fake.batches[1][0].offset, 1.0e-9 + 9e-12, 1e-21);
    EXPECT_NEAR(fake.batches[1][1].offset, 1.0e-9 + 150e-12, 1e-21);
    expect_resolved_on(results[0], fake.limits[0], true);
    expect_resolved_on(results[1], fake.limits[1], true);
}

TEST(SolverBracket, MarginOrCentreThatIsNoNumberFails)
{
    Boundary fake{{1e-9}};
    for (double margin : std::vector<double>{NAN, INFINITY, 0.0, -3e-12}) {
        BisectionStart start = around_solver(1e-9, "setup D rise (1, 2)");
        start.margin = margin;
        try {
            bisect_all({start}, std::ref(fake));
            ADD_FAILURE() << "no error for a margin of " << margin;
        } catch (const InputError &error) {
            EXPECT_NE(std::string(error.what()).find("setup D rise (1, 2)"), std::string::npos);
        }
    }
    EXPECT_THROW(bisect_all({around_solver(NAN, "centre")}, std::ref(fake)), InputError);
    EXPECT_EQ(fake.trials, 0);

    // the smallest margin above zero still bisects
    BisectionStart narrow = around_solver(1e-9 - 0.02e-12, "narrow");
    narrow.margin = 0.05e-12;
    auto results = bisect_all({narrow}, std::ref(fake));
    EXPECT_TRUE(results[0].held);
    expect_resolved_on(results[0], 1e-9, true);
}

TEST(SolverBracket, FiftyPicosecondRuleUnchanged)
{
    // the rule's own margin: 100 ps, then 200 ps, from the kept end at 1.05 ns
    Boundary fake{{1.31e-9}};
    bisect_all({{low_end, high_end, 1e-9, "prediction"}}, std::ref(fake));
    std::vector<double> tried = fake.tried(0);
    ASSERT_GE(tried.size(), 4u);
    EXPECT_NEAR(tried[2], 1.15e-9, 1e-18);
    EXPECT_NEAR(tried[3], 1.25e-9, 1e-18);
    EXPECT_NEAR(tried[4], 1.45e-9, 1e-18);
}

TEST(SolverCentres, FailureOfOneEntryIsCountedAndLeavesTheOthers)
{
    CellSpec spec = latch();
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grid_header());
    std::vector<BisectionStart> starts = full_starts(jobs);
    std::vector<PlacedBisection> entries = placed(jobs, starts);
    std::vector<double> limits;
    for (size_t k = 0; k < jobs.size(); ++k)
        limits.push_back(boundary_ns(jobs[k], k) * 1e-9);

    int calls = 0;
    size_t failing = 5;
    SolverTally tally;
    auto centres = solver_centres(fake_solver(limits, failing, calls), fresh_corner(), "", entries, tally);
    EXPECT_EQ(calls, 1);
    ASSERT_EQ(centres.size(), jobs.size());
    EXPECT_FALSE(centres[failing].has_value());
    EXPECT_EQ(tally.failures, 1);
    EXPECT_EQ(tally.centred, static_cast<long>(jobs.size()) - 1);
    ASSERT_EQ(tally.failed.size(), 1u);
    EXPECT_NE(tally.failed[0].find("job 5"), std::string::npos);
    EXPECT_NE(tally.failed[0].find("no pass and fail pair"), std::string::npos);
    for (size_t k = 0; k < jobs.size(); ++k) {
        if (k != failing) {
            EXPECT_NEAR(*centres[k], limits[k] - 1.2e-12, 1e-21);
        }
    }
}

TEST(SolverCentres, NoSolverOrUnservedEntriesCentreNothing)
{
    CellSpec spec = latch();
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grid_header());
    std::vector<PlacedBisection> entries = placed(jobs, full_starts(jobs));
    SolverTally tally;
    for (auto &centre : solver_centres({}, fresh_corner(), "", entries, tally))
        EXPECT_FALSE(centre.has_value());
    SolverBisector unserved = [](const Corner &, const std::string &, const std::vector<PlacedBisection> &asked) {
        return std::vector<SolverBracket>(asked.size());
    };
    for (auto &centre : solver_centres(unserved, fresh_corner(), "", entries, tally))
        EXPECT_FALSE(centre.has_value());
    EXPECT_EQ(tally.centred, 0);
    EXPECT_EQ(tally.failures, 0);
}

TEST(SolverCentres, ShortOrSilentAnswerFails)
{
    CellSpec spec = latch();
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grid_header());
    std::vector<PlacedBisection> entries = placed(jobs, full_starts(jobs));
    SolverTally tally;
    SolverBisector short_answer = [](const Corner &, const std::string &, const std::vector<PlacedBisection> &asked) {
        return std::vector<SolverBracket>(asked.size() - 1);
    };
    EXPECT_THROW(solver_centres(short_answer, fresh_corner(), "", entries, tally), RunError);
    SolverBisector silent = [](const Corner &, const std::string &, const std::vector<PlacedBisection> &asked) {
        std::vector<SolverBracket> brackets(asked.size());
        brackets.back().served = true;
        return brackets;
    };
    EXPECT_THROW(solver_centres(silent, fresh_corner(), "", entries, tally), RunError);
}

TEST(SolverCentres, FreshFailureFallsBackToTheGridPrediction)
{
    CellSpec spec = latch();
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grid_header());
    std::vector<BisectionStart> starts = full_starts(jobs);
    Boundary fake;
    for (size_t k = 0; k < jobs.size(); ++k)
        fake.limits.push_back(boundary_ns(jobs[k], k) * 1e-9);

    // an inner point of the first table fails in the solver
    size_t failing = jobs.size();
    for (size_t k = 0; k < jobs.size(); ++k)
        if (jobs[k].constraint == jobs[0].constraint && jobs[k].edge == 0 && jobs[k].row == 2 && jobs[k].column == 1)
            failing = k;
    ASSERT_LT(failing, jobs.size());
    int calls = 0;
    SolverTally tally;
    auto centres
        = solver_centres(fake_solver(fake.limits, failing, calls), fresh_corner(), "", placed(jobs, starts), tally);
    auto results = bisect_jobs(jobs, starts, nullptr, std::ref(fake), centres);
    count_held(centres, results, tally);
    ASSERT_EQ(results.size(), jobs.size());

    // every centred job opens in the first batch; the failed one after its neighbours, 50 ps about their prediction
    auto opening = [&](size_t k) {
        for (size_t b = 0; b < fake.batches.size(); ++b)
            for (auto &trial : fake.batches[b])
                if (trial.start == k)
                    return std::make_pair(b, fake.tried(k));
        return std::make_pair(fake.batches.size(), std::vector<double>{});
    };
    for (size_t k = 0; k < jobs.size(); ++k) {
        expect_resolved_on(results[k], fake.limits[k], true);
        auto [batch, tried] = opening(k);
        ASSERT_GE(tried.size(), 2u);
        if (k == failing)
            continue;
        EXPECT_EQ(batch, 0u) << k;
        EXPECT_NEAR(tried[0], *centres[k] - solver_margin, 1e-21) << k;
        EXPECT_NEAR(tried[1], *centres[k] + solver_margin, 1e-21) << k;
        EXPECT_TRUE(results[k].held) << k;
    }
    auto value = [&](size_t row, size_t column) {
        for (size_t k = 0; k < jobs.size(); ++k)
            if (jobs[k].constraint == jobs[failing].constraint && jobs[k].edge == jobs[failing].edge
                && jobs[k].state == jobs[failing].state && jobs[k].row == row && jobs[k].column == column)
                return results[k].bracket.pass;
        throw std::logic_error("no neighbour");
    };
    double prediction = value(2, 0) + value(1, 1) - value(1, 0);
    auto [batch, tried] = opening(failing);
    EXPECT_GT(batch, 0u);
    EXPECT_NEAR(tried[0], prediction - prediction_margin, 1e-18);
    EXPECT_NEAR(tried[1], prediction + prediction_margin, 1e-18);
    EXPECT_TRUE(results[failing].predicted);

    EXPECT_EQ(tally.failures, 1);
    EXPECT_EQ(tally.centred, static_cast<long>(jobs.size()) - 1);
    EXPECT_EQ(tally.held, tally.centred);
}

TEST(SolverCentres, AgedFailureFallsBackToTheBaseValue)
{
    CellSpec spec = latch();
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grid_header());
    std::vector<BisectionStart> starts = full_starts(jobs);
    CellTables base = base_of(spec, jobs);

    // the aged boundary 7.7 ps above the base value, which a 3 ps bracket around the base would miss
    Boundary fake;
    for (size_t k = 0; k < jobs.size(); ++k)
        fake.limits.push_back(boundary_ns(jobs[k], k) * 1e-9 + 7.7e-12);
    size_t failing = 3;
    int calls = 0;
    SolverTally tally;
    auto centres
        = solver_centres(fake_solver(fake.limits, failing, calls), fresh_corner(), "", placed(jobs, starts), tally);
    auto results = bisect_jobs(jobs, starts, &base, std::ref(fake), centres);
    count_held(centres, results, tally);

    // one wave, every bracket opening in the first batch
    ASSERT_EQ(fake.batches.at(0).size(), 2 * jobs.size());
    for (size_t k = 0; k < jobs.size(); ++k) {
        expect_resolved_on(results[k], fake.limits[k], true);
        std::vector<double> tried = fake.tried(k);
        double centre = k == failing ? boundary_ns(jobs[k], k) * 1e-9 : *centres[k];
        double margin = k == failing ? prediction_margin : solver_margin;
        EXPECT_NEAR(tried.at(0), centre - margin, 1e-18) << k;
        EXPECT_NEAR(tried.at(1), centre + margin, 1e-18) << k;
        EXPECT_TRUE(results[k].held) << k;
    }
    EXPECT_EQ(tally.failures, 1);
    EXPECT_EQ(tally.held, static_cast<long>(jobs.size()) - 1);
}

TEST(SolverCentres, HeldCountAndFarthestValueInBothOrders)
{
    BisectionResult near, far, missed, uncentred;
    near.bracket = {1.0e-9 + 0.4e-12, 1.0e-9 + 0.35e-12};
    near.held = true;
    far.bracket = {2.0e-9 - 2.9e-12, 2.0e-9 - 2.95e-12};
    far.held = true;
    missed.bracket = {3.0e-9 + 3.05e-12, 3.0e-9 + 3.0e-12};
    uncentred.bracket = {0.5e-9, 0.4999e-9};
    uncentred.held = true;
    std::vector<std::optional<double>> centres = {1.0e-9, 2.0e-9, std::nullopt};
    for (bool reversed : {false, true}) {
        SolverTally tally;
        std::vector<BisectionResult> results = {near, far, uncentred};
        std::vector<std::optional<double>> order = centres;
        if (reversed) {
            std::swap(results[0], results[1]);
            std::swap(order[0], order[1]);
        }
        count_held(order, results, tally);
        EXPECT_EQ(tally.held, 2);
        EXPECT_NEAR(tally.farthest, 2.9e-12, 1e-21) << reversed;
    }
    SolverTally tally;
    count_held({3.0e-9}, {missed}, tally);
    EXPECT_EQ(tally.held, 0);
    EXPECT_NEAR(tally.farthest, 3.05e-12, 1e-21);
    EXPECT_THROW(count_held({3.0e-9}, {missed, near}, tally), std::logic_error);
}

TEST(SolverCentres, CentreThatIsNoNumberFails)
{
    CellSpec spec = latch();
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grid_header());
    std::vector<BisectionStart> starts = full_starts(jobs);
    std::vector<std::optional<double>> centres(jobs.size(), 0.1e-9);
    centres[2] = NAN;
    Boundary fake;
    fake.limits.assign(jobs.size(), 0.1e-9);
    EXPECT_THROW(bisect_jobs(jobs, starts, nullptr, std::ref(fake), centres), InputError);
    centres.pop_back();
    EXPECT_THROW(bisect_jobs(jobs, starts, nullptr, std::ref(fake), centres), std::logic_error);
}
