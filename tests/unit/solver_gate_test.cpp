#include <gtest/gtest.h>

#include <unistd.h>

#include "core/error.h"
#include "verify/gate.h"

using namespace haste;
using namespace haste::solver;

namespace {

GatePoint point(const std::string &timing_type, double reference, double solver, bool served = true)
{
    GatePoint made;
    made.corner = "typ_1p20V_125C";
    made.cell = "sg13g2_dlhrq_1";
    made.pin = "Q";
    made.related_pin = timing_type == "clear" ? "RESET_B" : "GATE";
    made.timing_type = timing_type;
    made.output = "fall";
    made.quantity = "delay";
    made.slew = 0.0186;
    made.load = 0.001;
    made.reference = reference;
    made.solver = solver;
    made.served = served;
    return made;
}

}

// 5% of ngspice, or 2 ps where that is larger
TEST(SolverGate, BoundIsFivePercentOrTwoPicoseconds)
{
    EXPECT_TRUE(point("rising_edge", 0.200, 0.2099).passes());
    EXPECT_FALSE(point("rising_edge", 0.200, 0.2101).passes());
    EXPECT_TRUE(point("rising_edge", 0.200, 0.1901).passes());
    EXPECT_FALSE(point("rising_edge", 0.200, 0.1899).passes());
    EXPECT_TRUE(point("rising_edge", 0.020, 0.0219).passes());
    EXPECT_FALSE(point("rising_edge", 0.020, 0.0221).passes());
    EXPECT_DOUBLE_EQ(point("rising_edge", 0.020, 0.021).limit(), 0.002);
    EXPECT_NEAR(point("rising_edge", 0.100, 0.101).used(), 0.2, 1e-12);

    GatePoint failed = point("rising_edge", 0.020, 0.020);
    failed.failure = "net89: vbs = 0.45 V is outside its table";
    EXPECT_FALSE(failed.passes());
}

TEST(SolverGate, EdgeNamesAndLines)
{
    ArcSpec arc;
    arc.pin = "Q";
    arc.related_pin = "RESET_B";
    arc.timing_type = "clear";
    EdgeSpec edge;
    edge.output = "fall";
    EXPECT_EQ(edge_name("sg13g2_dlhrq_1", arc, edge), "sg13g2_dlhrq_1 RESET_B-Q clear fall");
    EXPECT_EQ(point("clear", 0.1, 0.1).edge(), "sg13g2_dlhrq_1 RESET_B-Q clear fall");

    std::string line = describe(point("clear", 0.100, 0.1062));
    EXPECT_NE(line.find("ngspice 100.00 ps, solver 106.20 ps, error 6.20 ps (6.20%), bound 5.00 ps, MISS"),
              std::string::npos)
        << line;
    line = describe(point("clear", 0.100, 0.1062, false));
    EXPECT_NE(line.find("miss (not served)"), std::string::npos) << line;
}

