#include <gtest/gtest.h>

#include <fstream>

#include "compare/compare.h"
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
    CellComparison result = compare_cell(runner, config, kit, corner, cell.name, held_out, {{1.9, 0.27}}, sensitivity);

    ASSERT_EQ(result.points.size(), 4u);
    for (auto &entry : result.points) {
        EXPECT_TRUE(entry.passes()) << entry.output << " " << entry.quantity << ": direct " << entry.direct << " ns, model "
                                    << entry.model << " ns";
        if (entry.quantity == "delay") {
            EXPECT_GT(entry.direct, entry.fresh) << entry.output;
        }
    }
}
