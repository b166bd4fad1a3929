#include <gtest/gtest.h>

#include <fstream>

#include "verify/compare.h"
#include "core/cell_spec.h"
#include "solver/arc.h"
#include "core/error.h"
#include "core/json_file.h"
#include "stress/enumerate.h"
#include "stress/record.h"

using namespace haste;

namespace {

fs::path root() { return fs::path(HASTE_SOURCE_DIR); }

ComparedPoint point(double direct, double model, const std::string &timing_type = "combinational")
{
    ComparedPoint made;
    made.cell = "sg13g2_dlhrq_1";
    made.related_pin = "GATE";
    made.pin = "Q";
    made.timing_type = timing_type;
    made.output = "rise";
    made.quantity = "delay";
    made.direct = direct;
    made.model = model;
    return made;
}

fs::path scratch(const std::string &name)
{
    fs::path folder = root() / "build" / "tests" / name;
    fs::create_directories(folder);
    return folder;
}

StressStates build_states() { return read_stress_states(root() / "config/stress_states.toml"); }

}

// at 100 ps the 5% term sets the bound to 5 ps
TEST(Compare, FivePercentBothSides)
{
    EXPECT_TRUE(point(0.100, 0.10499).passes());
    EXPECT_FALSE(point(0.100, 0.10501).passes());
    EXPECT_TRUE(point(0.100, 0.09501).passes());
    EXPECT_FALSE(point(0.100, 0.09499).passes());
}

// at 20 ps the 2 ps floor is larger than 5%
TEST(Compare, TwoPicosecondsBothSides)
{
    EXPECT_TRUE(point(0.020, 0.02199).passes());
    EXPECT_FALSE(point(0.020, 0.02201).passes());
    EXPECT_TRUE(point(0.020, 0.01801).passes());
    EXPECT_FALSE(point(0.020, 0.01799).passes());
}

TEST(Compare, ConstraintsTakeFivePicoseconds)
{
    EXPECT_EQ(arc_class("setup_falling"), "setup");
    EXPECT_EQ(arc_class("removal_rising"), "hold");
    EXPECT_TRUE(point(0.020, 0.02499, "hold_falling").passes());
    EXPECT_FALSE(point(0.020, 0.02501, "hold_falling").passes());
    // a flat 5 ps: no 5% term, so a 200 ps setup may not be 6 ps off
    EXPECT_TRUE(point(0.200, 0.20499, "setup_falling").passes());
    EXPECT_FALSE(point(0.200, 0.20501, "setup_falling").passes());
    EXPECT_FALSE(point(0.200, 0.19499, "setup_falling").passes());
    EXPECT_EQ(arc_class("rising_edge"), "clock to output");
    EXPECT_EQ(arc_class("clear"), "clear");
    EXPECT_THROW(arc_class("min_pulse_width"), InputError);
}

// the latch's reset release is a combinational arc with a when condition, so it takes the delay bound
TEST(Compare, ResetReleaseIsCombinational)
{
    EXPECT_EQ(arc_class("combinational_rise"), "combinational");
    EXPECT_EQ(arc_class("combinational_fall"), "combinational");
    EXPECT_TRUE(point(0.200, 0.20999, "combinational_rise").passes());
    EXPECT_FALSE(point(0.200, 0.21001, "combinational_rise").passes());
    EXPECT_THROW(arc_class("combinational_risen"), InputError);
}

TEST(Compare, NanModelMisses)
{
    EXPECT_FALSE(point(0.100, std::nan("")).passes());
}

// 3 ps of a 2 ps bound against 4 ps of a 5 ps bound, in both orders
TEST(Compare, WorstPerArcBothOrders)
{
    ComparedPoint small = point(0.020, 0.023);
    ComparedPoint large = point(0.100, 0.104);
    ComparedPoint other = point(0.100, 0.101, "clear");
    other.related_pin = "RESET_B";
    auto by_arc = [](const ComparedPoint &entry) { return entry.arc(); };

    auto first = worst_by({small, large, other}, by_arc);
    EXPECT_EQ(first.at(small.arc()), 0u);
    EXPECT_EQ(first.at(other.arc()), 2u);
    auto second = worst_by({other, large, small}, by_arc);
    EXPECT_EQ(second.at(small.arc()), 2u);
    EXPECT_EQ(second.at(other.arc()), 0u);
    EXPECT_EQ(second.size(), 2u);
}

TEST(Compare, EmptyPointListFails)
{
    EXPECT_THROW(misses({}), InputError);
    EXPECT_THROW(misses({}, Method::solver), InputError);
    EXPECT_THROW(comparison_report({}, ComparisonRun{}), InputError);
}

TEST(Compare, MissesAreListed)
{
    auto missed = misses({point(0.100, 0.101), point(0.100, 0.110), point(0.020, 0.017)});
    EXPECT_EQ(missed, (std::vector<size_t>{1, 2}));
}

