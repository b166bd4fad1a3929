#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <unistd.h>

#include "characterise/tables.h"
#include "constraints/constrain.h"
#include "constraints/criteria.h"
#include "constraints/sensitivity.h"
#include "constraints/trial.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/json_file.h"
#include "kit/kit.h"
#include "liberty/liberty.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

CellSpec latch() { return read_cell_specs(source / "config/cells.toml").at("sg13g2_dlhrq_1"); }

TrialValues switched(double before, double after, std::optional<double> delay)
{
    TrialValues values;
    values.before = before;
    values.high = values.low = values.end = after;
    values.delay = delay;
    return values;
}

}

TEST(Criteria, DelayPushOutJustPastTenPercent)
{
    double reference = 100e-12;
    EXPECT_TRUE(captures(switched(0, 1.2, 109.9e-12), 1.2, reference, "t"));
    EXPECT_FALSE(captures(switched(0, 1.2, 110.1e-12), 1.2, reference, "t"));
    EXPECT_TRUE(captures(switched(1.2, 0, 109.9e-12), 1.2, reference, "t"));
    EXPECT_FALSE(captures(switched(1.2, 0, 110.1e-12), 1.2, reference, "t"));
    EXPECT_NEAR(delay_margin(switched(0, 1.2, 120e-12), reference, "t"), 10e-12, 1e-18);
}

TEST(Criteria, CaptureWithinTenPercentOfTheRail)
{
    double reference = 100e-12;
    EXPECT_TRUE(captures(switched(0, 1.081, 100e-12), 1.2, reference, "t"));
    EXPECT_FALSE(captures(switched(0, 1.079, 100e-12), 1.2, reference, "t"));
    EXPECT_TRUE(captures(switched(1.2, 0.119, 100e-12), 1.2, reference, "t"));
    EXPECT_FALSE(captures(switched(1.2, 0.121, 100e-12), 1.2, reference, "t"));
    TrialValues dip = switched(0, 1.2, 100e-12);
    dip.low = 1.0;
    EXPECT_FALSE(captures(dip, 1.2, reference, "t"));
}

TEST(Criteria, KeepWithinTenPercentOfTheRail)
{
    TrialValues still = switched(0, 0, std::nullopt);
    still.high = 0.119;
    EXPECT_TRUE(keeps(still, 1.2, "t"));
    still.high = 0.121;
    EXPECT_FALSE(keeps(still, 1.2, "t"));
    TrialValues high = switched(1.2, 1.2, std::nullopt);
    high.low = 1.081;
    EXPECT_TRUE(keeps(high, 1.2, "t"));
    high.low = 1.079;
    EXPECT_FALSE(keeps(high, 1.2, "t"));
    EXPECT_NEAR(keep_margin(high, 1.2, "t"), 0.121 - 0.12, 1e-12);
}

TEST(Criteria, MissingOrGarbledValuesFail)
{
    EXPECT_THROW(captures(switched(0, 1.2, std::nullopt), 1.2, 100e-12, "t"), RunError);
    EXPECT_THROW(captures(switched(0.6, 1.2, 100e-12), 1.2, 100e-12, "t"), RunError);
    EXPECT_THROW(keeps(switched(0.6, 0.6, std::nullopt), 1.2, "t"), RunError);
    EXPECT_THROW(keeps(switched(NAN, 0, std::nullopt), 1.2, "t"), RunError);
    EXPECT_THROW(delay_margin(switched(0, 1.2, 100e-12), 0.0, "t"), RunError);
    // a trial that never switched fails without a delay
    EXPECT_FALSE(captures(switched(0, 0, std::nullopt), 1.2, 100e-12, "t"));
}

TEST(Criteria, LargestOfUnequalValuesInBothOrders)
{
    EXPECT_EQ(largest({0.1, 0.3}), std::make_pair(0.3, size_t{1}));
    EXPECT_EQ(largest({0.3, 0.1}), std::make_pair(0.3, size_t{0}));
    EXPECT_EQ(largest({-0.2, -0.05}), std::make_pair(-0.05, size_t{1}));
    EXPECT_THROW(largest({}), RunError);
}

TEST(Criteria, CheckFollowsTheTimingType)
{
    EXPECT_EQ(check_of("setup_falling"), Check::capture);
    EXPECT_EQ(check_of("recovery_falling"), Check::capture);
    EXPECT_EQ(check_of("hold_falling"), Check::keep);
    EXPECT_EQ(check_of("removal_rising"), Check::keep);
    EXPECT_EQ(check_of("min_pulse_width"), Check::pulse);
    EXPECT_THROW(check_of("skew_falling"), InputError);
}

