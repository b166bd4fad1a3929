#include <gtest/gtest.h>

#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <tuple>
#include <utility>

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

// judges against a known boundary per start, counting batches and trials
struct Boundary {
    std::vector<double> limits;       // s
    bool pass_above = true;
    int calls = 0;
    long trials = 0;
    std::vector<std::vector<Trial>> batches;

    explicit Boundary(std::vector<double> at = {}, bool above = true) : limits(std::move(at)), pass_above(above) {}

    std::vector<bool> operator()(const std::vector<Trial> &batch)
    {
        ++calls;
        trials += static_cast<long>(batch.size());
        batches.push_back(batch);
        std::vector<bool> verdicts;
        for (auto &trial : batch) {
            double limit = limits.at(trial.start);
            verdicts.push_back(pass_above ? trial.offset >= limit : trial.offset <= limit);
        }
        return verdicts;
    }
};

const double capture_low = -bisection_span / 2;
const double capture_high = bisection_span / 2;

void expect_on_boundary(const BisectionResult &result, double boundary)
{
    EXPECT_TRUE(result.bracket.resolved());
    EXPECT_LE(result.bracket.width(), bisection_resolution * (1 + 1e-6));
    EXPECT_GE(result.bracket.pass, boundary);
    EXPECT_LT(result.bracket.fail, boundary);
    EXPECT_LE(result.bracket.pass - boundary, bisection_resolution * (1 + 1e-6));
}

}

TEST(Bisection, ConvergesToATenthOfAPicosecondInSixteenSteps)
{
    Boundary fake{{1.234567e-9}};
    auto results = bisect_all({{capture_low, capture_high, std::nullopt, "fake"}}, std::ref(fake));
    ASSERT_EQ(results.size(), 1u);
    EXPECT_EQ(fake.calls, 1 + 16);
    EXPECT_EQ(fake.trials, 2 + 16);
    expect_on_boundary(results[0], 1.234567e-9);
    EXPECT_FALSE(results[0].predicted);
    EXPECT_FALSE(results[0].held);
}

TEST(Bisection, PicksThePassingEndEitherWay)
{
    Boundary below{{0.5e-9}, false};
    auto results = bisect_all({{0, bisection_span, std::nullopt, "below"}}, std::ref(below));
    EXPECT_LE(results[0].bracket.pass, 0.5e-9);
    EXPECT_GT(results[0].bracket.fail, 0.5e-9);
    EXPECT_NEAR(results[0].bracket.pass, 0.5e-9, bisection_resolution);
}

TEST(Bisection, StartBracketNeedsExactlyOnePassingEnd)
{
    Boundary outside{{10e-9}};
    EXPECT_THROW(bisect_all({{0, bisection_span, std::nullopt, "neither"}}, std::ref(outside)), RunError);
    Boundary inside{{-10e-9}};
    EXPECT_THROW(bisect_all({{0, bisection_span, std::nullopt, "both"}}, std::ref(inside)), RunError);
    EXPECT_THROW(start_bracket(0, 1, true, true, "both"), RunError);
    EXPECT_THROW(start_bracket(0, 1, false, false, "neither"), RunError);
    Bracket bracket = start_bracket(0, 1, false, true, "one");
    EXPECT_EQ(bracket.pass, 1);
    EXPECT_EQ(bracket.fail, 0);
    EXPECT_THROW(bisect_all({{1e-9, 1e-9, std::nullopt, "empty"}}, std::ref(inside)), InputError);
}

TEST(Bisection, ShortVerdictListFails)
{
    BatchJudge short_judge = [](const std::vector<Trial> &) { return std::vector<bool>{true}; };
    EXPECT_THROW(bisect_all({{0, 1e-9, std::nullopt, "short"}}, short_judge), RunError);
}

