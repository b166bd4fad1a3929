#include <gtest/gtest.h>

#include <iostream>
#include <unistd.h>

#include "constraints/bisect.h"
#include "constraints/constrain.h"
#include "constraints/criteria.h"
#include "constraints/trial.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/text.h"
#include "kit/kit.h"
#include "solver/arc.h"
#include "solver/trial.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

CellSpec flip_flop() { return read_cell_specs(source / "config/cells.toml").at("sg13g2_dfrbp_2"); }

const ConstraintSpec &find(const CellSpec &spec, const std::string &pin, const std::string &timing_type)
{
    for (auto &constraint : spec.constraints)
        if (constraint.pin == pin && constraint.timing_type == timing_type)
            return constraint;
    throw InputError(spec.name + " has no " + timing_type + " of " + pin);
}

size_t edge_of(const ConstraintSpec &constraint, const std::string &edge)
{
    for (size_t e = 0; e < constraint.edges.size(); ++e)
        if (constraint.edges[e].edge == edge)
            return e;
    throw InputError(constraint.timing_type + " has no " + edge + " edge");
}

ConstraintJob job_of(const ConstraintSpec &constraint, size_t edge, size_t state, double slew)
{
    ConstraintJob job;
    job.constraint = &constraint;
    job.edge = edge;
    job.state = state;
    job.constrained_slew = slew;
    job.related_slew = slew;
    return job;
}

// a cell of three inputs with one constraint entry; the error, or "" when the entry reads
struct Entry {
    fs::path file = fs::path(::testing::TempDir()) / ("haste_switching_" + std::to_string(getpid()) + ".toml");
    ~Entry() { fs::remove(file); }

    std::string read(const std::string &entry)
    {
        write_text(file, "[c]\ninputs = [\"D\", \"G\", \"R\"]\noutputs = [\"Q\"]\nfunctions = { Q = \"D\" }\n\n"
                         "[[c.constraint]]\npin = \"D\"\nrelated_pin = \"G\"\noutput = \"Q\"\n"
                             + entry);
        try {
            read_cell_specs(file);
        } catch (const InputError &error) {
            return error.what();
        }
        return "";
    }
};

const std::string still = "states = [[\"R=1 G=0 D=1\"]]";
const std::string switching = "switching = [[\"R=1 G=0 D=0\", \"G=1\", \"G=0\", \"D=1\"]]";

TrialValues trial(double before, double high, double low, std::optional<double> delay)
{
    TrialValues values;
    values.before = before;
    values.high = high;
    values.low = low;
    values.end = low;
    values.delay = delay;
    return values;
}

}

TEST(SwitchingHold, ReadsDelayStartAndSwitchingStates)
{
    CellSpec spec = flip_flop();
    const ConstraintSpec &hold = find(spec, "D", "hold_rising");
    ASSERT_TRUE(hold.delay_from.has_value());
    EXPECT_EQ(hold.delay_from->pin, "CLK");
    EXPECT_EQ(hold.delay_from->edge, "rise");
    size_t fall = edge_of(hold, "fall");
    ASSERT_EQ(hold.edges[fall].states.size(), 2u);
    EXPECT_EQ(hold.edges[fall].switching, 1u);
    EXPECT_EQ(check_of(hold, fall, 0), Check::keep);
    EXPECT_EQ(check_of(hold, fall, 1), Check::switching);
    EXPECT_THROW(check_of(hold, fall, 2), InputError);
    EXPECT_THROW(check_of(hold, 2, 0), InputError);
    EXPECT_EQ(check_of(find(spec, "D", "setup_rising"), 0, 0), Check::capture);
    EXPECT_FALSE(find(spec, "RESET_B", "removal_rising").delay_from.has_value());

    // the latch keeps its checks by timing type alone
    CellSpec latch = read_cell_specs(source / "config/cells.toml").at("sg13g2_dlhrq_1");
    for (auto &constraint : latch.constraints) {
        EXPECT_FALSE(constraint.delay_from.has_value());
        for (size_t e = 0; e < constraint.edges.size(); ++e)
            for (size_t s = 0; s < constraint.edges[e].states.size(); ++s)
                EXPECT_EQ(check_of(constraint, e, s), check_of(constraint.timing_type));
    }

    // switching states set in code on a removal have no rule
    ConstraintSpec removal = find(spec, "RESET_B", "removal_rising");
    removal.edges[0].switching = 1;
    EXPECT_THROW(check_of(removal, 0, 0), InputError);
}

