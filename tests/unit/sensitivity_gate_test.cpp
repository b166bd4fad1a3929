#include <gtest/gtest.h>

#include "core/error.h"
#include "core/json_file.h"
#include "verify/sensitivity_gate.h"

using namespace haste;
using namespace haste::solver;

namespace {

// inv_1's two devices at 11 and 45 mV
const std::map<std::string, double> shifts = {{"XN0", 0.011}, {"XP0", 0.045}};

SensitivityPoint point_of(double entry, double error)
{
    SensitivityPoint point;
    point.cell = "sg13g2_inv_1";
    point.pin = "Y";
    point.related_pin = "A";
    point.timing_type = "combinational";
    point.output = "fall";
    point.quantity = "delay";
    point.entry = entry;
    point.error = error;
    return point;
}

fs::path scratch(const std::string &name)
{
    fs::path folder = fs::path(HASTE_SOURCE_DIR) / "build/tests/SensitivityGate";
    fs::create_directories(folder);
    return folder / name;
}

Corner aged()
{
    Corner corner;
    corner.name = "aged_10y_125C";
    corner.aged = true;
    corner.base = "typ_1p20V_125C";
    return corner;
}

nlohmann::json reference_file(const std::string &hash)
{
    nlohmann::json edge = {{"pin", "Y"},           {"related_pin", "A"},       {"timing_type", "combinational"},
                           {"output", "fall"},     {"backend", "ngspice"},     {"index_1", {0.1, 0.2, 0.4}},
                           {"index_2", {0.01, 0.02, 0.04}}, {"state", {{0, 0, 0}, {0, 0, 0}, {0, 0, 0}}},
                           {"centre_delay", nlohmann::json::object()},        {"screened", nlohmann::json::array()},
                           {"devices", nlohmann::json::object()}};
    return {{"cell", "sg13g2_inv_1"}, {"corner", "aged_10y_125C"}, {"base", "typ_1p20V_125C"},
            {"command", "haste sensitivity"}, {"step_v", 0.02}, {"time_step_s", reference_time_step},
            {"transients", 0}, {"deck_hash", hash}, {"edges", {edge}}};
}

std::function<std::string(double)> hash_of(const std::string &hash)
{
    return [hash](double) { return hash; };
}

// inv_1 A-Y fall on a 1 by 2 grid: reference sensitivities of XN0 and XP0 and a base table of 80 and 100 ps
struct Inverter {
    CellSpec spec;
    CellTables base;
    CellSensitivity reference;
    std::vector<EdgeSensitivity> solved;

    Inverter()
    {
        spec.name = "sg13g2_inv_1";
        ArcSpec arc;
        arc.pin = "Y";
        arc.related_pin = "A";
        arc.timing_type = "combinational";
        EdgeSpec fall;
        fall.output = "fall";
        fall.input = "rise";
        arc.edges.push_back(fall);
        spec.arcs.push_back(arc);

        ArcData data;
        data.pin = "Y";
        data.related_pin = "A";
        data.timing_type = "combinational";
        for (const char *table : {"cell_fall", "fall_transition"}) {
            Table2 entries({0.1}, {0.01, 0.02});
            entries.values = {{0.080, 0.100}};
            data.tables[table] = entries;
        }
        base.cell = spec.name;
        base.arcs.push_back(data);

        EdgeSensitivity edge;
        edge.pin = "Y";
        edge.related_pin = "A";
        edge.timing_type = "combinational";
        edge.output = "fall";
        edge.backend = "ngspice";
        edge.index1 = {0.1};
        edge.index2 = {0.01, 0.02};
        edge.state = {{0, 0}};
        for (const char *device : {"XN0", "XP0"})
            for (const char *quantity : {"delay", "transition"}) {
                Table2 table(edge.index1, edge.index2);
                table.values = {{1.0, 1.0}};
                edge.devices[device][quantity] = table;
            }
        reference.cell = spec.name;
        reference.edges.push_back(edge);
        solved.push_back(edge);
        solved[0].backend = "solver";
    }

    // the solver failed at the 20 fF point and gave NaN there
    std::vector<SensitivityPoint> judge(const std::set<std::string> &unserved)
    {
        for (auto &[device, tables] : solved[0].devices)
            for (auto &[quantity, table] : tables)
                table.at(0, 1) = NAN;
        PointFailures failures;
        failures.add("sg13g2_inv_1 A-Y combinational fall", 0.1, 0.02, "no convergence at 1.2 ns");
        failures.add("sg13g2_inv_1 A-Y combinational fall", 0.1, 0.02, "a later reason");
        std::vector<SensitivityPoint> points;
        judge_sensitivity(spec, base, solved, reference, shifts, unserved, failures, points);
        return points;
    }
};

}

