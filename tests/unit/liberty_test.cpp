#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <unistd.h>

#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/json_file.h"
#include "kit/kit.h"
#include "liberty/liberty.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;
const fs::path cases = source / "tests/cases/liberty";

Kit test_kit() { return read_json(cases / "kit.json").get<Kit>(); }

CellSpec spec(const std::string &cell) { return read_cell_specs(source / "config/cells.toml").at(cell); }

CellTables tables(const std::string &cell) { return read_json(cases / (cell + ".json")).get<CellTables>(); }

Corner fresh()
{
    Corner corner;
    corner.name = "typ_1p20V_25C";
    corner.process = "tt";
    corner.vdd = 1.2;
    corner.temp = 25;
    return corner;
}

Corner aged(double temp)
{
    Corner corner;
    corner.name = "aged_10y_125C";
    corner.process = "tt";
    corner.vdd = 1.2;
    corner.temp = temp;
    corner.aged = true;
    corner.base = "typ_1p20V_125C";
    corner.years = 10;
    return corner;
}

Provenance notes()
{
    return {"haste liberty sg13g2_inv_1 --corner typ_1p20V_25C", "abc1234", "config/bti_coefficients.toml"};
}

std::string cell_text(const std::string &cell)
{
    Kit kit = test_kit();
    return cell_group(kit.header, spec(cell), tables(cell), kit.cell(cell).area);
}

std::string two_cell_library()
{
    Kit kit = test_kit();
    return library_text(library_header(kit.header, fresh(), notes()),
                        {cell_text("sg13g2_inv_1"), cell_text("sg13g2_dlhrq_1")});
}

bool contains(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

void expect_near_table(const Table2 &read, const Table2 &written)
{
    auto near = [](double a, double b) { return std::fabs(a - b) <= 5e-6 * std::max(std::fabs(a), std::fabs(b)); };
    ASSERT_EQ(read.index1.size(), written.index1.size());
    ASSERT_EQ(read.index2.size(), written.index2.size());
    ASSERT_EQ(read.values.size(), written.values.size());
    for (size_t i = 0; i < read.index1.size(); ++i)
        EXPECT_TRUE(near(read.index1[i], written.index1[i]));
    for (size_t j = 0; j < read.index2.size(); ++j)
        EXPECT_TRUE(near(read.index2[j], written.index2[j]));
    for (size_t i = 0; i < read.values.size(); ++i) {
        ASSERT_EQ(read.values[i].size(), written.values[i].size());
        for (size_t j = 0; j < read.values[i].size(); ++j)
            EXPECT_TRUE(near(read.values[i][j], written.values[i][j])) << read.values[i][j] << " " << written.values[i][j];
    }
}

// output and exit status of a shell command
std::pair<std::string, int> run(const std::string &command)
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

fs::path scratch(const std::string &name)
{
    fs::path directory = fs::path(::testing::TempDir()) / ("haste_liberty_" + std::to_string(getpid())) / name;
    fs::remove_all(directory);
    fs::create_directories(directory);
    return directory;
}

}

TEST(Liberty, NumbersHaveSixSignificantDigits)
{
    EXPECT_EQ(liberty_number(27.215999999999998), "27.216");
    EXPECT_EQ(liberty_number(5.443199999999999), "5.4432");
    EXPECT_EQ(liberty_number(1.0 / 3.0), "0.333333");
    EXPECT_EQ(liberty_number(-0.0), "0");
    EXPECT_EQ(liberty_number(125), "125");
}