TEST(SwitchingHold, GarbledDelayStartOrSwitchingFails)
{
    Entry entry;
    std::string hold = "timing_type = \"hold_rising\"\n";
    std::string edges = "edges = [{ edge = \"fall\", " + still + ", " + switching + " }]\n";
    EXPECT_EQ(entry.read(hold + "delay_from = \"G rise\"\n" + edges), "");
    EXPECT_EQ(entry.read(hold + "delay_from = \"D fall\"\n" + edges), "");
    EXPECT_EQ(entry.read("timing_type = \"setup_rising\"\ndelay_from = \"G rise\"\nedges = [{ edge = \"fall\", " + still
                         + " }]\n"),
              "");

    // each failure names the file and the line of its entry
    auto fails = [&](const std::string &text, const std::string &says) {
        std::string message = entry.read(text);
        EXPECT_NE(message.find(entry.file.string() + ":"), std::string::npos) << message;
        EXPECT_NE(message.find(says), std::string::npos) << message;
    };
    fails("timing_type = \"setup_rising\"\ndelay_from = \"G rise\"\n" + edges, "belong to a hold");
    fails("timing_type = \"removal_rising\"\ndelay_from = \"G rise\"\n" + edges, "belong to a hold");
    fails(hold + edges, "need the constraint's 'delay_from'");
    fails(hold + "delay_from = \"X rise\"\n" + edges, "names X, which is neither D nor G");
    fails(hold + "delay_from = \"R rise\"\n" + edges, "names R, which is neither D nor G");
    fails(hold + "delay_from = \"G up\"\n" + edges, "edge 'up' is not rise or fall");
    fails(hold + "delay_from = \"G\"\n" + edges, "is not 'PIN rise' or 'PIN fall'");
    fails(hold + "delay_from = \"G rise now\"\n" + edges, "is not 'PIN rise' or 'PIN fall'");
    fails(hold + "delay_from = 1\n" + edges, "'delay_from' is not a string");
    fails(hold + "delay_from = \"G rise\"\nedges = [{ edge = \"fall\", " + still + ", switching = [] }]\n",
          "'switching' must be a list of states");
    fails(hold + "delay_from = \"G rise\"\nedges = [{ edge = \"fall\", " + still + ", switching = [[\"D=1\"]] }]\n",
          "unset in its first step");
    EXPECT_EQ(entry.read(hold + "delay_from = \"G rise\"\nedges = [{ edge = \"fall\", " + still + ", " + switching
                         + " }]\n"),
              "");
}

TEST(SwitchingHold, LayoutPutsDataAfterTheClockAndJudgesTheLastNanosecond)
{
    Layout layout = lay_out(Check::switching, false, true, 100e-12, 100e-12, 30e-12, 1e-9);
    // clock 50% at 1.05 ns, data 30 ps later
    EXPECT_NEAR(layout.related[0].first, 1e-9, 1e-15);
    EXPECT_NEAR(layout.constrained[0].first, 1.03e-9, 1e-15);
    EXPECT_EQ(layout.constrained[0].second, 1);
    EXPECT_EQ(layout.related[0].second, 0);
    EXPECT_NEAR(layout.window_end, 1.13e-9 + TrialTiming::half_period, 1e-15);
    EXPECT_NEAR(layout.window_start, layout.window_end - TrialTiming::settled, 1e-15);

    // the same edges as the still trial at the same offset, which is judged from the start
    Layout kept = lay_out(Check::keep, false, true, 100e-12, 100e-12, 30e-12, 1e-9);
    EXPECT_EQ(kept.constrained, layout.constrained);
    EXPECT_EQ(kept.related, layout.related);
    EXPECT_NEAR(kept.window_start, 1e-9, 1e-15);

    // the reference is the capture's: 2 ns, or clear of long ramps
    for (double ramp : {31e-12, 4.179e-9})
        EXPECT_DOUBLE_EQ(reference_offset(Check::switching, ramp, ramp), reference_offset(Check::capture, ramp, ramp));
    EXPECT_DOUBLE_EQ(reference_offset(Check::switching, 31e-12, 31e-12), 2e-9);

    CellSpec spec = flip_flop();
    const ConstraintSpec &hold = find(spec, "D", "hold_rising");
    size_t fall = edge_of(hold, "fall");
    Thresholds levels;
    EXPECT_FALSE(reference_request(job_of(hold, fall, 0, 0.0186), levels, "").has_value());
    auto reference = reference_request(job_of(hold, fall, 1, 0.0186), levels, "");
    ASSERT_TRUE(reference.has_value());
    EXPECT_DOUBLE_EQ(reference->offset, 2e-9);
    EXPECT_EQ(reference->state, 1u);
}