// an 80 ps entry has a 4 ps bound, so 2 ps for the sensitivities: 0.05 ns/V on XN0 gives 0.55 ps, and XP0's
// difference of 32 or 32.5 ps/V brings the sum to 1.99 or 2.01 ps
TEST(SensitivityGate, SumByHandEachSideOfHalfTheBound)
{
    std::map<std::string, double> solver = {{"XN0", 2.00}, {"XP0", -1.4}};
    std::string device;
    double inside = sensitivity_error(solver, {{"XN0", 2.05}, {"XP0", -1.4 + 0.0320}}, shifts, &device);
    EXPECT_NEAR(inside, 0.00199, 1e-12);
    EXPECT_EQ(device, "XP0");
    EXPECT_TRUE(point_of(0.080, inside).passes());

    double past = sensitivity_error(solver, {{"XN0", 2.05}, {"XP0", -1.4 - 0.0325}}, shifts);
    EXPECT_NEAR(past, 0.0020125, 1e-12);
    EXPECT_FALSE(point_of(0.080, past).passes());
    EXPECT_NEAR(point_of(0.080, past).used(), 1.00625, 1e-9);
}

// below 40 ps the 2 ps floor holds, so half of it is 1 ps
TEST(SensitivityGate, FloorOfTwoPicoseconds)
{
    EXPECT_NEAR(point_of(0.020, 0).limit(), 0.001, 1e-15);
    EXPECT_TRUE(point_of(0.020, 0.00099).passes());
    EXPECT_FALSE(point_of(0.020, 0.00101).passes());
}

// a device screened out of the reference counts as 0 there, and a device with no shift fails
TEST(SensitivityGate, ScreenedDeviceCountsAsZero)
{
    EXPECT_NEAR(sensitivity_error({{"XN0", 0.1}, {"XP0", 1.0}}, {{"XP0", 1.0}}, shifts), 0.1 * 0.011, 1e-15);
    EXPECT_NEAR(sensitivity_error({{"XP0", 1.0}}, {{"XN0", -0.1}, {"XP0", 1.0}}, shifts), 0.1 * 0.011, 1e-15);
    EXPECT_THROW(sensitivity_error({{"XP9", 1.0}}, {}, shifts), InputError);
}

TEST(SensitivityGate, NotANumberFails)
{
    EXPECT_THROW(sensitivity_error({{"XP0", NAN}}, {{"XP0", 1.0}}, shifts), RunError);
    EXPECT_FALSE(point_of(0.080, NAN).passes());
}

// the largest shift of each device, whichever side holds it
TEST(SensitivityGate, LargestShiftBothOrders)
{
    auto largest = largest_shifts({{"XN0", 0.011}, {"XP0", 0.030}}, {{"a", {{"XN0", 0.009}, {"XP0", 0.045}}}});
    EXPECT_DOUBLE_EQ(largest.at("XN0"), 0.011);
    EXPECT_DOUBLE_EQ(largest.at("XP0"), 0.045);
    largest = largest_shifts({{"XN0", 0.009}, {"XP0", 0.045}}, {{"a", {{"XN0", 0.011}, {"XP0", 0.030}}}});
    EXPECT_DOUBLE_EQ(largest.at("XN0"), 0.011);
    EXPECT_DOUBLE_EQ(largest.at("XP0"), 0.045);
    EXPECT_THROW(largest_shifts({{"XN0", 0.01}}, {{"a", {{"XP0", 0.02}}}}), InputError);
}

// the worst of two points in each order, by share of the bound and not by error
TEST(SensitivityGate, WorstPickBothOrders)
{
    SensitivityPoint small = point_of(0.020, 0.0008);     // 0.8 of 1 ps
    SensitivityPoint large = point_of(0.200, 0.0030);     // 0.6 of 5 ps
    auto by_edge = [](const SensitivityPoint &point) { return point.edge(); };
    EXPECT_EQ(worst_sensitivity({small, large}, by_edge).begin()->second, 0u);
    EXPECT_EQ(worst_sensitivity({large, small}, by_edge).begin()->second, 1u);
    SensitivityPoint failed = point_of(0.200, NAN);
    EXPECT_EQ(worst_sensitivity({small, failed}, by_edge).begin()->second, 1u);
}

TEST(SensitivityGate, StaleReferenceHashFails)
{
    fs::path file = scratch("stale.json");
    write_json(file, reference_file("0123456789abcdef"));
    EXPECT_NO_THROW(read_reference(file, "sg13g2_inv_1", aged(), hash_of("0123456789abcdef")));
    try {
        read_reference(file, "sg13g2_inv_1", aged(), hash_of("fedcba9876543210"));
        FAIL() << "a stale reference was read";
    } catch (const InputError &error) {
        EXPECT_NE(std::string(error.what()).find("make sensitivity-reference"), std::string::npos) << error.what();
    }
}

