#include <gtest/gtest.h>

#include <set>

#include <algorithm>
#include <iostream>
#include <regex>
#include <tuple>

#include <unistd.h>

#include "core/cell_spec.h"
#include "core/error.h"
#include "core/text.h"
#include "kit/kit.h"
#include "spice/runner.h"
#include "verify/constraint_check.h"
#include "verify/liberty_reader.h"

using namespace haste;
using namespace haste::verify;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

fs::path cases() { return source / "tests/cases/constraint_check"; }

std::string written_text() { return read_text(cases() / "setup_written.lib"); }

TableName setup_rise() { return {"sg13g2_dlhrq_1", "D", "GATE", "setup_falling", "rise_constraint"}; }

const double vdd = 1.2;
const double tiny = 1e-6;

TrialWave settled(double level, std::optional<double> delay = std::nullopt)
{
    TrialWave wave;
    wave.start = 0;
    wave.high = wave.low = wave.final = level;
    wave.delay = delay;
    return wave;
}

// the time at which a piecewise-linear wave first crosses half of vdd
double half_crossing(const std::vector<std::pair<double, double>> &wave, size_t from = 0)
{
    for (size_t k = from + 1; k < wave.size(); ++k) {
        double a = wave[k - 1].second - 0.5, b = wave[k].second - 0.5;
        if (a * b < 0 || b == 0)
            return wave[k - 1].first + (wave[k].first - wave[k - 1].first) * a / (a - b);
    }
    return -1;
}

const std::vector<std::pair<double, double>> &wave_of(const TrialLayout &layout, const std::string &pin)
{
    for (auto &entry : layout.waves)
        if (entry.first == pin)
            return entry.second;
    throw std::runtime_error("no wave for " + pin);
}

CheckDefinition definition(const std::string &pin, const std::string &type, const std::string &table,
                           const std::string &cell = "sg13g2_dlhrq_1")
{
    for (auto &check : check_definitions(cell))
        if (check.name.pin == pin && check.name.timing_type == type && check.name.table == table)
            return check;
    throw std::runtime_error("no definition");
}

const std::string flip_flop = "sg13g2_dfrbp_2";

CheckFrame flip_flop_frame()
{
    Config config = load_config(source / "config/haste.toml");
    CheckRequest request;
    request.corner = config.corner("typ_1p20V_25C");
    request.cell = flip_flop;
    request.subckt = read_subckts(config.cell_spice(), {flip_flop}).at(flip_flop).subckt;
    request.deck = source / "decks/constraint_check.sp";
    return check_frame(request);
}

const std::string scan_flip_flop = "sg13g2_sdfrbpq_1";

CheckRequest scan_request(const Config &config, const std::string &corner = "typ_1p20V_25C")
{
    CheckRequest request;
    request.corner = config.corner(corner);
    request.cell = scan_flip_flop;
    request.subckt = read_subckts(config.cell_spice(), {scan_flip_flop}).at(scan_flip_flop).subckt;
    request.deck = source / "decks/constraint_check.sp";
    CellSpec spec = load_cell_spec(config, scan_flip_flop);
    request.dc_iterations = spec.dc_iterations;
    request.nodeset_every_net = spec.nodeset_every_net;
    return request;
}

CheckFrame scan_frame()
{
    return check_frame(scan_request(load_config(source / "config/haste.toml")));
}

// the first time after from at which a piecewise-linear wave crosses half of vdd in one direction
double half_crossing_after(const std::vector<std::pair<double, double>> &wave, double from, bool rising)
{
    for (size_t k = 1; k < wave.size(); ++k) {
        double a = wave[k - 1].second - 0.5, b = wave[k].second - 0.5;
        if ((rising ? a < 0 && b >= 0 : a > 0 && b <= 0)) {
            double time = wave[k - 1].first + (wave[k].first - wave[k - 1].first) * a / (a - b);
            if (time >= from)
                return time;
        }
    }
    return -1;
}

std::string delay_line(const std::string &deck)
{
    size_t at = deck.find("meas tran check_delay ");
    if (at == std::string::npos)
        return "";
    return deck.substr(at, deck.find('\n', at) - at);
}

}

TEST(ConstraintCheckLiberty, ReadsTheWrittenSetupTable)
{
    LibertyGroup library = read_liberty(cases() / "setup_written.lib");
    ConstraintTableRead table = find_constraint_table(library, setup_rise());
    ASSERT_EQ(table.index1.size(), 4u);
    ASSERT_EQ(table.index2.size(), 4u);
    EXPECT_DOUBLE_EQ(table.index1[1], 0.51636);
    EXPECT_DOUBLE_EQ(table.values[0][0], 0.0989);
    EXPECT_DOUBLE_EQ(table.values[3][3], 0.2937);
    TableName fall = setup_rise();
    fall.table = "fall_constraint";
    EXPECT_DOUBLE_EQ(find_constraint_table(library, fall).values[0][1], -0.0506);
    EXPECT_EQ(constraint_tables_of(library, "sg13g2_dlhrq_1").size(), 2u);
}

TEST(ConstraintCheckLiberty, ReadsAOneIndexTable)
{
    std::string text = R"(library (l) {
  time_unit : "1ns";
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (c) {
    pin (GATE) {
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.08, 0.2, 0.4, 0.7" );
        }
      }
    }
  }
})";
    LibertyGroup library = parse_liberty(text, "inline");
    ConstraintTableRead table = find_constraint_table(library, {"c", "GATE", "GATE", "min_pulse_width", "rise_constraint"});
    EXPECT_TRUE(table.index2.empty());
    ASSERT_EQ(table.values.size(), 4u);
    EXPECT_DOUBLE_EQ(table.values[2][0], 0.4);

    std::string short_row = replace_all(text, "0.08, 0.2, 0.4, 0.7", "0.08, 0.2, 0.4");
    EXPECT_THROW(find_constraint_table(parse_liberty(short_row, "inline"),
                                       {"c", "GATE", "GATE", "min_pulse_width", "rise_constraint"}),
                 InputError);
}

TEST(ConstraintCheckLiberty, MissingFileFails)
{
    EXPECT_THROW(read_liberty(cases() / "no_such_file.lib"), InputError);
}

TEST(ConstraintCheckLiberty, MissingGroupFails)
{
    LibertyGroup library = read_liberty(cases() / "setup_written.lib");
    TableName hold = setup_rise();
    hold.timing_type = "hold_falling";
    EXPECT_THROW(find_constraint_table(library, hold), InputError);
    TableName other_cell = setup_rise();
    other_cell.cell = "sg13g2_dfrbp_1";
    EXPECT_THROW(find_constraint_table(library, other_cell), InputError);
    TableName other_related = setup_rise();
    other_related.related_pin = "RESET_B";
    EXPECT_THROW(find_constraint_table(library, other_related), InputError);

    std::string text = written_text();
    size_t begin = text.find("        fall_constraint");
    size_t end = text.find("        }\n", begin) + 10;
    std::string no_fall = text.substr(0, begin) + text.substr(end);
    TableName fall = setup_rise();
    fall.table = "fall_constraint";
    EXPECT_NO_THROW(find_constraint_table(parse_liberty(no_fall, "no_fall"), setup_rise()));
    EXPECT_THROW(find_constraint_table(parse_liberty(no_fall, "no_fall"), fall), InputError);

    // a cell whose checks name groups that the library does not hold fails before any run
    Config config = load_config(source / "config/haste.toml");
    CheckRequest request;
    request.corner = config.corner("typ_1p20V_125C");
    request.cell = "sg13g2_dlhrq_1";
    request.deck = source / "decks/constraint_check.sp";
    config.build = fs::temp_directory_path() / ("haste_check_missing_" + std::to_string(::getpid()));
    Runner runner(config);
    EXPECT_THROW(check_cell(runner, library, request), InputError);
    fs::remove_all(config.build);
}

