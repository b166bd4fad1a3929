#include <gtest/gtest.h>

#include <functional>
#include <utility>

#include "constraints/bisect.h"
#include "core/error.h"

using namespace haste;

namespace {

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