TEST(Bisection, PredictedBracketIsClampedIntoTheFullBracket)
{
    auto inside = predicted_bracket(1e-9, capture_low, capture_high);
    EXPECT_NEAR(inside.first, 0.95e-9, 1e-18);
    EXPECT_NEAR(inside.second, 1.05e-9, 1e-18);
    auto pulse = predicted_bracket(20e-12, 0, bisection_span);
    EXPECT_EQ(pulse.first, 0);
    EXPECT_NEAR(pulse.second, 70e-12, 1e-18);
    auto negative = predicted_bracket(-30e-12, 0, bisection_span);
    EXPECT_EQ(negative.first, 0);
    EXPECT_NEAR(negative.second, 50e-12, 1e-18);
    auto beyond = predicted_bracket(4e-9, capture_low, capture_high);
    EXPECT_NEAR(beyond.first, capture_high - 50e-12, 1e-18);
    EXPECT_EQ(beyond.second, capture_high);
}

TEST(Bisection, PredictedBracketHoldingTheBoundaryTakesTenHalvings)
{
    Boundary fake{{1.0123e-9}};
    auto results = bisect_all({{capture_low, capture_high, 1e-9, "held"}}, std::ref(fake));
    ASSERT_EQ(results.size(), 1u);
    EXPECT_EQ(fake.trials, 2 + 10);
    EXPECT_EQ(fake.calls, 1 + 10);
    ASSERT_EQ(fake.batches[0].size(), 2u);
    EXPECT_NEAR(fake.batches[0][0].offset, 0.95e-9, 1e-18);
    EXPECT_NEAR(fake.batches[0][1].offset, 1.05e-9, 1e-18);
    expect_on_boundary(results[0], 1.0123e-9);
    EXPECT_TRUE(results[0].predicted);
    EXPECT_TRUE(results[0].held);
}

TEST(Bisection, TwoPassesWidenDownward)
{
    Boundary fake{{0.6234e-9}};
    auto results = bisect_all({{capture_low, capture_high, 1e-9, "below"}}, std::ref(fake));
    // 100, 200 and 400 ps below the kept pass at 0.95 ns, then 11 halvings of 200 ps
    ASSERT_GE(fake.batches.size(), 4u);
    EXPECT_NEAR(fake.batches[1].at(0).offset, 0.85e-9, 1e-18);
    EXPECT_NEAR(fake.batches[2].at(0).offset, 0.75e-9, 1e-18);
    EXPECT_NEAR(fake.batches[3].at(0).offset, 0.55e-9, 1e-18);
    EXPECT_EQ(fake.trials, 2 + 3 + 11);
    expect_on_boundary(results[0], 0.6234e-9);
    EXPECT_TRUE(results[0].predicted);
    EXPECT_FALSE(results[0].held);
}

TEST(Bisection, TwoFailsWidenUpward)
{
    Boundary fake{{1.4321e-9}};
    auto results = bisect_all({{capture_low, capture_high, 1e-9, "above"}}, std::ref(fake));
    ASSERT_GE(fake.batches.size(), 4u);
    EXPECT_NEAR(fake.batches[1].at(0).offset, 1.15e-9, 1e-18);
    EXPECT_NEAR(fake.batches[2].at(0).offset, 1.25e-9, 1e-18);
    EXPECT_NEAR(fake.batches[3].at(0).offset, 1.45e-9, 1e-18);
    EXPECT_EQ(fake.trials, 2 + 3 + 11);
    expect_on_boundary(results[0], 1.4321e-9);
    EXPECT_FALSE(results[0].held);
}

TEST(Bisection, MissesAndHitsAdvanceTogether)
{
    // a hit, a miss above and a miss below share every batch while they are open
    Boundary fake{{1.0123e-9, 1.4321e-9, 0.6234e-9, -0.2e-9}};
    auto results = bisect_all({{capture_low, capture_high, 1e-9, "hit"},
                               {capture_low, capture_high, 1e-9, "above"},
                               {capture_low, capture_high, 1e-9, "below"},
                               {capture_low, capture_high, -0.3e-9, "just above"}},
                              std::ref(fake));
    ASSERT_EQ(results.size(), 4u);
    for (size_t k = 0; k < results.size(); ++k)
        expect_on_boundary(results[k], fake.limits[k]);
    EXPECT_TRUE(results[0].held);
    EXPECT_FALSE(results[1].held);
    EXPECT_FALSE(results[2].held);
    EXPECT_FALSE(results[3].held);
    EXPECT_EQ(fake.calls, 1 + 3 + 11);
    EXPECT_EQ(fake.batches[0].size(), 8u);
    EXPECT_EQ(fake.batches[1].size(), 4u);
    EXPECT_EQ(fake.trials, 12 + 16 + 16 + 13);
}

