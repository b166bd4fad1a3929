#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <unistd.h>

#include "characterise/arc_sim.h"
#include "characterise/deck.h"
#include "characterise/state.h"
#include "constraints/bisect.h"
#include "constraints/constrain.h"
#include "constraints/trial.h"
#include "core/error.h"
#include "core/text.h"
#include "kit/kit.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

// a scratch build folder of the test's own, with two ngspice workers
struct Bench {
    Config config;
    Kit kit;

    explicit Bench(const std::string &name)
    {
        config = load_config(source / "config/haste.toml");
        config.build = fs::temp_directory_path() / ("haste_" + name + "_" + std::to_string(::getpid()));
        config.jobs = 2;
        kit = read_kit(load_config(source / "config/haste.toml"));
    }
    ~Bench() { fs::remove_all(config.build); }
};

CellSpec latch() { return read_cell_specs(source / "config/cells.toml").at("sg13g2_dlhrq_1"); }

// CLK to Q and Q_N of the kit's flip-flop from either stored value, written through its own pins
CellSpec flip_flop()
{
    CellSpec spec;
    spec.name = "sg13g2_dfrbp_2";
    spec.inputs = {"CLK", "D", "RESET_B"};
    spec.outputs = {"Q", "Q_N"};
    spec.clock_pins = {"CLK"};
    Stimulus store_zero = {parse_step("RESET_B=1 CLK=0 D=0"), parse_step("CLK=1"), parse_step("CLK=0"),
                           parse_step("D=1")};
    Stimulus store_one = {parse_step("RESET_B=1 CLK=0 D=1"), parse_step("CLK=1"), parse_step("CLK=0"),
                          parse_step("D=0")};
    for (std::string pin : {"Q", "Q_N"}) {
        ArcSpec arc{pin, "CLK", "rising_edge", "non_unate", "", {}};
        arc.edges.push_back({pin == "Q" ? "rise" : "fall", "rise", {store_zero}});
        arc.edges.push_back({pin == "Q" ? "fall" : "rise", "rise", {store_one}});
        spec.arcs.push_back(arc);
    }
    return spec;
}

// both set-ups of every edge and state of the cell at one point; results per request
std::vector<std::pair<std::string, std::pair<PointResult, PointResult>>>
both_setups(Bench &bench, const CellSpec &spec, const std::string &subckt, const Corner &corner, ArcPoint point)
{
    std::vector<EdgeRequest> requests;
    std::vector<std::string> names;
    for (auto &arc : spec.arcs)
        for (auto &edge : arc.edges)
            for (size_t s = 0; s < edge.states.size(); ++s)
                for (Setup setup : {Setup::operating_point, Setup::stepped}) {
                    EdgeRequest request{&arc, &edge, {point}, static_cast<int>(s), ""};
                    request.setup = setup;
                    requests.push_back(request);
                    names.push_back(arc.related_pin + "-" + arc.pin + " " + edge.output + " state " + std::to_string(s));
                }
    Runner runner(bench.config);
    auto results = simulate_edges(runner, corner, spec, subckt, bench.kit.header, requests, "setups");
    std::vector<std::pair<std::string, std::pair<PointResult, PointResult>>> pairs;
    for (size_t r = 0; r < requests.size(); r += 2)
        pairs.push_back({names[r], {results[r].at(0), results[r + 1].at(0)}});
    return pairs;
}

double allowed(double stepped) { return std::max(0.01 * std::fabs(stepped), 0.5e-3); }

void expect_agreement(const std::vector<std::pair<std::string, std::pair<PointResult, PointResult>>> &pairs)
{
    for (auto &[name, values] : pairs) {
        auto &[settled, stepped] = values;
        std::cout << name << ": delay " << settled.delay * 1e3 << " against " << stepped.delay * 1e3
                  << " ps, transition " << settled.transition * 1e3 << " against " << stepped.transition * 1e3
                  << " ps\n";
        EXPECT_NEAR(settled.delay, stepped.delay, allowed(stepped.delay)) << name << " delay";
        EXPECT_NEAR(settled.transition, stepped.transition, allowed(stepped.transition)) << name << " transition";
    }
}