TEST(ConstraintCheckLiberty, GarbledTableFails)
{
    std::string text = written_text();
    std::vector<std::pair<std::string, std::string>> garbles = {
        {"\"0.0989, 0.0934, 0.1405, 0.2288\"", "\"0.0989, 0.0934, 0.1405\""},
        {"\"0.0989, 0.0934, 0.1405, 0.2288\"", "\"0.0989, 0.0934, x, 0.2288\""},
        {"\"0.0989, 0.0934, 0.1405, 0.2288\", \\\n            \"0.1943, 0.1713, 0.1912, 0.2378\", \\\n",
         "\"0.0989, 0.0934, 0.1405, 0.2288\", \\\n"},
        {"index_2 (\"0.0186, 0.51636, 1.263, 2.5074\");\n          values ( \"0.0989",
         "index_2 (\"0.0186, 1.263, 0.51636, 2.5074\");\n          values ( \"0.0989"},
        {"time_unit : \"1ns\";", "time_unit : \"1ps\";"},
        {"variable_1 : constrained_pin_transition;", "variable_1 : related_pin_transition;"},
        {"\"0.0989, 0.0934, 0.1405, 0.2288\"", "\"0.0989, 0.0934, 0.1405, 0.2288"},
        {"          index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");\n          index_2 (\"0.0186, 0.51636, 1.263, 2.5074\");\n"
         "          values ( \"0.0989",
         "          index_2 (\"0.0186, 0.51636, 1.263, 2.5074\");\n          values ( \"0.0989"},
    };
    for (auto &[from, to] : garbles) {
        ASSERT_NE(text.find(from), std::string::npos) << from;
        std::string garbled = replace_all(text, from, to);
        EXPECT_THROW(find_constraint_table(parse_liberty(garbled, "garbled"), setup_rise()), InputError) << to;
    }
    EXPECT_THROW(parse_liberty(text.substr(0, text.rfind('}')), "unclosed"), InputError);
    EXPECT_THROW(parse_liberty(replace_all(text, "timing_type : setup_falling;", "timing_type setup_falling;"), "colon"),
                 InputError);
}

TEST(ConstraintCheck, DeckNamesItsTiming)
{
    DeckTiming timing = read_deck_timing(read_text(source / "decks/constraint_check.sp"));
    EXPECT_DOUBLE_EQ(timing.half_period, 2e-9);
    EXPECT_DOUBLE_EQ(timing.reference, 2e-9);
    EXPECT_DOUBLE_EQ(timing.settle, 1e-9);
    EXPECT_DOUBLE_EQ(timing.load, 1e-15);
    EXPECT_DOUBLE_EQ(timing.quiet, 0.25e-9);
    EXPECT_DOUBLE_EQ(timing.sample, 0.1e-9);
    EXPECT_THROW(read_deck_timing(".param check_quiet=0.25n\n"), InputError);

    // each parameter missing, and a sample that reaches back to time zero or past it
    std::string params = ".param check_quiet=0.25n check_half_period=2n check_settle=1n\n"
                         "+ check_reference=2n check_clearance=1n check_sample=0.1n check_tail=100p check_load=1f\n";
    EXPECT_NO_THROW(read_deck_timing(params));
    for (auto name : {"check_quiet", "check_half_period", "check_settle", "check_reference", "check_clearance",
                      "check_sample", "check_tail", "check_load"}) {
        size_t at = params.find(name);
        ASSERT_NE(at, std::string::npos) << name;
        std::string missing = params.substr(0, at) + "other" + params.substr(at + std::string(name).size());
        EXPECT_THROW(read_deck_timing(missing), InputError) << name;
    }
    EXPECT_THROW(read_deck_timing(replace_all(params, "check_sample=0.1n", "check_sample=0.25n")), InputError);
    EXPECT_THROW(read_deck_timing(replace_all(params, "check_sample=0.1n", "check_sample=0.3n")), InputError);
    EXPECT_NO_THROW(read_deck_timing(replace_all(params, "check_sample=0.1n", "check_sample=0.249n")));

    EXPECT_DOUBLE_EQ(spice_value("20p"), 20e-12);
    EXPECT_DOUBLE_EQ(spice_value("1.5meg"), 1.5e6);
    EXPECT_DOUBLE_EQ(spice_value("3ns"), 3e-9);
    EXPECT_THROW(spice_value("n3"), InputError);
    EXPECT_THROW(spice_value("3n5"), InputError);
}

TEST(ConstraintCheck, CriterionOfEachTimingType)
{
    EXPECT_EQ(criterion_of("setup_falling"), Criterion::capture);
    EXPECT_EQ(criterion_of("recovery_rising"), Criterion::capture);
    EXPECT_EQ(criterion_of("hold_falling"), Criterion::keep);
    EXPECT_EQ(criterion_of("removal_falling"), Criterion::keep);
    EXPECT_EQ(criterion_of("min_pulse_width"), Criterion::pulse);
    EXPECT_THROW(criterion_of("skew_falling"), InputError);
    EXPECT_TRUE(check_definitions("sg13g2_inv_1").empty());
    EXPECT_EQ(check_definitions("sg13g2_dlhrq_1").size(), 8u);
    EXPECT_EQ(check_definitions("sg13g2_dfrbp_2").size(), 9u);
    EXPECT_THROW(check_definitions("sg13g2_dfrbp_1"), InputError);
}

// the latch's delays run from the constrained edge, or from a pulse's leading edge
TEST(ConstraintCheck, LatchDelayFromItsOwnPin)
{
    for (auto &check : check_definitions("sg13g2_dlhrq_1")) {
        EXPECT_EQ(check.trigger, check.name.pin) << check.name.text();
        EXPECT_EQ(check.trigger_rises, check.pin_rises) << check.name.text();
        for (auto &state : check.states)
            EXPECT_EQ(state.criterion, criterion_of(check.name.timing_type)) << check.name.text();
    }
}

TEST(ConstraintCheck, FlipFlopDefinitions)
{
    struct Expected {
        std::string pin, related, type, table;
        std::string trigger;
        bool trigger_rises;
        std::vector<Criterion> criteria;
    };
    std::vector<Expected> expected = {
        {"D", "CLK", "setup_rising", "rise_constraint", "CLK", true, {Criterion::capture}},
        {"D", "CLK", "setup_rising", "fall_constraint", "CLK", true, {Criterion::capture}},
        {"D", "CLK", "hold_rising", "rise_constraint", "CLK", true, {Criterion::keep, Criterion::capture}},
        {"D", "CLK", "hold_rising", "fall_constraint", "CLK", true, {Criterion::keep, Criterion::capture}},
        {"RESET_B", "CLK", "recovery_rising", "rise_constraint", "CLK", true, {Criterion::capture}},
        {"RESET_B", "CLK", "removal_rising", "rise_constraint", "CLK", true, {Criterion::keep}},
        {"CLK", "CLK", "min_pulse_width", "rise_constraint", "CLK", true, {Criterion::pulse, Criterion::pulse}},
        {"CLK", "CLK", "min_pulse_width", "fall_constraint", "CLK", true, {Criterion::pulse, Criterion::pulse}},
        {"RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", "RESET_B", false,
         {Criterion::pulse, Criterion::pulse, Criterion::pulse, Criterion::pulse}},
    };
    std::vector<CheckDefinition> checks = check_definitions(flip_flop);
    ASSERT_EQ(checks.size(), expected.size());

    CheckFrame frame = flip_flop_frame();
    for (auto &want : expected) {
        auto found = std::find_if(checks.begin(), checks.end(), [&](const CheckDefinition &check) {
            return check.name.pin == want.pin && check.name.related_pin == want.related
                   && check.name.timing_type == want.type && check.name.table == want.table;
        });
        ASSERT_NE(found, checks.end()) << want.pin << " " << want.type << " " << want.table;
        const CheckDefinition &check = *found;
        std::string what = check.name.text();
        EXPECT_EQ(check.output, "Q") << what;
        EXPECT_EQ(check.pin_rises, want.table == "rise_constraint") << what;
        EXPECT_EQ(check.trigger, want.trigger) << what;
        EXPECT_EQ(check.trigger_rises, want.trigger_rises) << what;
        ASSERT_EQ(check.states.size(), want.criteria.size()) << what;

        for (size_t s = 0; s < check.states.size(); ++s) {
            const CheckState &state = check.states[s];
            EXPECT_EQ(state.criterion, want.criteria[s]) << what << " state " << s;

            // the netlist stores what the state claims, and the constrained pin stands before its edge
            OperatingState operating = operating_state_of(frame, check, s);
            EXPECT_EQ(operating.expected.at("Q"), state.stored) << what << " state " << s;
            EXPECT_EQ(operating.expected.at("Q_N"), 1 - state.stored) << what << " state " << s;
            EXPECT_EQ(operating.inputs.at(check.name.pin), check.pin_rises ? 0 : 1) << what << " state " << s;
            if (check.name.timing_type != "min_pulse_width") {
                EXPECT_EQ(operating.inputs.at("CLK"), 0) << what << " state " << s;
            }
        }
    }

    // a hold keeps a stored value equal to D at the edge, and captures D over the opposite one
    for (auto table : {"rise_constraint", "fall_constraint"}) {
        CheckDefinition hold = definition("D", "hold_rising", table, flip_flop);
        EXPECT_EQ(operating_state_of(frame, hold, 0).inputs.at("D"), hold.states[0].stored) << table;
        EXPECT_EQ(operating_state_of(frame, hold, 1).inputs.at("D"), 1 - hold.states[1].stored) << table;
    }

    // every pulse writes the opposite of what is stored
    for (auto [pin, table] : {std::pair{"CLK", "rise_constraint"}, {"CLK", "fall_constraint"}}) {
        CheckDefinition pulse = definition(pin, "min_pulse_width", table, flip_flop);
        for (size_t s = 0; s < pulse.states.size(); ++s)
            EXPECT_EQ(operating_state_of(frame, pulse, s).inputs.at("D"), 1 - pulse.states[s].stored) << table;
        EXPECT_NE(pulse.states[0].stored, pulse.states[1].stored) << table;
    }
    CheckDefinition clear = definition("RESET_B", "min_pulse_width", "fall_constraint", flip_flop);
    for (auto &state : clear.states)
        EXPECT_EQ(state.stored, 1);
    std::set<std::pair<int, int>> clock_and_data;
    for (size_t s = 0; s < clear.states.size(); ++s) {
        OperatingState state = operating_state_of(frame, clear, s);
        clock_and_data.insert({state.inputs.at("CLK"), state.inputs.at("D")});
    }
    EXPECT_EQ(clock_and_data.size(), 4u);
    CheckDefinition removal = definition("RESET_B", "removal_rising", "rise_constraint", flip_flop);
    EXPECT_EQ(operating_state_of(frame, removal, 0).inputs.at("D"), 1);
    EXPECT_EQ(removal.states[0].stored, 0);
}