TEST(SwitchingHold, SwitchingStateTakesTheDelayRuleAndStillStateTheKeep)
{
    CellSpec spec = flip_flop();
    const ConstraintSpec &hold = find(spec, "D", "hold_rising");
    size_t fall = edge_of(hold, "fall");
    std::vector<ConstraintJob> jobs = {job_of(hold, fall, 0, 0.0186), job_of(hold, fall, 1, 0.0186)};
    double vdd = 1.2, reference = 200e-12;
    std::vector<double> references = {0.0, reference};
    auto judge = [&](size_t job, const TrialValues &values) -> bool {
        return judge_trials(jobs, {job}, {values}, references, vdd, spec).at(0);
    };

    // still, 1 stored: within 10% of its rail, just either side
    EXPECT_TRUE(judge(0, trial(1.2, 1.2, 1.081, std::nullopt)));
    EXPECT_FALSE(judge(0, trial(1.2, 1.2, 1.079, std::nullopt)));
    // a still trial is not timed, so a delay does not save it once the output has left its rail
    EXPECT_FALSE(judge(0, trial(1.2, 0.0, 0.0, 150e-12)));

    // switching, 0 stored: at the new rail with the delay at most 10% over the reference, just either side
    EXPECT_TRUE(judge(1, trial(0.0, 1.2, 1.2, 219.9e-12)));
    EXPECT_FALSE(judge(1, trial(0.0, 1.2, 1.2, 220.1e-12)));
    EXPECT_TRUE(judge(1, trial(0.0, 1.2, 1.081, 150e-12)));
    EXPECT_FALSE(judge(1, trial(0.0, 1.2, 1.079, 150e-12)));
    // an output that keeps its stored 0 passes the keep rule and fails this one
    EXPECT_TRUE(judge(0, trial(0.0, 0.05, 0.0, std::nullopt)));
    EXPECT_FALSE(judge(1, trial(0.0, 0.05, 0.0, std::nullopt)));

    // a switching trial with no reference, or an output that settled without a delay, fails the run
    EXPECT_THROW(judge_trials(jobs, {1}, {trial(0.0, 1.2, 1.2, 150e-12)}, {0.0, 0.0}, vdd, spec), RunError);
    EXPECT_THROW(judge(1, trial(0.0, 1.2, 1.2, std::nullopt)), RunError);
    EXPECT_THROW(judge(1, trial(0.6, 1.2, 1.2, 150e-12)), RunError);
}

namespace {

// the deck text of one trial of the flip-flop at typ_1p20V_25C
std::string flip_flop_deck(const ConstraintSpec &constraint, size_t edge, size_t state, double offset)
{
    Config config = load_config(source / "config/haste.toml");
    Kit kit = read_kit(config);
    CellSpec spec = flip_flop();
    std::string subckt = read_subckts(config.cell_spice(), {spec.name}).at(spec.name).subckt;
    std::vector<TrialValues> results;
    ConstraintJob job = job_of(constraint, edge, state, 0.0186);
    auto decks = trial_decks(config, config.corner("typ_1p20V_25C"), spec, subckt, kit.header, {job.at(offset)},
                             results);
    EXPECT_EQ(decks.size(), 1u);
    return decks.empty() ? "" : decks[0].deck.text;
}

bool has_line(const std::string &text, const std::string &start, const std::string &part)
{
    for (size_t at = text.find(start); at != std::string::npos; at = text.find(start, at + 1)) {
        std::string line = text.substr(at, text.find('\n', at) - at);
        if (line.find(part) != std::string::npos)
            return true;
    }
    return false;
}

}