TEST(Bisection, DoublingStopsAtTheFullBracket)
{
    // the third widening would reach 3.45 ns, so it is judged at the end of the full bracket instead
    Boundary fake{{3.26e-9}};
    auto results = bisect_all({{capture_low, capture_high, 3.0e-9, "clamped"}}, std::ref(fake));
    ASSERT_GE(fake.batches.size(), 4u);
    EXPECT_NEAR(fake.batches[3].at(0).offset, capture_high, 1e-18);
    expect_on_boundary(results[0], 3.26e-9);
}

TEST(Bisection, MissPastTheFullBracketFails)
{
    auto message = [](Boundary fake, const BisectionStart &start) -> std::string {
        try {
            bisect_all({start}, std::ref(fake));
        } catch (const RunError &error) {
            return error.what();
        }
        return "no error";
    };
    EXPECT_NE(message(Boundary{{3.5e-9}}, {capture_low, capture_high, 3.0e-9, "setup point (3, 3)"})
                  .find("setup point (3, 3)"),
              std::string::npos);
    EXPECT_NE(message(Boundary{{-4e-9}}, {capture_low, capture_high, -3.0e-9, "hold point (0, 1)"})
                  .find("hold point (0, 1)"),
              std::string::npos);

    // a pulse that passes at its predicted bracket's lower end of 0 ns is never tried at a negative width
    Boundary pulse{{-0.1e-9}};
    EXPECT_THROW(bisect_all({{0, bisection_span, 20e-12, "pulse"}}, std::ref(pulse)), RunError);
    EXPECT_EQ(pulse.calls, 1);
    for (auto &trial : pulse.batches.at(0))
        EXPECT_GE(trial.offset, 0);
}

TEST(DifferencedBisection, FivePicosecondsEitherSideHalvedToAHundredth)
{
    // 10 ps halved ten times is 9.8 fs
    Boundary fake{{1.00337e-9}};
    auto results = bisect_all({{capture_low, capture_high, 1e-9, "smooth"}}, std::ref(fake), differenced_rule);
    ASSERT_EQ(results.size(), 1u);
    ASSERT_EQ(fake.batches.at(0).size(), 2u);
    EXPECT_NEAR(fake.batches[0][0].offset, 0.995e-9, 1e-18);
    EXPECT_NEAR(fake.batches[0][1].offset, 1.005e-9, 1e-18);
    EXPECT_EQ(fake.trials, 2 + 10);
    EXPECT_TRUE(results[0].held);
    EXPECT_LE(results[0].bracket.width(), 0.01e-12);
    EXPECT_GE(results[0].bracket.pass, 1.00337e-9);
    EXPECT_LT(results[0].bracket.fail, 1.00337e-9);
    EXPECT_FALSE(results[0].bracket.resolved(0.001e-12));
}

TEST(DifferencedBisection, AMissGoesToTheFullBracketAtOnce)
{
    // two passes and two fails of the 10 ps bracket, each replaced by both ends of the full bracket in one batch
    for (double boundary : {0.98e-9, 1.2e-9}) {
        Boundary fake{{boundary}};
        auto results = bisect_all({{capture_low, capture_high, 1e-9, "cliff"}}, std::ref(fake), differenced_rule);
        ASSERT_GE(fake.batches.size(), 2u);
        ASSERT_EQ(fake.batches[1].size(), 2u);
        EXPECT_EQ(fake.batches[1][0].offset, capture_low);
        EXPECT_EQ(fake.batches[1][1].offset, capture_high);
        // 6.5536 ns to 0.01 ps is 20 halvings
        EXPECT_EQ(fake.trials, 2 + 2 + 20);
        EXPECT_FALSE(results[0].held);
        EXPECT_LE(results[0].bracket.width(), 0.01e-12);
        EXPECT_GE(results[0].bracket.pass, boundary);
        EXPECT_LT(results[0].bracket.fail, boundary);
    }
}

