#include <gtest/gtest.h>

#include "core/cell_spec.h"
#include "core/error.h"

#include <fstream>

using namespace haste;

TEST(CellSpec, ReadsTheProjectCells)
{
    auto specs = read_cell_specs(fs::path(HASTE_SOURCE_DIR) / "config/cells.toml");
    const CellSpec &latch = specs.at("sg13g2_dlhrq_1");
    ASSERT_TRUE(latch.has_latch);
    EXPECT_EQ(latch.latch.clear, "!RESET_B");
    ASSERT_EQ(latch.arcs.size(), 4u);
    const ArcSpec &release = latch.arcs[3];
    EXPECT_EQ(release.related_pin, "RESET_B");
    EXPECT_EQ(release.timing_type, "combinational_rise");
    EXPECT_EQ(release.when, "GATE&D");
    const ArcSpec &clear = latch.arcs[2];
    EXPECT_EQ(clear.related_pin, "RESET_B");
    ASSERT_EQ(clear.edges.at(0).states.size(), 3u);
    EXPECT_EQ(clear.edges[0].states[1].size(), 3u);
    EXPECT_EQ(clear.edges[0].states[1][2], (Step{{"D", 0}}));
    EXPECT_EQ(specs.at("sg13g2_inv_1").functions.at("Y"), "!A");
}

TEST(CellSpec, GarbledStepFails)
{
    EXPECT_THROW(parse_step("A=2"), InputError);
    EXPECT_THROW(parse_step("A"), InputError);
    EXPECT_THROW(parse_step(""), InputError);
    EXPECT_EQ(parse_step("A=1 B=0"), (Step{{"A", 1}, {"B", 0}}));
}

TEST(CellSpec, ReadsTheFlipFlop)
{
    auto specs = read_cell_specs(fs::path(HASTE_SOURCE_DIR) / "config/cells.toml");
    const CellSpec &flop = specs.at("sg13g2_dfrbp_2");
    ASSERT_TRUE(flop.has_ff);
    EXPECT_FALSE(flop.has_latch);
    EXPECT_TRUE(flop.stores());
    EXPECT_EQ(flop.ff.state, "IQ");
    EXPECT_EQ(flop.ff.state_n, "IQN");
    EXPECT_EQ(flop.ff.next_state, "D");
    EXPECT_EQ(flop.ff.clocked_on, "CLK");
    EXPECT_EQ(flop.ff.clear, "!RESET_B");
    EXPECT_TRUE(flop.ff.preset.empty());
    EXPECT_EQ(flop.functions.at("Q_N"), "IQN");
    ASSERT_EQ(flop.arcs.size(), 4u);
    EXPECT_EQ(flop.arcs[3].timing_type, "preset");
    EXPECT_EQ(flop.arcs[3].edges.at(0).states.size(), 4u);
    EXPECT_EQ(flop.leakage.size(), 12u);
    EXPECT_FALSE(specs.at("sg13g2_inv_1").stores());
}

namespace {

fs::path written(const std::string &name, const std::string &text)
{
    fs::path file = fs::path(::testing::TempDir()) / name;
    std::ofstream(file) << text;
    return file;
}

const char *const flop_head = "[flop]\ninputs = [\"CLK\", \"D\"]\noutputs = [\"Q\"]\nfunctions = { Q = \"IQ\" }\n";

}

TEST(CellSpec, GarbledFlipFlopFails)
{
    auto read = [](const std::string &name, const std::string &ff) {
        return read_cell_specs(written(name, std::string(flop_head) + ff));
    };
    EXPECT_NO_THROW(read("ff_good.toml", "ff = { state = [\"IQ\", \"IQN\"], next_state = \"D\", clocked_on = \"CLK\" }\n"));
    EXPECT_THROW(read("ff_one_state.toml", "ff = { state = [\"IQ\"], next_state = \"D\", clocked_on = \"CLK\" }\n"),
                 InputError);
    EXPECT_THROW(read("ff_no_clock.toml", "ff = { state = [\"IQ\", \"IQN\"], next_state = \"D\" }\n"), InputError);
    EXPECT_THROW(read("ff_no_next.toml", "ff = { state = [\"IQ\", \"IQN\"], clocked_on = \"CLK\" }\n"), InputError);
    EXPECT_THROW(read("ff_and_latch.toml",
                      "latch = { state = [\"IQ\", \"IQN\"], enable = \"CLK\", data_in = \"D\" }\n"
                      "ff = { state = [\"IQ\", \"IQN\"], next_state = \"D\", clocked_on = \"CLK\" }\n"),
                 InputError);
}