TEST(Compare, MissingStatesFileFails)
{
    EXPECT_THROW(read_held_out(root() / "tests/cases/no_such_states.toml", build_states()), InputError);
}

TEST(Compare, GarbledStatesFileFails)
{
    fs::path folder = scratch("Compare.GarbledStatesFileFails");
    std::ofstream(folder / "syntax.toml") << "assumption = \"independent\"\n[[state]\nname = \"x\"\n";
    std::ofstream(folder / "probability.toml") << "assumption = \"independent\"\n[[state]]\nname = \"x\"\n"
                                                  "stored_one = 1.5\nclock_duty = 0.5\ndata_high = 0.5\n"
                                                  "reset_or_set_asserted = 0.01\nscan_enable = 0.05\n";
    EXPECT_THROW(read_held_out(folder / "syntax.toml", build_states()), InputError);
    EXPECT_THROW(read_held_out(folder / "probability.toml", build_states()), InputError);
}

TEST(Compare, BuildStateIsNotHeldOut)
{
    EXPECT_THROW(read_held_out(root() / "config/stress_states.toml", build_states()), InputError);
    EXPECT_EQ(read_held_out(root() / "tests/cases/held_out.toml", build_states()).states.size(), 8u);
}

// 1 + 2 ns/V x 0.05 V + 0.5 ns/V x 0.02 V, halfway across a sub-grid cell
TEST(Compare, EquationFourByHand)
{
    EdgeSensitivity edge;
    edge.pin = "Y";
    edge.related_pin = "A";
    edge.index1 = {0.1, 0.3};
    edge.index2 = {0.01, 0.03};
    Table2 pmos(edge.index1, edge.index2);
    pmos.values = {{1.0, 2.0}, {2.0, 3.0}};
    Table2 nmos(edge.index1, edge.index2);
    nmos.values = {{0.5, 0.5}, {0.5, 0.5}};
    edge.devices["XP0"]["delay"] = pmos;
    edge.devices["XN0"]["delay"] = nmos;
    EXPECT_NEAR(equation_four(1.0, edge, "delay", {{"XP0", 0.05}, {"XN0", 0.02}}, 0.2, 0.02), 1.11, 1e-12);
    EXPECT_THROW(equation_four(1.0, edge, "delay", {{"XP0", 0.05}}, 0.2, 0.02), InputError);
    EXPECT_THROW(equation_four(1.0, edge, "transition", {{"XP0", 0.05}, {"XN0", 0.02}}, 0.2, 0.02), InputError);
}

TEST(Compare, NearestGridPoint)
{
    std::vector<double> axis = {0.001, 0.0122, 0.0648, 0.3};
    EXPECT_EQ(nearest_index(axis, 0.27), 3u);
    EXPECT_EQ(nearest_index(axis, 0.05), 2u);
    EXPECT_EQ(nearest_index(axis, 0.004), 0u);
    EXPECT_EQ(nearest_index({1.0, 3.0}, 2.0), 0u);
}

ComparedPoint constraint_point(double direct, double model, const std::string &timing_type)
{
    ComparedPoint made = point(direct, model, timing_type);
    made.pin = "D";
    made.quantity = "constraint";
    made.slew = 0.5;
    made.related_slew = 1.9;
    return made;
}

// flat 5 ps, at a positive and at a negative constraint, for both classes and all four kinds
TEST(CompareConstraints, FivePicosecondsBothSides)
{
    for (std::string timing_type : {"setup_falling", "recovery_falling", "hold_falling", "removal_falling"})
        for (double direct : {0.120, -0.080}) {
            SCOPED_TRACE(timing_type + " at " + std::to_string(direct));
            EXPECT_TRUE(constraint_point(direct, direct + 0.00499, timing_type).passes());
            EXPECT_FALSE(constraint_point(direct, direct + 0.00501, timing_type).passes());
            EXPECT_TRUE(constraint_point(direct, direct - 0.00499, timing_type).passes());
            EXPECT_FALSE(constraint_point(direct, direct - 0.00501, timing_type).passes());
        }
    EXPECT_EQ(arc_class("recovery_falling"), "setup");
    EXPECT_EQ(arc_class("hold_falling"), "hold");
}

