#include <chrono>
#include <iostream>
#include <set>

#include "characterise/arc_sim.h"
#include "commands/command.h"
#include "verify/compare.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "report/runtime.h"
#include "report/sections.h"
#include "aging/sensitivity.h"
#include "aging/shift.h"
#include "verify/constraint_gate.h"
#include "verify/gate.h"
#include "verify/sensitivity_gate.h"
#include "report/speed.h"

namespace haste {

static RegisterCommand check_solver_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("check-solver",
                                       "compare the transient solver with ngspice on the 3 by 3 sub-grid of every arc "
                                       "edge and at the grid corners of every constraint table, fresh and aged, and "
                                       "its sensitivities with ngspice's reference files; exits non-zero on a miss of "
                                       "a served arc edge or constraint check");
    static std::vector<std::string> cells;
    static std::vector<std::string> corner_names;
    static std::vector<std::string> pairs;
    static std::string out = "reports/solver.md";
    command->add_option("--cells", cells, "cells to check (default: the configured cells)");
    command->add_option("--corner", corner_names,
                        "corners to check (default: every corner where the solver chooses grids and brackets); an "
                        "aged corner is checked against direct ngspice runs of its netlist");
    command->add_option("--pair", pairs,
                        "a cell at one corner, as CELL@CORNER, instead of every cell at every corner; repeatable");
    command->add_option("--out", out, "report to write")->capture_default_str();
    command->callback([&options] {
        auto start = std::chrono::steady_clock::now();
        Config config = options.load();
        std::vector<solver::GateTarget> targets = solver::gate_targets(config, cells, corner_names, pairs);
        solver::require_gate_inputs(config, targets);
        Kit kit = load_kit(config);

        // every unserved name must be an arc edge or a constraint check of a configured cell
        std::set<std::string> unserved(config.solver_unserved.begin(), config.solver_unserved.end());
        std::set<std::string> unserved_checks(config.solver_unserved_constraints.begin(),
                                              config.solver_unserved_constraints.end());
        std::set<std::string> known, known_checks;
        for (auto &cell : config.cells) {
            CellSpec spec = load_cell_spec(config, cell);
            for (auto &arc : spec.arcs)
                for (auto &edge : arc.edges)
                    known.insert(solver::edge_name(cell, arc, edge));
            for (auto &constraint : spec.constraints)
                for (auto &edge : constraint.edges)
                    known_checks.insert(solver::check_name(cell, constraint, edge));
        }
        auto check_names = [](const std::set<std::string> &names, const std::set<std::string> &known_names,
                              const std::string &key, const std::string &what) {
            for (auto &name : names)
                if (!known_names.count(name))
                    throw InputError("config/haste.toml: solver." + key + " names '" + name + "', which is no " + what);
        };
        check_names(unserved, known, "unserved", "arc edge");
        check_names(unserved_checks, known_checks, "unserved_constraints", "constraint check");

        solver::GateRun run;
        solver::ConstraintGateRun constraints;
        for (auto &target : targets) {
            const Corner *corner = target.corner;
            const std::string &cell = target.cell;
            Runner runner(config);
            long solved_before = run.solver_transients + constraints.cost->transients;
            double wall_before = run.solver_wall_seconds;
            solver::GateCell gate;
            gate.corner = corner;
            gate.spec = load_cell_spec(config, cell);
            gate.subckt = read_text(netlist_file(config, corner->name, cell));
            gate.tables = load_tables(config, corner->aged ? corner->base : corner->name, cell);
            gate.direct = corner->aged;
            size_t first = run.points.size();
            solver::check_cell(runner, kit.header, gate, unserved, config.jobs, run);
            for (size_t k = first; k < run.points.size(); ++k)
                std::cout << solver::describe(run.points[k]) << "\n";
            double solving = run.solver_wall_seconds - wall_before;

            // constraints against the corner's own written tables
            if (!gate.spec.constraints.empty()) {
                CellTables written = load_tables(config, corner->name, cell);
                DeckFrame frame = make_frame(config, *corner, gate.spec, gate.subckt, kit.header);
                solver::DeviceFactory factory
                    = solver::tabulated_factory(solver::cell_tables(runner, *corner, frame.netlist));
                size_t from = constraints.points.size();
                auto bisecting = std::chrono::steady_clock::now();
                solver::check_constraints(config, *corner, kit.header, gate.spec, gate.subckt, written, factory,
                                          unserved_checks, config.jobs, constraints);
                solving += std::chrono::duration<double>(std::chrono::steady_clock::now() - bisecting).count();
                for (size_t k = from; k < constraints.points.size(); ++k)
                    std::cout << solver::describe(constraints.points[k]) << "\n";
            }
            long solved = run.solver_transients + constraints.cost->transients - solved_before;
            record_runtime(config, "check-solver", cell, corner->name, runner, std::nullopt,
                           SolverWork{solved, solving});
        }

        // sensitivities of every checked cell at each aged corner, against ngspice's reference files
        solver::SensitivityGateRun sensitivities;
        StressStates held_out = read_held_out(config.root / "tests/cases/held_out.toml",
                                              read_stress_states(config.stress_states));
        for (auto &target : targets) {
            const Corner *corner = target.corner;
            const std::string &cell = target.cell;
            if (!corner->aged)
                continue;
            const Corner &base = config.corner(corner->base);
            Runner runner(config);
            solver::SensitivityGateCell gate;
            gate.base = &base;
            gate.spec = load_cell_spec(config, cell);
            gate.cell = kit.cell(cell);
            gate.base_tables = load_tables(config, base.name, cell);
            auto deck_hash = [&](double time_step) {
                return sensitivity_deck_hash(config, base, gate.spec, gate.cell, gate.base_tables, kit.header,
                                             time_step);
            };
            gate.reference = solver::read_reference(config.root / solver::reference_folder / (cell + ".json"), cell,
                                                    *corner, deck_hash);
            gate.largest_shift = solver::largest_shifts(read_shift_file(config, corner->name, gate.cell),
                                                        held_out_shifts(config, gate.cell, *corner, held_out));
            size_t first = sensitivities.points.size();
            long solved_before = sensitivities.transients[cell];
            double wall_before = sensitivities.wall_seconds[cell];
            solver::check_sensitivity(runner, kit.header, gate, unserved, config.jobs, sensitivities);
            for (size_t k = first; k < sensitivities.points.size(); ++k)
                std::cout << solver::describe(sensitivities.points[k]) << "\n";
            record_runtime(config, "check-solver sensitivity", cell, corner->name, runner, std::nullopt,
                           SolverWork{sensitivities.transients[cell] - solved_before,
                                      sensitivities.wall_seconds[cell] - wall_before});
        }

        solver::GateReport about;
        about.command = "haste -j " + std::to_string(config.jobs) + " check-solver";
        for (auto &target : targets)
            about.command += " --pair " + target.cell + "@" + target.corner->name;
        about.command += " --out " + out;
        about.commit = source_commit(config);
        about.jobs = config.jobs;
        about.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        // the speed section is bench-solver's, kept as it stands
        std::string report = solver::gate_report(run, about);
        if (!sensitivities.points.empty())
            report += "\n" + solver::sensitivity_section(sensitivities);
        if (!constraints.points.empty())
            report += "\n" + solver::constraint_section(constraints);
        if (fs::exists(out)) {
            std::string speed = markdown_section(read_text(out), solver::speed_heading);
            if (!speed.empty())
                report = with_section(report, solver::speed_heading, speed, solver::gate_edge_heading);
        }
        write_text(out, report);

        solver::MissCount values = solver::count_misses(run.points);
        solver::MissCount slopes = solver::count_misses(sensitivities.points);
        long sensitivity_transients = 0;
        for (auto &[cell, count] : sensitivities.transients)
            sensitivity_transients += count;
        std::cout << "haste check-solver: " << run.points.size() / 2 << " points, " << run.solver_transients
                  << " solver transients in " << static_cast<long>(run.solver_seconds) << " s, "
                  << run.spice_transients << " ngspice transients (" << run.spice_cached << " cached), report " << out
                  << "\n";
        std::cout << "haste check-solver: " << sensitivities.points.size() / 2 << " sensitivity points, "
                  << sensitivity_transients << " solver transients\n";
        solver::MissCount checks = solver::count_misses(constraints.points);
        std::cout << "haste check-solver: " << constraints.points.size() << " constraint points, "
                  << constraints.cost->transients << " solver transients in "
                  << static_cast<long>(constraints.cost->statistics.seconds) << " s\n";
        if (values.all > values.served)
            std::cout << "haste check-solver: " << values.all - values.served
                      << " values of unserved arc edges miss the bound\n";
        if (slopes.all > slopes.served)
            std::cout << "haste check-solver: " << slopes.all - slopes.served
                      << " sensitivity values of unserved arc edges miss half the bound\n";
        if (checks.all > checks.served)
            std::cout << "haste check-solver: " << checks.all - checks.served
                      << " points of unserved constraint checks miss the bound\n";
        if (values.served || slopes.served || checks.served) {
            std::string failed = solver::served_failure(sensitivities.points);
            throw GateMiss(std::to_string(values.served) + " of " + std::to_string(run.points.size()) + " values and "
                           + std::to_string(slopes.served) + " of " + std::to_string(sensitivities.points.size())
                           + " sensitivity values of served arc edges, and " + std::to_string(checks.served) + " of "
                           + std::to_string(constraints.points.size())
                           + " points of served constraint checks, miss the solver's bound"
                           + (failed.empty() ? "" : "; first solver failure on a served edge: " + failed));
        }
        std::cout << "haste check-solver: every served arc edge and constraint check within the bound\n";
    });
});

}