// CLK rises first and D moves the offset later; the capture is judged over the last settle time, from CLK's edge
TEST(ConstraintCheck, FlipFlopHoldSwitchingStateLayout)
{
    CheckFrame frame = flip_flop_frame();
    const DeckTiming &timing = frame.timing;
    double ramp = 0.0186e-9 / 0.6;
    CheckDefinition hold = definition("D", "hold_rising", "rise_constraint", flip_flop);
    ASSERT_EQ(hold.states.size(), 2u);

    for (double offset : {0.03e-9, -0.02e-9}) {
        TrialLayout layout = lay_out_trial(timing, hold, 1, ramp, ramp, offset);
        double clk = half_crossing(wave_of(layout, "CLK")), d = half_crossing(wave_of(layout, "D"));
        EXPECT_NEAR(d - clk, offset, 1e-15);
        EXPECT_EQ(wave_of(layout, "D").front().second, 0.0);
        EXPECT_EQ(wave_of(layout, "D").back().second, 1.0);
        EXPECT_EQ(wave_of(layout, "CLK").back().second, 1.0);
        EXPECT_NEAR(layout.window_end - layout.window_start, timing.settle, 1e-15);

        // the keep state of the same check is judged from the trial's start
        TrialLayout keep = lay_out_trial(timing, hold, 0, ramp, ramp, offset);
        EXPECT_NEAR(keep.window_start, keep.trial_start, 1e-15);
        EXPECT_NEAR(keep.window_end, layout.window_end, 1e-15);
    }

    // its reference moves D 2 ns after CLK
    double reference = reference_offset(timing, hold.states[1].criterion, ramp, ramp);
    EXPECT_DOUBLE_EQ(reference, 2e-9);
    TrialLayout far = lay_out_trial(timing, hold, 1, ramp, ramp, reference);
    EXPECT_NEAR(half_crossing(wave_of(far, "D")) - half_crossing(wave_of(far, "CLK")), 2e-9, 1e-15);
    EXPECT_THROW(reference_offset(timing, hold.states[0].criterion, ramp, ramp), InputError);

    Deck deck = trial_deck(frame, hold, operating_state_of(frame, hold, 1), far, "hold layout", reference);
    EXPECT_EQ(delay_line(deck.text), "meas tran check_delay trig v(clk) val=0.6 td=" + spice_number(far.trial_start)
                                         + " rise=1 targ v(q) val=0.6 td=" + spice_number(far.trial_start)
                                         + " cross=1");
}

// a low CLK pulse starts from CLK high, and its delay runs from the trailing, rising edge
TEST(ConstraintCheck, FlipFlopClockLowPulseLayout)
{
    CheckFrame frame = flip_flop_frame();
    const DeckTiming &timing = frame.timing;
    double ramp = 0.0186e-9 / 0.6;
    CheckDefinition low = definition("CLK", "min_pulse_width", "fall_constraint", flip_flop);
    CheckDefinition high = definition("CLK", "min_pulse_width", "rise_constraint", flip_flop);

    for (size_t s = 0; s < low.states.size(); ++s)
        for (double width : {0.12e-9, 0.4 * ramp}) {
            TrialLayout layout = lay_out_trial(timing, low, s, ramp, ramp, width);
            const auto &clk = wave_of(layout, "CLK");
            EXPECT_EQ(clk.front(), (std::pair<double, double>{0.0, 1.0}));
            double lead = half_crossing_after(clk, layout.trial_start, false);
            double trail = half_crossing_after(clk, layout.trial_start, true);
            EXPECT_NEAR(lead, layout.trial_start + ramp / 2, 1e-15);
            EXPECT_NEAR(trail - lead, width, 1e-15);
            EXPECT_EQ(clk.back().second, 1.0);

            Deck deck = trial_deck(frame, low, operating_state_of(frame, low, s), layout, "low pulse", width);
            EXPECT_NE(delay_line(deck.text).find("trig v(clk) val=0.6 td=" + spice_number(layout.trial_start)
                                                 + " rise=1 "),
                      std::string::npos)
                << delay_line(deck.text);
        }

    // a high pulse is timed from its leading edge, the same rising CLK
    TrialLayout layout = lay_out_trial(timing, high, 0, ramp, ramp, 0.12e-9);
    const auto &clk = wave_of(layout, "CLK");
    EXPECT_EQ(clk.front(), (std::pair<double, double>{0.0, 0.0}));
    EXPECT_NEAR(half_crossing_after(clk, layout.trial_start, true), layout.trial_start + ramp / 2, 1e-15);
    Deck deck = trial_deck(frame, high, operating_state_of(frame, high, 0), layout, "high pulse", 0.12e-9);
    EXPECT_NE(delay_line(deck.text).find("trig v(clk) val=0.6 td=" + spice_number(layout.trial_start) + " rise=1 "),
              std::string::npos);

    // the reset pulse runs from its own falling edge
    CheckDefinition clear = definition("RESET_B", "min_pulse_width", "fall_constraint", flip_flop);
    TrialLayout cleared = lay_out_trial(timing, clear, 0, ramp, ramp, 0.12e-9);
    Deck reset_deck = trial_deck(frame, clear, operating_state_of(frame, clear, 0), cleared, "reset pulse", 0.12e-9);
    EXPECT_NE(delay_line(reset_deck.text).find("trig v(reset_b) val=0.6 td=" + spice_number(cleared.trial_start)
                                               + " fall=1 "),
              std::string::npos)
        << delay_line(reset_deck.text);
}

