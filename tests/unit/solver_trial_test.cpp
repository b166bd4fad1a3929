#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

#include "constraints/bisect.h"
#include "constraints/constrain.h"
#include "constraints/sensitivity.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "kit/kit.h"
#include "solver/arc.h"
#include "solver/constraint_gate.h"
#include "solver/trial.h"

using namespace haste;

namespace {

const fs::path project = HASTE_SOURCE_DIR;

struct Latch {
    Config config;
    Kit kit;
    CellSpec spec;

    Latch()
    {
        config = load_config(project / "config/haste.toml");
        config.jobs = 2;
        kit = read_kit(config);
        spec = load_cell_spec(config, "sg13g2_dlhrq_1");
    }

    ConstraintJob job(const std::string &timing_type, const std::string &edge, double slew, double related) const
    {
        for (auto &constraint : spec.constraints)
            for (size_t e = 0; e < constraint.edges.size(); ++e)
                if (constraint.timing_type == timing_type && constraint.edges[e].edge == edge) {
                    ConstraintJob job;
                    job.constraint = &constraint;
                    job.edge = e;
                    job.constrained_slew = slew;
                    job.related_slew = related;
                    return job;
                }
        throw InputError("no " + timing_type + " " + edge);
    }
};

// a latch whose output follows the trial's offset alone: it passes at and above the boundary
TrialSimulator synthetic(double boundary, double vdd)
{
    return [boundary, vdd](const std::vector<TrialRequest> &requests, const std::string &) {
        std::vector<TrialValues> values;
        for (auto &request : requests) {
            bool passes = request.offset >= boundary;
            TrialValues trial;
            if (check_of(request.constraint->timing_type) == Check::keep) {
                trial.high = trial.end = passes ? 0.01 * vdd : vdd;
            } else {
                trial.high = trial.low = trial.end = passes ? vdd : 0;
                if (passes)
                    trial.delay = 100e-12;
            }
            values.push_back(trial);
        }
        return values;
    };
}

solver::ConstraintGatePoint gate_point(const std::string &corner, double reference, double solver)
{
    solver::ConstraintGatePoint point;
    point.corner = corner;
    point.cell = "sg13g2_dlhrq_1";
    point.pin = "D";
    point.related_pin = "GATE";
    point.timing_type = "setup_falling";
    point.table = "rise_constraint";
    point.reference = reference;
    point.solver = solver;
    return point;
}

}

// each bisection ends with its pass no more than one step above the boundary and its fail no more than one below
TEST(SolverBisection, SyntheticBoundaryWithinOneStep)
{
    Latch latch;
    const Corner &corner = latch.config.corner("typ_1p20V_125C");
    double boundary = 37.1234e-12;
    TrialSimulator simulate = synthetic(boundary, corner.vdd);

    for (const char *timing_type : {"setup_falling", "hold_falling"}) {
        ConstraintJob job = latch.job(timing_type, "rise", 0.0186, 0.0186);
        auto [low, high] = start_offsets(check_of(timing_type));
        std::vector<std::pair<BisectionRule, std::optional<double>>> runs = {
            {BisectionRule{}, std::nullopt},
            {differenced_rule, boundary + 2e-12},
            {differenced_rule, boundary - 9e-12},
        };
        for (auto &[rule, prediction] : runs) {
            std::vector<PlacedBisection> entries = {{job, "", {low, high, prediction, timing_type}}};
            auto results = bisect_placed(simulate, corner, latch.spec, latch.kit.header, entries, rule, "synthetic");
            ASSERT_EQ(results.size(), 1u);
            const Bracket &bracket = results[0].bracket;
            double step = rule.resolution * (1 + 1e-6);
            EXPECT_GE(bracket.pass, boundary) << timing_type;
            EXPECT_LE(bracket.pass, boundary + step) << timing_type;
            EXPECT_LT(bracket.fail, boundary) << timing_type;
            EXPECT_GE(bracket.fail, boundary - step) << timing_type;
        }
    }
}