TEST(DifferencedBisection, FullBracketWithTwoPassesOrTwoFailsFails)
{
    auto message = [](double boundary, bool above) -> std::string {
        Boundary fake{{boundary}, above};
        try {
            bisect_all({{capture_low, capture_high, 1e-9, "setup D fall (3, 3) XP5 +20 mV"}}, std::ref(fake),
                       differenced_rule);
        } catch (const RunError &error) {
            return error.what();
        }
        return "no error";
    };
    // every offset passes, then none does
    std::string passes = message(-4e-9, true);
    std::string fails = message(4e-9, true);
    EXPECT_NE(passes.find("XP5 +20 mV"), std::string::npos) << passes;
    EXPECT_NE(passes.find("both ends"), std::string::npos) << passes;
    EXPECT_NE(passes.find("full bracket"), std::string::npos) << passes;
    EXPECT_NE(fails.find("neither end"), std::string::npos) << fails;
}

TEST(DifferencedBisection, FailedRunFails)
{
    // on the start pair, on the full bracket and while halving
    for (int failing : {1, 2, 3}) {
        Boundary fake{{1.2e-9}};
        int calls = 0;
        BatchJudge judge = [&](const std::vector<Trial> &trials) {
            if (++calls == failing)
                throw RunError("deck 3 of XP5 +20 mV: ngspice exited with status 1");
            return fake(trials);
        };
        try {
            bisect_all({{capture_low, capture_high, 1e-9, "cliff"}}, judge, differenced_rule);
            ADD_FAILURE() << "no error on batch " << failing;
        } catch (const RunError &error) {
            EXPECT_NE(std::string(error.what()).find("ngspice exited"), std::string::npos);
        }
    }
}

TEST(Bisection, JudgeErrorPropagates)
{
    // on the start pair, while widening and while halving
    for (int failing : {1, 2, 6}) {
        Boundary fake{{1.4321e-9}};
        int calls = 0;
        BatchJudge judge = [&](const std::vector<Trial> &trials) {
            if (++calls == failing)
                throw RunError("ngspice failed on batch " + std::to_string(calls));
            return fake(trials);
        };
        try {
            bisect_all({{capture_low, capture_high, 1e-9, "point"}}, judge);
            ADD_FAILURE() << "no error at batch " << failing;
        } catch (const RunError &error) {
            EXPECT_EQ(std::string(error.what()), "ngspice failed on batch " + std::to_string(failing));
        }
        EXPECT_EQ(calls, failing);
    }
}