TEST(Liberty, FreshHeaderFollowsTheCorner)
{
    std::string text = library_header(test_kit().header, fresh(), notes());
    EXPECT_EQ(text.rfind("library (sg13g2_haste_typ_1p20V_25C) {\n", 0), 0u);
    EXPECT_TRUE(contains(text, "haste liberty sg13g2_inv_1 --corner typ_1p20V_25C at commit abc1234"));
    EXPECT_TRUE(contains(text, "config/bti_coefficients.toml"));
    EXPECT_TRUE(contains(text, "  nom_temperature : 25;\n"));
    EXPECT_TRUE(contains(text, "  nom_voltage : 1.2;\n"));
    EXPECT_TRUE(contains(text, "  nom_process : 1;\n"));
    EXPECT_TRUE(contains(text, "  operating_conditions (typ_1p20V_25C) {\n    process : 1;\n    temperature : 25;\n"
                               "    voltage : 1.2;\n  }\n"));
    EXPECT_TRUE(contains(text, "  default_operating_conditions : typ_1p20V_25C;\n"));
    EXPECT_TRUE(contains(text, "  voltage_map (VDD, 1.2);\n  voltage_map (VSS, 0);\n"));
    EXPECT_TRUE(contains(text, "  capacitive_load_unit (1,pf);\n"));
    EXPECT_TRUE(contains(text, "  slew_derate_from_library : 1;\n"));
    EXPECT_TRUE(contains(text, "  slew_lower_threshold_pct_rise : 20;\n"));
    EXPECT_TRUE(contains(text, "  lu_table_template (TIMING_DELAY_7x7ds1) {\n"));
    EXPECT_TRUE(contains(text, "  power_lut_template (passive_POWER_7x1ds1) {\n"));
    EXPECT_FALSE(contains(text, "date :"));
    EXPECT_FALSE(contains(text, "revision :"));
    EXPECT_FALSE(contains(text, "test kit header"));
    EXPECT_FALSE(contains(text, "default_wire_load :"));
    EXPECT_FALSE(contains(text, "sg13g2_stdcell_typ_1p20V_25C"));
    EXPECT_FALSE(contains(text, "End of life"));
}

TEST(Liberty, AgedHeaderStatesItsAssumptions)
{
    std::string text = library_header(test_kit().header, aged(125), notes());
    EXPECT_TRUE(contains(text, "  nom_temperature : 125;\n"));
    EXPECT_TRUE(contains(text, "  default_operating_conditions : aged_10y_125C;\n"));
    EXPECT_TRUE(contains(text, "End of life after 10 years of BTI stress"));
    EXPECT_TRUE(contains(text, "not fitted to silicon"));
    EXPECT_FALSE(contains(text, "extrapolated"));

    std::string hot = library_header(test_kit().header, aged(150), notes());
    EXPECT_TRUE(contains(hot, "The BTI model is extrapolated at 150 C"));
}

TEST(Liberty, WrongUnitOrProcessFails)
{
    Kit kit = test_kit();
    for (auto &[key, value] : kit.header.attributes)
        if (key == "time_unit")
            value = "\"1ps\"";
    EXPECT_THROW(library_header(kit.header, fresh(), notes()), InputError);

    Corner corner = fresh();
    corner.process = "ff";
    EXPECT_THROW(library_header(test_kit().header, corner, notes()), InputError);
}

TEST(Liberty, CommitComesFromTheEnvironment)
{
    Config config;
    config.root = source;
    setenv("HASTE_COMMIT", "f00dfee", 1);
    EXPECT_EQ(source_commit(config), "f00dfee");
    unsetenv("HASTE_COMMIT");
}

TEST(Liberty, TableLayoutRoundTrips)
{
    Table2 table({0.0186, 0.174, 0.6408}, {0.001, 0.3});
    table.values = {{1.0 / 3.0, 1e-7}, {123456.7, -0.25}, {0.0427, 2.0 / 7.0}};
    std::string text = table_group("cell_rise", delay_template, table, "        ");
    EXPECT_TRUE(contains(text, "values ( \"0.333333, 1e-07\", \\\n"));
    EXPECT_TRUE(contains(text, "\"0.0427, 0.285714\" );\n"));
    expect_near_table(parse_table_group(text), table);

    // a refined arc keeps its own index, longer than the template
    std::string cell = cell_text("sg13g2_inv_1");
    size_t start = cell.find("cell_rise (TIMING_DELAY_7x7ds1)");
    ASSERT_NE(start, std::string::npos);
    Table2 written = tables("sg13g2_inv_1").arcs.at(0).tables.at("cell_rise");
    ASSERT_EQ(written.index1.size(), 4u);
    expect_near_table(parse_table_group(cell.substr(start, cell.find("}", start) - start)), written);
}