// 2 by 2 sub-grids whose corners all differ, read at (0.2, 0.8), a quarter along one axis and three quarters along the other
TEST(CompareConstraints, ModelByHand)
{
    ConstraintSensitivity sensitivity;
    sensitivity.cell = "sg13g2_dlhrq_1";
    auto slopes = [](const std::string &timing_type, const std::string &table, std::vector<std::vector<double>> pmos,
                     std::vector<std::vector<double>> nmos) {
        ConstraintSlopes made;
        made.pin = "D";
        made.related_pin = "GATE";
        made.timing_type = timing_type;
        made.table = table;
        made.index1 = {0.1, 0.5};
        made.index2 = {0.2, 1.0};
        made.devices["XP1"] = pmos;
        made.devices["XN2"] = nmos;
        return made;
    };
    sensitivity.tables.push_back(slopes("setup_falling", "fall_constraint", {{9, 9}, {9, 9}}, {{9, 9}, {9, 9}}));
    sensitivity.tables.push_back(slopes("setup_falling", "rise_constraint", {{1, 2}, {3, 5}}, {{-0.5, 0.25}, {0.75, -1}}));
    sensitivity.tables.push_back(slopes("hold_falling", "rise_constraint", {{7, 7}, {7, 7}}, {{7, 7}, {7, 7}}));
    std::map<std::string, double> shifts = {{"XP1", 0.04}, {"XN2", 0.01}};

    // XP1 2.4375 ns/V x 40 mV, XN2 -0.09375 ns/V x 10 mV
    double shift = constraint_shift(sensitivity, "D", "setup_falling", "rise_constraint", 0.2, 0.8, shifts);
    EXPECT_NEAR(shift, 0.0965625, 1e-12);
    EXPECT_NEAR(0.1 + shift, 0.1965625, 1e-12);

    // the base table's own value at the same point is 0.14875 ns
    CellTables base;
    base.cell = "sg13g2_dlhrq_1";
    base.corner = "typ_1p20V_125C";
    ConstraintData data;
    data.pin = "D";
    data.related_pin = "GATE";
    data.timing_type = "setup_falling";
    data.corner = base.corner;
    ConstraintTable table;
    table.index1 = {0.1, 0.5};
    table.index2 = {0.2, 1.0};
    table.values = {{0.08, 0.12}, {0.16, 0.30}};
    data.tables["rise_constraint"] = table;
    base.constraints.push_back(data);
    EXPECT_NEAR(constraint_at(base, sensitivity, "D", "setup_falling", "rise_constraint", 0.2, 0.8, shifts), 0.2453125,
                1e-12);

    EXPECT_THROW(constraint_shift(sensitivity, "D", "setup_falling", "rise_constraint", 0.2, 0.8, {{"XP1", 0.04}}),
                 InputError);
    EXPECT_THROW(constraint_shift(sensitivity, "D", "hold_falling", "fall_constraint", 0.2, 0.8, shifts), InputError);
}

// a constraint 4 ps off a 1 ps value takes 0.8 of its 5 ps bound; on the delay bound it would take 2
TEST(CompareConstraints, WorstAmongTimingPointsBothOrders)
{
    ComparedPoint delay = point(0.100, 0.1045);
    ComparedPoint transition = point(0.020, 0.0217);
    transition.quantity = "transition";
    ComparedPoint setup = constraint_point(0.001, 0.005, "setup_falling");
    ComparedPoint hold = constraint_point(-0.080, -0.0848, "hold_falling");
    auto everything = [](const ComparedPoint &) { return std::string("all"); };
    auto by_class = [](const ComparedPoint &entry) { return arc_class(entry.timing_type); };

    // 0.9, 0.85, 0.8 and 0.96 of their bounds
    auto first = worst_by({delay, transition, setup, hold}, everything);
    EXPECT_EQ(first.at("all"), 3u);
    auto second = worst_by({hold, setup, transition, delay}, everything);
    EXPECT_EQ(second.at("all"), 0u);

    auto without_hold = worst_by({setup, transition, delay}, everything);
    EXPECT_EQ(without_hold.at("all"), 2u);
    auto reversed = worst_by({delay, transition, setup}, everything);
    EXPECT_EQ(reversed.at("all"), 0u);

    auto classes = worst_by({delay, setup, transition, hold}, by_class);
    EXPECT_EQ(classes.at("setup"), 1u);
    EXPECT_EQ(classes.at("hold"), 3u);
    EXPECT_EQ(classes.at("combinational"), 0u);
}

TEST(CompareConstraints, ReportListsConstraintPoints)
{
    ComparedPoint delay = point(0.100, 0.101);
    delay.state = "stored_0p3_clock_0p4_data_0p2";
    delay.solver = 0.1005;
    delay.served = true;
    ComparedPoint setup = constraint_point(0.0611, 0.0598, "setup_falling");
    setup.state = delay.state;
    setup.fresh = 0.0577;
    setup.solver = 0.0641;
    setup.served = true;
    ComparisonRun run;
    run.constraint_states = delay.state;
    ComparisonReport report = comparison_report({delay, setup}, run);
    EXPECT_NE(report.summary.find("| constraint states | stored_0p3_clock_0p4_data_0p2 |"), std::string::npos);
    EXPECT_NE(report.summary.find("| setup | 1 | -1.30 | 0.26 | stored_0p3_clock_0p4_data_0p2, sg13g2_dlhrq_1 "
                                  "GATE-D setup_falling rise constraint at 0.5/1.9 ns, direct 61.10 ps | 3.00 | 0.60 |"),
              std::string::npos)
        << report.summary;
    // model error -1.30 ps, solver error 3.00 ps, no percentage for a flat bound
    EXPECT_NE(report.points.find("| stored_0p3_clock_0p4_data_0p2 | sg13g2_dlhrq_1 GATE-D setup_falling | rise | "
                                 "constraint | 0.5 | 1.9 | - | 0 | yes | 57.70 | 61.10 | 59.80 | -1.30 | - | 0.26 | "
                                 "64.10 | 3.00 | - | 0.60 | not built yet |  |"),
              std::string::npos)
        << report.points;
}