TEST(CellSpec, ReadsTheScanFlipFlop)
{
    auto specs = read_cell_specs(fs::path(HASTE_SOURCE_DIR) / "config/cells.toml");
    const CellSpec &scan = specs.at("sg13g2_sdfrbpq_1");
    ASSERT_TRUE(scan.has_ff);
    EXPECT_EQ(scan.ff.next_state, "(SCE*SCD)+(!SCE*D)");
    EXPECT_EQ(scan.nextstate_type.at("SCE"), "scan_enable");
    EXPECT_EQ(scan.nextstate_type.at("SCD"), "scan_in");
    ASSERT_TRUE(scan.has_test_cell);
    EXPECT_EQ(scan.test_cell.next_state, "D");
    EXPECT_EQ(scan.test_cell.signal_type.at("Q"), "test_scan_out");
    EXPECT_EQ(scan.test_cell.signal_type.at("SCD"), "test_scan_in");
    EXPECT_FALSE(specs.at("sg13g2_dfrbp_2").has_test_cell);
    EXPECT_TRUE(specs.at("sg13g2_dfrbp_2").nextstate_type.empty());
    EXPECT_EQ(scan.dc_iterations, 1000);
    EXPECT_EQ(specs.at("sg13g2_dfrbp_2").dc_iterations, 0);
    EXPECT_TRUE(scan.nodeset_every_net);
    EXPECT_FALSE(specs.at("sg13g2_dfrbp_2").nodeset_every_net);
}

TEST(CellSpec, GarbledScanDescriptionFails)
{
    auto read = [](const std::string &name, const std::string &rest) {
        return read_cell_specs(written(name, std::string(flop_head)
                                                 + "ff = { state = [\"IQ\", \"IQN\"], next_state = \"D\", "
                                                   "clocked_on = \"CLK\" }\n" + rest));
    };
    EXPECT_NO_THROW(read("scan_good.toml", "nextstate_type = { D = \"data\" }\n"
                                           "test_cell = { next_state = \"D\", signal_type = { Q = \"test_scan_out\" } }\n"));
    EXPECT_THROW(read("scan_bad_type.toml", "nextstate_type = { D = \"scan\" }\n"), InputError);
    EXPECT_THROW(read("scan_output_type.toml", "nextstate_type = { Q = \"data\" }\n"), InputError);
    EXPECT_THROW(read("scan_unknown_pin.toml", "nextstate_type = { E = \"data\" }\n"), InputError);
    EXPECT_THROW(read("scan_number.toml", "nextstate_type = { D = 1 }\n"), InputError);
    EXPECT_THROW(read("scan_no_next.toml", "test_cell = { signal_type = { Q = \"test_scan_out\" } }\n"), InputError);
    EXPECT_THROW(read("scan_no_signal.toml", "test_cell = { next_state = \"D\" }\n"), InputError);
    EXPECT_THROW(read("scan_bad_signal.toml",
                      "test_cell = { next_state = \"D\", signal_type = { Q = \"scan_out\" } }\n"), InputError);
    EXPECT_THROW(read("scan_signal_pin.toml",
                      "test_cell = { next_state = \"D\", signal_type = { E = \"test_scan_in\" } }\n"), InputError);

    for (const char *count : {"0", "-5", "1.5", "\"1000\"", "100001"})
        EXPECT_THROW(read("scan_iterations.toml", std::string("dc_iterations = ") + count + "\n"), InputError) << count;
    EXPECT_EQ(read("scan_iterations.toml", "dc_iterations = 500\n").at("flop").dc_iterations, 500);
    EXPECT_THROW(read("scan_nodeset.toml", "nodeset_every_net = 1\n"), InputError);
    EXPECT_THROW(read("scan_nodeset.toml", "nodeset_every_net = \"yes\"\n"), InputError);
    EXPECT_TRUE(read("scan_nodeset.toml", "nodeset_every_net = true\n").at("flop").nodeset_every_net);

    // a test_cell needs a flip-flop
    EXPECT_THROW(read_cell_specs(written("scan_no_ff.toml", std::string(flop_head)
                                             + "test_cell = { next_state = \"D\", signal_type = { Q = \"test_scan_out\" } }\n")),
                 InputError);
}
