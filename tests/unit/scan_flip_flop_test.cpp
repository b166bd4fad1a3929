#include <gtest/gtest.h>

#include <iostream>
#include <set>
#include <unistd.h>

#include "characterise/tables.h"
#include "constraints/bisect.h"
#include "constraints/constrain.h"
#include "constraints/criteria.h"
#include "constraints/trial.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "kit/kit.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;
const std::string scan_cell = "sg13g2_sdfrbpq_1";

CellSpec scan_flip_flop() { return read_cell_specs(source / "config/cells.toml").at(scan_cell); }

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

// the level that a stimulus leaves on a pin
int level_after(const Stimulus &steps, const std::string &pin)
{
    int level = -1;
    for (auto &step : steps)
        for (auto &[name, value] : step)
            if (name == pin)
                level = value;
    return level;
}

}

// each SCE setup state switches the captured value between D and SCD at opposite levels, one direction each
TEST(ScanFlipFlop, SceSetupStatesAreBothDirections)
{
    CellSpec spec = scan_flip_flop();
    const ConstraintSpec &setup = find(spec, "SCE", "setup_rising");
    ASSERT_EQ(setup.edges.size(), 2u);
    for (auto &edge : setup.edges) {
        ASSERT_EQ(edge.states.size(), 2u) << edge.edge;
        std::set<int> data_levels;
        for (auto &state : edge.states) {
            int d = level_after(state, "D"), scd = level_after(state, "SCD");
            EXPECT_NE(d, scd) << edge.edge;
            EXPECT_EQ(level_after(state, "SCE"), edge.edge == "rise" ? 0 : 1);
            data_levels.insert(d);
        }
        EXPECT_EQ(data_levels, (std::set<int>{0, 1})) << edge.edge;
    }

    // the hold has the same two still states and two switching states on each edge
    const ConstraintSpec &hold = find(spec, "SCE", "hold_rising");
    for (auto &edge : hold.edges) {
        EXPECT_EQ(edge.states.size(), 4u) << edge.edge;
        EXPECT_EQ(edge.switching, 2u) << edge.edge;
    }
}