TEST(Liberty, CellGroupHoldsPinsLatchAndPower)
{
    std::string text = cell_text("sg13g2_dlhrq_1");
    EXPECT_TRUE(contains(text, "    area : 27.216;\n"));
    EXPECT_TRUE(contains(text, "    latch (IQ, IQN) {\n      enable : \"GATE\";\n      data_in : \"D\";\n"
                               "      clear : \"!RESET_B\";\n    }\n"));
    EXPECT_TRUE(contains(text, "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n"));
    EXPECT_TRUE(contains(text, "      clock : true;\n"));
    EXPECT_TRUE(contains(text, "      capacitance : 0.0021;\n"));
    EXPECT_TRUE(contains(text, "      max_transition : 2.5074;\n"));
    EXPECT_TRUE(contains(text, "      max_capacitance : 0.3;\n"));
    EXPECT_TRUE(contains(text, "    cell_leakage_power : 333.75;\n"));
    EXPECT_TRUE(contains(text, "        timing_type : clear;\n"));
    EXPECT_TRUE(contains(text, "        rise_power (passive_POWER_7x1ds1) {\n"));

    // the clear arc has fall energy only
    size_t clear = text.find("internal_power () {\n        related_pin : \"RESET_B\";");
    ASSERT_NE(clear, std::string::npos);
    std::string group = text.substr(clear, text.find("      }\n", clear) - clear);
    EXPECT_TRUE(contains(group, "fall_power (POWER_7x7ds1)"));
    EXPECT_FALSE(contains(group, "rise_power"));
}

// the latch's tables under a scan flip-flop's description, for the groups that only a scan cell writes
TEST(Liberty, ScanCellWritesNextStateTypesAndTestCell)
{
    Kit kit = test_kit();
    CellSpec scan = spec("sg13g2_dlhrq_1");
    scan.has_latch = false;
    scan.has_ff = true;
    scan.ff = {"IQ", "IQN", "(GATE*RESET_B)+(!GATE*D)", "CLK", "!RESET_B", ""};
    scan.nextstate_type = {{"D", "data"}, {"GATE", "scan_enable"}};
    scan.has_test_cell = true;
    scan.test_cell = {"D", {{"GATE", "test_scan_enable"}, {"Q", "test_scan_out"}}};
    std::string text = cell_group(kit.header, scan, tables("sg13g2_dlhrq_1"), kit.cell("sg13g2_dlhrq_1").area);

    EXPECT_TRUE(contains(text, "      nextstate_type : scan_enable;\n")) << text;
    EXPECT_TRUE(contains(text, "      nextstate_type : data;\n")) << text;
    size_t test = text.find("    test_cell () {\n");
    ASSERT_NE(test, std::string::npos) << text;
    std::string group = text.substr(test, text.find("\n    }\n", test) - test);
    EXPECT_TRUE(contains(group, "      pin (GATE) {\n        direction : input;\n"
                                "        signal_type : test_scan_enable;\n      }\n")) << group;
    EXPECT_TRUE(contains(group, "      pin (RESET_B) {\n        direction : input;\n      }\n")) << group;
    EXPECT_TRUE(contains(group, "      ff (IQ, IQN) {\n        next_state : \"D\";\n        clocked_on : \"CLK\";\n"
                                "        clear : \"!RESET_B\";\n      }\n")) << group;
    EXPECT_TRUE(contains(group, "      pin (Q) {\n        direction : output;\n        function : \"IQ\";\n"
                                "        signal_type : test_scan_out;\n      }")) << group;
    EXPECT_FALSE(contains(group, "max_transition")) << group;

    // the cell's own flip-flop keeps the scan mux
    EXPECT_TRUE(contains(text.substr(0, test), "      next_state : \"(GATE*RESET_B)+(!GATE*D)\";\n")) << text;
    EXPECT_FALSE(contains(cell_text("sg13g2_dlhrq_1"), "test_cell"));
    EXPECT_FALSE(contains(cell_text("sg13g2_dlhrq_1"), "nextstate_type"));
}

TEST(Liberty, TableNotMatchingItsIndexFails)
{
    Kit kit = test_kit();
    CellTables ragged = tables("sg13g2_inv_1");
    ragged.arcs.at(0).tables.at("cell_fall").values.at(1).pop_back();
    EXPECT_THROW(cell_group(kit.header, spec("sg13g2_inv_1"), ragged, 5.4432), InputError);

    CellTables short_index = tables("sg13g2_inv_1");
    short_index.arcs.at(0).energy.at("rise_power").index2.pop_back();
    EXPECT_THROW(cell_group(kit.header, spec("sg13g2_inv_1"), short_index, 5.4432), InputError);

    CellTables energy = tables("sg13g2_dlhrq_1");
    energy.input_energy.at(0).fall_energy.pop_back();
    EXPECT_THROW(cell_group(kit.header, spec("sg13g2_dlhrq_1"), energy, 27.216), InputError);

    CellTables leakless = tables("sg13g2_inv_1");
    leakless.leakage.clear();
    EXPECT_THROW(cell_group(kit.header, spec("sg13g2_inv_1"), leakless, 5.4432), InputError);
}