TEST(Layout, SetupPutsTheDataEdgeTheOffsetBeforeTheClose)
{
    Layout layout = lay_out(Check::capture, true, false, 100e-12, 200e-12, 300e-12, 1e-9);
    // related 50% at 1 ns + 300 ps + 50 ps, data 50% 300 ps earlier
    EXPECT_NEAR(layout.related[0].first, 1.25e-9, 1e-15);
    EXPECT_NEAR(layout.constrained[0].first, 1e-9, 1e-15);
    EXPECT_EQ(layout.constrained[0].second, 0);
    EXPECT_EQ(layout.related[0].second, 1);
    EXPECT_NEAR(layout.window_end, 1.45e-9 + TrialTiming::half_period, 1e-15);
    EXPECT_NEAR(layout.window_start, layout.window_end - TrialTiming::settled, 1e-15);
}

TEST(Layout, HoldJudgesFromTheFirstEdge)
{
    Layout layout = lay_out(Check::keep, false, false, 100e-12, 100e-12, -20e-12, 1e-9);
    EXPECT_NEAR(layout.constrained[0].first, 1e-9, 1e-15);
    EXPECT_NEAR(layout.related[0].first, 1.02e-9, 1e-15);
    EXPECT_NEAR(layout.window_start, 1e-9, 1e-15);
}

TEST(Layout, ShortPulseTurnsBackBelowTheRail)
{
    Layout wide = lay_out(Check::pulse, true, true, 100e-12, 100e-12, 300e-12, 1e-9);
    ASSERT_EQ(wide.constrained.size(), 4u);
    EXPECT_NEAR(wide.constrained[2].first, 1.3e-9, 1e-15);
    Layout narrow = lay_out(Check::pulse, false, false, 100e-12, 100e-12, 50e-12, 1e-9);
    ASSERT_EQ(narrow.constrained.size(), 3u);
    EXPECT_NEAR(narrow.constrained[1].second, 1 - 0.75, 1e-12);
    EXPECT_NEAR(narrow.constrained[1].first, 1.075e-9, 1e-15);
    EXPECT_THROW(lay_out(Check::pulse, true, true, 100e-12, 100e-12, -1e-12, 1e-9), InputError);
}

TEST(Layout, ReferenceIsTwoNanosecondsOrClearOfTheRamps)
{
    EXPECT_DOUBLE_EQ(reference_offset(Check::capture, 31e-12, 31e-12), 2e-9);
    EXPECT_NEAR(reference_offset(Check::capture, 4.179e-9, 4.179e-9), 5.179e-9, 1e-15);
    EXPECT_NEAR(reference_offset(Check::pulse, 2.105e-9, 0), 3.105e-9, 1e-15);
    EXPECT_THROW(reference_offset(Check::keep, 1e-9, 1e-9), InputError);
}

TEST(ConstraintSpec, ReadsTheLatchChecks)
{
    CellSpec spec = latch();
    ASSERT_EQ(spec.constraints.size(), 6u);
    EXPECT_EQ(spec.constraints[0].timing_type, "setup_falling");
    EXPECT_EQ(spec.constraints[0].edges.size(), 2u);
    EXPECT_EQ(spec.constraints[4].related_pin, "GATE");
    EXPECT_EQ(spec.constraints[4].edges[0].states.size(), 2u);
    EXPECT_EQ(related_edge("setup_falling"), "fall");
    EXPECT_EQ(related_edge("min_pulse_width"), "");
    EXPECT_THROW(related_edge("setup"), InputError);
}

