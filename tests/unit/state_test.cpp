#include <gtest/gtest.h>

#include "aging/netlist.h"
#include "characterise/state.h"
#include "core/error.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

CellNetlist kit_cell(const std::string &name)
{
    Config config = load_config(source / "config/haste.toml");
    return read_subckts(config.cell_spice(), {name}).at(name);
}

Stimulus steps(const std::vector<std::string> &texts)
{
    Stimulus result;
    for (auto &text : texts)
        result.push_back(parse_step(text));
    return result;
}

}

// the latch keeps its value in qint and qint_b; qint_b comes first in the netlist and drives qint through the
// clocked feedback inverter
TEST(StorageLoops, LatchLoopFromItsNetlist)
{
    auto loops = storage_loops(kit_cell("sg13g2_dlhrq_1"));
    ASSERT_EQ(loops.size(), 1u);
    EXPECT_EQ(loops[0].nets, (std::vector<std::string>{"qint_b", "qint"}));
    EXPECT_EQ(loops[0].node, "qint_b");
    EXPECT_EQ(loops[0].driven, "qint");
}

// master net6 and net4, slave net5 and net2; the transmission gate between net4 and net5 joins neither loop
TEST(StorageLoops, FlipFlopMasterAndSlave)
{
    CellNetlist cell = kit_cell("sg13g2_dfrbp_2");
    auto loops = storage_loops(cell);
    ASSERT_EQ(loops.size(), 2u);
    EXPECT_EQ(loops[0].nets, (std::vector<std::string>{"net2", "net5"}));
    EXPECT_EQ(loops[0].node, "net2");
    EXPECT_EQ(loops[0].driven, "net5");
    EXPECT_EQ(loops[1].nets, (std::vector<std::string>{"net6", "net4"}));
    EXPECT_EQ(loops[1].node, "net6");
    EXPECT_EQ(loops[1].driven, "net4");

    auto stack = stack_nets(cell);
    for (auto net : {"net7", "net12", "net3", "Db"})
        EXPECT_NE(std::find(stack.begin(), stack.end(), net), stack.end()) << net;
    EXPECT_EQ(std::find(stack.begin(), stack.end(), "net5"), stack.end());
}

TEST(StorageLoops, InverterHasNone)
{
    EXPECT_TRUE(storage_loops(kit_cell("sg13g2_inv_1")).empty());
}

// stored 0 by transparency, the latch closed, then D raised: Q stays 0
TEST(SwitchLevels, LatchHoldsAfterItCloses)
{
    CellNetlist cell = kit_cell("sg13g2_dlhrq_1");
    auto levels = switch_levels(cell, steps({"RESET_B=1 GATE=1 D=0", "GATE=0", "D=1"}));
    EXPECT_EQ(levels.at("Q"), 0);
    EXPECT_EQ(levels.at("qint"), 0);
    EXPECT_EQ(levels.at("qint_b"), 1);
    EXPECT_EQ(levels.at("Db"), 0);

    auto written = switch_levels(cell, steps({"RESET_B=1 GATE=1 D=1", "GATE=0", "D=0"}));
    EXPECT_EQ(written.at("Q"), 1);
    EXPECT_EQ(written.at("qint_b"), 0);

    auto cleared = switch_levels(cell, steps({"RESET_B=1 GATE=1 D=1", "GATE=0", "RESET_B=0"}));
    EXPECT_EQ(cleared.at("Q"), 0);
}

// a closed latch that was never written is unknown, and so is its output
TEST(SwitchLevels, UnwrittenLatchIsUnknown)
{
    CellNetlist cell = kit_cell("sg13g2_dlhrq_1");
    auto levels = switch_levels(cell, steps({"RESET_B=1 GATE=0 D=1"}));
    EXPECT_EQ(levels.at("qint"), -1);
    EXPECT_EQ(levels.at("Q"), -1);
    EXPECT_THROW(operating_state(cell, {"Q"}, steps({"RESET_B=1 GATE=0 D=1"})), InputError);
}