// a point whose model passes and whose solver misses
ComparedPoint solved(double direct, double model, double solver, const std::string &timing_type = "combinational")
{
    ComparedPoint made = point(direct, model, timing_type);
    made.solver = solver;
    made.served = true;
    made.state = "stored_0p3_clock_0p4_data_0p2";
    return made;
}

// the solver against the same 5%, 2 ps and 5 ps as the model, whichever of the two passes
TEST(CompareSolver, JudgedOnItsOwnWithTheSameBound)
{
    struct Case {
        double direct;
        double inside;
        double outside;
        std::string timing_type;
    };
    for (const Case &bound : {Case{0.100, 0.10499, 0.10501, "combinational"}, Case{0.100, 0.09501, 0.09499, "rising_edge"},
                              Case{0.020, 0.02199, 0.02201, "clear"}, Case{0.020, 0.01801, 0.01799, "combinational"},
                              Case{0.120, 0.12499, 0.12501, "setup_falling"},
                              Case{-0.080, -0.08499, -0.08501, "hold_falling"},
                              Case{0.200, 0.20499, 0.20501, "recovery_falling"},
                              Case{0.030, 0.02501, 0.02499, "removal_falling"}}) {
        SCOPED_TRACE(bound.timing_type + " at " + std::to_string(bound.direct));
        ComparedPoint solver_inside = solved(bound.direct, bound.direct, bound.inside, bound.timing_type);
        ComparedPoint solver_outside = solved(bound.direct, bound.direct, bound.outside, bound.timing_type);
        ComparedPoint model_outside = solved(bound.direct, bound.outside, bound.inside, bound.timing_type);
        EXPECT_TRUE(solver_inside.passes(Method::solver));
        EXPECT_TRUE(solver_outside.passes(Method::model));
        EXPECT_FALSE(solver_outside.passes(Method::solver));
        EXPECT_FALSE(model_outside.passes(Method::model));
        EXPECT_TRUE(model_outside.passes(Method::solver));

        std::vector<ComparedPoint> points = {solver_inside, solver_outside, model_outside};
        EXPECT_EQ(misses(points, Method::solver), (std::vector<size_t>{1}));
        EXPECT_EQ(misses(points, Method::model), (std::vector<size_t>{2}));
        EXPECT_EQ(misses(points), (std::vector<size_t>{2}));
    }
}

// unequal fractions of the bound for each method, in both orders, per class and per state
TEST(CompareSolver, WorstPerClassAndStateBothOrders)
{
    // model 0.2 and 0.8 of 5 ps, solver 0.9 and 0.4
    ComparedPoint first = solved(0.100, 0.101, 0.1045);
    ComparedPoint second = solved(0.100, 0.104, 0.098);
    second.state = "stored_0p75_clock_0p6_data_0p8";
    ComparedPoint third = solved(0.100, 0.1005, 0.1001);
    third.state = second.state;
    auto by_class = [](const ComparedPoint &entry) { return arc_class(entry.timing_type); };
    auto everything = [](const ComparedPoint &) { return std::string("all"); };
    auto by_state = [](const ComparedPoint &entry) { return entry.state; };

    EXPECT_EQ(worst_by({first, second}, by_class, Method::model).at("combinational"), 1u);
    EXPECT_EQ(worst_by({second, first}, by_class, Method::model).at("combinational"), 0u);
    EXPECT_EQ(worst_by({first, second}, by_class, Method::solver).at("combinational"), 0u);
    EXPECT_EQ(worst_by({second, first}, by_class, Method::solver).at("combinational"), 1u);

    EXPECT_EQ(worst_by({first, second, third}, everything, Method::model).at("all"), 1u);
    EXPECT_EQ(worst_by({third, second, first}, everything, Method::solver).at("all"), 2u);

    // second and third share a state: the model takes second (0.8 to 0.1), the solver third once it is 1.02 off
    auto model_states = worst_by({first, second, third}, by_state, Method::model);
    EXPECT_EQ(model_states.at(second.state), 1u);
    EXPECT_EQ(worst_by({first, third, second}, by_state, Method::model).at(second.state), 2u);
    third.solver = 0.0949;
    EXPECT_EQ(worst_by({first, second, third}, by_state, Method::solver).at(second.state), 2u);
    EXPECT_EQ(worst_by({first, third, second}, by_state, Method::solver).at(second.state), 1u);
    EXPECT_EQ(worst_by({first, second, third}, by_state, Method::solver).at(first.state), 0u);
}