// a trigger that no source drives, or a state judged by a criterion foreign to its check, fails before any run
TEST(ConstraintCheck, FlipFlopGarbledDefinitionFails)
{
    CheckFrame frame = flip_flop_frame();
    const DeckTiming &timing = frame.timing;
    double ramp = 0.0186e-9 / 0.6;
    CheckDefinition setup = definition("D", "setup_rising", "rise_constraint", flip_flop);
    OperatingState state = operating_state_of(frame, setup, 0);
    TrialLayout layout = lay_out_trial(timing, setup, 0, ramp, ramp, 0.05e-9);
    EXPECT_NO_THROW(trial_deck(frame, setup, state, layout, "setup", 0.05e-9));

    // both outputs take the load, and an input that no step sets is not driven
    EXPECT_NE(trial_deck(frame, setup, state, layout, "setup", 0.05e-9).text.find("CLOAD_Q_N Q_N 0 {check_load}\n"),
              std::string::npos);
    EXPECT_EQ(state.expected.count("Q_N"), 1u);
    CheckDefinition undriven = setup;
    undriven.states[0].steps = {{{"RESET_B", 1}, {"CLK", 0}}};
    EXPECT_THROW(operating_state_of(frame, undriven, 0), InputError);
    CheckDefinition inner = setup;
    inner.output = "net5";
    EXPECT_THROW(operating_state_of(frame, inner, 0), InputError);
    EXPECT_THROW(trial_deck(frame, inner, state, layout, "inner", 0.05e-9), InputError);

    for (auto trigger : {"", "Q", "clk", "SCE"}) {
        CheckDefinition wrong = setup;
        wrong.trigger = trigger;
        EXPECT_THROW(trial_deck(frame, wrong, state, layout, "trigger", 0.05e-9), InputError) << trigger;
    }

    std::vector<std::tuple<std::string, std::string, std::string, Criterion>> foreign = {
        {"D", "setup_rising", "rise_constraint", Criterion::keep},
        {"D", "setup_rising", "rise_constraint", Criterion::pulse},
        {"D", "hold_rising", "rise_constraint", Criterion::pulse},
        {"CLK", "min_pulse_width", "fall_constraint", Criterion::capture},
        {"CLK", "min_pulse_width", "fall_constraint", Criterion::keep},
    };
    for (auto &[pin, type, table, criterion] : foreign) {
        CheckDefinition wrong = definition(pin, type, table, flip_flop);
        wrong.states[0].criterion = criterion;
        EXPECT_THROW(lay_out_trial(timing, wrong, 0, ramp, ramp, 0.1e-9), InputError) << type << " " << table;
    }
}

// the switching state of a hold is judged as a capture against its reference delay
TEST(ConstraintCheck, SwitchingHoldStateJustPastTheDelayLimit)
{
    CheckDefinition hold = definition("D", "hold_rising", "rise_constraint", flip_flop);
    const CheckState &keep = hold.states[0];
    const CheckState &switching = hold.states[1];
    ASSERT_EQ(switching.stored, 1);
    double reference = 100e-12;
    TrialWave far = settled(0, reference);
    far.start = vdd;
    auto captured = [&](double delay) {
        TrialWave wave = settled(0, delay);
        wave.start = vdd;
        return wave;
    };
    TrialWave within = captured(1.1 * reference - 1e-18), past = captured(1.1 * reference + 1e-18);

    StateVerdict edge = judge_state(switching, within, past, far, vdd, "switching");
    EXPECT_EQ(edge.criterion, Criterion::capture);
    EXPECT_TRUE(edge.above);
    EXPECT_FALSE(edge.below);
    ASSERT_TRUE(edge.reference);
    EXPECT_DOUBLE_EQ(*edge.reference, reference);
    StateVerdict swapped = judge_state(switching, past, within, far, vdd, "switching");
    EXPECT_FALSE(swapped.above);
    EXPECT_TRUE(swapped.below);

    // the keep state passes on both sides, so the switching state alone decides
    StateVerdict kept = judge_state(keep, settled(0), settled(0), std::nullopt, vdd, "keep");
    EXPECT_TRUE(kept.above);
    EXPECT_TRUE(kept.below);
    StateVerdict lost = judge_state(keep, settled(0), settled(vdd), std::nullopt, vdd, "keep");
    EXPECT_FALSE(lost.below);

    PointResult point;
    point.states = {kept, edge};
    EXPECT_TRUE(point.ok());
    point.states = {edge, kept};
    EXPECT_TRUE(point.ok());
    point.states = {kept, swapped};
    EXPECT_FALSE(point.passes_above());
    EXPECT_FALSE(point.fails_below());
    point.states = {swapped, kept};
    EXPECT_FALSE(point.passes_above());
    EXPECT_FALSE(point.fails_below());

    // a keep that fails below with a switching state that passes both sides, in both orders
    StateVerdict loose = judge_state(switching, within, within, far, vdd, "switching");
    point.states = {lost, loose};
    EXPECT_TRUE(point.ok());
    point.states = {loose, lost};
    EXPECT_TRUE(point.ok());
    point.states = {kept, loose};
    EXPECT_FALSE(point.fails_below());

    // a reference that is missing, does not switch or does not settle cannot judge the state
    EXPECT_THROW(judge_state(switching, within, past, std::nullopt, vdd, "no reference"), InputError);
    EXPECT_THROW(judge_state(switching, within, past, settled(0), vdd, "no delay"), RunError);
    EXPECT_THROW(judge_state(switching, within, past, settled(0.5 * vdd, reference), vdd, "unsettled"), RunError);
    EXPECT_THROW(judge_state(keep, settled(0), settled(0), far, vdd, "keep with reference"), InputError);
}

TEST(ConstraintCheck, CaptureJustPastEachLimit)
{
    double reference = 100e-12;
    for (Criterion criterion : {Criterion::capture, Criterion::pulse}) {
        // from 0 to vdd
        EXPECT_TRUE(passes(criterion, settled(0.9 * vdd + tiny, 100e-12), 0, vdd, reference));
        EXPECT_FALSE(passes(criterion, settled(0.9 * vdd - tiny, 100e-12), 0, vdd, reference));
        EXPECT_TRUE(passes(criterion, settled(1.1 * vdd - tiny, 100e-12), 0, vdd, reference));
        EXPECT_FALSE(passes(criterion, settled(1.1 * vdd + tiny, 100e-12), 0, vdd, reference));
        // from vdd to 0
        EXPECT_TRUE(passes(criterion, settled(0.1 * vdd - tiny, 100e-12), 1, vdd, reference));
        EXPECT_FALSE(passes(criterion, settled(0.1 * vdd + tiny, 100e-12), 1, vdd, reference));
        EXPECT_TRUE(passes(criterion, settled(-0.1 * vdd + tiny, 100e-12), 1, vdd, reference));
        EXPECT_FALSE(passes(criterion, settled(-0.1 * vdd - tiny, 100e-12), 1, vdd, reference));

        // delay at most 10% over the reference
        EXPECT_TRUE(passes(criterion, settled(vdd, 1.1 * reference - 1e-18), 0, vdd, reference));
        EXPECT_FALSE(passes(criterion, settled(vdd, 1.1 * reference + 1e-18), 0, vdd, reference));
        EXPECT_TRUE(passes(criterion, settled(0, 1.1 * reference - 1e-18), 1, vdd, reference));
        EXPECT_FALSE(passes(criterion, settled(0, 1.1 * reference + 1e-18), 1, vdd, reference));
        EXPECT_FALSE(passes(criterion, settled(vdd), 0, vdd, reference));
        EXPECT_THROW(passes(criterion, settled(vdd, 1e-12), 0, vdd, 0.0), InputError);

        // a dip inside the window fails even when the end is on the rail
        TrialWave dip = settled(vdd, 100e-12);
        dip.low = 0.9 * vdd - tiny;
        EXPECT_FALSE(passes(criterion, dip, 0, vdd, reference));
    }
}