TEST(SwitchingHold, DeckTimesTheDelayFromItsStart)
{
    CellSpec spec = flip_flop();
    const ConstraintSpec &hold = find(spec, "D", "hold_rising");
    const ConstraintSpec &setup = find(spec, "D", "setup_rising");
    size_t fall = edge_of(hold, "fall");

    // setup and the switching hold from the clock's rise, whatever D does
    for (auto [constraint, state] : {std::make_pair(&setup, size_t{0}), std::make_pair(&hold, size_t{1})}) {
        std::string text = flip_flop_deck(*constraint, fall, state, 50e-12);
        EXPECT_TRUE(has_line(text, "meas tran d0 ", "trig v(clk) val=0.6 td=")) << text;
        EXPECT_TRUE(has_line(text, "meas tran d0 ", " rise=1 targ v(q) val=0.6")) << text;
        EXPECT_FALSE(has_line(text, "meas tran d0 ", "v(d)")) << text;
    }

    // the still hold is not timed, and a pulse without delay_from keeps its own leading edge
    EXPECT_EQ(flip_flop_deck(hold, fall, 0, 50e-12).find("meas tran d0 "), std::string::npos);
    std::string reset = flip_flop_deck(find(spec, "RESET_B", "min_pulse_width"), 0, 0, 300e-12);
    EXPECT_TRUE(has_line(reset, "meas tran d0 ", "trig v(reset_b) val=0.6")) << reset;
    EXPECT_TRUE(has_line(reset, "meas tran d0 ", " fall=1 targ v(q)")) << reset;

    // a low clock pulse is timed from its trailing rise, the first rise after the trial starts
    const ConstraintSpec &clock = find(spec, "CLK", "min_pulse_width");
    std::string low = flip_flop_deck(clock, edge_of(clock, "fall"), 0, 300e-12);
    EXPECT_TRUE(has_line(low, "meas tran d0 ", "trig v(clk) val=0.6")) << low;
    EXPECT_TRUE(has_line(low, "meas tran d0 ", " rise=1 targ v(q)")) << low;
}

