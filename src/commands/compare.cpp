#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <optional>

#include "commands/command.h"
#include "verify/compare.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/text.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "report/runtime.h"
#include "solver/arc.h"
#include "solver/bracket.h"
#include "verify/gate.h"

namespace haste {

namespace {

const Corner &compared_corner(const Config &config, const std::string &name)
{
    if (!name.empty()) {
        const Corner &corner = config.corner(name);
        if (!corner.aged)
            throw InputError("corner " + name + " is not an aged corner");
        return corner;
    }
    for (auto &corner : config.corners)
        if (corner.aged)
            return corner;
    throw InputError("no aged corner is configured");
}

std::string joined(const std::vector<double> &values)
{
    std::string text;
    for (double value : values) {
        char entry[32];
        std::snprintf(entry, sizeof entry, "%g", value);
        text += (text.empty() ? "" : ",") + std::string(entry);
    }
    return text;
}

void check_axis(const std::vector<double> &values, const std::string &name)
{
    if (values.empty())
        throw InputError("--" + name + " lists no values");
    for (double value : values)
        if (!std::isfinite(value) || value <= 0)
            throw InputError("--" + name + " holds " + std::to_string(value) + ", which is not a positive number");
}

}

static RegisterCommand compare_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand(
        "compare", "compare the aged corner's sensitivity model and the transient solver with direct ngspice runs at "
                   "held-out states and points");
    static std::string states_path = "tests/cases/held_out.toml";
    static std::vector<double> loads;
    static std::vector<double> slews = {0.5, 1.9};
    static std::vector<std::string> cells;
    static std::vector<std::string> constraint_state_names;
    static std::vector<std::string> delay_state_names;
    static bool paired_slews = false;
    static std::vector<std::string> largest_state_cells;
    static std::string corner_name;
    static std::string sensitivity_dir = "sensitivity";
    static std::string out = "reports/method_comparison.md";
    static std::string points_out;
    command->add_option("--states", states_path, "held-out stress states")->capture_default_str();
    command->add_option("--loads", loads, "comparison loads in pF, comma separated")->delimiter(',')->required();
    command->add_option("--slews", slews, "comparison slews in ns, comma separated")->delimiter(',')->capture_default_str();
    command->add_option("--constraint-states", constraint_state_names,
                        "held-out states in which constraints are compared, comma separated (default: every one)")
        ->delimiter(',');
    command->add_option("--delay-states", delay_state_names,
                        "held-out states in which delays and transitions are compared, comma separated (default: "
                        "every one)")
        ->delimiter(',');
    command->add_flag("--paired-slews", paired_slews,
                      "compare constraints with each slew on both pins, instead of at every pair of slews");
    command->add_option("--largest-state-cells", largest_state_cells,
                        "cells whose constraints are compared only in the stimulus state of the largest base value at "
                        "each point, comma separated")
        ->delimiter(',');
    command->add_option("--cells", cells, "cells to compare (default: the configured cells)");
    command->add_option("--corner", corner_name, "aged corner (default: the configured one)");
    command->add_option("--sensitivity-dir", sensitivity_dir, "folder of committed sensitivity files")->capture_default_str();
    command->add_option("--out", out, "summary to write")->capture_default_str();
    command->add_option("--points-out", points_out,
                        "table of every point to write (default: build/reports/STEM_points.md for --out STEM.md)");
    command->callback([&options] {
        auto start = std::chrono::steady_clock::now();
        Config config = options.load();
        const Corner &corner = compared_corner(config, corner_name);
        check_axis(loads, "loads");
        check_axis(slews, "slews");
        std::vector<std::string> compared = cells.empty() ? config.cells : cells;
        if (compared.empty())
            throw InputError("no cells to compare");
        StressStates states = read_held_out(states_path, read_stress_states(config.stress_states));
        StressStates constraint_states = select_states(states, constraint_state_names);
        StressStates delay_states = select_states(states, delay_state_names);
        Kit kit = load_kit(config);

        std::vector<ArcPoint> points;
        for (double slew : slews)
            for (double load : loads)
                points.push_back({slew, load});

        ComparisonRun run;
        run.command = "haste -j " + std::to_string(config.jobs) + " compare --states " + states_path + " --loads "
                      + joined(loads) + " --slews " + joined(slews) + " --cells";
        for (auto &cell : compared)
            run.command += " " + cell;
        if (!delay_state_names.empty()) {
            run.command += " --delay-states ";
            for (size_t i = 0; i < delay_state_names.size(); ++i)
                run.command += (i ? "," : "") + delay_state_names[i];
        }
        if (!constraint_state_names.empty()) {
            run.command += " --constraint-states ";
            for (size_t i = 0; i < constraint_state_names.size(); ++i)
                run.command += (i ? "," : "") + constraint_state_names[i];
        }
        if (paired_slews)
            run.command += " --paired-slews";
        for (auto &cell : largest_state_cells)
            if (std::find(compared.begin(), compared.end(), cell) == compared.end())
                throw InputError("--largest-state-cells names " + cell + ", which is not compared");
        if (!largest_state_cells.empty()) {
            run.command += " --largest-state-cells ";
            for (size_t i = 0; i < largest_state_cells.size(); ++i)
                run.command += (i ? "," : "") + largest_state_cells[i];
        }
        run.largest_state_cells = largest_state_cells;
        if (sensitivity_dir != "sensitivity")
            run.command += " --sensitivity-dir " + sensitivity_dir;
        run.command += " --out " + out;
        fs::path points_file = points_out.empty()
                                   ? fs::proximate(config.build / "reports" / (fs::path(out).stem().string() + "_points.md"))
                                   : fs::path(points_out);
        if (!points_out.empty())
            run.command += " --points-out " + points_out;
        if (fs::absolute(points_file).lexically_normal() == fs::absolute(out).lexically_normal())
            throw InputError("--points-out and --out name the same file, " + out);
        run.points_file = points_file.string();
        run.backend = config.backend;
        run.commit = source_commit(config);
        run.jobs = config.jobs;
        run.states = states_path + " (" + std::to_string(states.states.size()) + " states)";
        if (!delay_state_names.empty()) {
            run.states += ", delays and transitions in ";
            for (size_t i = 0; i < delay_states.states.size(); ++i)
                run.states += (i ? ", " : "") + delay_states.states[i].name;
        }
        for (auto &state : constraint_states.states)
            run.constraint_states += (run.constraint_states.empty() ? "" : ", ") + state.name;

        // every sensitivity file is read before the first run, so a missing one fails at once
        std::vector<CellSensitivity> sensitivities;
        std::vector<std::optional<ConstraintSensitivity>> constraint_sensitivities;
        for (auto &cell : compared) {
            fs::path folder = fs::path(sensitivity_dir) / corner.name;
            sensitivities.push_back(read_sensitivity(folder / (cell + ".json"), cell, corner));
            CellSpec spec = load_cell_spec(config, cell);
            constraint_sensitivities.emplace_back();
            if (!compared_constraints(spec).empty())
                constraint_sensitivities.back()
                    = read_constraint_sensitivity(folder / (cell + ".constraints.json"), spec, corner);
        }

        std::vector<ComparedPoint> all;
        auto add = [&](const CellComparison &result) {
            all.insert(all.end(), result.points.begin(), result.points.end());
            run.transients += result.transients;
            run.cached += result.cached;
            run.solver_transients += result.solver_transients;
            run.solver_seconds += result.solver_seconds;
        };
        for (size_t c = 0; c < compared.size(); ++c) {
            Runner runner(config);
            CellSpec spec = load_cell_spec(config, compared[c]);
            const CellNetlist &netlist = kit.cell(compared[c]);

            // the solver on the aged ngspice requests, its device tables swept once at the table corner
            Runner table_runner(config);
            solver::DeviceFactory factory;
            EdgeSolver edge_solver = [&](const Corner &at, const std::vector<EdgeRequest> &requests,
                                         std::vector<std::vector<std::string>> &failed) {
                if (!factory)
                    factory = solver::tabulated_factory(solver::cell_tables(table_runner, at, netlist));
                return solver::solve_edges(config, at, spec, "", kit.header, requests, factory, nullptr, config.jobs,
                                           &failed);
            };
            CellComparison delays
                = compare_cell(runner, config, kit, corner, compared[c], delay_states, points, sensitivities[c],
                               edge_solver);
            add(delays);
            record_runtime(config, "compare", compared[c], corner.name, runner, std::nullopt,
                           SolverWork{delays.solver_transients, delays.solver_seconds});
            std::cout << "haste compare: " << compared[c] << " delays and transitions, "
                      << runner.transients_run() << " ngspice transients (" << runner.transients_cached()
                      << " cached), " << delays.solver_transients << " solver transients in "
                      << static_cast<long>(delays.solver_seconds) << " s\n";
            if (!constraint_sensitivities[c])
                continue;
            auto work = std::make_shared<solver::BracketWork>();
            SolverBisector solver = solver::solver_bisector(config, spec, netlist, kit.header, table_runner, work);
            SolverBisector every_entry
                = solver::solver_bisector(config, spec, netlist, kit.header, table_runner, work, true);
            Runner constraint_runner(config);
            std::vector<std::vector<double>> slew_sets = {slews};
            if (paired_slews) {
                slew_sets.clear();
                for (double slew : slews)
                    slew_sets.push_back({slew});
            }
            BracketCount brackets;
            long transients = 0, cached = 0, centred = 0, solver_held = 0;
            double farthest = 0;
            for (auto &slew_set : slew_sets) {
                CellComparison result = compare_constraints(constraint_runner, config, kit, corner, compared[c],
                                                            constraint_states, slew_set, *constraint_sensitivities[c],
                                                            solver, every_entry,
                                                            std::find(largest_state_cells.begin(),
                                                                      largest_state_cells.end(), compared[c])
                                                                != largest_state_cells.end());
                add(result);
                brackets.predicted += result.predicted_brackets;
                brackets.held += result.held_brackets;
                brackets.solver_failures += result.solver.failures;
                transients += result.transients;
                cached += result.cached;
                centred += result.solver.centred;
                solver_held += result.solver.held;
                farthest = std::max(farthest, result.solver.farthest);
                for (auto &failure : result.solver.failed)
                    std::cerr << "haste compare: the solver failed, so the bisection starts from the prediction: "
                              << failure << "\n";
            }
            if (table_runner.transients_run() > 0)
                record_runtime(config, "compare device tables", compared[c], corner.name, table_runner);
            record_runtime(config, "compare constraints", compared[c], corner.name, constraint_runner, brackets,
                           SolverWork{work->cost->transients, work->seconds});
            run.solver_transients += work->cost->transients;
            run.solver_seconds += work->seconds;
            std::cout << "haste compare: " << compared[c] << " constraints, " << transients << " ngspice transients ("
                      << cached << " cached), " << brackets.held << " of " << brackets.predicted
                      << " predicted brackets held the boundary, " << solver_held << " of " << centred
                      << " solver brackets held (ngspice at most " << format("%.2f", farthest * 1e12)
                      << " ps from the solver), " << brackets.solver_failures << " solver failures, "
                      << work->cost->transients << " solver transients in " << static_cast<long>(work->seconds)
                      << " s\n";
        }
        run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        ComparisonReport report = comparison_report(all, run);
        write_text(out, report.summary);
        write_text(points_file, report.points);
        std::vector<size_t> model_missed = misses(all, Method::model);
        std::vector<size_t> solver_missed = misses(all, Method::solver);
        std::vector<size_t> unserved_missed = unserved_misses(all);
        for (size_t i : model_missed)
            std::cerr << "haste compare: miss: " << miss_line(all[i], Method::model) << "\n";
        for (size_t i : solver_missed)
            std::cerr << "haste compare: miss: " << miss_line(all[i], Method::solver) << "\n";
        for (size_t i : unserved_missed)
            std::cerr << "haste compare: miss, not failing: " << miss_line(all[i], Method::solver) << "\n";
        long served = std::count_if(all.begin(), all.end(), [](const ComparedPoint &point) { return point.served; });
        std::cout << "haste compare: " << all.size() << " points (" << served << " served by the solver), "
                  << run.transients << " ngspice transients (" << run.cached << " cached), " << run.solver_transients
                  << " solver transients in " << static_cast<long>(run.solver_seconds) << " s, "
                  << static_cast<long>(run.seconds) << " s in all, report " << out << ", points " << points_file.string()
                  << "\n";
        if (!unserved_missed.empty())
            std::cout << "haste compare: " << unserved_missed.size()
                      << " misses of the solver where it does not serve the edge or check, listed and not failing\n";
        if (!model_missed.empty() || !solver_missed.empty())
            throw GateMiss(std::to_string(model_missed.size()) + " of " + std::to_string(all.size())
                           + " points miss the bound of the sensitivity model, " + std::to_string(solver_missed.size())
                           + " of " + std::to_string(served) + " served points that of the solver");
        std::cout << "haste compare: every point within the bound for both methods\n";
    });
});

}