TEST(ConstraintCheck, KeepJustPastEachLimit)
{
    EXPECT_TRUE(passes(Criterion::keep, settled(0.1 * vdd - tiny), 0, vdd, 0.0));
    EXPECT_FALSE(passes(Criterion::keep, settled(0.1 * vdd + tiny), 0, vdd, 0.0));
    EXPECT_TRUE(passes(Criterion::keep, settled(-0.1 * vdd + tiny), 0, vdd, 0.0));
    EXPECT_FALSE(passes(Criterion::keep, settled(-0.1 * vdd - tiny), 0, vdd, 0.0));
    EXPECT_TRUE(passes(Criterion::keep, settled(0.9 * vdd + tiny), 1, vdd, 0.0));
    EXPECT_FALSE(passes(Criterion::keep, settled(0.9 * vdd - tiny), 1, vdd, 0.0));
    EXPECT_TRUE(passes(Criterion::keep, settled(1.1 * vdd - tiny), 1, vdd, 0.0));
    EXPECT_FALSE(passes(Criterion::keep, settled(1.1 * vdd + tiny), 1, vdd, 0.0));

    // a glitch that returns to the rail still fails
    TrialWave glitch = settled(0);
    glitch.high = 0.1 * vdd + tiny;
    EXPECT_FALSE(passes(Criterion::keep, glitch, 0, vdd, 0.0));

    TrialWave between = settled(0);
    between.start = 0.5 * vdd;
    EXPECT_THROW(check_start(between, 0, vdd, "between"), RunError);
    between.start = 0.1 * vdd - tiny;
    EXPECT_NO_THROW(check_start(between, 0, vdd, "low"));
    EXPECT_THROW(check_start(between, 1, vdd, "low"), RunError);
}

TEST(ConstraintCheck, TrialEdgesAreTheOffsetApart)
{
    DeckTiming timing = read_deck_timing(read_text(source / "decks/constraint_check.sp"));
    double pin_ramp = 0.0186e-9 / 0.6, related_ramp = 1.263e-9 / 0.6;

    // the inputs stand at their levels from time zero, and the trial starts after the quiet time
    CheckDefinition setup = definition("D", "setup_falling", "rise_constraint");
    TrialLayout quiet = lay_out_trial(timing, setup, 0, pin_ramp, related_ramp, 0.1e-9);
    EXPECT_DOUBLE_EQ(quiet.trial_start, 0.25e-9);
    EXPECT_GT(quiet.trial_start - timing.sample, 0.0);
    ASSERT_EQ(quiet.waves.size(), 3u);
    for (auto &[pin, wave] : quiet.waves) {
        EXPECT_EQ(wave.front().first, 0.0) << pin;
        if (wave.size() > 1) {
            EXPECT_GE(wave[1].first, quiet.trial_start - 1e-15) << pin;
        }
    }
    EXPECT_EQ(wave_of(quiet, "RESET_B"), (std::vector<std::pair<double, double>>{{0.0, 1.0}}));
    EXPECT_EQ(wave_of(quiet, "GATE").front().second, 1.0);
    EXPECT_EQ(wave_of(quiet, "D").front().second, 0.0);

    for (double offset : {0.1e-9, -0.2e-9, 3e-9}) {
        TrialLayout layout = lay_out_trial(timing, setup, 0, pin_ramp, related_ramp, offset);
        double d = half_crossing(wave_of(layout, "D")), gate = half_crossing(wave_of(layout, "GATE"));
        EXPECT_NEAR(gate - d, offset, 1e-15);
        EXPECT_GE(wave_of(layout, "D")[1].first, layout.trial_start - 1e-15);
        EXPECT_NEAR(layout.window_end - layout.window_start, 1e-9, 1e-15);
    }

    CheckDefinition hold = definition("D", "hold_falling", "fall_constraint");
    TrialLayout layout = lay_out_trial(timing, hold, 0, pin_ramp, related_ramp, -0.05e-9);
    EXPECT_NEAR(half_crossing(wave_of(layout, "D")) - half_crossing(wave_of(layout, "GATE")), -0.05e-9, 1e-15);
    EXPECT_NEAR(layout.window_start, layout.trial_start, 1e-15);
    EXPECT_NEAR(wave_of(layout, "D").back().second, 0.0, 0.0);

    // a pulse wider and narrower than its ramp, after the steps that store the opposite of D
    CheckDefinition pulse = definition("GATE", "min_pulse_width", "rise_constraint");
    double ramp = 0.51636e-9 / 0.6;
    for (double width : {2 * ramp, 0.4 * ramp}) {
        TrialLayout trial = lay_out_trial(timing, pulse, 0, ramp, ramp, width);
        const auto &gate = wave_of(trial, "GATE");
        size_t first = gate.size() - (width > ramp ? 4 : 3);
        double lead = half_crossing(gate, first);
        size_t peak = first + (width > ramp ? 2 : 1);
        EXPECT_NEAR(half_crossing(gate, peak) - lead, width, 1e-15);
        EXPECT_DOUBLE_EQ(trial.trial_start, timing.quiet);
        EXPECT_EQ(gate.front(), (std::pair<double, double>{0.0, 0.0}));
        EXPECT_EQ(wave_of(trial, "D"), (std::vector<std::pair<double, double>>{{0.0, 1.0}}));
        EXPECT_EQ(wave_of(trial, "RESET_B"), (std::vector<std::pair<double, double>>{{0.0, 1.0}}));
    }
}

// both pulse-width states of the latch close it, one storing 0 and one storing 1
TEST(ConstraintCheck, DeckSetsTheLatchLoopByNodeset)
{
    Config config = load_config(source / "config/haste.toml");
    Kit kit = read_kit(config);
    CheckRequest request;
    request.corner = config.corner("typ_1p20V_125C");
    request.cell = "sg13g2_dlhrq_1";
    request.subckt = kit.cell("sg13g2_dlhrq_1").subckt;
    request.deck = source / "decks/constraint_check.sp";
    CheckFrame frame = check_frame(request);
    double supply = request.corner.vdd;

    CheckDefinition pulse = definition("GATE", "min_pulse_width", "rise_constraint");
    ASSERT_EQ(pulse.states.size(), 2u);
    for (size_t s = 0; s < pulse.states.size(); ++s) {
        int stored = pulse.states[s].stored;
        OperatingState state = operating_state_of(frame, pulse, s);
        EXPECT_EQ(state.expected.at("Q"), stored);
        TrialLayout layout = lay_out_trial(frame.timing, pulse, s, 0.031e-9, 0.031e-9, 0.1e-9);
        Deck deck = trial_deck(frame, pulse, state, layout, "nodeset", 0.1e-9);

        std::string text = deck.text;
        size_t at = text.find("\n.nodeset ");
        ASSERT_NE(at, std::string::npos) << text;
        std::string line = text.substr(at + 1, text.find('\n', at + 1) - at - 1);
        std::vector<std::string> words = split_words(line);
        EXPECT_NE(std::find(words.begin(), words.end(), "v(x1.qint)=" + spice_number(stored * supply)), words.end())
            << line;
        EXPECT_NE(std::find(words.begin(), words.end(), "v(x1.qint_b)=" + spice_number((1 - stored) * supply)),
                  words.end())
            << line;
        EXPECT_LT(at, text.find("\n.control"));

        // the operating point is measured at time zero and echoed, and every such value is required
        EXPECT_NE(text.find("meas tran s0n0 find "), std::string::npos);
        EXPECT_NE(text.find("echo \"haste s0n0 $&s0n0\""), std::string::npos);
        EXPECT_NE(std::find(deck.required.begin(), deck.required.end(), "s0n0"), deck.required.end());
        EXPECT_EQ(deck.required.size(), 4 + state.expected.size());
    }
}

