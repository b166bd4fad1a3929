#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

#include <unistd.h>

#include "core/error.h"
#include "core/text.h"
#include "kit/kit.h"
#include "spice/runner.h"
#include "verify/constraint_check.h"
#include "verify/liberty_reader.h"

using namespace haste;
using namespace haste::verify;

namespace {

const fs::path source = HASTE_SOURCE_DIR;
const double picosecond = 1e-12;

TableName setup_name() { return {"c", "D", "CLK", "setup_rising", "rise_constraint"}; }
TableName pulse_name() { return {"c", "CLK", "CLK", "min_pulse_width", "rise_constraint"}; }

// every corner differs, so that a wrong interval or axis shows
ConstraintTableRead small_table()
{
    ConstraintTableRead table;
    table.index1 = {0.1, 0.5, 1.5};
    table.index2 = {0.2, 0.6, 1.0};
    table.values = {{1, 2, 4}, {3, 7, 8}, {5, 6, 11}};
    return table;
}

ConstraintTableRead pulse_table()
{
    ConstraintTableRead table;
    table.index1 = {0.1, 0.5, 1.3};
    table.values = {{0.1}, {0.3}, {0.7}};
    return table;
}

BetweenPoint at(double constrained, double related)
{
    BetweenPoint point;
    point.constrained = constrained;
    point.related = related;
    return point;
}

// a setup point at 100 ps with a 5 ps bound and one capture state per boundary
PointResult point_with(size_t states)
{
    PointResult point;
    point.name = setup_name();
    point.written = 0.1;
    point.margin = bound_of("setup_rising", point.written);
    point.states.resize(states);
    for (auto &state : point.states)
        state.criterion = Criterion::capture;
    return point;
}

// each state of each check passes from its own boundary in s on
TrialRun fake_trials(const std::vector<std::vector<double>> &boundaries, int *batches = nullptr)
{
    return [boundaries, batches](const std::vector<Probe> &probes) {
        if (batches)
            ++*batches;
        std::vector<std::vector<TrialVerdict>> verdicts;
        for (auto &probe : probes) {
            std::vector<TrialVerdict> states;
            for (double boundary : boundaries.at(probe.check)) {
                TrialVerdict verdict;
                verdict.pass = probe.offset >= boundary;
                states.push_back(verdict);
            }
            verdicts.push_back(states);
        }
        return verdicts;
    };
}

BetweenResult judged(const std::vector<double> &boundaries)
{
    return judge_between({point_with(boundaries.size())}, fake_trials({boundaries})).at(0);
}

BatchTrial boundary_at(double boundary, int *batches = nullptr)
{
    return [boundary, batches](const std::vector<Probe> &probes) {
        if (batches)
            ++*batches;
        std::vector<bool> passed;
        for (auto &probe : probes)
            passed.push_back(probe.offset >= boundary);
        return passed;
    };
}

}

TEST(BetweenCheck, ReadsOffTheGridInBothAxes)
{
    PointResult point = read_between(small_table(), setup_name(), at(0.2, 0.5), "inline");
    EXPECT_DOUBLE_EQ(point.pin_slew, 0.2);
    EXPECT_DOUBLE_EQ(point.related_slew, 0.5);
    // rows at 0.5: 1.75 and 6, then a quarter of the way from 0.1 to 0.5
    EXPECT_NEAR(point.written, 2.8125, 1e-12);
    EXPECT_DOUBLE_EQ(point.margin, 5 * picosecond);

    EXPECT_NEAR(read_between(small_table(), setup_name(), at(1.5, 1.0), "inline").written, 11, 1e-12);
    EXPECT_NEAR(read_between(small_table(), setup_name(), at(0.1, 0.2), "inline").written, 1, 1e-12);
}

TEST(BetweenCheck, ReadsTheCentreOfTheLastInterval)
{
    BetweenPoint last = parse_between_point("last");
    EXPECT_TRUE(last.last);
    PointResult point = read_between(small_table(), setup_name(), last, "inline");
    EXPECT_DOUBLE_EQ(point.pin_slew, 1.0);
    EXPECT_DOUBLE_EQ(point.related_slew, 0.8);
    // rows at 0.8: 7.5 and 8.5
    EXPECT_NEAR(point.written, 8.0, 1e-12);
}