TEST(ConstraintSpec, GarbledEntriesFail)
{
    fs::path file = fs::path(::testing::TempDir()) / ("haste_constraint_" + std::to_string(getpid()) + ".toml");
    std::string cell = "[c]\ninputs = [\"D\", \"G\"]\noutputs = [\"Q\"]\nfunctions = { Q = \"D\" }\n";
    auto read = [&](const std::string &entry) {
        write_text(file, cell + "[[c.constraint]]\n" + entry);
        return read_cell_specs(file);
    };
    std::string edges = "edges = [{ edge = \"rise\", states = [[\"D=0 G=1\"]] }]\n";
    EXPECT_NO_THROW(read("pin = \"D\"\nrelated_pin = \"G\"\ntiming_type = \"setup_falling\"\noutput = \"Q\"\n" + edges));
    EXPECT_THROW(read("pin = \"D\"\nrelated_pin = \"G\"\ntiming_type = \"skew\"\noutput = \"Q\"\n" + edges), InputError);
    EXPECT_THROW(read("pin = \"D\"\nrelated_pin = \"G\"\ntiming_type = \"setup_falling\"\noutput = \"X\"\n" + edges),
                 InputError);
    EXPECT_THROW(read("pin = \"D\"\nrelated_pin = \"G\"\ntiming_type = \"min_pulse_width\"\noutput = \"Q\"\n" + edges),
                 InputError);
    EXPECT_THROW(read("pin = \"D\"\nrelated_pin = \"G\"\ntiming_type = \"setup_falling\"\noutput = \"Q\"\n"
                      "edges = [{ edge = \"up\", states = [[\"D=0 G=1\"]] }]\n"),
                 InputError);
    EXPECT_THROW(read("pin = \"D\"\nrelated_pin = \"G\"\ntiming_type = \"setup_falling\"\noutput = \"Q\"\n"
                      "edges = [{ edge = \"rise\", states = [[\"D=0\"]] }]\n"),
                 InputError);
    fs::remove(file);
}

namespace {

// one 2 by 2 setup table of two states, the written values the larger of the two
CellTables two_state_tables()
{
    CellTables tables;
    tables.cell = "c";
    tables.corner = "typ_1p20V_25C";
    ConstraintData data{"D", "G", "setup_falling", {}, "typ_1p20V_25C"};
    data.tables["rise_constraint"] = {{0.1, 0.2},
                                      {0.1, 0.2},
                                      {{1, 2}, {3, 4}},
                                      {{0, 0}, {0, 1}},
                                      {{{1, 2}, {3, 0.5}}, {{0.7, 1.5}, {2.5, 4}}}};
    tables.constraints.push_back(data);
    return tables;
}

}

TEST(ConstraintTables, RoundTripAndGarbledFail)
{
    CellTables tables = two_state_tables();
    const ConstraintData &data = tables.constraints.at(0);
    tables.constraint_transients = 7;
    tables.predicted_brackets = 30;
    tables.held_brackets = 26;
    nlohmann::json json = tables;
    CellTables read = json.get<CellTables>();
    ASSERT_EQ(read.constraints.size(), 1u);
    const ConstraintTable &table = read.constraints[0].tables.at("rise_constraint");
    EXPECT_EQ(table.values, data.tables.at("rise_constraint").values);
    EXPECT_EQ(table.state[1][1], 1);
    EXPECT_EQ(table.state_values, data.tables.at("rise_constraint").state_values);
    EXPECT_EQ(read.constraint_transients, 7);
    EXPECT_EQ(read.predicted_brackets, 30);
    EXPECT_EQ(read.held_brackets, 26);

    nlohmann::json garbled = json;
    garbled["constraints"][0]["tables"]["rise_constraint"]["values"][1] = {3};
    EXPECT_THROW(garbled.get<CellTables>(), InputError);
    for (std::string key : {"predicted_brackets", "held_brackets"}) {
        garbled = json;
        garbled.erase(key);
        EXPECT_THROW(garbled.get<CellTables>(), InputError) << key;
    }
    json.erase("constraints");
    EXPECT_TRUE(json.get<CellTables>().constraints.empty());
}

TEST(ConstraintTables, GarbledOrMissingStateValuesFail)
{
    CellTables tables = two_state_tables();
    nlohmann::json json = tables;
    ASSERT_NO_THROW(json.get<CellTables>());
    auto read_with = [&](const nlohmann::json &entry) {
        nlohmann::json changed = json;
        if (entry.is_null())
            changed["constraints"][0]["tables"]["rise_constraint"].erase("state_values");
        else
            changed["constraints"][0]["tables"]["rise_constraint"]["state_values"] = entry;
        return changed.get<CellTables>();
    };

    // missing, empty, a short row, a missing row, a value that is not its state's
    EXPECT_THROW(read_with(nullptr), InputError);
    EXPECT_THROW(read_with(nlohmann::json::array()), InputError);
    EXPECT_THROW(read_with({{{1, 2}, {3}}, {{0.7, 1.5}, {2.5, 4}}}), InputError);
    EXPECT_THROW(read_with({{{1, 2}}, {{0.7, 1.5}, {2.5, 4}}}), InputError);
    EXPECT_THROW(read_with({{{1, 2}, {3, 0.5}}, {{0.7, 1.5}, {2.5, 3.9}}}), InputError);
    // state 1 is named but only state 0 is kept
    EXPECT_THROW(read_with({{{1, 2}, {3, 4}}}), InputError);
    EXPECT_THROW(read_with("garbled"), InputError);
    EXPECT_NO_THROW(read_with({{{1, 2}, {3, 0.5}}, {{0.7, 1.5}, {2.5, 4}}, {{0, 0}, {0, 0}}}));
}