TEST(ConstraintCheck, ScanFlipFlopDefinitions)
{
    // input levels after the steps, as CLK D SCD SCE RESET_B
    struct Stored {
        Criterion criterion;
        int stored;
        std::vector<int> levels;
    };
    struct Expected {
        std::string pin, related, type, table;
        std::vector<Stored> states;
    };
    const Criterion capture = Criterion::capture, keep = Criterion::keep, pulse = Criterion::pulse;
    std::vector<Expected> expected = {
        // the other data pin at both levels
        {"D", "CLK", "setup_rising", "rise_constraint", {{capture, 0, {0, 0, 0, 0, 1}}, {capture, 0, {0, 0, 1, 0, 1}}}},
        {"D", "CLK", "setup_rising", "fall_constraint", {{capture, 1, {0, 1, 0, 0, 1}}, {capture, 1, {0, 1, 1, 0, 1}}}},
        {"D", "CLK", "hold_rising", "rise_constraint",
         {{keep, 0, {0, 0, 0, 0, 1}}, {keep, 0, {0, 0, 1, 0, 1}},
          {capture, 1, {0, 0, 0, 0, 1}}, {capture, 1, {0, 0, 1, 0, 1}}}},
        {"D", "CLK", "hold_rising", "fall_constraint",
         {{keep, 1, {0, 1, 0, 0, 1}}, {keep, 1, {0, 1, 1, 0, 1}},
          {capture, 0, {0, 1, 0, 0, 1}}, {capture, 0, {0, 1, 1, 0, 1}}}},
        {"SCD", "CLK", "setup_rising", "rise_constraint", {{capture, 0, {0, 0, 0, 1, 1}}, {capture, 0, {0, 1, 0, 1, 1}}}},
        {"SCD", "CLK", "setup_rising", "fall_constraint", {{capture, 1, {0, 0, 1, 1, 1}}, {capture, 1, {0, 1, 1, 1, 1}}}},
        {"SCD", "CLK", "hold_rising", "rise_constraint",
         {{keep, 0, {0, 0, 0, 1, 1}}, {keep, 0, {0, 1, 0, 1, 1}},
          {capture, 1, {0, 0, 0, 1, 1}}, {capture, 1, {0, 1, 0, 1, 1}}}},
        {"SCD", "CLK", "hold_rising", "fall_constraint",
         {{keep, 1, {0, 0, 1, 1, 1}}, {keep, 1, {0, 1, 1, 1, 1}},
          {capture, 0, {0, 0, 1, 1, 1}}, {capture, 0, {0, 1, 1, 1, 1}}}},
        {"SCE", "CLK", "setup_rising", "rise_constraint",
         {{capture, 0, {0, 0, 1, 0, 1}}, {capture, 1, {0, 1, 0, 0, 1}}}},
        {"SCE", "CLK", "setup_rising", "fall_constraint",
         {{capture, 1, {0, 0, 1, 1, 1}}, {capture, 0, {0, 1, 0, 1, 1}}}},
        {"SCE", "CLK", "hold_rising", "rise_constraint",
         {{keep, 0, {0, 0, 1, 0, 1}}, {keep, 1, {0, 1, 0, 0, 1}},
          {capture, 1, {0, 0, 1, 0, 1}}, {capture, 0, {0, 1, 0, 0, 1}}}},
        {"SCE", "CLK", "hold_rising", "fall_constraint",
         {{keep, 1, {0, 0, 1, 1, 1}}, {keep, 0, {0, 1, 0, 1, 1}},
          {capture, 0, {0, 0, 1, 1, 1}}, {capture, 1, {0, 1, 0, 1, 1}}}},
        {"RESET_B", "CLK", "recovery_rising", "rise_constraint", {{capture, 0, {0, 1, 0, 0, 0}}}},
        {"RESET_B", "CLK", "removal_rising", "rise_constraint", {{keep, 0, {0, 1, 0, 0, 0}}}},
        {"CLK", "CLK", "min_pulse_width", "rise_constraint",
         {{pulse, 0, {0, 1, 0, 0, 1}}, {pulse, 1, {0, 0, 1, 0, 1}}}},
        {"CLK", "CLK", "min_pulse_width", "fall_constraint",
         {{pulse, 0, {1, 1, 0, 0, 1}}, {pulse, 1, {1, 0, 1, 0, 1}}}},
        {"RESET_B", "RESET_B", "min_pulse_width", "fall_constraint",
         {{pulse, 1, {0, 1, 1, 0, 1}}, {pulse, 1, {0, 0, 1, 0, 1}},
          {pulse, 1, {1, 1, 1, 0, 1}}, {pulse, 1, {1, 0, 1, 0, 1}}}},
    };
    std::vector<CheckDefinition> checks = check_definitions(scan_flip_flop);
    ASSERT_EQ(checks.size(), 17u);
    ASSERT_EQ(checks.size(), expected.size());

    CheckFrame frame = scan_frame();
    EXPECT_EQ(frame.dc_iterations, 1000);
    const std::vector<std::string> pins = {"CLK", "D", "SCD", "SCE", "RESET_B"};
    for (auto &want : expected) {
        auto found = std::find_if(checks.begin(), checks.end(), [&](const CheckDefinition &check) {
            return check.name.pin == want.pin && check.name.related_pin == want.related
                   && check.name.timing_type == want.type && check.name.table == want.table;
        });
        ASSERT_NE(found, checks.end()) << want.pin << " " << want.type << " " << want.table;
        const CheckDefinition &check = *found;
        std::string what = check.name.text();
        EXPECT_EQ(check.output, "Q") << what;
        EXPECT_EQ(check.pin_rises, want.table == "rise_constraint") << what;
        bool reset_pulse = want.pin == "RESET_B" && want.type == "min_pulse_width";
        EXPECT_EQ(check.trigger, reset_pulse ? "RESET_B" : "CLK") << what;
        EXPECT_EQ(check.trigger_rises, !reset_pulse) << what;
        ASSERT_EQ(check.states.size(), want.states.size()) << what;

        for (size_t s = 0; s < check.states.size(); ++s) {
            const CheckState &state = check.states[s];
            std::string label = what + " state " + std::to_string(s);
            EXPECT_EQ(state.criterion, want.states[s].criterion) << label;
            EXPECT_EQ(state.stored, want.states[s].stored) << label;

            // the netlist stores what the state claims, and the inputs stand at the listed levels
            OperatingState operating = operating_state_of(frame, check, s);
            EXPECT_EQ(operating.expected.at("Q"), state.stored) << label;
            EXPECT_EQ(operating.inputs.size(), pins.size()) << label;
            for (size_t p = 0; p < pins.size(); ++p)
                EXPECT_EQ(operating.inputs.at(pins[p]), want.states[s].levels[p]) << label << " " << pins[p];
            EXPECT_EQ(operating.inputs.at(check.name.pin), check.pin_rises ? 0 : 1) << label;
        }
    }

    // an SCE edge changes the captured value: the stored value is the pin that SCE selects before its edge in every
    // setup and still hold state, and the other pin's in a switching hold state
    for (auto type : {"setup_rising", "hold_rising"})
        for (auto table : {"rise_constraint", "fall_constraint"}) {
            CheckDefinition check = definition("SCE", type, table, scan_flip_flop);
            for (size_t s = 0; s < check.states.size(); ++s) {
                OperatingState operating = operating_state_of(frame, check, s);
                int d = operating.inputs.at("D"), scd = operating.inputs.at("SCD");
                EXPECT_NE(d, scd) << type << " " << table << " state " << s;
                int selected = operating.inputs.at("SCE") ? scd : d;
                bool switching = check.states[s].criterion == Criterion::capture && std::string(type) == "hold_rising";
                EXPECT_EQ(check.states[s].stored, switching ? 1 - selected : selected)
                    << type << " " << table << " state " << s;
            }
        }

    // the next cell of the family has no checks of its own
    EXPECT_THROW(check_definitions("sg13g2_sdfrbpq_2"), InputError);
}