namespace {

std::vector<double> slews = {0.0186, 0.51636, 1.263, 2.5074};

LibertyHeader grid_header()
{
    LibertyHeader header;
    header.templates.push_back({"lu_table_template", constraint_template,
                                {"constrained_pin_transition", "related_pin_transition"}, {slews, slews}});
    header.templates.push_back({"lu_table_template", pulse_template, {"constrained_pin_transition"}, {slews}});
    return header;
}

// the latch, with a second state on the rising setup so that a 4x4 table has two
CellSpec two_state_latch()
{
    CellSpec spec = read_cell_specs(source / "config/cells.toml").at("sg13g2_dlhrq_1");
    Stimulus extra = spec.constraints.at(0).edges.at(0).states.at(0);
    spec.constraints[0].edges[0].states.push_back(extra);
    return spec;
}

std::vector<BisectionStart> full_starts(const std::vector<ConstraintJob> &jobs)
{
    std::vector<BisectionStart> starts;
    for (size_t k = 0; k < jobs.size(); ++k) {
        auto [low, high] = start_offsets(check_of(jobs[k].constraint->timing_type));
        starts.push_back({low, high, std::nullopt, "job " + std::to_string(k)});
    }
    return starts;
}

size_t constraint_index(const CellSpec &spec, const ConstraintJob &job)
{
    return static_cast<size_t>(job.constraint - spec.constraints.data());
}

// a boundary in ns that differs at every point, with a cross term that the bilinear prediction misses by 11 ps and
// row and column steps that make the first row and column miss on either side
double boundary_ns(const CellSpec &spec, const ConstraintJob &job)
{
    size_t c = constraint_index(spec, job);
    double column_step = c % 2 ? -0.09 : 0.043;
    double i = static_cast<double>(job.row), j = static_cast<double>(job.column);
    return 0.05 + 0.1 * static_cast<double>(c) + 0.2 * static_cast<double>(job.state)
           + 0.004 * static_cast<double>(job.edge) + 0.07 * i + column_step * j + 0.011 * i * j + 0.0007 * i * i;
}

using PointKey = std::tuple<const ConstraintSpec *, size_t, size_t, size_t, size_t>;

PointKey point_of(const ConstraintJob &job) { return {job.constraint, job.edge, job.state, job.row, job.column}; }

// base tables whose every state keeps its own values, the largest over the states written as usual
CellTables base_tables(const CellSpec &spec, const std::vector<ConstraintJob> &jobs, const std::string &corner)
{
    CellTables base;
    base.cell = spec.name;
    base.corner = corner;
    base.constraints = empty_constraint_tables(spec, base.corner, slews, slews, slews);
    for (auto &job : jobs) {
        ConstraintTable &table = base.constraints.at(constraint_index(spec, job))
                                     .tables.at(constraint_table_name(job.constraint->edges[job.edge]));
        table.state_values.at(job.state).at(job.row).at(job.column) = boundary_ns(spec, job);
    }
    take_largest_states(base.constraints);
    return base;
}

// every job's first and last batch, and its first two offsets
struct Schedule {
    std::vector<int> first;
    std::vector<int> last;
    std::vector<std::vector<double>> opening;
};

Schedule schedule_of(const Boundary &fake, size_t jobs)
{
    Schedule schedule{std::vector<int>(jobs, -1), std::vector<int>(jobs, -1), std::vector<std::vector<double>>(jobs)};
    for (size_t b = 0; b < fake.batches.size(); ++b)
        for (auto &trial : fake.batches[b]) {
            if (schedule.first.at(trial.start) < 0)
                schedule.first[trial.start] = static_cast<int>(b);
            schedule.last[trial.start] = static_cast<int>(b);
            if (schedule.opening[trial.start].size() < 2)
                schedule.opening[trial.start].push_back(trial.offset);
        }
    return schedule;
}

}

TEST(ConstraintWaves, GridPredictionFromTheFinishedNeighbours)
{
    std::vector<std::vector<std::optional<double>>> done = {{0.11e-9, 0.23e-9, 0.37e-9, 0.52e-9},
                                                            {0.19e-9, 0.34e-9, 0.46e-9, 0.71e-9},
                                                            {0.29e-9, 0.41e-9, 0.63e-9, std::nullopt}};
    EXPECT_FALSE(grid_prediction(done, 0, 0).has_value());
    EXPECT_NEAR(*grid_prediction(done, 0, 2), 0.23e-9, 1e-18);
    EXPECT_NEAR(*grid_prediction(done, 0, 3), 0.37e-9, 1e-18);
    EXPECT_NEAR(*grid_prediction(done, 2, 0), 0.19e-9, 1e-18);
    EXPECT_NEAR(*grid_prediction(done, 3, 0), 0.29e-9, 1e-18);
    EXPECT_NEAR(*grid_prediction(done, 1, 1), (0.19 + 0.23 - 0.11) * 1e-9, 1e-18);
    EXPECT_NEAR(*grid_prediction(done, 2, 3), (0.63 + 0.71 - 0.46) * 1e-9, 1e-18);
    EXPECT_NEAR(*grid_prediction(done, 2, 1), (0.29 + 0.34 - 0.19) * 1e-9, 1e-18);

    // a pulse width table has one column
    std::vector<std::vector<std::optional<double>>> pulse = {{0.08e-9}, {0.15e-9}, {0.27e-9}};
    EXPECT_NEAR(*grid_prediction(pulse, 3, 0), 0.27e-9, 1e-18);
    EXPECT_NEAR(*grid_prediction(pulse, 1, 0), 0.08e-9, 1e-18);
}

