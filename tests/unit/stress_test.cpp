#include <gtest/gtest.h>

#include <fstream>
#include <map>
#include <sstream>

#include "core/error.h"
#include "kit/kit.h"
#include "spice/runner.h"
#include "stress/enumerate.h"
#include "stress/states.h"

using namespace haste;

namespace {

fs::path cases() { return fs::path(HASTE_SOURCE_DIR) / "tests/cases/stress"; }

CellNetlist inverter()
{
    CellNetlist cell;
    cell.name = "sg13g2_inv_1";
    cell.ports = {"Y", "A", "VDD", "VSS"};
    cell.devices = {{"XN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", "", false},
                    {"XP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", "", true}};
    return cell;
}

CombinationLevels levels(int a, double y)
{
    CombinationLevels entry;
    entry.combination.pins = {{"A", a}};
    entry.voltages = {{"A", a * 1.2}, {"Y", y}};
    return entry;
}

// a run folder of its own for each test, so concurrent runs never share one
Config spice_config(const std::string &name)
{
    Config config = load_config(fs::path(HASTE_SOURCE_DIR) / "config/haste.toml");
    config.build = config.root / "build" / "tests" / name;
    config.jobs = 2;
    return config;
}

CellNetlist divider()
{
    std::ifstream in(cases() / "divider.sp");
    CellNetlist cell;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty() || fields[0][0] == '*')
            continue;
        if (fields[0] == ".subckt") {
            cell.name = fields[1];
            cell.ports.assign(fields.begin() + 2, fields.end());
        }
        if (fields[0][0] == 'X')
            cell.devices.push_back({fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], "", fields[5].find("pmos") != std::string::npos});
        cell.subckt += line + "\n";
    }
    return cell;
}

}

TEST(Stress, InverterAlphaFollowsItsInput)
{
    StressStates states = read_stress_states(cases() / "inverter_states.toml");
    auto cells = read_cell_stress(cases() / "inverter_states.toml");
    StateStress stress = weigh(inverter(), cells.at("sg13g2_inv_1"), {levels(0, 1.2), levels(1, 0.0)}, states.states.at(0), 1.2);
    EXPECT_NEAR(stress.high.at("A"), 0.9, 1e-12);
    EXPECT_NEAR(stress.alpha.at("XN0"), 0.9, 1e-12);
    EXPECT_NEAR(stress.alpha.at("XP0"), 0.1, 1e-12);
}

TEST(Stress, DeviceAlphaByType)
{
    Device nmos{"XN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", "", false};
    Device pmos{"XP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", "", true};
    EXPECT_DOUBLE_EQ(device_alpha(nmos, 0.2), 0.2);
    EXPECT_DOUBLE_EQ(device_alpha(pmos, 0.2), 0.8);
}

TEST(Stress, GateNetJustPastEitherLimitFails)
{
    CellNetlist cell = inverter();
    // 10% and 90% of 1.20 V are 0.12 V and 1.08 V
    auto at = [](double a) {
        CombinationLevels entry;
        entry.combination.pins = {{"A", a > 0.6}};
        entry.voltages = {{"A", a}, {"Y", 0.0}};
        return entry;
    };
    EXPECT_NO_THROW(check_levels(cell, at(0.119), 1.2));
    EXPECT_THROW(check_levels(cell, at(0.121), 1.2), RunError);
    EXPECT_THROW(check_levels(cell, at(1.079), 1.2), RunError);
    EXPECT_NO_THROW(check_levels(cell, at(1.081), 1.2));
}

TEST(Stress, MidRailNetDrivingNoGateIsNotJudged)
{
    EXPECT_NO_THROW(check_levels(inverter(), levels(1, 0.6), 1.2));
}

TEST(Stress, MissingCombinationFails)
{
    StressStates states = read_stress_states(cases() / "inverter_states.toml");
    auto cells = read_cell_stress(cases() / "inverter_states.toml");
    EXPECT_THROW(weigh(inverter(), cells.at("sg13g2_inv_1"), {levels(1, 0.0)}, states.states.at(0), 1.2), InputError);
}

TEST(Stress, WriteStepTakesTheStoredValue)
{
    EXPECT_EQ(write_step("RESET_B=1 GATE=1 D=v", 1), (Step{{"RESET_B", 1}, {"GATE", 1}, {"D", 1}}));
    EXPECT_EQ(write_step("RESET_B=1 GATE=1 D=v", 0), (Step{{"RESET_B", 1}, {"GATE", 1}, {"D", 0}}));
}