namespace {

// the review case of sg13g2_dfrbp_2 at typ_1p20V_25C: hold of D falling on the CLK rise, both slews 0.0186 ns,
// bisected to 0.1 ps with 1 stored (still) and with 0 stored (switching), then each state tried at both values
struct ReviewHold {
    double still = 0;
    double switched = 0;
    double reference = 0;
    std::vector<BisectionResult> results;
    std::vector<bool> verdicts;       // switching at the still value, still and switching at the switching value
};

ReviewHold review_hold(const std::string &name)
{
    Config config = load_config(source / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_" + name + "_" + std::to_string(::getpid()));
    config.jobs = 2;
    Kit kit = read_kit(load_config(source / "config/haste.toml"));
    CellSpec spec = flip_flop();
    std::string subckt = read_subckts(config.cell_spice(), {spec.name}).at(spec.name).subckt;
    const Corner &corner = config.corner("typ_1p20V_25C");
    Runner runner(config);

    const ConstraintSpec &hold = find(spec, "D", "hold_rising");
    size_t fall = edge_of(hold, "fall");
    std::vector<ConstraintJob> jobs = {job_of(hold, fall, 0, 0.0186), job_of(hold, fall, 1, 0.0186)};
    EXPECT_EQ(jobs[0].check(), Check::keep);
    EXPECT_EQ(jobs[1].check(), Check::switching);
    std::vector<PlacedBisection> entries;
    for (auto &job : jobs) {
        auto [low, high] = start_offsets(job.check());
        entries.push_back({job, "", {low, high, std::nullopt, trial_label(spec, job.at(0))}});
    }
    ReviewHold review;
    review.results = bisect_placed(runner, corner, spec, subckt, kit.header, entries, BisectionRule{}, name);
    if (review.results.size() != 2)
        throw RunError(name + ": " + std::to_string(review.results.size()) + " bisections for 2");
    review.still = review.results[0].bracket.pass;
    review.switched = review.results[1].bracket.pass;

    Thresholds levels = read_thresholds(kit.header);
    TrialRequest reference = *reference_request(jobs[1], levels, "");
    auto values = run_trials(runner, corner, spec, subckt, kit.header,
                             {reference, jobs[1].at(review.still), jobs[0].at(review.switched),
                              jobs[1].at(review.switched)},
                             name + " check");
    review.reference = reference_delay(values.at(0), reference, corner.vdd, name + " reference");
    review.verdicts = judge_trials(jobs, {1, 0, 1}, {values[1], values[2], values[3]}, {0.0, review.reference},
                                   corner.vdd, spec);
    fs::remove_all(config.build);
    std::cout << name << ": still " << review.still * 1e12 << " ps, switching " << review.switched * 1e12
              << " ps, reference CLK to Q " << review.reference * 1e12 << " ps\n";
    return review;
}

}

// the still trial alone passes a hold at which a flip-flop storing the opposite value does not capture at all
TEST(SpiceHold, FlipFlopHoldNeedsSwitchingTrial)
{
    ReviewHold review = review_hold("spice_hold_switching");
    for (auto &result : review.results)
        EXPECT_LE(result.bracket.width(), bisection_resolution * (1 + 1e-6));
    ASSERT_EQ(review.verdicts.size(), 3u);
    EXPECT_FALSE(review.verdicts[0]) << "the still value passes the switching trial";
    EXPECT_TRUE(review.verdicts[1]);
    EXPECT_TRUE(review.verdicts[2]);
    EXPECT_GT(review.switched, review.still);
}

// the review's standalone decks gave -99.84 and -23.05 ps; they write the stored value through the pins 2 ns
// before the edge where these trials set it by the operating point, so the values may differ by a few ps
// a listed miss: the still state lands 4.0 ps later (-95.8 ps), and single trials with 3 ns set-up steps put it
// between -100.5 and -99.9 ps, so the operating point and the written state differ there
TEST(SpiceHold, FlipFlopHoldNearReviewDecks)
{
    ReviewHold review = review_hold("spice_hold_review");
    EXPECT_NEAR(review.still, -99.84e-12, 3e-12);
    EXPECT_NEAR(review.switched, -23.05e-12, 3e-12);
}

// the switching hold's delay from the CLK rise, in ngspice and in the solver on the project's device tables
TEST(SpiceSolverTrial, FlipFlopSwitchingHoldMatchesNgspice)
{
    Config config = load_config(source / "config/haste.toml");
    config.jobs = 2;
    Kit kit = read_kit(config);
    CellSpec spec = flip_flop();
    CellNetlist cell = read_subckts(config.cell_spice(), {spec.name}).at(spec.name);
    const Corner &corner = config.corner("typ_1p20V_125C");
    Runner runner(config);
    solver::DeviceFactory factory = solver::tabulated_factory(solver::cell_tables(runner, corner, cell));

    const ConstraintSpec &hold = find(spec, "D", "hold_rising");
    ConstraintJob job = job_of(hold, edge_of(hold, "fall"), 1, 0.0186);
    std::vector<TrialRequest> requests = {job.at(2e-9), job.at(-30e-12)};
    auto spice = run_trials(runner, corner, spec, cell.subckt, kit.header, requests, "flip-flop trial");
    auto solved = solver::solve_trials(config, corner, spec, cell.subckt, kit.header, requests, factory, 2);
    for (size_t k = 0; k < requests.size(); ++k) {
        ASSERT_TRUE(spice.at(k).delay.has_value()) << k;
        ASSERT_TRUE(solved.at(k).delay.has_value()) << k;
        std::cout << "switching hold at " << requests[k].offset * 1e12 << " ps: ngspice e " << spice[k].end << " d "
                  << *spice[k].delay * 1e12 << " ps; solver e " << solved[k].end << " d " << *solved[k].delay * 1e12
                  << " ps\n";
        EXPECT_NEAR(solved[k].end, spice[k].end, 0.01);
        EXPECT_NEAR(*solved[k].delay, *spice[k].delay, std::max(0.05 * *spice[k].delay, 2e-12));
        // CLK to Q, not D to Q, which would run 30 ps longer at the short offset and 2 ns shorter at the long one
        EXPECT_GT(*spice[k].delay, 100e-12);
        EXPECT_LT(*spice[k].delay, 600e-12);
    }
}