// the latch captures D well before the close and misses it after; one deck of three trials
TEST(SpiceConstraint, LatchSetupPassesEarlyAndFailsLate)
{
    Config config = load_config(source / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_spice_constraint_" + std::to_string(::getpid()));
    config.jobs = 1;
    Kit kit = read_kit(load_config(source / "config/haste.toml"));
    CellSpec spec = latch();
    const Corner &corner = config.corner("typ_1p20V_25C");
    std::string subckt = kit.cell(spec.name).subckt;
    Runner runner(config);

    ConstraintJob job;
    job.constraint = &spec.constraints.at(0);
    job.constrained_slew = 0.0186;
    job.related_slew = 0.0186;
    auto values = run_trials(runner, corner, spec, subckt, kit.header, {job.at(2e-9), job.at(0.2e-9), job.at(-0.2e-9)},
                             "test");
    fs::remove_all(config.build);

    ASSERT_EQ(values.size(), 3u);
    ASSERT_TRUE(values[0].delay.has_value());
    double reference = *values[0].delay;
    EXPECT_GT(reference, 20e-12);
    EXPECT_LT(reference, 500e-12);
    EXPECT_TRUE(captures(values[1], corner.vdd, reference, "early"));
    EXPECT_FALSE(captures(values[2], corner.vdd, reference, "late"));
    EXPECT_NEAR(values[2].end, 0, 0.1 * corner.vdd);
}

TEST(ConstraintSensitivity, ImplicitSlopeAndItsFlatMarginFail)
{
    // a margin that grows by 2 ps per ns of offset and by 1 ps per 100 mV moves the constraint by -50 ns/V
    EXPECT_NEAR(implicit_slope(1e-12 / 0.1, 2e-12, "t"), -5.0, 1e-12);
    EXPECT_THROW(implicit_slope(1e-11, 0.0, "t"), RunError);
    EXPECT_THROW(implicit_slope(1e-11, NAN, "t"), RunError);
}

TEST(ConstraintSensitivity, ImplicitSlopeStaysWithinTheOffsetStep)
{
    // 100 ps/V moves the offset by 2 ps under 20 mV, the whole offset step
    EXPECT_EQ(linear_range(0.0999, "XP4"), "");
    EXPECT_EQ(linear_range(-0.0999, "XP4"), "");
    std::string past = linear_range(0.1001, "XP4");
    EXPECT_NE(past.find("XP4"), std::string::npos);
    EXPECT_NE(past.find("2.002 ps"), std::string::npos) << past;
    EXPECT_NE(linear_range(-2.1, "XP0").find("42 ps"), std::string::npos);
}

TEST(ConstraintSensitivity, EquationFourAtAnyShift)
{
    CellTables base;
    base.cell = "c";
    base.corner = "typ_1p20V_125C";
    ConstraintData data{"D", "G", "setup_falling", {}, "typ_1p20V_125C"};
    data.tables["rise_constraint"] = {{0.1, 0.3},
                                      {0.1, 0.3},
                                      {{0.05, 0.07}, {0.09, 0.11}},
                                      {{0, 0}, {0, 0}},
                                      {{{0.05, 0.07}, {0.09, 0.11}}}};
    base.constraints.push_back(data);

    ConstraintSensitivity sensitivity;
    sensitivity.cell = "c";
    sensitivity.backend = "ngspice";
    ConstraintSlopes slopes;
    slopes.pin = "D";
    slopes.timing_type = "setup_falling";
    slopes.table = "rise_constraint";
    slopes.index1 = {0.1, 0.3};
    slopes.index2 = {0.1, 0.3};
    slopes.devices["XP1"] = {{0.2, 0.2}, {0.4, 0.4}};
    slopes.margin_slope = {{-0.5, -0.4}, {-0.3, NAN}};
    slopes.form = {{"implicit", "implicit"}, {"implicit", "differenced"}};
    slopes.refusal = {{"", ""}, {"", "the output no longer switches"}};
    sensitivity.tables.push_back(slopes);

    EXPECT_NEAR(constraint_at(base, sensitivity, "D", "setup_falling", "rise_constraint", 0.2, 0.2, {{"XP1", 0.05}}),
                0.08 + 0.3 * 0.05, 1e-12);
    EXPECT_NEAR(constraint_at(base, sensitivity, "D", "setup_falling", "rise_constraint", 0.1, 0.1, {{"XP1", 0.0}}),
                0.05, 1e-12);
    EXPECT_THROW(constraint_at(base, sensitivity, "D", "setup_falling", "rise_constraint", 0.1, 0.1, {}), InputError);
    EXPECT_THROW(constraint_at(base, sensitivity, "D", "hold_falling", "rise_constraint", 0.1, 0.1, {{"XP1", 0}}),
                 InputError);

    nlohmann::json json = sensitivity;
    ConstraintSlopes read = json.get<ConstraintSensitivity>().tables.at(0);
    EXPECT_EQ(read.devices.at("XP1"), slopes.devices.at("XP1"));
    EXPECT_EQ(read.form, slopes.form);
    EXPECT_EQ(read.refusal, slopes.refusal);
    EXPECT_DOUBLE_EQ(read.margin_slope[1][0], -0.3);
    EXPECT_TRUE(std::isnan(read.margin_slope[1][1]));
    for (nlohmann::json form : {nlohmann::json("bisected"), nlohmann::json()}) {
        nlohmann::json garbled = json;
        garbled["tables"][0]["form"][0][1] = form;
        EXPECT_THROW(garbled.get<ConstraintSensitivity>(), InputError);
    }
    nlohmann::json short_form = json;
    short_form["tables"][0]["form"][1] = {"implicit"};
    EXPECT_THROW(short_form.get<ConstraintSensitivity>(), InputError);
    json["tables"][0]["devices"]["XP1"][1] = {0.4};
    EXPECT_THROW(json.get<ConstraintSensitivity>(), InputError);
    json.erase("tables");
    EXPECT_THROW(json.get<ConstraintSensitivity>(), InputError);
}

namespace {

// the test kit with the constraint templates of the kit's grid
Kit constraint_kit()
{
    Kit kit = read_json(source / "tests/cases/liberty/kit.json").get<Kit>();
    std::vector<double> slews = {0.0186, 0.51636, 1.263, 2.5074};
    kit.header.templates.push_back({"lu_table_template", constraint_template,
                                    {"constrained_pin_transition", "related_pin_transition"}, {slews, slews}});
    kit.header.templates.push_back({"lu_table_template", pulse_template, {"constrained_pin_transition"}, {slews}});
    return kit;
}

CellTables latch_tables(const std::string &corner)
{
    CellTables tables = read_json(source / "tests/cases/liberty/sg13g2_dlhrq_1.json").get<CellTables>();
    tables.corner = corner;
    std::vector<double> slews = {0.0186, 0.51636, 1.263, 2.5074};
    std::vector<std::vector<double>> values(4, {0.1, -0.02, 0.3, 0.4});
    ConstraintTable grid{slews, slews, values, std::vector<std::vector<int>>(4, std::vector<int>(4, 0)), {values}};
    ConstraintTable pulse{slews,
                          {},
                          {{0.1}, {0.5}, {1.1}, {2.2}},
                          {{0}, {1}, {0}, {0}},
                          {{{0.1}, {0.4}, {1.1}, {2.2}}, {{0.05}, {0.5}, {1.0}, {2.1}}}};
    tables.constraints.push_back({"D", "GATE", "setup_falling", {{"rise_constraint", grid}, {"fall_constraint", grid}}, corner});
    tables.constraints.push_back({"D", "GATE", "hold_falling", {{"rise_constraint", grid}, {"fall_constraint", grid}}, corner});
    tables.constraints.push_back({"RESET_B", "GATE", "recovery_falling", {{"rise_constraint", grid}}, corner});
    tables.constraints.push_back({"RESET_B", "GATE", "removal_falling", {{"rise_constraint", grid}}, corner});
    tables.constraints.push_back({"GATE", "GATE", "min_pulse_width", {{"rise_constraint", pulse}}, corner});
    tables.constraints.push_back({"RESET_B", "RESET_B", "min_pulse_width", {{"fall_constraint", pulse}}, corner});
    return tables;
}

std::pair<std::string, int> shell(const std::string &command)
{
    FILE *pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return {"", -1};
    std::string output;
    char buffer[512];
    while (fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    return {output, WIFEXITED(status) ? WEXITSTATUS(status) : -1};
}

}

TEST(ConstraintLiberty, GroupsOnTheInputPins)
{
    Kit kit = constraint_kit();
    std::string text = cell_group(kit.header, latch(), latch_tables("typ_1p20V_25C"), kit.cell("sg13g2_dlhrq_1").area);
    size_t gate = text.find("    pin (GATE) {");
    ASSERT_NE(gate, std::string::npos);
    EXPECT_NE(text.find("timing_type : min_pulse_width;\n        rise_constraint (mpw_CONSTRAINT_4x4) {", gate),
              std::string::npos);
    EXPECT_NE(text.find("timing_type : setup_falling;\n        rise_constraint (CONSTRAINT_4x4) {"), std::string::npos);
    EXPECT_NE(text.find("values ( \"0.1, 0.5, 1.1, 2.2\" );"), std::string::npos);
    EXPECT_NE(text.find("\"0.1, -0.02, 0.3, 0.4\""), std::string::npos);
}

TEST(ConstraintLiberty, TablesOfAnotherCornerOrShapeFail)
{
    Kit kit = constraint_kit();
    double area = kit.cell("sg13g2_dlhrq_1").area;
    CellTables copied = latch_tables("typ_1p20V_125C");
    copied.corner = "aged_10y_125C";
    EXPECT_THROW(cell_group(kit.header, latch(), copied, area), InputError);
    CellTables shaped = latch_tables("typ_1p20V_25C");
    shaped.constraints[4].tables["rise_constraint"].index2 = {0.0186};
    EXPECT_THROW(cell_group(kit.header, latch(), shaped, area), InputError);
    CellTables named = latch_tables("typ_1p20V_25C");
    named.constraints[0].tables["setup_constraint"] = named.constraints[0].tables["rise_constraint"];
    EXPECT_THROW(cell_group(kit.header, latch(), named, area), InputError);
}

// both readers must be installed: a missing reader fails the test rather than skipping it
TEST(ConstraintLiberty, OpenStaAndYosysReadTheConstraints)
{
    Kit kit = constraint_kit();
    Corner corner;
    corner.name = "typ_1p20V_25C";
    corner.process = "tt";
    corner.vdd = 1.2;
    corner.temp = 25;
    std::string library_text_written = library_text(
        library_header(kit.header, corner, {"haste liberty", "abc1234", "config/bti_coefficients.toml"}),
        {cell_group(kit.header, latch(), latch_tables(corner.name), kit.cell("sg13g2_dlhrq_1").area)});
    fs::path directory = fs::path(::testing::TempDir()) / ("haste_constraint_liberty_" + std::to_string(getpid()));
    fs::remove_all(directory);
    fs::create_directories(directory);
    fs::path library = directory / "latch.lib";
    write_text(library, library_text_written);

    fs::path script = directory / "read.tcl";
    write_text(script, "read_liberty " + library.string()
                           + "\nputs \"cells read: [llength [get_lib_cells */*]]\"\n");
    auto [sta_output, sta_status] = shell("sta -no_init -exit " + script.string());
    EXPECT_EQ(sta_status, 0) << sta_output;
    EXPECT_NE(sta_output.find("cells read: 1"), std::string::npos) << sta_output;
    EXPECT_EQ(sta_output.find("Warning"), std::string::npos) << sta_output;
    EXPECT_EQ(sta_output.find("Error"), std::string::npos) << sta_output;

    auto [yosys_output, yosys_status] = shell("yosys -p \"read_liberty -lib " + library.string() + "\"");
    EXPECT_EQ(yosys_status, 0) << yosys_output;
    EXPECT_NE(yosys_output.find("Imported 1 cell types"), std::string::npos) << yosys_output;
    EXPECT_EQ(yosys_output.find("ERROR"), std::string::npos) << yosys_output;
    EXPECT_EQ(yosys_output.find("Warning"), std::string::npos) << yosys_output;
    fs::remove_all(directory);
}