// one trial of the latch's setup, 12 ps before its written boundary, in ngspice and in the solver on the project's
// device tables
TEST(SpiceSolverTrial, LatchSetupTrialMatchesNgspice)
{
    Latch latch;
    const Corner &corner = latch.config.corner("typ_1p20V_125C");
    const CellNetlist &cell = latch.kit.cell(latch.spec.name);
    Runner runner(latch.config);
    solver::DeviceFactory factory = solver::tabulated_factory(solver::cell_tables(runner, corner, cell));

    ConstraintJob job = latch.job("setup_falling", "rise", 0.0186, 0.0186);
    std::vector<TrialRequest> requests = {job.at(0.111e-9)};
    TrialValues spice = run_trials(runner, corner, latch.spec, cell.subckt, latch.kit.header, requests, "trial").at(0);
    TrialValues solved = solver::solve_trials(latch.config, corner, latch.spec, cell.subckt, latch.kit.header,
                                              requests, factory, 1)
                             .at(0);

    ASSERT_TRUE(spice.delay.has_value());
    ASSERT_TRUE(solved.delay.has_value());
    std::cout << "setup rise at 111 ps: ngspice b " << spice.before << " h " << spice.high << " l " << spice.low
              << " e " << spice.end << " d " << *spice.delay * 1e12 << " ps; solver b " << solved.before << " h "
              << solved.high << " l " << solved.low << " e " << solved.end << " d " << *solved.delay * 1e12
              << " ps\n";
    EXPECT_NEAR(solved.before, spice.before, 0.01);
    EXPECT_NEAR(solved.high, spice.high, 0.01);
    EXPECT_NEAR(solved.low, spice.low, 0.01);
    EXPECT_NEAR(solved.end, spice.end, 0.01);
    EXPECT_NEAR(*solved.delay, *spice.delay, std::max(0.05 * *spice.delay, 2e-12));
    EXPECT_GT(*spice.delay, 50e-12);
}

TEST(ConstraintSensitivity, BackendKeyMissingOrUnknownFails)
{
    ConstraintSensitivity written;
    written.cell = "sg13g2_dlhrq_1";
    written.corner = "aged_10y_125C";
    written.base = "typ_1p20V_125C";
    written.command = "test";
    written.backend = "solver";
    nlohmann::json json = written;

    ConstraintSensitivity read = json.get<ConstraintSensitivity>();
    EXPECT_EQ(read.backend, "solver");
    json["backend"] = "ngspice";
    EXPECT_EQ(json.get<ConstraintSensitivity>().backend, "ngspice");

    nlohmann::json missing = json;
    missing.erase("backend");
    try {
        missing.get<ConstraintSensitivity>();
        ADD_FAILURE() << "a file without a backend was read";
    } catch (const InputError &error) {
        EXPECT_NE(std::string(error.what()).find("names no backend"), std::string::npos) << error.what();
    }
    nlohmann::json unknown = json;
    unknown["backend"] = "nokit";
    try {
        unknown.get<ConstraintSensitivity>();
        ADD_FAILURE() << "a file of an unknown backend was read";
    } catch (const InputError &error) {
        EXPECT_NE(std::string(error.what()).find("'nokit'"), std::string::npos) << error.what();
    }
    unknown["backend"] = 3;
    EXPECT_THROW(unknown.get<ConstraintSensitivity>(), InputError);
}

TEST(ConstraintGate, BoundIsFivePicoseconds)
{
    EXPECT_TRUE(gate_point("typ_1p20V_125C", 0.100, 0.10499).passes());
    EXPECT_FALSE(gate_point("typ_1p20V_125C", 0.100, 0.10501).passes());
    EXPECT_TRUE(gate_point("typ_1p20V_125C", -0.100, -0.10499).passes());
    EXPECT_FALSE(gate_point("typ_1p20V_125C", -0.100, -0.10501).passes());
    solver::ConstraintGatePoint failed = gate_point("typ_1p20V_125C", 0.1, NAN);
    failed.failure = "neither end of the start bracket passes";
    EXPECT_FALSE(failed.passes());
}

TEST(ConstraintGate, WorstPerCheckInBothOrders)
{
    auto small = gate_point("typ_1p20V_125C", 0.100, 0.101);
    auto large = gate_point("typ_1p20V_125C", 0.100, 0.097);
    auto other = gate_point("aged_10y_125C", 0.100, 0.1001);
    std::string key = "typ_1p20V_125C sg13g2_dlhrq_1 D setup_falling rise_constraint";

    auto forward = solver::worst_per_check({small, large, other});
    auto backward = solver::worst_per_check({large, small, other});
    ASSERT_EQ(forward.size(), 2u);
    EXPECT_EQ(forward.at(key), 1u);
    EXPECT_EQ(backward.at(key), 0u);
    EXPECT_EQ(forward.at("aged_10y_125C sg13g2_dlhrq_1 D setup_falling rise_constraint"), 2u);

    // a failed point outranks any error
    auto failed = gate_point("typ_1p20V_125C", 0.100, NAN);
    failed.failure = "no value";
    EXPECT_EQ(solver::worst_per_check({large, failed}).at(key), 1u);
    EXPECT_EQ(solver::worst_per_check({failed, large}).at(key), 0u);
}