// the report's worst row per class is the point that takes the largest share of its bound, and a miss of a served
// edge shows in its result
TEST(SolverGate, ReportKeepsTheWorstShareOfTheBound)
{
    GateRun run;
    run.points = {point("rising_edge", 0.400, 0.410), point("rising_edge", 0.020, 0.0215),
                  point("clear", 0.100, 0.1062, false), point("clear", 0.100, 0.1001)};
    run.table_seconds["sg13g2_dlhrq_1"] = 30;
    run.table_decks["sg13g2_dlhrq_1"] = 8;
    run.table_geometries["sg13g2_dlhrq_1"] = 8;
    GateReport about;
    about.command = "haste check-solver";
    about.commit = "0000000";
    std::string report = gate_report(run, about);

    EXPECT_NE(report.find("| clock to output | typ_1p20V_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | delay | 0.0186 "
                          "| 0.001 | 20.00 | 21.50 | 1.50 |"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("| clear | typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | delay | 0.0186 | 0.001 "
                          "| 100.00 | 106.20 | 6.20 |"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("| result | pass, 1 value of unserved arc edges miss |"), std::string::npos) << report;

    run.points[1].solver = 0.0225;
    EXPECT_NE(gate_report(run, about).find("| result | fail, 1 value of served arc edges miss"), std::string::npos);
}

namespace {

// three corners, the aged one on the hot base, with its files under a scratch build folder
Config gate_config(const std::string &name)
{
    Config config;
    config.root = fs::temp_directory_path() / ("haste_gate_" + name + "_" + std::to_string(::getpid()));
    config.build = config.root / "build";
    config.cells = {"sg13g2_inv_1", "sg13g2_dlhrq_1"};
    config.corners = {{"typ_1p20V_25C", "tt", 1.2, 25, false, "", 0},
                      {"typ_1p20V_125C", "tt", 1.2, 125, false, "", 0},
                      {"aged_10y_125C", "tt", 1.2, 125, true, "typ_1p20V_125C", 10}};
    config.solver_corners = {"typ_1p20V_25C", "typ_1p20V_125C", "aged_10y_125C"};
    fs::remove_all(config.root);
    return config;
}

void build_files(const Config &config, const std::string &cell, const std::string &corner)
{
    write_text(config.build / "netlists" / corner / (cell + ".sp"), "* " + cell + "\n");
    write_text(config.build / "tables" / corner / (cell + ".json"), "{}\n");
}

std::string targets_text(const std::vector<GateTarget> &targets)
{
    std::string text;
    for (auto &target : targets)
        text += (text.empty() ? "" : " ") + target.cell + "@" + target.corner->name;
    return text;
}

std::string missing_inputs(const Config &config, const std::vector<GateTarget> &targets)
{
    try {
        require_gate_inputs(config, targets);
    } catch (const InputError &error) {
        return error.what();
    }
    return "";
}

}

TEST(SolverGateTargets, DefaultIsEveryCellAtEverySolverCorner)
{
    Config config = gate_config("default");
    EXPECT_EQ(targets_text(gate_targets(config, {}, {}, {})),
              "sg13g2_inv_1@typ_1p20V_25C sg13g2_dlhrq_1@typ_1p20V_25C sg13g2_inv_1@typ_1p20V_125C "
              "sg13g2_dlhrq_1@typ_1p20V_125C sg13g2_inv_1@aged_10y_125C sg13g2_dlhrq_1@aged_10y_125C");

    config.solver_corners = {"typ_1p20V_125C"};
    EXPECT_EQ(targets_text(gate_targets(config, {}, {}, {})),
              "sg13g2_inv_1@typ_1p20V_125C sg13g2_dlhrq_1@typ_1p20V_125C");
    EXPECT_EQ(targets_text(gate_targets(config, {"sg13g2_dlhrq_1"}, {"aged_10y_125C"}, {})),
              "sg13g2_dlhrq_1@aged_10y_125C");

    config.solver_corners.clear();
    EXPECT_THROW(gate_targets(config, {}, {}, {}), InputError);
}

TEST(SolverGateTargets, PairsNameExactlyTheirCellsAndCorners)
{
    Config config = gate_config("pairs");
    std::vector<std::string> sample = {"sg13g2_inv_1@typ_1p20V_25C", "sg13g2_inv_1@typ_1p20V_125C",
                                       "sg13g2_inv_1@aged_10y_125C", "sg13g2_dlhrq_1@typ_1p20V_125C",
                                       "sg13g2_dlhrq_1@aged_10y_125C"};
    EXPECT_EQ(targets_text(gate_targets(config, {}, {}, sample)),
              "sg13g2_inv_1@typ_1p20V_25C sg13g2_inv_1@typ_1p20V_125C sg13g2_inv_1@aged_10y_125C "
              "sg13g2_dlhrq_1@typ_1p20V_125C sg13g2_dlhrq_1@aged_10y_125C");

    for (const char *garbled : {"sg13g2_inv_1", "@typ_1p20V_25C", "sg13g2_inv_1@", "sg13g2_inv_1@typ@typ_1p20V_25C",
                                "sg13g2_inv_1@nokit_corner"})
        EXPECT_THROW(gate_targets(config, {}, {}, {garbled}), InputError) << garbled;
    EXPECT_THROW(gate_targets(config, {}, {}, {"sg13g2_inv_1@typ_1p20V_25C", "sg13g2_inv_1@typ_1p20V_25C"}),
                 InputError);
    EXPECT_THROW(gate_targets(config, {"sg13g2_inv_1"}, {}, {"sg13g2_inv_1@typ_1p20V_25C"}), InputError);
    EXPECT_THROW(gate_targets(config, {}, {"typ_1p20V_25C"}, {"sg13g2_inv_1@typ_1p20V_25C"}), InputError);
}

TEST(SolverGateTargets, MissingTablesFailNamingEveryFile)
{
    Config config = gate_config("missing");
    std::vector<GateTarget> targets = gate_targets(config, {}, {}, {"sg13g2_inv_1@typ_1p20V_25C",
                                                                    "sg13g2_dlhrq_1@aged_10y_125C"});
    build_files(config, "sg13g2_inv_1", "typ_1p20V_25C");
    build_files(config, "sg13g2_dlhrq_1", "typ_1p20V_125C");
    build_files(config, "sg13g2_dlhrq_1", "aged_10y_125C");
    EXPECT_EQ(missing_inputs(config, targets), "");

    // the 25 C tables of the inverter, then the aged corner's base tables of the latch
    fs::remove(config.build / "tables/typ_1p20V_25C/sg13g2_inv_1.json");
    std::string message = missing_inputs(config, targets);
    EXPECT_NE(message.find("1 file: "), std::string::npos) << message;
    EXPECT_NE(message.find("tables/typ_1p20V_25C/sg13g2_inv_1.json"), std::string::npos) << message;

    fs::remove(config.build / "tables/typ_1p20V_125C/sg13g2_dlhrq_1.json");
    message = missing_inputs(config, targets);
    EXPECT_NE(message.find("2 files: "), std::string::npos) << message;
    EXPECT_NE(message.find("tables/typ_1p20V_125C/sg13g2_dlhrq_1.json"), std::string::npos) << message;

    // a cell that no rule builds at a corner fails the same way
    build_files(config, "sg13g2_inv_1", "typ_1p20V_25C");
    build_files(config, "sg13g2_dlhrq_1", "typ_1p20V_125C");
    message = missing_inputs(config, gate_targets(config, {}, {}, {"sg13g2_dlhrq_1@typ_1p20V_25C"}));
    EXPECT_NE(message.find("netlists/typ_1p20V_25C/sg13g2_dlhrq_1.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("tables/typ_1p20V_25C/sg13g2_dlhrq_1.json"), std::string::npos) << message;
    fs::remove_all(config.root);
}

TEST(SolverGateTargets, CornerSummaryKeepsTheLargestShareInEitherOrder)
{
    GatePoint small = point("rising_edge", 0.100, 0.1005);
    GatePoint large = point("rising_edge", 0.100, 0.1040);
    GatePoint cold = point("clear", 0.100, 0.1010);
    cold.corner = "typ_1p20V_25C";
    for (auto points : {std::vector<GatePoint>{small, large, cold}, std::vector<GatePoint>{large, small, cold}}) {
        auto summaries = corner_summaries(points);
        ASSERT_EQ(summaries.size(), 2u);
        EXPECT_NEAR(summaries.at("typ_1p20V_125C").worst, 0.8, 1e-9);
        EXPECT_EQ(summaries.at("typ_1p20V_125C").values, 2u);
        EXPECT_EQ(summaries.at("typ_1p20V_125C").missed_served, 0u);
        EXPECT_NEAR(summaries.at("typ_1p20V_25C").worst, 0.2, 1e-9);
    }

    GatePoint missed = point("rising_edge", 0.100, 0.1060);
    GatePoint failed = point("rising_edge", 0.100, 0.100);
    failed.failure = "no convergence";
    auto summaries = corner_summaries({small, missed, failed});
    EXPECT_EQ(summaries.at("typ_1p20V_125C").missed_served, 2u);
    EXPECT_TRUE(summaries.at("typ_1p20V_125C").failed);
}
