#include <gtest/gtest.h>

#include <fstream>

#include "aging/netlist.h"
#include "aging/shift.h"
#include "bti/bti.h"
#include "core/error.h"
#include "core/json_file.h"
#include "kit/kit.h"
#include "spice/runner.h"
#include "stress/record.h"

using namespace haste;

namespace {

CellNetlist inverter()
{
    CellNetlist cell;
    cell.name = "sg13g2_inv_1";
    cell.ports = {"Y", "A", "VDD", "VSS"};
    cell.devices = {{"XN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", "w=740.00n l=130.00n", false},
                    {"XP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", "w=1.12u l=130.00n", true}};
    return cell;
}

Corner aged_corner(double temp)
{
    Corner corner;
    corner.name = "aged_test";
    corner.process = "tt";
    corner.vdd = 1.2;
    corner.temp = temp;
    corner.aged = true;
    corner.base = "fresh_test";
    corner.years = 10;
    return corner;
}

StateStress state(const std::string &name, double nmos, double pmos)
{
    StateStress result;
    result.state = name;
    result.alpha = {{"XN0", nmos}, {"XP0", pmos}};
    return result;
}

BtiModel project_model() { return read_bti_model(fs::path(HASTE_SOURCE_DIR) / "config/bti_coefficients.toml"); }

std::string replace(std::string text, const std::string &from, const std::string &to)
{
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    return text;
}

}

TEST(Shift, LargestShiftInEitherOrder)
{
    EXPECT_EQ(largest_shift({{"low", 0.010}, {"high", 0.011}}).first, "high");
    EXPECT_EQ(largest_shift({{"high", 0.011}, {"low", 0.010}}).first, "high");
    EXPECT_DOUBLE_EQ(largest_shift({{"low", 0.010}, {"high", 0.011}}).second, 0.011);
    EXPECT_THROW(largest_shift({}), InputError);
}

TEST(Shift, AgedShiftTakesTheWorstState)
{
    BtiModel model = project_model();
    double lifetime = seconds_in_years(10);
    double nmos_high = envelope_shift(model.pbti, 1.2, 125, 0.7, lifetime);
    double pmos_high = envelope_shift(model.nbti, 1.2, 125, 0.7, lifetime);

    for (auto order : {std::vector<StateStress>{state("first", 0.3, 0.7), state("second", 0.7, 0.3)},
                       std::vector<StateStress>{state("second", 0.7, 0.3), state("first", 0.3, 0.7)}}) {
        CellShift shift = aged_shift(inverter(), aged_corner(125), order, model);
        EXPECT_DOUBLE_EQ(shift.shifts().at("XN0"), nmos_high);
        EXPECT_DOUBLE_EQ(shift.shifts().at("XP0"), pmos_high);
        EXPECT_EQ(shift.devices[0].worst_state, "second");
        EXPECT_EQ(shift.devices[1].worst_state, "first");
    }
}

TEST(Shift, AgedShiftNeedsEveryDevice)
{
    StateStress partial;
    partial.state = "partial";
    partial.alpha = {{"XN0", 0.5}};
    EXPECT_THROW(aged_shift(inverter(), aged_corner(125), {partial}, project_model()), InputError);
    EXPECT_THROW(aged_shift(inverter(), aged_corner(125), {}, project_model()), InputError);
}

TEST(Shift, RecordFlagsExtrapolatedTemperature)
{
    BtiModel model = project_model();
    nlohmann::json inside = shift_record(aged_shift(inverter(), aged_corner(125), {state("only", 0.5, 0.5)}, model));
    nlohmann::json outside = shift_record(aged_shift(inverter(), aged_corner(126), {state("only", 0.5, 0.5)}, model));
    EXPECT_FALSE(inside.at("temperature_extrapolated").get<bool>());
    EXPECT_TRUE(outside.at("temperature_extrapolated").get<bool>());
    EXPECT_NE(inside.at("note").get<std::string>().find("not fitted to silicon"), std::string::npos);
    EXPECT_EQ(inside.at("devices").at("XP0").at("alpha").at("only").get<double>(), 0.5);
}

TEST(Shift, FreshNetlistHasZeroSources)
{
    Corner fresh;
    fresh.name = "fresh_test";
    fresh.temp = 25;
    CellShift shift = fresh_shift(inverter(), fresh);
    std::string text = netlist_text(inverter(), fresh.name, shift.shifts());
    EXPECT_EQ(text.rfind("* haste shift sg13g2_inv_1 --corner fresh_test\n", 0), 0u);
    EXPECT_NE(text.find("VBTI_XN0 A XN0_g DC 0\n"), std::string::npos) << text;
    EXPECT_NE(text.find("VBTI_XP0 XP0_g A DC 0\n"), std::string::npos) << text;
}