// bisected values of constraint jobs in the given set-up, in one batch per step, from the full bracket or from
// 50 ps either side of a prediction
std::vector<double> bisected(Runner &runner, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                             const LibertyHeader &header, const std::vector<ConstraintJob> &jobs, Setup setup,
                             const std::vector<double> &predictions = {})
{
    Thresholds levels = read_thresholds(header);
    std::vector<double> references(jobs.size(), 0.0);
    std::vector<TrialRequest> reference_requests;
    std::vector<size_t> referenced;
    std::vector<BisectionStart> starts;
    for (size_t k = 0; k < jobs.size(); ++k) {
        const ConstraintJob &job = jobs[k];
        Check check = check_of(job.constraint->timing_type);
        auto [low, high] = start_offsets(check);
        std::optional<double> prediction;
        if (!predictions.empty())
            prediction = predictions.at(k);
        starts.push_back({low, high, prediction, trial_label(spec, job.at(0))});
        if (check == Check::keep)
            continue;
        bool rises = job.constraint->edges[job.edge].edge == "rise";
        double ramp = levels.ramp(job.constrained_slew, rises);
        double related_ramp = check == Check::pulse
                                  ? ramp
                                  : levels.ramp(job.related_slew, related_edge(job.constraint->timing_type) == "rise");
        reference_requests.push_back(job.at(reference_offset(check, ramp, related_ramp)));
        reference_requests.back().setup = setup;
        referenced.push_back(k);
    }
    auto values = run_trials(runner, corner, spec, subckt, header, reference_requests, "references");
    for (size_t r = 0; r < referenced.size(); ++r)
        references[referenced[r]] = values.at(r).delay.value();

    BatchJudge judge = [&](const std::vector<Trial> &trials) {
        std::vector<TrialRequest> requests;
        std::vector<size_t> job_of;
        for (auto &trial : trials) {
            job_of.push_back(trial.start);
            requests.push_back(jobs[trial.start].at(trial.offset));
            requests.back().setup = setup;
        }
        return judge_trials(jobs, job_of, run_trials(runner, corner, spec, subckt, header, requests, "bisection"),
                            references, corner.vdd, spec);
    };
    std::vector<double> passing;
    for (auto &result : bisect_all(starts, judge))
        passing.push_back(result.bracket.pass);
    return passing;
}
}

// every arc edge and side state of the latch at a middle point: the operating point against 3 ns set-up steps
TEST(SpiceSetup, LatchArcsAgreeWithSteppedDecks)
{
    Bench bench("setup_latch_arcs");
    CellSpec spec = latch();
    const Corner &corner = bench.config.corner("typ_1p20V_125C");
    auto pairs = both_setups(bench, spec, bench.kit.cell(spec.name).subckt, corner, {0.174, 0.0234});
    ASSERT_EQ(pairs.size(), 8u);
    expect_agreement(pairs);
}

// CLK to Q and Q_N for both stored values, from the kit's netlist of sg13g2_dfrbp_2
TEST(SpiceSetup, FlipFlopClockToOutputAgreesWithSteppedDecks)
{
    Bench bench("setup_flip_flop");
    CellSpec spec = flip_flop();
    Config config = load_config(source / "config/haste.toml");
    CellNetlist cell = read_subckts(config.cell_spice(), {spec.name}).at(spec.name);
    const Corner &corner = bench.config.corner("typ_1p20V_125C");
    auto pairs = both_setups(bench, spec, cell.subckt, corner, {0.174, 0.0234});
    ASSERT_EQ(pairs.size(), 4u);
    expect_agreement(pairs);
}

namespace {

// the jobs of the latch's constraints at the smallest slews, pulse widths or the others
void compare_constraints(const std::string &name, bool pulses, size_t count)
{
    Bench bench(name);
    CellSpec spec = latch();
    const Corner &corner = bench.config.corner("typ_1p20V_125C");
    std::string subckt = bench.kit.cell(spec.name).subckt;
    Runner runner(bench.config);
    std::vector<ConstraintJob> jobs;
    for (auto &job : constraint_jobs(spec, bench.kit.header))
        if (job.row == 0 && job.column == 0 && (check_of(job.constraint->timing_type) == Check::pulse) == pulses)
            jobs.push_back(job);
    ASSERT_EQ(jobs.size(), count);
    auto settled = bisected(runner, corner, spec, subckt, bench.kit.header, jobs, Setup::operating_point);
    auto stepped = bisected(runner, corner, spec, subckt, bench.kit.header, jobs, Setup::stepped, settled);
    for (size_t k = 0; k < jobs.size(); ++k) {
        std::cout << trial_label(spec, jobs[k].at(0)) << ": " << settled[k] * 1e12 << " against " << stepped[k] * 1e12
                  << " ps\n";
        EXPECT_NEAR(settled[k], stepped[k], bisection_resolution * (1 + 1e-6)) << trial_label(spec, jobs[k].at(0));
    }
}

}