TEST(ConstraintWaves, GridPredictionBeforeItsNeighboursFails)
{
    std::vector<std::vector<std::optional<double>>> done = {{0.11e-9, 0.23e-9, std::nullopt},
                                                            {0.19e-9, std::nullopt, std::nullopt}};
    EXPECT_THROW(grid_prediction(done, 1, 2), std::logic_error);
    EXPECT_THROW(grid_prediction(done, 2, 1), std::logic_error);
    EXPECT_THROW(grid_prediction(done, 0, 3), std::logic_error);
    EXPECT_THROW(grid_prediction(done, 4, 0), std::logic_error);
}

TEST(ConstraintWaves, NoPointStartsBeforeItsPredecessors)
{
    CellSpec spec = two_state_latch();
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grid_header());
    std::vector<BisectionStart> starts = full_starts(jobs);
    Boundary fake;
    for (auto &job : jobs)
        fake.limits.push_back(boundary_ns(spec, job) * 1e-9);
    std::vector<BisectionResult> results = bisect_jobs(jobs, starts, nullptr, std::ref(fake));
    ASSERT_EQ(results.size(), jobs.size());
    Schedule schedule = schedule_of(fake, jobs.size());

    std::map<PointKey, size_t> index;
    for (size_t k = 0; k < jobs.size(); ++k)
        index[point_of(jobs[k])] = k;
    auto neighbour = [&](const ConstraintJob &job, size_t row, size_t column) {
        return index.at({job.constraint, job.edge, job.state, row, column});
    };
    auto value = [&](size_t k) { return results[k].bracket.pass; };

    long predicted = 0, held = 0, expected_held = 0;
    std::map<size_t, int> wave_start;
    for (size_t k = 0; k < jobs.size(); ++k) {
        const ConstraintJob &job = jobs[k];
        expect_on_boundary(results[k], fake.limits[k]);
        ASSERT_EQ(schedule.opening[k].size(), 2u);

        // every table's points of one wave start in the same batch
        size_t wave = job.row + job.column;
        if (!wave_start.count(wave))
            wave_start[wave] = schedule.first[k];
        EXPECT_EQ(schedule.first[k], wave_start[wave]) << k;

        std::vector<size_t> before;
        if (job.row > 0)
            before.push_back(neighbour(job, job.row - 1, job.column));
        if (job.column > 0)
            before.push_back(neighbour(job, job.row, job.column - 1));
        if (job.row > 0 && job.column > 0)
            before.push_back(neighbour(job, job.row - 1, job.column - 1));
        for (size_t earlier : before)
            EXPECT_LT(schedule.last[earlier], schedule.first[k]) << k << " after " << earlier;

        std::optional<double> prediction;
        if (job.row > 0 && job.column > 0)
            prediction = value(neighbour(job, job.row, job.column - 1)) + value(neighbour(job, job.row - 1, job.column))
                         - value(neighbour(job, job.row - 1, job.column - 1));
        else if (job.column > 0)
            prediction = value(neighbour(job, 0, job.column - 1));
        else if (job.row > 0)
            prediction = value(neighbour(job, job.row - 1, 0));

        EXPECT_EQ(results[k].predicted, prediction.has_value());
        if (!prediction) {
            EXPECT_EQ(schedule.opening[k][0], starts[k].low);
            EXPECT_EQ(schedule.opening[k][1], starts[k].high);
            continue;
        }
        auto [low, high] = predicted_bracket(*prediction, starts[k].low, starts[k].high);
        EXPECT_NEAR(schedule.opening[k][0], low, 1e-18) << k;
        EXPECT_NEAR(schedule.opening[k][1], high, 1e-18) << k;
        ++predicted;
        held += results[k].held;
        expected_held += low < fake.limits[k] && fake.limits[k] <= high;
    }
    EXPECT_EQ(wave_start.size(), 7u);
    EXPECT_EQ(predicted, static_cast<long>(jobs.size()) - 11);
    EXPECT_EQ(held, expected_held);
    EXPECT_GT(held, 0);
    EXPECT_LT(held, predicted);
}