// SCE moves the offset before CLK; D and SCD stand still from time zero and the capture is judged over the last settle
TEST(ConstraintCheck, ScanEnableSetupLayout)
{
    CheckFrame frame = scan_frame();
    const DeckTiming &timing = frame.timing;
    double ramp = 0.0186e-9 / 0.6;
    for (auto table : {"rise_constraint", "fall_constraint"}) {
        CheckDefinition setup = definition("SCE", "setup_rising", table, scan_flip_flop);
        bool rises = std::string(table) == "rise_constraint";
        ASSERT_EQ(setup.states.size(), 2u);
        for (double offset : {0.25e-9, -0.03e-9}) {
            TrialLayout layout = lay_out_trial(timing, setup, 1, ramp, ramp, offset);
            const auto &sce = wave_of(layout, "SCE");
            const auto &clk = wave_of(layout, "CLK");
            EXPECT_EQ(sce.front().second, rises ? 0.0 : 1.0) << table;
            EXPECT_EQ(sce.back().second, rises ? 1.0 : 0.0) << table;
            EXPECT_NEAR(half_crossing(clk) - half_crossing(sce), offset, 1e-15) << table;
            EXPECT_EQ(wave_of(layout, "D"), (std::vector<std::pair<double, double>>{{0.0, 1.0}})) << table;
            EXPECT_EQ(wave_of(layout, "SCD"), (std::vector<std::pair<double, double>>{{0.0, 0.0}})) << table;
            EXPECT_EQ(wave_of(layout, "RESET_B"), (std::vector<std::pair<double, double>>{{0.0, 1.0}})) << table;
            EXPECT_EQ(clk.front().second, 0.0) << table;
            EXPECT_EQ(clk.back().second, 1.0) << table;
            EXPECT_NEAR(layout.window_end - layout.window_start, timing.settle, 1e-15) << table;
        }

        // with SCE low before the edge D=1 is stored and SCD's 0 is captured; with SCE high the reverse
        EXPECT_EQ(setup.states[1].stored, rises ? 1 : 0) << table;

        double reference = reference_offset(timing, Criterion::capture, ramp, ramp);
        TrialLayout far = lay_out_trial(timing, setup, 1, ramp, ramp, reference);
        Deck deck = trial_deck(frame, setup, operating_state_of(frame, setup, 1), far, "scan setup", reference);
        EXPECT_EQ(delay_line(deck.text), "meas tran check_delay trig v(clk) val=0.6 td=" + spice_number(far.trial_start)
                                             + " rise=1 targ v(q) val=0.6 td=" + spice_number(far.trial_start)
                                             + " cross=1");
        EXPECT_NE(deck.text.find("VSCE SCE 0 pwl(0 "), std::string::npos);
    }
}

// CLK rises first and SCE falls the offset later; D and SCD were set after the opposite of SCD was stored
TEST(ConstraintCheck, ScanEnableSwitchingHoldLayout)
{
    CheckFrame frame = scan_frame();
    const DeckTiming &timing = frame.timing;
    double ramp = 0.0186e-9 / 0.6;
    CheckDefinition hold = definition("SCE", "hold_rising", "fall_constraint", scan_flip_flop);
    ASSERT_EQ(hold.states.size(), 4u);
    const size_t switching = 2;
    ASSERT_EQ(hold.states[switching].criterion, Criterion::capture);
    EXPECT_EQ(hold.states[switching].stored, 0);
    ASSERT_GE(hold.states[switching].steps.size(), 4u);
    Levels after = hold.states[switching].steps.back();
    std::sort(after.begin(), after.end());
    EXPECT_EQ(after, (Levels{{"D", 0}, {"SCD", 1}}));

    for (double offset : {0.03e-9, -0.14e-9}) {
        TrialLayout layout = lay_out_trial(timing, hold, switching, ramp, ramp, offset);
        const auto &sce = wave_of(layout, "SCE");
        double clk = half_crossing(wave_of(layout, "CLK")), edge = half_crossing(sce);
        EXPECT_NEAR(edge - clk, offset, 1e-15);
        EXPECT_EQ(sce.front().second, 1.0);
        EXPECT_EQ(sce.back().second, 0.0);
        EXPECT_EQ(wave_of(layout, "D"), (std::vector<std::pair<double, double>>{{0.0, 0.0}}));
        EXPECT_EQ(wave_of(layout, "SCD"), (std::vector<std::pair<double, double>>{{0.0, 1.0}}));
        EXPECT_NEAR(layout.window_end - layout.window_start, timing.settle, 1e-15);

        // the still state of the same direction is judged from the trial's start
        TrialLayout still = lay_out_trial(timing, hold, 0, ramp, ramp, offset);
        EXPECT_NEAR(still.window_start, still.trial_start, 1e-15);
        EXPECT_NEAR(still.window_end, layout.window_end, 1e-15);
        EXPECT_EQ(wave_of(still, "D"), wave_of(layout, "D"));
        EXPECT_EQ(wave_of(still, "SCD"), wave_of(layout, "SCD"));
    }

    // its reference moves SCE 2 ns after CLK, and its delay runs from the CLK rise
    double reference = reference_offset(timing, hold.states[switching].criterion, ramp, ramp);
    EXPECT_DOUBLE_EQ(reference, 2e-9);
    TrialLayout far = lay_out_trial(timing, hold, switching, ramp, ramp, reference);
    EXPECT_NEAR(half_crossing(wave_of(far, "SCE")) - half_crossing(wave_of(far, "CLK")), 2e-9, 1e-15);
    OperatingState state = operating_state_of(frame, hold, switching);
    EXPECT_EQ(state.expected.at("Q"), 0);
    Deck deck = trial_deck(frame, hold, state, far, "scan hold", reference);
    EXPECT_EQ(delay_line(deck.text), "meas tran check_delay trig v(clk) val=0.6 td=" + spice_number(far.trial_start)
                                         + " rise=1 targ v(q) val=0.6 td=" + spice_number(far.trial_start)
                                         + " cross=1");
    EXPECT_THROW(reference_offset(timing, hold.states[0].criterion, ramp, ramp), InputError);
}

// every state of an SCE hold must pass above, and any one of them failing below is enough; failures are just past
// the rail or delay limit
TEST(ConstraintCheck, ScanEnableHoldJudgesEveryState)
{
    CheckDefinition hold = definition("SCE", "hold_rising", "rise_constraint", scan_flip_flop);
    ASSERT_EQ(hold.states.size(), 4u);
    double reference = 160e-12;
    auto wave = [&](const CheckState &state, bool pass) {
        double kept = state.stored * vdd, switched = (1 - state.stored) * vdd;
        TrialWave result;
        if (state.criterion == Criterion::keep) {
            result = settled(kept);
            double past = pass ? -tiny : tiny;
            if (state.stored)
                result.low = 0.9 * vdd - past;
            else
                result.high = 0.1 * vdd + past;
        } else {
            result = settled(switched, delay_limit * reference + (pass ? -1e-18 : 1e-18));
        }
        result.start = kept;
        return result;
    };
    auto point = [&](size_t failing, bool above) {
        PointResult result;
        for (size_t s = 0; s < hold.states.size(); ++s) {
            const CheckState &state = hold.states[s];
            std::optional<TrialWave> far;
            if (state.criterion == Criterion::capture) {
                far = settled((1 - state.stored) * vdd, reference);
                far->start = state.stored * vdd;
            }
            bool fails = s == failing;
            result.states.push_back(judge_state(state, wave(state, !(fails && above)), wave(state, !(fails && !above)),
                                                far, vdd, "state " + std::to_string(s)));
        }
        return result;
    };

    for (size_t s = 0; s < hold.states.size(); ++s) {
        PointResult below = point(s, false);
        EXPECT_TRUE(below.ok()) << s;
        PointResult above = point(s, true);
        EXPECT_FALSE(above.passes_above()) << s;
        EXPECT_FALSE(above.fails_below()) << s;
    }
    PointResult none = point(hold.states.size(), false);
    EXPECT_TRUE(none.passes_above());
    EXPECT_FALSE(none.fails_below());
}

// the cell's own count of operating-point iterations goes into every deck; a cell without one keeps ngspice's default
TEST(ConstraintCheck, DeckTakesTheCellsOperatingPointIterations)
{
    Config config = load_config(source / "config/haste.toml");
    double ramp = 0.0186e-9 / 0.6;
    CheckRequest scan = scan_request(config);
    EXPECT_EQ(scan.dc_iterations, 1000);
    CheckFrame frame = check_frame(scan);
    for (auto &check : check_definitions(scan_flip_flop)) {
        check.name.cell = scan_flip_flop;
        TrialLayout layout = lay_out_trial(frame.timing, check, 0, ramp, ramp, 0.1e-9);
        Deck deck = trial_deck(frame, check, operating_state_of(frame, check, 0), layout, "iterations", 0.1e-9);
        size_t at = deck.text.find(".option itl1=1000\n");
        EXPECT_NE(at, std::string::npos) << check.name.text();
        EXPECT_LT(at, deck.text.find(".control")) << check.name.text();
    }

    CheckFrame plain = flip_flop_frame();
    EXPECT_EQ(plain.dc_iterations, 0);
    CheckDefinition setup = definition("D", "setup_rising", "rise_constraint", flip_flop);
    TrialLayout layout = lay_out_trial(plain.timing, setup, 0, ramp, ramp, 0.1e-9);
    Deck deck = trial_deck(plain, setup, operating_state_of(plain, setup, 0), layout, "default", 0.1e-9);
    EXPECT_EQ(deck.text.find("itl1"), std::string::npos);

    CheckRequest negative = scan;
    negative.dc_iterations = -1;
    EXPECT_THROW(check_frame(negative), InputError);
}

