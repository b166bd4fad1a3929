#include <gtest/gtest.h>

#include "solver/gate.h"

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
