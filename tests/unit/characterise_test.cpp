#include <gtest/gtest.h>

#include "characterise/arc_sim.h"
#include "characterise/deck.h"
#include "core/error.h"

using namespace haste;

namespace {

CellSpec latch()
{
    return read_cell_specs(fs::path(HASTE_SOURCE_DIR) / "config/cells.toml").at("sg13g2_dlhrq_1");
}

LibertyHeader header()
{
    LibertyHeader made;
    for (auto key : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                     "output_threshold_pct_fall"})
        made.attributes.push_back({key, "50"});
    made.attributes.push_back({"slew_lower_threshold_pct_rise", "20"});
    made.attributes.push_back({"slew_upper_threshold_pct_rise", "80"});
    made.attributes.push_back({"slew_lower_threshold_pct_fall", "20"});
    made.attributes.push_back({"slew_upper_threshold_pct_fall", "80"});
    made.attributes.push_back({"slew_derate_from_library", "1"});
    return made;
}

}

TEST(Thresholds, RampLastsTheSlewOverSixtyPercent)
{
    Thresholds levels = read_thresholds(header());
    EXPECT_EQ(levels.ramp(0.6408, true), 1.068e-9);
    EXPECT_EQ(spice_number(levels.ramp(0.6408, true)), "1.068e-09");
    EXPECT_NEAR(levels.ramp(2.5074, false), 4.179e-9, 1e-18);
    EXPECT_THROW(levels.ramp(0.0, true), InputError);
}

TEST(Thresholds, MissingAttributeFails)
{
    LibertyHeader partial = header();
    partial.attributes.pop_back();
    EXPECT_THROW(read_thresholds(partial), InputError);
}

TEST(Drive, StepsThenTheMeasuredEdge)
{
    CellSpec spec = latch();
    // GATE to Q rise: transparent with D low, close, raise D, then open
    const Stimulus &steps = spec.arcs.at(1).edges.at(0).states.at(0);
    // 0.3 pF holds each step 0.6 ns + 10 ns/pF x 0.3 pF = 3.6 ns, more than the 3 ns floor
    Drive drive = make_drive(spec, steps, "GATE", true, 1.2, 0.3);
    EXPECT_DOUBLE_EQ(drive.edge, 8.2e-9);
    EXPECT_EQ(drive.levels.at("GATE"), 0);
    EXPECT_EQ(drive.levels.at("D"), 1);
    EXPECT_EQ(drive.levels.at("RESET_B"), 1);
    EXPECT_NE(drive.sources.find("VGATE GATE 0 pwl(0 1.2 1e-09 1.2 1.02e-09 0 8.2e-09 0 {8.2e-09+haste_ramp} 1.2)"),
              std::string::npos);
    EXPECT_NE(drive.sources.find("VD D 0 pwl(0 0 4.6e-09 0 4.62e-09 1.2)"), std::string::npos);
    // 1 fF and 0.24 pF hold each step 3 ns, 0.25 pF 3.1 ns
    EXPECT_DOUBLE_EQ(make_drive(spec, steps, "GATE", true, 1.2, 0.001).edge, 7e-9);
    EXPECT_DOUBLE_EQ(make_drive(spec, steps, "GATE", true, 1.2, 0.24).edge, 7e-9);
    EXPECT_DOUBLE_EQ(make_drive(spec, steps, "GATE", true, 1.2, 0.25).edge, 7.2e-9);
    EXPECT_NE(drive.sources.find("VRESET_B RESET_B 0 pwl(0 1.2)"), std::string::npos);
}

TEST(Drive, FirstStepMustSetEveryInput)
{
    CellSpec spec = latch();
    EXPECT_THROW(make_drive(spec, {{{"GATE", 1}, {"D", 0}}}, "D", true, 1.2, 0.001), InputError);
}

TEST(Drive, EdgeFromTheLevelItEndsAtFails)
{
    CellSpec spec = latch();
    Stimulus steps = {{{"RESET_B", 1}, {"GATE", 1}, {"D", 1}}};
    EXPECT_THROW(make_drive(spec, steps, "D", true, 1.2, 0.001), InputError);
    EXPECT_NO_THROW(make_drive(spec, steps, "D", false, 1.2, 0.001));
}

TEST(Drive, UnknownPinFails)
{
    CellSpec spec = latch();
    Stimulus steps = {{{"RESET_B", 1}, {"GATE", 1}, {"D", 1}}, {{"CLK", 0}}};
    EXPECT_THROW(make_drive(spec, steps, "D", false, 1.2, 0.001), InputError);
    Stimulus plain = {{{"RESET_B", 1}, {"GATE", 1}, {"D", 1}}};
    EXPECT_THROW(make_drive(spec, plain, "Q", false, 1.2, 0.001), InputError);
}

TEST(NetlistFile, UnderTheCornerOfTheBuild)
{
    Config config;
    config.build = "/tmp/build";
    EXPECT_EQ(netlist_file(config, "typ_1p20V_25C", "sg13g2_inv_1"),
              fs::path("/tmp/build/netlists/typ_1p20V_25C/sg13g2_inv_1.sp"));
}

// a second, hand-written deck of the same inverter point, run apart from the deck builder
TEST(SpiceCharacterise, InverterFallMatchesAHandDeck)
{
    Config config = load_config(fs::path(HASTE_SOURCE_DIR) / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_spice_characterise_" + std::to_string(::getpid()));
    config.jobs = 2;
    Kit kit = read_kit(load_config(fs::path(HASTE_SOURCE_DIR) / "config/haste.toml"));
    CellSpec spec = read_cell_specs(fs::path(HASTE_SOURCE_DIR) / "config/cells.toml").at("sg13g2_inv_1");
    const Corner &corner = config.corner("typ_1p20V_25C");
    Runner runner(config);

    const ArcSpec &arc = spec.arcs.at(0);
    const EdgeSpec *fall = nullptr;
    for (auto &edge : arc.edges)
        if (edge.output == "fall")
            fall = &edge;
    ASSERT_NE(fall, nullptr);
    std::string subckt = read_text(fs::path(HASTE_SOURCE_DIR) / "tests/cases/inv_1_fresh.sp");
    auto results = simulate_edges(runner, corner, spec, subckt, kit.header, {{&arc, fall, {{0.6408, 0.3}}, -1, ""}}, "test");

    Deck hand;
    hand.label = "hand";
    hand.text = read_text(fs::path(HASTE_SOURCE_DIR) / "tests/cases/inv_1_fall_hand.sp");
    hand.required = {"d", "t"};
    auto check = runner.run({hand}, "test");
    fs::remove_all(config.build);

    EXPECT_NEAR(results.at(0).at(0).delay, check[0].at("d") * 1e9, 0.0005);
    EXPECT_NEAR(results.at(0).at(0).transition, check[0].at("t") * 1e9, 0.0005);
    // the sign-off tool's value at this point
    EXPECT_NEAR(results.at(0).at(0).delay, 0.9594, 0.002);
}