TEST(CompareSolver, FailureOnServedPointFailsAndNamesIt)
{
    ComparedPoint failed = solved(0.100, 0.101, NAN);
    failed.solver_failure = "XP0 at vgs -1.82 V is outside its table";
    ComparedPoint fine = solved(0.100, 0.101, 0.1045);
    EXPECT_FALSE(failed.passes(Method::solver));
    EXPECT_TRUE(failed.passes(Method::model));
    EXPECT_EQ(misses({fine, failed}, Method::solver), (std::vector<size_t>{1}));
    EXPECT_TRUE(misses({fine, failed}, Method::model).empty());

    // a failure is the worst of its group, in both orders
    auto by_class = [](const ComparedPoint &entry) { return arc_class(entry.timing_type); };
    EXPECT_EQ(worst_by({fine, failed}, by_class, Method::solver).at("combinational"), 1u);
    EXPECT_EQ(worst_by({failed, fine}, by_class, Method::solver).at("combinational"), 0u);

    std::string line = miss_line(failed, Method::solver);
    EXPECT_NE(line.find("sg13g2_dlhrq_1 GATE-Q combinational stored_0p3_clock_0p4_data_0p2 rise delay"),
              std::string::npos)
        << line;
    EXPECT_NE(line.find("the solver failed: XP0 at vgs -1.82 V is outside its table"), std::string::npos) << line;

    ComparisonReport report = comparison_report({fine, failed}, ComparisonRun{});
    EXPECT_NE(report.summary.find("| result | model pass, solver 1 points miss |"), std::string::npos)
        << report.summary;
    EXPECT_NE(report.summary.find("- solver: sg13g2_dlhrq_1 GATE-Q combinational"), std::string::npos);
    EXPECT_NE(report.points.find("| failed | - | n/a | - | not built yet | XP0 at vgs -1.82 V is outside its table |"),
              std::string::npos)
        << report.points;

    // a value that is not a number without a reason is still a miss
    ComparedPoint silent = solved(0.100, 0.101, NAN);
    EXPECT_EQ(misses({silent}, Method::solver), (std::vector<size_t>{0}));
}

TEST(CompareSolver, UnservedMissIsListedAndDoesNotFail)
{
    ComparedPoint served = solved(0.100, 0.101, 0.1045);
    ComparedPoint unserved = solved(0.100, 0.101, 0.110);
    unserved.related_pin = "RESET_B";
    unserved.timing_type = "clear";
    unserved.served = false;
    std::vector<ComparedPoint> points = {served, unserved};
    EXPECT_TRUE(misses(points, Method::solver).empty());
    EXPECT_EQ(unserved_misses(points), (std::vector<size_t>{1}));
    EXPECT_TRUE(unserved_misses({served}).empty());

    // never the worst of the solver, even where its fraction is the largest
    auto everything = [](const ComparedPoint &) { return std::string("all"); };
    EXPECT_EQ(worst_by(points, everything, Method::solver).at("all"), 0u);
    EXPECT_EQ(worst_by({unserved, served}, everything, Method::solver).at("all"), 1u);

    ComparisonReport report = comparison_report(points, ComparisonRun{});
    EXPECT_NE(report.summary.find("| result | model pass, solver pass |"), std::string::npos) << report.summary;
    EXPECT_NE(report.summary.find("| misses | 0 | 0, and 1 where not served | - |"), std::string::npos)
        << report.summary;
    EXPECT_NE(report.summary.find("- solver (not served): sg13g2_dlhrq_1 RESET_B-Q clear"), std::string::npos)
        << report.summary;
    EXPECT_NE(report.summary.find("| clear | 1 | 1.00 | 0.20 |"), std::string::npos) << report.summary;
    EXPECT_NE(report.summary.find("| none served | | |"), std::string::npos) << report.summary;
}

TEST(CompareSolver, ReportKeepsSummariesAndPointsApart)
{
    std::vector<ComparedPoint> points;
    for (double load : {0.004, 0.05, 0.27})
        for (const char *state : {"stored_0p3_clock_0p4_data_0p2", "stored_0p75_clock_0p6_data_0p8"}) {
            ComparedPoint entry = solved(0.100, 0.101, 0.1012);
            entry.state = state;
            entry.load = load;
            entry.slew = 1.9;
            points.push_back(entry);
        }
    ComparisonRun run;
    run.command = "haste -j 2 compare --out build/reports/method_comparison.md";
    run.points_file = "build/reports/method_comparison_points.md";
    run.backend = "solver";
    ComparisonReport report = comparison_report(points, run);

    for (const char *section : {"## Bound", "## Methods", "## Worst per arc class", "## Worst per arc\n",
                                "## Worst per held-out state"})
        EXPECT_NE(report.summary.find(section), std::string::npos) << section;
    EXPECT_NE(report.summary.find("| | sensitivity model | transient solver | logical effort |"), std::string::npos);
    EXPECT_NE(report.summary.find("| points judged | 6 | 6 served of 6 | not built yet |"), std::string::npos)
        << report.summary;
    EXPECT_NE(report.summary.find("every point in build/reports/method_comparison_points.md"), std::string::npos);
    EXPECT_NE(report.summary.find("at every point of each table's own refined grid"), std::string::npos);
    EXPECT_EQ(report.summary.find("3 by 3 sub-grid"), std::string::npos);
    EXPECT_EQ(report.summary.find("## Misses"), std::string::npos);
    EXPECT_EQ(report.summary.find("| held-out state | arc | edge | quantity |"), std::string::npos);
    EXPECT_EQ(report.summary.find("| 0.05 |"), std::string::npos);

    EXPECT_NE(report.points.find("| held-out state | arc | edge | quantity |"), std::string::npos);
    size_t rows = 0;
    for (size_t at = report.points.find("| stored_0p"); at != std::string::npos;
         at = report.points.find("| stored_0p", at + 1))
        ++rows;
    EXPECT_EQ(rows, points.size());

    run.backend = "ngspice";
    EXPECT_NE(comparison_report(points, run).summary.find("3 by 3 sub-grid"), std::string::npos);
}