// D=1 captured on the rising clock, then the clock falls and D drops: Q holds 1 while the master follows D
TEST(SwitchLevels, FlipFlopCapturesOnTheRisingClock)
{
    CellNetlist cell = kit_cell("sg13g2_dfrbp_2");
    auto levels = switch_levels(cell, steps({"RESET_B=1 CLK=0 D=1", "CLK=1", "CLK=0", "D=0"}));
    EXPECT_EQ(levels.at("Q"), 1);
    EXPECT_EQ(levels.at("Q_N"), 0);
    EXPECT_EQ(levels.at("net5"), 1);
    EXPECT_EQ(levels.at("net2"), 0);
    EXPECT_EQ(levels.at("Db"), 1);
    EXPECT_EQ(levels.at("net6"), 1);    // master follows D=0 through Db
    EXPECT_EQ(levels.at("net4"), 0);

    // the clock high holds the master too, so both loops store the captured 0
    auto captured = switch_levels(cell, steps({"RESET_B=1 CLK=0 D=0", "CLK=1", "D=1"}));
    EXPECT_EQ(captured.at("Q"), 0);
    EXPECT_EQ(captured.at("net4"), 0);
    EXPECT_EQ(captured.at("net5"), 0);

    auto reset = switch_levels(cell, steps({"RESET_B=0 CLK=0 D=1"}));
    EXPECT_EQ(reset.at("Q"), 0);
    EXPECT_EQ(reset.at("Q_N"), 1);
}

TEST(OperatingState, NodesetOnEveryLoopNetAndExpectedOutputs)
{
    CellNetlist cell = kit_cell("sg13g2_dfrbp_2");
    OperatingState state = operating_state(cell, {"Q", "Q_N"}, steps({"RESET_B=1 CLK=0 D=1", "CLK=1", "CLK=0"}));
    EXPECT_EQ(state.nodeset, (std::map<std::string, int>{{"net2", 0}, {"net4", 1}, {"net5", 1}, {"net6", 0}}));
    EXPECT_EQ(state.expected.at("Q"), 1);
    EXPECT_EQ(state.expected.at("Q_N"), 0);
    EXPECT_EQ(state.expected.at("clkpos"), 0);
    EXPECT_EQ(state.expected.count("CLK"), 0u);
    EXPECT_EQ(state.expected.count("net7"), 0u);    // stack nets are not judged
    EXPECT_EQ(state.inputs.at("CLK"), 0);
    EXPECT_EQ(nodeset_line(cell, state, 1.2), ".nodeset v(x1.net2)=0 v(x1.net4)=1.2 v(x1.net5)=1.2 v(x1.net6)=0\n");
}

// the aged netlist's series sources fold back onto the gate nets, so the loops are those of the kit's netlist
TEST(OperatingState, ShiftedNetlistFoldsItsSources)
{
    CellNetlist cell = kit_cell("sg13g2_dlhrq_1");
    CellNetlist folded = netlist_of(shifted_subckt(cell, {{"XP7", 0.04}}), cell.name);
    EXPECT_EQ(folded.device("XP7").gate, "qint");
    EXPECT_EQ(folded.device("XN6").gate, "qint_b");
    EXPECT_EQ(storage_loops(folded)[0].nets, storage_loops(cell)[0].nets);

    std::string stray = shifted_subckt(cell, {}) ;
    stray.insert(stray.find(".ends"), "VBTI_XN9 nowhere XN1_g DC 0\n");
    EXPECT_THROW(netlist_of(stray, cell.name), InputError);
    EXPECT_THROW(netlist_of(shifted_subckt(cell, {}), "sg13g2_inv_1"), InputError);
}

TEST(OperatingState, NetJustPastTenPercentFails)
{
    OperatingState state;
    state.expected = {{"Q", 0}, {"qint_b", 1}};
    state.text = "RESET_B=1 GATE=1 D=0";
    Measurement values;
    values.values = {{"s0n0", 0.12}, {"s0n1", 1.08}};
    EXPECT_NO_THROW(check_state(state, values, 0, 1.2, "t"));
    values.values["s0n0"] = 0.1201;
    EXPECT_THROW(check_state(state, values, 0, 1.2, "t"), RunError);
    values.values["s0n0"] = 0.0;
    values.values["s0n1"] = 1.0799;
    try {
        check_state(state, values, 0, 1.2, "t");
        FAIL() << "a gate net below 90% of vdd passed";
    } catch (const RunError &error) {
        EXPECT_NE(std::string(error.what()).find("qint_b at 1.0799 V for 1"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("RESET_B=1 GATE=1 D=0"), std::string::npos) << error.what();
    }
    values.values.erase("s0n1");
    EXPECT_THROW(check_state(state, values, 0, 1.2, "t"), RunError);
}