// the SCE setup at 0.0186 ns on both pins, typ_1p20V_25C, bisected to 0.1 ps in each direction of the switch on
// each edge of SCE, against the committed tables of the cell; then trials 0.5 ps either side of the written value
TEST(SpiceScan, SceSetupLargerDirectionIsWrittenAndHolds)
{
    Config config = load_config(source / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_spice_scan_" + std::to_string(::getpid()));
    config.tables = source / "tests/cases/tables";
    config.jobs = 2;
    Kit kit = read_kit(load_config(source / "config/haste.toml"));
    CellSpec spec = scan_flip_flop();
    std::string subckt = read_subckts(config.cell_spice(), {spec.name}).at(spec.name).subckt;
    const Corner &corner = config.corner("typ_1p20V_25C");
    CellTables written_tables = load_tables(config, corner.name, spec.name);
    Runner runner(config);
    Thresholds levels = read_thresholds(kit.header);

    const ConstraintSpec &setup = find(spec, "SCE", "setup_rising");
    std::vector<ConstraintJob> jobs;
    std::vector<PlacedBisection> entries;
    for (const char *edge : {"rise", "fall"})
        for (size_t state = 0; state < 2; ++state) {
            ConstraintJob job;
            job.constraint = &setup;
            job.edge = edge_of(setup, edge);
            job.state = state;
            job.constrained_slew = 0.0186;
            job.related_slew = 0.0186;
            ASSERT_EQ(job.check(), Check::capture);
            auto [low, high] = start_offsets(job.check());
            entries.push_back({job, "", {low, high, std::nullopt, trial_label(spec, job.at(0))}});
            jobs.push_back(job);
        }
    std::vector<BisectionResult> results
        = bisect_placed(runner, corner, spec, subckt, kit.header, entries, BisectionRule{}, "spice_scan");
    ASSERT_EQ(results.size(), 4u);

    // per edge: both directions' own values, the larger written, and trials at it plus and minus 0.5 ps
    std::vector<TrialRequest> requests;
    std::vector<size_t> job_of;
    std::vector<double> written(2);
    std::vector<size_t> giving(2);
    for (size_t e = 0; e < 2; ++e) {
        double first = results[2 * e].bracket.pass, second = results[2 * e + 1].bracket.pass;
        EXPECT_LE(results[2 * e].bracket.width(), bisection_resolution * (1 + 1e-6));
        EXPECT_LE(results[2 * e + 1].bracket.width(), bisection_resolution * (1 + 1e-6));
        auto [value, state] = largest({first, second});
        written[e] = value;
        giving[e] = 2 * e + state;
        const ConstraintEdgeSpec &edge = setup.edges[jobs[2 * e].edge];
        for (size_t s = 0; s < 2; ++s)
            std::cout << "SCE setup " << edge.edge << " at 0.0186 ns, D=" << level_after(edge.states[s], "D")
                      << " SCD=" << level_after(edge.states[s], "SCD") << ": "
                      << results[2 * e + s].bracket.pass * 1e12 << " ps\n";
        std::cout << "SCE setup " << edge.edge << " written: " << value * 1e12 << " ps\n";

        // the committed tables, in ns, hold the same value and take it from the same direction
        bool found = false;
        for (auto &constraint : written_tables.constraints) {
            if (constraint.pin != "SCE" || constraint.timing_type != "setup_rising")
                continue;
            const ConstraintTable &table = constraint.tables.at(constraint_table_name(edge));
            found = true;
            double tolerance = 2 * bisection_resolution * 1e9;
            EXPECT_NEAR(table.values.at(0).at(0), value * 1e9, tolerance) << edge.edge;
            EXPECT_EQ(table.state.at(0).at(0), static_cast<int>(state)) << edge.edge;
            EXPECT_NEAR(table.state_values.at(0).at(0).at(0), first * 1e9, tolerance) << edge.edge;
            EXPECT_NEAR(table.state_values.at(1).at(0).at(0), second * 1e9, tolerance) << edge.edge;
        }
        EXPECT_TRUE(found) << "no SCE setup_rising in the committed tables";

        for (size_t k = 2 * e; k < 2 * e + 2; ++k) {
            requests.push_back(jobs[k].at(value + 0.5e-12));
            job_of.push_back(k);
        }
        requests.push_back(jobs[giving[e]].at(value - 0.5e-12));
        job_of.push_back(giving[e]);
    }

    std::vector<double> references(jobs.size());
    std::vector<TrialRequest> reference_trials;
    for (auto &job : jobs)
        reference_trials.push_back(*reference_request(job, levels, ""));
    auto reference_values = run_trials(runner, corner, spec, subckt, kit.header, reference_trials, "spice_scan reference");
    for (size_t k = 0; k < jobs.size(); ++k)
        references[k] = reference_delay(reference_values.at(k), reference_trials[k], corner.vdd, "spice_scan reference");
    auto values = run_trials(runner, corner, spec, subckt, kit.header, requests, "spice_scan check");
    std::vector<bool> verdicts = judge_trials(jobs, job_of, values, references, corner.vdd, spec);
    fs::remove_all(config.build);

    ASSERT_EQ(verdicts.size(), 6u);
    for (size_t e = 0; e < 2; ++e) {
        EXPECT_TRUE(verdicts[3 * e]) << "edge " << e << ": state 0 fails at the written value plus 0.5 ps";
        EXPECT_TRUE(verdicts[3 * e + 1]) << "edge " << e << ": state 1 fails at the written value plus 0.5 ps";
        EXPECT_FALSE(verdicts[3 * e + 2]) << "edge " << e << ": state " << giving[e] % 2
                                           << " passes at the written value minus 0.5 ps";
    }
}