// the nmos sees Vg - dv and the pmos Vg + dv, so both are weakened
TEST(Shift, SourcesWeakenBothDevices)
{
    std::string text = shifted_subckt(inverter(), {{"XN0", 0.01}, {"XP0", 0.04}});
    EXPECT_NE(text.find("VBTI_XN0 A XN0_g DC 0.01\n"), std::string::npos) << text;
    EXPECT_NE(text.find("VBTI_XP0 XP0_g A DC 0.04\n"), std::string::npos) << text;
}

TEST(Shift, MissingOrGarbledStressFileFails)
{
    fs::path folder = fs::temp_directory_path() / "haste_shift_test";
    fs::create_directories(folder);
    EXPECT_THROW(read_stress_record(folder / "no_such_file.json", inverter()), InputError);

    nlohmann::json good = {{"cell", "sg13g2_inv_1"},
                           {"states",
                            {{{"name", "only"},
                              {"nets", {{"A", 0.5}}},
                              {"devices",
                               {{"XN0", {{"type", "nmos"}, {"gate", "A"}, {"alpha", 0.5}}},
                                {"XP0", {{"type", "pmos"}, {"gate", "A"}, {"alpha", 0.5}}}}}}}}};
    write_json(folder / "good.json", good);
    EXPECT_EQ(read_stress_record(folder / "good.json", inverter()).at(0).alpha.at("XP0"), 0.5);

    nlohmann::json missing = good;
    missing["states"][0]["devices"].erase("XP0");
    write_json(folder / "missing.json", missing);
    EXPECT_THROW(read_stress_record(folder / "missing.json", inverter()), InputError);

    nlohmann::json swapped = good;
    swapped["states"][0]["devices"]["XP0"]["type"] = "nmos";
    write_json(folder / "swapped.json", swapped);
    EXPECT_THROW(read_stress_record(folder / "swapped.json", inverter()), InputError);

    nlohmann::json outside = good;
    outside["states"][0]["devices"]["XN0"]["alpha"] = 1.5;
    write_json(folder / "outside.json", outside);
    EXPECT_THROW(read_stress_record(folder / "outside.json", inverter()), InputError);

    std::ofstream(folder / "garbled.json") << "{\"cell\": \"sg13g2_inv_1\", \"states\": [";
    EXPECT_THROW(read_stress_record(folder / "garbled.json", inverter()), InputError);
}

TEST(SpiceShift, PmosShiftSlowsInverterRise)
{
    Config config = load_config(fs::path(HASTE_SOURCE_DIR) / "config/haste.toml");
    config.build = config.root / "build" / "tests" / "SpiceShift.PmosShiftSlowsInverterRise";
    config.jobs = 2;
    Kit kit = read_kit(config);
    const CellNetlist &cell = kit.cell("sg13g2_inv_1");
    const Corner &corner = config.corner("aged_10y_125C");

    // the aged pmos shift at the build states' input probability of one half
    CellShift aged = aged_shift(cell, corner, {state("data_0p5", 0.5, 0.5)}, project_model());
    double pmos = aged.shifts().at("XP0");
    ASSERT_GT(pmos, 0.0);

    std::string deck_template = read_text(config.root / "tests/cases/stress/inverter_rise.sp");
    // a 20% to 80% slew of 0.0186 ns is a full ramp of 0.031 ns
    deck_template = replace(deck_template, "{{fall_end}}", spice_number(1e-9 + 0.0186e-9 / 0.6));
    deck_template = replace(deck_template, "{{corner}}", corner_header(corner));
    std::vector<Deck> decks;
    for (auto &[label, shifts] : {std::make_pair(std::string("fresh"), std::map<std::string, double>{}),
                                  std::make_pair(std::string("aged"), std::map<std::string, double>{{"XP0", pmos}})}) {
        Deck deck;
        deck.label = "sg13g2_inv_1 pmos sign " + label;
        deck.text = replace(deck_template, "{{subckt}}", netlist_text(cell, corner.name, shifts));
        deck.required = {"rise_delay"};
        deck.tstep = 1e-12;
        decks.push_back(deck);
    }

    Runner runner(config);
    auto results = runner.run(decks, "pmos sign");
    double fresh = results.at(0).at("rise_delay");
    double shifted = results.at(1).at("rise_delay");
    EXPECT_GT(fresh, 0.0);
    EXPECT_GT(shifted, fresh) << "fresh " << fresh << " s, pmos shifted by " << pmos << " V " << shifted << " s";
    std::cerr << "rise delay fresh " << fresh * 1e12 << " ps, pmos shifted by " << pmos * 1e3 << " mV " << shifted * 1e12 << " ps\n";
}