namespace {

PlacedBisection labelled(const std::string &what)
{
    PlacedBisection entry;
    entry.start.what = what;
    return entry;
}

SolverBracket bracket(std::optional<double> centre, const std::string &failure = "", bool served = true)
{
    SolverBracket made;
    made.served = served;
    made.centre = centre;
    made.failure = failure;
    return made;
}

}

// the largest over the stimulus states, as the direct value keeps it, in both orders
TEST(CompareSolver, LargestBracketOverStimulusStates)
{
    std::vector<PlacedBisection> entries = {labelled("state 0"), labelled("state 1"), labelled("state 2")};
    SolverValue value = largest_bracket({bracket(61e-12), bracket(64e-12), bracket(60e-12)}, entries, 0, 3);
    EXPECT_NEAR(value.value, 0.064, 1e-12);
    EXPECT_EQ(value.state, 1u);
    EXPECT_TRUE(value.failure.empty());
    value = largest_bracket({bracket(64e-12), bracket(61e-12), bracket(60e-12)}, entries, 0, 3);
    EXPECT_NEAR(value.value, 0.064, 1e-12);
    EXPECT_EQ(value.state, 0u);
    value = largest_bracket({bracket(-64e-12), bracket(-61e-12), bracket(60e-12)}, entries, 0, 2);
    EXPECT_NEAR(value.value, -0.061, 1e-12);
    EXPECT_EQ(value.state, 1u);
}

TEST(CompareSolver, BracketWithoutValueFails)
{
    std::vector<PlacedBisection> entries = {labelled("D setup state 0"), labelled("D setup state 1")};
    SolverValue failed = largest_bracket({bracket(61e-12), bracket(std::nullopt, "Newton failed at 1.2 ns")}, entries,
                                         0, 2);
    EXPECT_TRUE(std::isnan(failed.value));
    EXPECT_EQ(failed.failure, "D setup state 1: Newton failed at 1.2 ns");

    SolverValue silent = largest_bracket({bracket(std::nullopt), bracket(61e-12)}, entries, 0, 2);
    EXPECT_TRUE(std::isnan(silent.value));
    EXPECT_EQ(silent.failure, "D setup state 0: no bisection of the solver");

    SolverValue garbled = largest_bracket({bracket(61e-12), bracket(NAN)}, entries, 0, 2);
    EXPECT_TRUE(std::isnan(garbled.value));
    EXPECT_EQ(garbled.failure, "D setup state 1: a value that is not a number");

    EXPECT_THROW(largest_bracket({bracket(61e-12)}, entries, 0, 2), std::logic_error);
    EXPECT_THROW(largest_bracket({bracket(61e-12), bracket(62e-12)}, entries, 1, 1), std::logic_error);
}

// an unserved bracket's value is judged and never centres an ngspice bisection
TEST(CompareSolver, UnservedBracketStartsNoBisection)
{
    std::vector<PlacedBisection> entries = {labelled("served"), labelled("unserved"), labelled("failed")};
    SolverTally tally;
    auto centres = bracket_centres({bracket(61e-12), bracket(62e-12, "", false), bracket(std::nullopt, "no start")},
                                   entries, tally);
    ASSERT_EQ(centres.size(), 3u);
    EXPECT_TRUE(centres[0]);
    EXPECT_FALSE(centres[1]);
    EXPECT_FALSE(centres[2]);
    EXPECT_EQ(tally.centred, 1);
    EXPECT_EQ(tally.failures, 1);
    EXPECT_THROW(bracket_centres({bracket(61e-12)}, entries, tally), std::logic_error);
    EXPECT_THROW(bracket_centres({bracket(61e-12), bracket(std::nullopt), bracket(62e-12)}, entries, tally), RunError);
}

