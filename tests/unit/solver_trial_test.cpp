#include <gtest/gtest.h>

#include <atomic>
#include <cmath>
#include <iostream>
#include <map>

#include "constraints/bisect.h"
#include "constraints/constrain.h"
#include "constraints/sensitivity.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "kit/kit.h"
#include "solver/arc.h"
#include "solver/bracket.h"
#include "verify/constraint_gate.h"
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

// one failure in the solver, one full bracket without a pass and fail pair and one reference that does not switch
// each leave their own entry without a value, and the others finish
TEST(SolverBisection, EachEntryFailsAlone)
{
    Latch latch;
    const Corner &corner = latch.config.corner("typ_1p20V_125C");
    double vdd = corner.vdd;

    // boundaries by constrained slew, in s
    std::map<double, double> boundaries = {{0.0186, 37.1234e-12}, {0.51636, -12.345e-12}, {1.263, 3.0e-9},
                                           {2.5074, 0.1e-9}};
    std::vector<PlacedBisection> entries;
    auto add = [&](const std::string &timing_type, double slew) {
        ConstraintJob job = latch.job(timing_type, "rise", slew, 0.0186);
        auto [low, high] = start_offsets(check_of(timing_type));
        BisectionStart start{low, high, 1e-9, timing_type + " " + std::to_string(slew)};
        start.margin = solver_margin;
        entries.push_back({job, "", start});
    };
    add("setup_falling", 0.0186);     // finishes
    add("hold_falling", 0.51636);     // finishes
    add("setup_falling", 1.263);      // the reference at 2 ns does not switch
    add("hold_falling", 1.263);       // no pass in the full bracket
    add("setup_falling", 2.5074);     // the solver cannot finish
    add("hold_falling", 2.5074);      // not served
    std::vector<bool> served = {true, true, true, true, true, false};

    std::atomic<int> simulators{0};
    solver::OneWorker one_worker = [&](const Corner &, const std::string &) -> TrialSimulator {
        ++simulators;
        return [&](const std::vector<TrialRequest> &requests, const std::string &) {
            std::vector<TrialValues> values;
            for (auto &request : requests) {
                bool keep = check_of(request.constraint->timing_type) == Check::keep;
                if (!keep && request.constrained_slew == 2.5074)
                    throw RunError("XP3: a bias outside the table");
                double boundary = keep && request.constrained_slew == 1.263 ? 4.0e-9
                                                                            : boundaries.at(request.constrained_slew);
                bool passes = request.offset >= boundary;
                TrialValues trial;
                if (keep) {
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
    };
    std::vector<SolverBracket> brackets
        = solver::bisect_each(one_worker, corner, latch.spec, "", latch.kit.header, entries, served, 2);
    ASSERT_EQ(brackets.size(), entries.size());
    EXPECT_EQ(simulators.load(), 5);

    for (size_t k : {0u, 1u}) {
        ASSERT_TRUE(brackets[k].served);
        ASSERT_TRUE(brackets[k].centre.has_value()) << brackets[k].failure;
        double boundary = boundaries.at(entries[k].job.constrained_slew);
        EXPECT_GE(*brackets[k].centre, boundary);
        EXPECT_LE(*brackets[k].centre, boundary + bisection_resolution * (1 + 1e-6));
        EXPECT_TRUE(brackets[k].failure.empty());
    }
    std::vector<std::pair<size_t, std::string>> failures
        = {{2, "does not switch"}, {3, "neither end"}, {4, "outside the table"}};
    for (auto &[k, reason] : failures) {
        EXPECT_TRUE(brackets[k].served) << k;
        EXPECT_FALSE(brackets[k].centre.has_value()) << k;
        EXPECT_NE(brackets[k].failure.find(reason), std::string::npos) << k << ": " << brackets[k].failure;
    }
    EXPECT_FALSE(brackets[5].served);
    EXPECT_FALSE(brackets[5].centre.has_value());
    EXPECT_TRUE(brackets[5].failure.empty());

    served.pop_back();
    EXPECT_THROW(solver::bisect_each(one_worker, corner, latch.spec, "", latch.kit.header, entries, served, 2),
                 std::logic_error);
}

// a corner outside solver.corners, or checks that the solver does not serve, run nothing in the solver
TEST(SolverBisection, UncoveredCornerOrUnservedCheckRunsNothing)
{
    Latch latch;
    const Corner &corner = latch.config.corner("typ_1p20V_125C");
    std::vector<PlacedBisection> entries;
    for (auto &constraint : latch.spec.constraints)
        for (size_t e = 0; e < constraint.edges.size(); ++e) {
            ConstraintJob job = latch.job(constraint.timing_type, constraint.edges[e].edge, 0.0186, 0.0186);
            auto [low, high] = start_offsets(check_of(constraint.timing_type));
            entries.push_back({job, "", {low, high, std::nullopt, solver::check_name(latch.spec.name, constraint,
                                                                                     constraint.edges[e])}});
        }
    ASSERT_GT(entries.size(), 2u);

    Config uncovered = latch.config;
    uncovered.solver_corners = {"typ_1p20V_25C"};
    Config unserved = latch.config;
    for (auto &entry : entries)
        unserved.solver_unserved_constraints.push_back(entry.start.what);
    for (const Config *config : {&uncovered, &unserved}) {
        Runner tables(*config);
        auto work = std::make_shared<solver::BracketWork>();
        SolverBisector bisector = solver::solver_bisector(*config, latch.spec, latch.kit.cell(latch.spec.name),
                                                          latch.kit.header, tables, work);
        std::vector<SolverBracket> brackets = bisector(corner, "", entries);
        ASSERT_EQ(brackets.size(), entries.size());
        for (auto &bracket : brackets) {
            EXPECT_FALSE(bracket.served);
            EXPECT_FALSE(bracket.centre.has_value());
        }
        EXPECT_EQ(tables.transients_run() + tables.transients_cached(), 0);
        EXPECT_EQ(work->cost->transients, 0);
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