// a stored value meets the combination's clock level first and its data level one step later
TEST(Stress, ClockMovesBeforeDataAfterTheWrite)
{
    CellNetlist cell;
    cell.name = "flop";
    cell.ports = {"Q", "CLK", "D", "VDD", "VSS"};
    cell.subckt = ".subckt flop Q CLK D VDD VSS\n.ends\n";
    CellStress stress;
    stress.cell = "flop";
    stress.roles = {{"CLK", "clock"}, {"D", "data"}};
    stress.write = {"CLK=0 D=v", "CLK=1", "CLK=0"};
    stress.stored = "Q";
    Combination combination;
    combination.stored = 0;
    combination.pins = {{"CLK", 1}, {"D", 1}};
    Corner corner;
    corner.name = "typ";
    corner.vdd = 1.2;

    std::string text = "{{cell}} {{combination}} {{corner}} {{subckt}} {{ports}} {{vdd}} {{measures}}\n{{sources}}\n{{stop}}\n";
    Deck deck = state_deck(text, cell, stress, combination, corner);
    EXPECT_NE(deck.text.find("VCLK CLK 0 PWL(0 0 2e-09 0 2.05e-09 1.2 4e-09 1.2 4.05e-09 0 6.0000000000000008e-09 0 6.05e-09 1.2)"), std::string::npos)
        << deck.text;
    EXPECT_NE(deck.text.find("VD D 0 PWL(0 0 8e-09 0 8.0500000000000009e-09 1.2)"), std::string::npos) << deck.text;
    EXPECT_NE(deck.text.find("\n2.8e-08\n"), std::string::npos) << deck.text;

    // without a stored value the combination is one step
    stress.write.clear();
    combination.stored = -1;
    deck = state_deck(text, cell, stress, combination, corner);
    EXPECT_NE(deck.text.find("VCLK CLK 0 PWL(0 1.2)"), std::string::npos) << deck.text;
    EXPECT_NE(deck.text.find("VD D 0 PWL(0 1.2)"), std::string::npos) << deck.text;
}

TEST(Stress, ProjectStatesAreRead)
{
    fs::path file = fs::path(HASTE_SOURCE_DIR) / "config/stress_states.toml";
    StressStates states = read_stress_states(file);
    ASSERT_EQ(states.states.size(), 3u);
    EXPECT_DOUBLE_EQ(states.states[2].stored_one, 0.9);
    auto cells = read_cell_stress(file);
    const CellStress &latch = cells.at("sg13g2_dlhrq_1");
    EXPECT_EQ(latch.roles.at("RESET_B"), "reset_low");
    EXPECT_DOUBLE_EQ(high_probability("reset_low", states.states[0]), 0.99);
    EXPECT_EQ(latch.stored, "Q");
    EXPECT_FALSE(cells.at("sg13g2_inv_1").has_state());
    EXPECT_EQ(read_stress_states(fs::path(HASTE_SOURCE_DIR) / "tests/cases/held_out.toml").states.size(), 8u);
}

TEST(Stress, MissingStatesFileFails)
{
    EXPECT_THROW(read_stress_states(cases() / "no_such_file.toml"), InputError);
    EXPECT_THROW(read_cell_stress(cases() / "no_such_file.toml"), InputError);
}

TEST(Stress, GarbledStatesFileFails)
{
    for (auto name : {"garbled_probability", "garbled_syntax", "garbled_no_assumption", "garbled_missing_key", "garbled_unknown_key"})
        EXPECT_THROW(read_stress_states(cases() / (std::string(name) + ".toml")), InputError) << name;
    for (auto name : {"garbled_role", "garbled_syntax", "garbled_write", "garbled_write_pin", "garbled_no_stored"})
        EXPECT_THROW(read_cell_stress(cases() / (std::string(name) + ".toml")), InputError) << name;
}

TEST(SpiceStress, InverterInputHighNineTenths)
{
    Config config = spice_config("SpiceStress.InverterInputHighNineTenths");
    Kit kit = read_kit(config);
    const CellNetlist &cell = kit.cell("sg13g2_inv_1");
    StressStates states = read_stress_states(cases() / "inverter_states.toml");
    CellStress stress = read_cell_stress(cases() / "inverter_states.toml").at("sg13g2_inv_1");
    Runner runner(config);

    auto found = enumerate_states(config, runner, cell, stress, config.corner("aged_10y_125C"));
    StateStress weighed = weigh(cell, stress, found, states.states.at(0), 1.2);
    EXPECT_NEAR(weighed.alpha.at("XN0"), 0.9, 1e-12);
    EXPECT_NEAR(weighed.alpha.at("XP0"), 0.1, 1e-12);
}