TEST(SensitivityGate, ReferenceWithoutHashOrFileFails)
{
    fs::path file = scratch("no_hash.json");
    nlohmann::json json = reference_file("0123");
    json.erase("deck_hash");
    write_json(file, json);
    EXPECT_THROW(read_reference(file, "sg13g2_inv_1", aged(), hash_of("0123")), InputError);
    EXPECT_THROW(read_reference(scratch("absent.json"), "sg13g2_inv_1", aged(), hash_of("0123")), InputError);
}

TEST(SensitivityGate, ReferenceFromTheSolverFails)
{
    fs::path file = scratch("solver.json");
    nlohmann::json json = reference_file("0123");
    json["edges"][0]["backend"] = "solver";
    write_json(file, json);
    EXPECT_THROW(read_reference(file, "sg13g2_inv_1", aged(), hash_of("0123")), InputError);
}

// today's hash is taken at the file's own step, and a step off the gate's by more than a part in a million fails
TEST(SensitivityGate, ReferenceTimeStep)
{
    fs::path file = scratch("time_step.json");
    nlohmann::json json = reference_file("0123");
    json["time_step_s"] = reference_time_step * (1 + 0.5e-6);
    write_json(file, json);
    double asked = 0;
    auto hash = [&](double time_step) {
        asked = time_step;
        return std::string("0123");
    };
    EXPECT_NO_THROW(read_reference(file, "sg13g2_inv_1", aged(), hash));
    EXPECT_DOUBLE_EQ(asked, reference_time_step * (1 + 0.5e-6));

    json["time_step_s"] = reference_time_step * (1 + 2e-6);
    write_json(file, json);
    EXPECT_THROW(read_reference(file, "sg13g2_inv_1", aged(), hash), InputError);
    json["time_step_s"] = reference_time_step * (1 - 2e-6);
    write_json(file, json);
    EXPECT_THROW(read_reference(file, "sg13g2_inv_1", aged(), hash), InputError);

    // the characterisation decks' own 5 ps
    json["time_step_s"] = 5e-12;
    write_json(file, json);
    try {
        read_reference(file, "sg13g2_inv_1", aged(), hash);
        FAIL() << "a reference from 5 ps steps was read";
    } catch (const InputError &error) {
        EXPECT_NE(std::string(error.what()).find("5 ps steps"), std::string::npos) << error.what();
    }

    json.erase("time_step_s");
    write_json(file, json);
    EXPECT_THROW(read_reference(file, "sg13g2_inv_1", aged(), hash), InputError);
}

// a failed point of an unserved edge is kept with its first reason and does not stop the others
TEST(SensitivityGate, SolverFailureOnUnservedEdgeIsRecorded)
{
    Inverter inverter;
    std::vector<SensitivityPoint> points = inverter.judge({"sg13g2_inv_1 A-Y combinational fall"});
    ASSERT_EQ(points.size(), 4u);
    for (size_t k : {0u, 1u}) {
        EXPECT_TRUE(points[k].failure.empty());
        EXPECT_TRUE(points[k].passes());
        EXPECT_DOUBLE_EQ(points[k].error, 0);
    }
    for (size_t k : {2u, 3u}) {
        EXPECT_EQ(points[k].failure, "no convergence at 1.2 ns");
        EXPECT_FALSE(points[k].passes());
        EXPECT_FALSE(points[k].served);
        EXPECT_NE(describe(points[k]).find("solver failed (no convergence at 1.2 ns)"), std::string::npos);
    }
    MissCount misses = count_misses(points);
    EXPECT_EQ(misses.all, 2u);
    EXPECT_EQ(misses.served, 0u);
    EXPECT_EQ(served_failure(points), "");

    SensitivityGateRun run;
    run.points = points;
    std::string report = sensitivity_section(run);
    EXPECT_NE(report.find("| solver failures | 2 values |"), std::string::npos) << report;
    EXPECT_NE(report.find("### Solver failures"), std::string::npos) << report;
}

// the same failure on a served edge is a miss of the check that names the point
TEST(SensitivityGate, SolverFailureOnServedEdgeFails)
{
    Inverter inverter;
    std::vector<SensitivityPoint> points = inverter.judge({});
    MissCount misses = count_misses(points);
    EXPECT_EQ(misses.served, 2u);
    std::string named = served_failure(points);
    EXPECT_NE(named.find("sg13g2_inv_1 A-Y combinational fall delay at 0.1 ns, 0.02 pF"), std::string::npos) << named;
    EXPECT_NE(named.find("MISS"), std::string::npos) << named;
}