namespace {

const CellSpec &latch_spec()
{
    static std::map<std::string, CellSpec> specs = read_cell_specs(root() / "config/cells.toml");
    return specs.at("sg13g2_dlhrq_1");
}

Corner aged_corner()
{
    Corner corner;
    corner.name = "aged_10y_125C";
    corner.aged = true;
    corner.base = "typ_1p20V_125C";
    return corner;
}

// a file with an empty sub-grid table for every compared table of the latch
nlohmann::json latch_sensitivity(const std::string &cell, const std::string &corner)
{
    ConstraintSensitivity sensitivity;
    sensitivity.cell = cell;
    sensitivity.corner = corner;
    sensitivity.base = "typ_1p20V_125C";
    sensitivity.command = "test";
    sensitivity.backend = "ngspice";
    for (auto *constraint : compared_constraints(latch_spec()))
        for (auto &edge : constraint->edges) {
            ConstraintSlopes slopes;
            slopes.pin = constraint->pin;
            slopes.related_pin = constraint->related_pin;
            slopes.timing_type = constraint->timing_type;
            slopes.table = edge.edge + "_constraint";
            slopes.index1 = {0.0186, 2.5074};
            slopes.index2 = {0.0186, 2.5074};
            slopes.form = {{"implicit", "differenced"}, {"differenced", "differenced"}};
            slopes.refusal = {{"", "cliff"}, {"cliff", "cliff"}};
            slopes.margin_slope = {{-0.5, NAN}, {NAN, NAN}};
            sensitivity.tables.push_back(slopes);
        }
    return sensitivity;
}

std::string read_error(const fs::path &file)
{
    try {
        read_constraint_sensitivity(file, latch_spec(), aged_corner());
    } catch (const InputError &error) {
        return error.what();
    }
    return "no error";
}

}

TEST(CompareConstraints, PulseWidthsAreNotCompared)
{
    std::vector<std::string> kinds;
    for (auto *constraint : compared_constraints(latch_spec()))
        kinds.push_back(constraint->timing_type);
    EXPECT_EQ(kinds, (std::vector<std::string>{"setup_falling", "hold_falling", "recovery_falling", "removal_falling"}));
}

TEST(CompareConstraints, SensitivityFileMustMatch)
{
    fs::path folder = scratch("CompareConstraints.SensitivityFileMustMatch");
    write_json(folder / "good.json", latch_sensitivity("sg13g2_dlhrq_1", "aged_10y_125C"));
    EXPECT_EQ(read_constraint_sensitivity(folder / "good.json", latch_spec(), aged_corner()).tables.size(), 6u);

    std::string missing = read_error(folder / "missing.json");
    EXPECT_NE(missing.find("missing.json: no constraint sensitivity file"), std::string::npos) << missing;

    std::ofstream(folder / "syntax.json") << "{\"cell\": \"sg13g2_dlhrq_1\", \"tables\": [";
    std::string syntax = read_error(folder / "syntax.json");
    EXPECT_NE(syntax.find("syntax.json"), std::string::npos) << syntax;
    EXPECT_NE(syntax.find("parse"), std::string::npos) << syntax;

    nlohmann::json no_devices = latch_sensitivity("sg13g2_dlhrq_1", "aged_10y_125C");
    no_devices["tables"][0].erase("devices");
    write_json(folder / "no_devices.json", no_devices);
    std::string garbled = read_error(folder / "no_devices.json");
    EXPECT_NE(garbled.find("garbled constraint sensitivity file"), std::string::npos) << garbled;

    write_json(folder / "other_cell.json", latch_sensitivity("sg13g2_dfrbp_2", "aged_10y_125C"));
    std::string cell = read_error(folder / "other_cell.json");
    EXPECT_NE(cell.find("made for sg13g2_dfrbp_2"), std::string::npos) << cell;

    write_json(folder / "other_corner.json", latch_sensitivity("sg13g2_dlhrq_1", "typ_1p20V_125C"));
    std::string corner = read_error(folder / "other_corner.json");
    EXPECT_NE(corner.find("at typ_1p20V_125C"), std::string::npos) << corner;

    nlohmann::json short_file = latch_sensitivity("sg13g2_dlhrq_1", "aged_10y_125C");
    short_file["tables"].erase(short_file["tables"].size() - 1);
    write_json(folder / "short.json", short_file);
    std::string gap = read_error(folder / "short.json");
    EXPECT_NE(gap.find("no rise_constraint of removal_falling on RESET_B"), std::string::npos) << gap;
}

TEST(CompareConstraints, ConstraintStatesByName)
{
    StressStates held_out = read_held_out(root() / "tests/cases/held_out.toml", build_states());
    EXPECT_EQ(select_states(held_out, {}).states.size(), 8u);

    StressStates chosen = select_states(held_out, {"stored_0p75_clock_0p6_data_0p8", "stored_0p3_clock_0p4_data_0p2"});
    ASSERT_EQ(chosen.states.size(), 2u);
    EXPECT_EQ(chosen.states[0].name, "stored_0p3_clock_0p4_data_0p2");
    EXPECT_EQ(chosen.states[1].name, "stored_0p75_clock_0p6_data_0p8");

    try {
        select_states(held_out, {"stored_0p3_clock_0p4_data_0p2", "stored_0p5_clock_0p5_data_0p5"});
        ADD_FAILURE() << "an unknown state was taken";
    } catch (const InputError &error) {
        EXPECT_NE(std::string(error.what()).find("'stored_0p5_clock_0p5_data_0p5' is not a held-out state"),
                  std::string::npos)
            << error.what();
    }
}