// sg13g2_dlhrq_1, build state stored_0p9: Q is 0 while RESET_B is low (0.01), follows D
// while GATE is high, and keeps the stored value while GATE is low, so
//   P(Q high) = 0.99 x (0.5 x 0.5 + 0.5 x 0.9) = 0.99 x 0.7 = 0.693
// XN9 pulls Q low from qint_b, the inverse of Q, so its alpha is 1 - 0.693 = 0.307,
// and XP9 on the same net has alpha 0.693.
TEST(SpiceStress, LatchDeviceAlphaByHand)
{
    Config config = spice_config("SpiceStress.LatchDeviceAlphaByHand");
    Kit kit = read_kit(config);
    const CellNetlist &cell = kit.cell("sg13g2_dlhrq_1");
    StressStates states = read_stress_states(config.stress_states);
    CellStress stress = read_cell_stress(config.stress_states).at("sg13g2_dlhrq_1");
    Runner runner(config);

    auto found = enumerate_states(config, runner, cell, stress, config.corner("aged_10y_125C"));
    ASSERT_EQ(found.size(), 16u);
    ASSERT_EQ(states.states.at(2).name, "stored_0p9");
    StateStress weighed = weigh(cell, stress, found, states.states.at(2), 1.2);
    EXPECT_NEAR(weighed.alpha.at("XN9"), 0.307, 1e-9);
    EXPECT_NEAR(weighed.alpha.at("XP9"), 0.693, 1e-9);
    EXPECT_NEAR(weighed.alpha.at("XP8"), 0.01, 1e-9);

    // GATE high and D low leaves the stack node net60 a threshold above ground, and the run passes
    int seen = 0;
    for (auto &entry : found) {
        const auto &pins = entry.combination.pins;
        bool transparent_low = std::count(pins.begin(), pins.end(), std::make_pair(std::string("GATE"), 1))
                               && std::count(pins.begin(), pins.end(), std::make_pair(std::string("D"), 0))
                               && std::count(pins.begin(), pins.end(), std::make_pair(std::string("RESET_B"), 1));
        if (!transparent_low)
            continue;
        ++seen;
        EXPECT_GT(entry.voltages.at("net60"), 0.1 * 1.2) << entry.combination.describe();
        EXPECT_LT(entry.voltages.at("net60"), 0.3) << entry.combination.describe();
    }
    EXPECT_EQ(seen, 2);
}

// the flip-flop keeps its stored value through every combination with RESET_B high, clock high and data apart
TEST(SpiceStress, FlipFlopKeepsItsStoredValue)
{
    Config config = spice_config("SpiceStress.FlipFlopKeepsItsStoredValue");
    Kit kit = read_kit(config);
    const CellNetlist &cell = kit.cell("sg13g2_dfrbp_2");
    CellStress stress = read_cell_stress(config.stress_states).at("sg13g2_dfrbp_2");
    Runner runner(config);

    auto found = enumerate_states(config, runner, cell, stress, config.corner("typ_1p20V_25C"));
    ASSERT_EQ(found.size(), 16u);
    int seen = 0;
    for (auto &entry : found) {
        std::map<std::string, int> pins(entry.combination.pins.begin(), entry.combination.pins.end());
        if (!pins.at("RESET_B"))
            EXPECT_LT(entry.voltages.at("Q"), 0.1 * 1.2) << entry.combination.describe();
        else if (pins.at("CLK") && pins.at("D") != entry.combination.stored) {
            ++seen;
            EXPECT_NEAR(entry.voltages.at("Q"), 1.2 * entry.combination.stored, 0.1 * 1.2)
                << entry.combination.describe();
        }
    }
    EXPECT_EQ(seen, 2);
}

TEST(SpiceStress, MidRailGateNetFails)
{
    Config config = spice_config("SpiceStress.MidRailGateNetFails");
    CellNetlist cell = divider();
    ASSERT_EQ(cell.devices.size(), 2u);
    CellStress stress = read_cell_stress(cases() / "divider_states.toml").at("haste_divider");
    Runner runner(config);
    try {
        enumerate_states(config, runner, cell, stress, config.corner("aged_10y_125C"));
        FAIL() << "a gate net held at vdd/2 passed";
    } catch (const RunError &error) {
        std::string message = error.what();
        EXPECT_NE(message.find("gate net mid"), std::string::npos) << message;
        EXPECT_NE(message.find("state A="), std::string::npos) << message;
    }
}