TEST(BetweenCheck, ReadsAPulseTableAtItsOwnSlew)
{
    PointResult point = read_between(pulse_table(), pulse_name(), at(0.3, 2.0), "inline");
    EXPECT_DOUBLE_EQ(point.pin_slew, 0.3);
    EXPECT_DOUBLE_EQ(point.related_slew, 0.3);
    EXPECT_NEAR(point.written, 0.2, 1e-12);
    EXPECT_NEAR(point.margin, 10 * picosecond, 1e-18);

    PointResult last = read_between(pulse_table(), pulse_name(), parse_between_point("last"), "inline");
    EXPECT_DOUBLE_EQ(last.pin_slew, 0.9);
    EXPECT_NEAR(last.written, 0.5, 1e-12);
}

TEST(BetweenCheck, BoundOfEachKind)
{
    EXPECT_DOUBLE_EQ(bound_of("min_pulse_width", 0.030), 2 * picosecond);
    EXPECT_DOUBLE_EQ(bound_of("min_pulse_width", 0.100), 5 * picosecond);
    EXPECT_DOUBLE_EQ(bound_of("min_pulse_width", 0.039), 2 * picosecond);
    EXPECT_NEAR(bound_of("min_pulse_width", 0.041), 2.05 * picosecond, 1e-18);
    for (const char *type : {"setup_rising", "hold_falling", "recovery_rising", "removal_falling"}) {
        EXPECT_DOUBLE_EQ(bound_of(type, 0.3), 5 * picosecond) << type;
        EXPECT_DOUBLE_EQ(bound_of(type, -0.12), 5 * picosecond) << type;
    }
}

TEST(BetweenCheck, PointOutsideTheTableFails)
{
    EXPECT_THROW(read_between(small_table(), setup_name(), at(0.05, 0.5), "inline"), InputError);
    EXPECT_THROW(read_between(small_table(), setup_name(), at(1.6, 0.5), "inline"), InputError);
    EXPECT_THROW(read_between(small_table(), setup_name(), at(0.3, 0.1), "inline"), InputError);
    EXPECT_THROW(read_between(small_table(), setup_name(), at(0.3, 1.2), "inline"), InputError);
    EXPECT_THROW(read_between(pulse_table(), pulse_name(), at(1.4, 0.3), "inline"), InputError);

    // a table with the other count of indices, or one point only, has nothing to read
    EXPECT_THROW(read_between(small_table(), pulse_name(), at(0.3, 0.3), "inline"), InputError);
    EXPECT_THROW(read_between(pulse_table(), setup_name(), at(0.3, 0.3), "inline"), InputError);
    ConstraintTableRead single = pulse_table();
    single.index1 = {0.1};
    single.values = {{0.1}};
    EXPECT_THROW(read_between(single, pulse_name(), at(0.1, 0.1), "inline"), InputError);
}

TEST(BetweenCheck, GarbledPointFails)
{
    BetweenPoint point = parse_between_point("0.3,0.9");
    EXPECT_FALSE(point.last);
    EXPECT_DOUBLE_EQ(point.constrained, 0.3);
    EXPECT_DOUBLE_EQ(point.related, 0.9);
    for (const char *text : {"0.3", "0.3,x", "0.3,0.9,1", "", ",", "0.3,", "last,0.9", "nan,0.9", "0.3 0.9"})
        EXPECT_THROW(parse_between_point(text), InputError) << text;
}