// setup, hold, recovery and removal of the latch, every edge and state, at the smallest slews, within one bracket step
TEST(SpiceSetup, LatchConstraintsAgreeWithSteppedDecks)
{
    compare_constraints("setup_latch_constraints", false, 6);
}

// the GATE and RESET_B pulse widths, both states each; a listed miss (signoff/pending), because the stack nodes of
// the stepped deck have not settled after its 3 ns holds
TEST(SpiceSetup, LatchPulseWidthsAgreeWithSteppedDecks)
{
    compare_constraints("setup_latch_pulses", true, 4);
}

namespace {

// the deck of one state with the storage loop of node set halfway, and what its operating point check says
std::string halfway(const CellSpec &spec, const std::string &subckt, const Stimulus &steps, const std::string &node,
                    const std::string &name)
{
    Bench bench(name);
    const Corner &corner = bench.config.corner("typ_1p20V_125C");
    DeckFrame frame = make_frame(bench.config, corner, spec, subckt, bench.kit.header);
    Drive drive = frame.drive(Setup::operating_point, spec, steps, "", true, 0.001);
    OperatingState planted = *drive.state;
    for (auto &loop : storage_loops(frame.netlist))
        if (std::find(loop.nets.begin(), loop.nets.end(), node) != loop.nets.end())
            for (auto &net : loop.nets)
                planted.nodeset.erase(net);
    std::string nodes = nodeset_line(frame.netlist, planted, corner.vdd);
    nodes = (nodes.empty() ? std::string(".nodeset") : nodes.substr(0, nodes.size() - 1));
    for (auto &loop : storage_loops(frame.netlist))
        if (std::find(loop.nets.begin(), loop.nets.end(), node) != loop.nets.end())
            for (auto &net : loop.nets)
                nodes += " " + probe_of(frame.netlist, net) + "=" + spice_number(corner.vdd / 2);

    Deck deck;
    deck.label = name;
    deck.tstep = 5e-12;
    std::string points = "tran {tstep} 1n\n" + frame.state_measures(drive, 0, deck);
    deck.text = replace_all(frame.fill(name, drive, spec.outputs.at(0), 1e-10, 1e-15, points),
                            nodeset_line(frame.netlist, *drive.state, corner.vdd), nodes + "\n");
    EXPECT_NE(deck.text.find(nodes), std::string::npos);
    Runner runner(bench.config);
    Measurement values = runner.run({deck}, name).at(0);
    try {
        check_drive(drive, values, 0, corner.vdd, name);
    } catch (const RunError &error) {
        return error.what();
    }
    return "";
}

}

// a storage loop set halfway can show a clean output through two inverting stages, so the check must stop it
TEST(SpiceSetup, HalfwayLatchLoopFailsTheRun)
{
    CellSpec spec = latch();
    Kit kit = read_kit(load_config(source / "config/haste.toml"));
    std::string message = halfway(spec, kit.cell(spec.name).subckt, spec.arcs.at(1).edges.at(0).states.at(0), "qint",
                                  "setup_halfway_latch");
    EXPECT_NE(message.find("qint at "), std::string::npos) << message;
    EXPECT_NE(message.find("qint_b at "), std::string::npos) << message;
    EXPECT_NE(message.find("RESET_B=1 GATE=1 D=0, then GATE=0, then D=1"), std::string::npos) << message;
}

// sg13g2_dfrbp_2 with CLK low, D high and 0 stored: the slave loop set halfway
TEST(SpiceSetup, HalfwayFlipFlopLoopFailsTheRun)
{
    CellSpec spec = flip_flop();
    Config config = load_config(source / "config/haste.toml");
    CellNetlist cell = read_subckts(config.cell_spice(), {spec.name}).at(spec.name);
    std::string message = halfway(spec, cell.subckt, spec.arcs.at(0).edges.at(0).states.at(0), "net5",
                                  "setup_halfway_flip_flop");
    EXPECT_NE(message.find("net5 at "), std::string::npos) << message;
    EXPECT_NE(message.find("net2 at "), std::string::npos) << message;
}