TEST(ConstraintWaves, AgedPredictionFromTheSameBaseState)
{
    CellSpec spec = two_state_latch();
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grid_header());
    CellTables base = base_tables(spec, jobs, "typ_1p20V_125C");

    // the aged boundary lies 12.3 ps above the base value of its own state
    Boundary fake;
    for (auto &job : jobs)
        fake.limits.push_back(boundary_ns(spec, job) * 1e-9 + 12.3e-12);
    std::vector<BisectionResult> results = bisect_jobs(jobs, full_starts(jobs), &base, std::ref(fake));
    ASSERT_EQ(results.size(), jobs.size());
    Schedule schedule = schedule_of(fake, jobs.size());

    // a single wave in which every bracket holds
    EXPECT_EQ(fake.batches.at(0).size(), 2 * jobs.size());
    EXPECT_EQ(fake.calls, 1 + 10);
    size_t lower_states = 0;
    for (size_t k = 0; k < jobs.size(); ++k) {
        const ConstraintJob &job = jobs[k];
        EXPECT_TRUE(results[k].predicted);
        EXPECT_TRUE(results[k].held);
        expect_on_boundary(results[k], fake.limits[k]);
        const ConstraintTable &table = base.constraints.at(constraint_index(spec, job))
                                           .tables.at(constraint_table_name(job.constraint->edges[job.edge]));
        double own = table.state_values.at(job.state).at(job.row).at(job.column) * 1e-9;
        EXPECT_NEAR(schedule.opening[k].at(0), own - prediction_margin, 1e-18) << k;
        EXPECT_NEAR(schedule.opening[k].at(1), own + prediction_margin, 1e-18) << k;
        if (table.state[job.row][job.column] != static_cast<int>(job.state)) {
            ++lower_states;
            EXPECT_LT(own, table.values[job.row][job.column] * 1e-9 - prediction_margin);
        }
    }
    // state 0 of the two-state setup table and of both pulse widths lies below the largest
    EXPECT_EQ(lower_states, 16u + 4u + 4u);
}

TEST(ConstraintWaves, AgedPredictionNeedsEveryStateOfTheBase)
{
    CellSpec spec = two_state_latch();
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, grid_header());
    CellTables base = base_tables(spec, jobs, "typ_1p20V_125C");
    EXPECT_EQ(base_predictions(jobs, base).size(), jobs.size());

    // the two-state setup table keeping one state, or none
    CellTables one_state = base;
    one_state.constraints[0].tables.at("rise_constraint").state_values.pop_back();
    EXPECT_THROW(base_predictions(jobs, one_state), InputError);
    CellTables none = base;
    none.constraints[0].tables.at("rise_constraint").state_values.clear();
    EXPECT_THROW(base_predictions(jobs, none), InputError);
    EXPECT_THROW(bisect_jobs(jobs, full_starts(jobs), &none, [](const std::vector<Trial> &trials) {
                     return std::vector<bool>(trials.size(), true);
                 }),
                 InputError);

    // a missing table, a copy from another corner, another grid
    CellTables missing = base;
    missing.constraints[1].tables.erase("fall_constraint");
    EXPECT_THROW(base_predictions(jobs, missing), InputError);
    CellTables copied = base;
    copied.constraints[2].corner = "typ_1p20V_25C";
    EXPECT_THROW(base_predictions(jobs, copied), InputError);
    CellTables regridded = base;
    regridded.constraints[3].tables.at("rise_constraint").index2[2] = 1.5;
    EXPECT_THROW(base_predictions(jobs, regridded), InputError);
}