TEST(BetweenCheck, LibraryWithoutTheTableFails)
{
    Config config = load_config(source / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_between_missing_" + std::to_string(::getpid()));
    Runner runner(config);
    CheckRequest request;
    request.corner = config.corner("typ_1p20V_125C");
    request.cell = "sg13g2_dlhrq_1";
    request.subckt = read_subckts(config.cell_spice(), {request.cell}).at(request.cell).subckt;
    request.deck = source / "decks/constraint_check.sp";

    // the case holds the latch's setup tables alone
    LibertyGroup library = read_liberty(source / "tests/cases/constraint_check/setup_written.lib");
    std::string message;
    try {
        check_between(runner, library, request, parse_between_point("0.3,0.9"));
    } catch (const InputError &error) {
        message = error.what();
    }
    EXPECT_NE(message.find("hold_falling"), std::string::npos) << message;
    EXPECT_EQ(runner.transients_run(), 0);
    fs::remove_all(config.build);
}

TEST(BetweenCheck, JustPastEachLimit)
{
    double v = 0.1e-9;
    EXPECT_TRUE(judged({v - 4.9 * picosecond}).within());
    EXPECT_TRUE(judged({v + 4.9 * picosecond}).within());

    BetweenResult low = judged({v - 5.1 * picosecond});
    EXPECT_FALSE(low.within());
    EXPECT_TRUE(low.point.passes_above());
    EXPECT_FALSE(low.point.fails_below());
    ASSERT_TRUE(low.boundary);
    EXPECT_NEAR(low.error(), 5.1, 0.1);

    BetweenResult high = judged({v + 5.1 * picosecond});
    EXPECT_FALSE(high.within());
    EXPECT_FALSE(high.point.passes_above());
    ASSERT_TRUE(high.boundary);
    EXPECT_NEAR(high.error(), -5.1, 0.1);

    EXPECT_FALSE(judged({v}).boundary);
    EXPECT_THROW(judged({v}).error(), InputError);
}

TEST(BetweenCheck, LargestStateBoundaryIsJudged)
{
    double v = 0.1e-9;
    auto both_orders = [&](double first, double second) {
        return std::vector<std::vector<double>>{{v + first * picosecond, v + second * picosecond},
                                                {v + second * picosecond, v + first * picosecond}};
    };
    for (auto &boundaries : both_orders(-8, 1))
        EXPECT_TRUE(judged(boundaries).within());
    for (auto &boundaries : both_orders(-9, -6)) {
        BetweenResult result = judged(boundaries);
        EXPECT_FALSE(result.within());
        EXPECT_NEAR(result.error(), 6, 0.1);
    }
    for (auto &boundaries : both_orders(-1, 7)) {
        BetweenResult result = judged(boundaries);
        EXPECT_FALSE(result.within());
        EXPECT_NEAR(result.error(), -7, 0.1);
    }
}

TEST(BetweenCheck, MissesAreBisectedTogether)
{
    double v = 0.1e-9;
    int batches = 0;
    std::vector<PointResult> points = {point_with(1), point_with(2), point_with(1)};
    auto results = judge_between(
        points, fake_trials({{v + 12 * picosecond}, {v, v - 1 * picosecond}, {v - 12 * picosecond}}, &batches));
    ASSERT_EQ(results.size(), 3u);
    EXPECT_NEAR(results[0].error(), -12, 0.1);
    EXPECT_TRUE(results[1].within());
    EXPECT_NEAR(results[2].error(), 12, 0.1);

    // one batch at the bound, one widening each, then seven halvings of a 10 ps bracket
    EXPECT_EQ(batches, 9);

    std::string text = describe(results[0]);
    EXPECT_NE(text.find("written 0.1 ns, +5 ps FAILS, -5 ps fails, WRONG, ngspice 0.11"), std::string::npos) << text;
    EXPECT_NE(text.find(" ns, error -1"), std::string::npos) << text;
    EXPECT_EQ(text.find('\n'), text.find("\n    state 0 (capture): +5 ps fail, -5 ps fail")) << text;
    EXPECT_EQ(describe(results[1]).find("ngspice"), std::string::npos);
}

TEST(BetweenCheck, BisectionEndsWithinItsResolution)
{
    double boundary = 123.45 * picosecond;
    int batches = 0;
    auto found = find_boundaries({{boundary - 7 * picosecond, boundary + 3 * picosecond, true, true, "held"}},
                                 boundary_at(boundary, &batches));
    ASSERT_EQ(found.size(), 1u);
    EXPECT_NEAR(found[0], boundary, bisection_resolution);
    EXPECT_EQ(batches, 7);
}

TEST(BetweenCheck, BisectionWidensABracketThatDoesNotHold)
{
    double boundary = 123.45 * picosecond;
    int batches = 0;
    auto found = find_boundaries({{boundary + 20 * picosecond, boundary + 30 * picosecond, false, true, "above"},
                                  {boundary - 50 * picosecond, boundary - 40 * picosecond, true, false, "below"}},
                                 boundary_at(boundary, &batches));
    ASSERT_EQ(found.size(), 2u);
    EXPECT_NEAR(found[0], boundary, bisection_resolution);
    EXPECT_NEAR(found[1], boundary, bisection_resolution);
    EXPECT_GT(batches, 7);

    // a boundary far beyond the doublings fails instead of ending at the widest bracket
    EXPECT_THROW(find_boundaries({{0, 10 * picosecond, true, false, "never"}}, boundary_at(1.0)), RunError);
}

TEST(BetweenCheck, FailedTrialFailsTheCheck)
{
    BatchTrial broken = [](const std::vector<Probe> &) -> std::vector<bool> { throw RunError("ngspice stopped"); };
    EXPECT_THROW(find_boundaries({{0, 10 * picosecond, true, false, "x"}}, broken), RunError);

    BatchTrial short_batch = [](const std::vector<Probe> &) { return std::vector<bool>{}; };
    EXPECT_THROW(find_boundaries({{0, 10 * picosecond, true, false, "x"}}, short_batch), RunError);

    // the trials at the bound run, then the first bisection step fails
    int calls = 0;
    TrialRun second_fails = [&](const std::vector<Probe> &probes) {
        if (++calls > 1)
            throw RunError("ngspice stopped");
        return fake_trials({{0.1e-9 + 9 * picosecond}})(probes);
    };
    EXPECT_THROW(judge_between({point_with(1)}, second_fails), RunError);

    TrialRun lost_state = [](const std::vector<Probe> &probes) {
        return std::vector<std::vector<TrialVerdict>>(probes.size());
    };
    EXPECT_THROW(judge_between({point_with(1)}, lost_state), RunError);
}

// a grid point of the latch's setup moved 12 ps up is read there, misses, and is bisected back to ngspice's own value,
// which the written value holds within 0.5 ps
TEST(SpiceBetweenCheck, MovedSetupIsBisectedToItsBoundary)
{
    Config config = load_config(source / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_spice_between_" + std::to_string(::getpid()));
    config.jobs = 2;
    Runner runner(config);

    CheckRequest request;
    request.corner = config.corner("typ_1p20V_125C");
    request.cell = "sg13g2_dlhrq_1";
    request.subckt = read_subckts(config.cell_spice(), {request.cell}).at(request.cell).subckt;
    request.deck = source / "decks/constraint_check.sp";
    CheckDefinition setup;
    for (auto &check : check_definitions(request.cell))
        if (check.name.pin == "D" && check.name.timing_type == "setup_falling" && check.name.table == "rise_constraint")
            setup = check;

    std::string text = read_text(source / "tests/cases/constraint_check/setup_written.lib");
    ASSERT_NE(text.find("\"0.0989, "), std::string::npos);
    LibertyGroup moved = parse_liberty(replace_all(text, "\"0.0989, ", "\"0.1109, "), "moved");
    auto results = check_between_tables(runner, moved, request, at(0.0186, 0.0186), {setup});
    long transients = runner.transients_run();
    fs::remove_all(config.build);

    ASSERT_EQ(results.size(), 1u);
    std::cout << describe(results[0]) << "\n" << transients << " transients\n";
    EXPECT_DOUBLE_EQ(results[0].point.written, 0.1109);
    EXPECT_FALSE(results[0].within());
    ASSERT_TRUE(results[0].boundary);
    EXPECT_NEAR(*results[0].boundary, 0.0989, 0.00055);
    EXPECT_NEAR(results[0].error(), 12.0, 0.55);
    EXPECT_LE(transients, 12);
}