// one held-out state at one point, fresh and aged in ngspice, against the committed sensitivities
TEST(SpiceCompare, InverterHeldOutPoint)
{
    Config config = load_config(root() / "config/haste.toml");
    config.build = root() / "build" / "tests" / "SpiceCompare.InverterHeldOutPoint";
    config.jobs = 2;
    Kit kit = read_kit(config);
    const CellNetlist &cell = kit.cell("sg13g2_inv_1");
    const Corner &corner = config.corner("aged_10y_125C");
    Runner runner(config);

    // the stress file as haste stress writes it
    StressStates build = build_states();
    CellStress stress = read_cell_stress(config.stress_states).at("sg13g2_inv_1");
    auto levels = enumerate_states(config, runner, cell, stress, corner);
    std::vector<StateStress> weighed;
    for (auto &state : build.states)
        weighed.push_back(weigh(cell, stress, levels, state, corner.vdd));
    write_json(stress_file(config, cell.name), stress_record(cell, corner, build, levels, weighed));

    // base tables: only the grid and its side states are read
    CellTables base;
    base.cell = cell.name;
    base.corner = corner.base;
    base.method = "test grid";
    ArcData arc;
    arc.pin = "Y";
    arc.related_pin = "A";
    arc.timing_type = "combinational";
    arc.timing_sense = "negative_unate";
    for (std::string output : {"rise", "fall"}) {
        Table2 grid({0.3294, 2.5074}, {0.0648, 0.3});
        grid.values = {{0, 0}, {0, 0}};
        arc.tables["cell_" + output] = grid;
        arc.tables[output + "_transition"] = grid;
        arc.side_state[output] = {{0, 0}, {0, 0}};
    }
    base.arcs.push_back(arc);
    save_tables(config, base);

    StressStates held_out = read_held_out(root() / "tests/cases/held_out.toml", build);
    held_out.states.resize(1);
    CellSensitivity sensitivity
        = read_sensitivity(root() / "sensitivity/aged_10y_125C/sg13g2_inv_1.json", cell.name, corner);
    CellSpec spec = load_cell_spec(config, cell.name);
    solver::DeviceFactory factory = solver::tabulated_factory(solver::cell_tables(runner, corner, cell));
    long requested = 0;
    EdgeSolver edge_solver = [&](const Corner &at, const std::vector<EdgeRequest> &requests,
                                 std::vector<std::vector<std::string>> &failed) {
        for (auto &request : requests)
            requested += static_cast<long>(request.points.size());
        return solver::solve_edges(config, at, spec, "", kit.header, requests, factory, nullptr, config.jobs, &failed);
    };
    CellComparison result
        = compare_cell(runner, config, kit, corner, cell.name, held_out, {{1.9, 0.27}}, sensitivity, edge_solver);

    ASSERT_EQ(result.points.size(), 4u);
    EXPECT_EQ(requested, 2);
    EXPECT_EQ(result.solver_transients, 2);
    for (auto &entry : result.points) {
        EXPECT_TRUE(entry.passes()) << entry.output << " " << entry.quantity << ": direct " << entry.direct << " ns, model "
                                    << entry.model << " ns";
        EXPECT_TRUE(entry.served);
        EXPECT_TRUE(entry.passes(Method::solver)) << entry.output << " " << entry.quantity << ": direct " << entry.direct
                                                  << " ns, solver " << entry.solver << " ns, " << entry.solver_failure;
        if (entry.quantity == "delay") {
            EXPECT_GT(entry.direct, entry.fresh) << entry.output;
        }
    }
}

// every stimulus state of a point, or the one of the largest base value in either order; a tie keeps the first
TEST(CompareConstraints, LargestStateOnlyKeepsTheLargestBaseValue)
{
    EXPECT_EQ(compared_states({0.20, 0.25}, false), (std::vector<size_t>{0, 1}));
    EXPECT_EQ(compared_states({0.20, 0.25}, true), (std::vector<size_t>{1}));
    EXPECT_EQ(compared_states({0.25, 0.20}, true), (std::vector<size_t>{0}));
    EXPECT_EQ(compared_states({-0.19, -0.13, -0.17, -0.14}, true), (std::vector<size_t>{1}));
    EXPECT_EQ(compared_states({0.1, 0.1}, true), (std::vector<size_t>{0}));
    EXPECT_EQ(compared_states({0.3}, true), (std::vector<size_t>{0}));
    EXPECT_THROW(compared_states({}, true), InputError);
    EXPECT_THROW(compared_states({}, false), InputError);
    EXPECT_THROW(compared_states({0.2, NAN}, true), InputError);
    EXPECT_THROW(compared_states({0.2, INFINITY}, false), InputError);
}