TEST(Liberty, MissingOrGarbledTablesFileFailsWithItsName)
{
    Config config;
    config.root = source;
    config.build = scratch("missing");
    config.cell_functions = source / "config/cells.toml";
    config.bti_coefficients = source / "config/bti_coefficients.toml";
    config.corners = {fresh()};
    Kit kit = test_kit();
    fs::path file = tables_file(config, "typ_1p20V_25C", "sg13g2_inv_1");

    try {
        cell_library(config, kit, "sg13g2_inv_1", "typ_1p20V_25C", "haste liberty");
        FAIL() << "a missing tables file was accepted";
    } catch (const InputError &error) {
        EXPECT_TRUE(contains(error.what(), file.string())) << error.what();
    }

    write_text(file, "{\"cell\": \"sg13g2_inv_1\", \"pins\": [");
    try {
        cell_library(config, kit, "sg13g2_inv_1", "typ_1p20V_25C", "haste liberty");
        FAIL() << "a garbled tables file was accepted";
    } catch (const InputError &error) {
        EXPECT_TRUE(contains(error.what(), file.string())) << error.what();
    }

    // tables of another corner in this corner's place
    nlohmann::json moved = read_json(cases / "sg13g2_inv_1.json");
    moved["corner"] = "typ_1p20V_125C";
    write_json(file, moved);
    EXPECT_THROW(cell_library(config, kit, "sg13g2_inv_1", "typ_1p20V_25C", "haste liberty"), InputError);
}

TEST(Liberty, MergedCellsEqualThePerCellText)
{
    Kit kit = test_kit();
    std::string single = library_text(library_header(kit.header, fresh(), notes()), {cell_text("sg13g2_dlhrq_1")});
    auto from_single = read_cell_groups(single, "single.lib");
    ASSERT_EQ(from_single.size(), 1u);
    EXPECT_EQ(from_single[0].first, "sg13g2_dlhrq_1");
    EXPECT_EQ(from_single[0].second, cell_text("sg13g2_dlhrq_1"));
    EXPECT_EQ(read_library_name(single, "single.lib"), "sg13g2_haste_typ_1p20V_25C");

    auto merged = read_cell_groups(two_cell_library(), "merged.lib");
    ASSERT_EQ(merged.size(), 2u);
    EXPECT_EQ(merged[0].first, "sg13g2_inv_1");
    EXPECT_EQ(merged[1].second, from_single[0].second);

    EXPECT_THROW(read_cell_groups(single.substr(0, single.size() - 2), "cut.lib"), InputError);
    EXPECT_THROW(read_cell_groups("", "empty.lib"), InputError);
    EXPECT_THROW(read_library_name("cell (x) {\n}\n", "nolibrary.lib"), InputError);
}

// both readers must be installed: a missing reader fails the test rather than skipping it
TEST(Liberty, OpenStaAndYosysReadTheLibrary)
{
    fs::path directory = scratch("readers");
    fs::path library = directory / "sg13g2_haste_typ_1p20V_25C.lib";
    write_text(library, two_cell_library());

    fs::path script = directory / "read.tcl";
    write_text(script, "read_liberty " + library.string() + "\nputs \"cells read: [llength [get_lib_cells */*]]\"\n");
    auto [sta_output, sta_status] = run("sta -no_init -exit " + script.string());
    EXPECT_EQ(sta_status, 0) << sta_output;
    EXPECT_TRUE(contains(sta_output, "cells read: 2")) << sta_output;
    EXPECT_FALSE(contains(sta_output, "Warning")) << sta_output;
    EXPECT_FALSE(contains(sta_output, "Error")) << sta_output;

    auto [yosys_output, yosys_status] = run("yosys -p \"read_liberty -lib " + library.string() + "\"");
    EXPECT_EQ(yosys_status, 0) << yosys_output;
    EXPECT_TRUE(contains(yosys_output, "Imported 2 cell types")) << yosys_output;
    EXPECT_FALSE(contains(yosys_output, "ERROR")) << yosys_output;
    EXPECT_FALSE(contains(yosys_output, "Warning")) << yosys_output;
}