// the scan cell's description puts every known net in the nodeset, and the other cells keep their storage loops alone
TEST(ConstraintCheck, ScanCellNodesetsEveryKnownNet)
{
    Config config = load_config(source / "config/haste.toml");
    CheckRequest scan = scan_request(config);
    EXPECT_TRUE(scan.nodeset_every_net);
    CheckFrame frame = check_frame(scan);
    CheckDefinition setup = definition("SCE", "setup_rising", "rise_constraint", scan_flip_flop);
    OperatingState state = operating_state_of(frame, setup, 0);
    for (auto &[net, level] : state.expected) {
        ASSERT_TRUE(state.nodeset.count(net)) << net;
        EXPECT_EQ(state.nodeset.at(net), level) << net;
    }
    EXPECT_TRUE(state.nodeset.count("Q"));

    scan.nodeset_every_net = false;
    OperatingState loops = operating_state_of(check_frame(scan), setup, 0);
    EXPECT_LT(loops.nodeset.size(), state.nodeset.size());
    EXPECT_FALSE(loops.nodeset.count("Q"));
    CheckFrame plain = flip_flop_frame();
    EXPECT_FALSE(plain.nodeset_every_net);
}

// the real setup value at the smallest slews passes, and its double and its negative are caught
TEST(SpiceConstraintCheck, DoubledOrNegatedSetupIsCaught)
{
    Config config = load_config(source / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_spice_constraint_check_" + std::to_string(::getpid()));
    config.jobs = 2;
    Kit kit = read_kit(load_config(source / "config/haste.toml"));
    Runner runner(config);

    CheckRequest request;
    request.corner = config.corner("typ_1p20V_125C");
    request.cell = "sg13g2_dlhrq_1";
    request.subckt = kit.cell("sg13g2_dlhrq_1").subckt;
    request.deck = source / "decks/constraint_check.sp";
    CheckDefinition setup = definition("D", "setup_falling", "rise_constraint");

    auto run = [&](const char *name) {
        auto results = check_tables(runner, read_liberty(cases() / name), request, {setup});
        EXPECT_EQ(results.size(), 1u);
        return results.at(0);
    };
    PointResult written = run("setup_written.lib");
    PointResult doubled = run("setup_doubled.lib");
    PointResult negated = run("setup_negated.lib");
    fs::remove_all(config.build);

    EXPECT_DOUBLE_EQ(written.written, 0.0989);
    EXPECT_TRUE(written.ok()) << describe(written);
    EXPECT_DOUBLE_EQ(doubled.written, 2 * 0.0989);
    EXPECT_TRUE(doubled.passes_above());
    EXPECT_FALSE(doubled.fails_below()) << describe(doubled);
    EXPECT_DOUBLE_EQ(negated.written, -0.0989);
    EXPECT_FALSE(negated.passes_above()) << describe(negated);
    EXPECT_FALSE(negated.ok());
}

// the flip-flop's every check on a fragment bisected by the check itself, and each value moved 2 ps either way
TEST(SpiceConstraintCheck, FlipFlopFragmentPassesAndMovedValuesAreCaught)
{
    Config config = load_config(source / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_spice_flip_flop_check_" + std::to_string(::getpid()));
    config.jobs = 2;
    Runner runner(config);

    CheckRequest request;
    request.corner = config.corner("typ_1p20V_25C");
    request.cell = flip_flop;
    request.subckt = read_subckts(config.cell_spice(), {flip_flop}).at(flip_flop).subckt;
    request.deck = source / "decks/constraint_check.sp";

    std::string text = read_text(cases() / "dfrbp_2_typ_1p20V_25C.lib");
    auto moved = [&](double shift) {
        std::regex value(R"re(values \( "([-0-9.]+)" \))re");
        std::string result;
        auto last = text.cbegin();
        for (std::sregex_iterator it(text.begin(), text.end(), value), end; it != end; ++it) {
            result.append(last, (*it)[0].first);
            result += "values ( \"" + std::to_string(std::stod((*it)[1].str()) + shift) + "\" )";
            last = (*it)[0].second;
        }
        result.append(last, text.cend());
        EXPECT_NE(result, text);
        return parse_liberty(result, "moved");
    };

    auto written = check_cell(runner, parse_liberty(text, "written"), request);
    auto larger = check_cell(runner, moved(0.002), request);
    auto smaller = check_cell(runner, moved(-0.002), request);
    fs::remove_all(config.build);

    ASSERT_EQ(written.size(), 9u);
    ASSERT_EQ(larger.size(), 9u);
    ASSERT_EQ(smaller.size(), 9u);
    for (size_t k = 0; k < written.size(); ++k) {
        EXPECT_TRUE(written[k].ok()) << describe(written[k]);
        EXPECT_TRUE(larger[k].passes_above()) << describe(larger[k]);
        EXPECT_FALSE(larger[k].fails_below()) << describe(larger[k]);
        EXPECT_FALSE(smaller[k].passes_above()) << describe(smaller[k]);
        std::cout << describe(written[k]) << "\n";
    }
}

// the scan flip-flop's every check on a fragment bisected by the check's own decks, and each value moved 2 ps
// either way
TEST(SpiceConstraintCheck, ScanFlipFlopFragmentPassesAndMovedValuesAreCaught)
{
    Config config = load_config(source / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_spice_scan_check_" + std::to_string(::getpid()));
    config.jobs = 2;
    Runner runner(config);
    CheckRequest request = scan_request(config);

    std::string text = read_text(cases() / "sdfrbpq_1_typ_1p20V_25C.lib");
    auto moved = [&](double shift) {
        std::regex value(R"re(values \( "([-0-9.]+)" \))re");
        std::string result;
        auto last = text.cbegin();
        size_t count = 0;
        for (std::sregex_iterator it(text.begin(), text.end(), value), end; it != end; ++it) {
            result.append(last, (*it)[0].first);
            result += "values ( \"" + std::to_string(std::stod((*it)[1].str()) + shift) + "\" )";
            last = (*it)[0].second;
            ++count;
        }
        result.append(last, text.cend());
        EXPECT_EQ(count, 17u);
        return parse_liberty(result, "moved");
    };

    auto written = check_cell(runner, parse_liberty(text, "written"), request);
    auto larger = check_cell(runner, moved(0.002), request);
    auto smaller = check_cell(runner, moved(-0.002), request);
    fs::remove_all(config.build);

    ASSERT_EQ(written.size(), 17u);
    ASSERT_EQ(larger.size(), 17u);
    ASSERT_EQ(smaller.size(), 17u);
    for (size_t k = 0; k < written.size(); ++k) {
        EXPECT_TRUE(written[k].ok()) << describe(written[k]);
        EXPECT_TRUE(larger[k].passes_above()) << describe(larger[k]);
        EXPECT_FALSE(larger[k].fails_below()) << describe(larger[k]);
        EXPECT_FALSE(smaller[k].passes_above()) << describe(smaller[k]);
        std::cout << describe(written[k]) << "\n";
    }
}

// with ngspice's default operating-point iterations and the storage loops alone in the nodeset, a stored value lands
// in the slave's other state, and the run fails instead of judging the wrong state
TEST(SpiceConstraintCheck, ScanFlipFlopWithNgspiceDefaultsFails)
{
    Config config = load_config(source / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_spice_scan_iterations_" + std::to_string(::getpid()));
    config.jobs = 2;
    Runner runner(config);
    CheckRequest request = scan_request(config);
    request.dc_iterations = 0;
    request.nodeset_every_net = false;
    CheckDefinition setup = definition("SCE", "setup_rising", "fall_constraint", scan_flip_flop);

    LibertyGroup library = read_liberty(cases() / "sdfrbpq_1_typ_1p20V_25C.lib");
    std::string message;
    try {
        check_tables(runner, library, request, {setup});
    } catch (const RunError &error) {
        message = error.what();
    }
    fs::remove_all(config.build);
    EXPECT_NE(message.find("at the operating point, not within 10% of the rail"), std::string::npos) << message;
}
