#include <chrono>
#include <cstdio>
#include <iostream>
#include <optional>

#include "characterise/arc_sim.h"
#include "characterise/tables.h"
#include "commands/command.h"
#include "constraints/constrain.h"
#include "constraints/sensitivity.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/text.h"
#include "core/json_file.h"
#include "kit/kit.h"
#include "report/runtime.h"
#include "solver/arc.h"
#include "solver/bracket.h"
#include "verify/gate.h"
#include "solver/trial.h"
#include "spice/runner.h"

namespace haste {

static RegisterCommand constrain_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("constrain", "bisect one cell's setup, hold, recovery, removal and pulse widths "
                                                    "at one corner into its tables");
    static std::string cell;
    static std::string corner_name;
    command->add_option("cell", cell, "cell name")->required();
    command->add_option("--corner", corner_name, "corner name")->required();
    static std::string committed;
    command->add_option("--from", committed,
                        "at an aged corner, take the constraints from these committed tables instead of bisecting");
    command->callback([&options] {
        auto start = std::chrono::steady_clock::now();
        Config config = options.load();
        if (!config.has_cell(cell))
            throw InputError("cell '" + cell + "' is not configured in " + options.config);
        const Corner &corner = config.corner(corner_name);
        Kit kit = load_kit(config);
        CellSpec spec = load_cell_spec(config, cell);

        // an aged corner is bisected directly on its own netlist
        fs::path netlist = netlist_file(config, corner.name, cell);
        if (!fs::exists(netlist))
            throw InputError(netlist.string() + ": file not found; run 'haste shift " + cell + " --corner "
                             + corner.name + "' first");
        CellTables tables = load_tables(config, corner.name, cell);
        if (tables.cell != cell || tables.corner != corner.name)
            throw InputError(tables_file(config, corner.name, cell).string() + ": holds " + tables.cell + " at "
                             + tables.corner);

        // an aged corner's bisections that the solver does not centre start from the base corner's value
        std::optional<CellTables> base;
        if (corner.aged)
            base = load_tables(config, corner.base, cell);

        if (!committed.empty()) {
            if (!base)
                throw InputError("--from takes the constraints of an aged corner, and " + corner.name + " is fresh");
            CellTables taken;
            try {
                taken = read_json(committed).get<CellTables>();
            } catch (const InputError &error) {
                throw InputError(committed + ": " + error.what());
            }
            tables.constraints = committed_constraints(spec, corner.name, taken, *base);
            tables.predicted_brackets = 0;
            tables.held_brackets = 0;
            tables.constraint_transients = 0;
            save_tables(config, tables);
            Runner idle(config);
            record_runtime(config, "constrain", cell, corner.name, idle);
            std::cout << "haste constrain: " << cell << " at " << corner.name << ", constraints taken from " << committed
                      << " without bisection, written to " << tables_file(config, corner.name, cell).string() << "\n";
            return;
        }

        // the solver's own bisections centre ngspice's where it serves the check; its device tables are swept apart
        // so that the stage's count holds the bisections alone
        Runner table_runner(config);
        auto work = std::make_shared<solver::BracketWork>();
        SolverBisector solver
            = solver::solver_bisector(config, spec, kit.cell(cell), kit.header, table_runner, work);

        Runner runner(config);
        ConstraintRun run = characterise_constraints(runner, corner, spec, read_text(netlist), kit.header,
                                                     base ? &*base : nullptr, solver);
        tables.constraints = run.constraints;
        tables.predicted_brackets = run.predicted_brackets;
        tables.held_brackets = run.held_brackets;
        tables.constraint_transients = runner.transients_run() + runner.transients_cached();
        save_tables(config, tables);
        if (table_runner.transients_run() > 0)
            record_runtime(config, "constrain device tables", cell, corner.name, table_runner);
        record_runtime(config, "constrain", cell, corner.name, runner,
                       BracketCount{tables.predicted_brackets, tables.held_brackets, run.solver.failures},
                       SolverWork{work->cost->transients, work->seconds});

        for (auto &[key, grid] : run.grids) {
            const ConstraintSpec &constraint = spec.constraints.at(key.first);
            std::cout << "haste constrain: " << cell << " at " << corner.name << ": "
                      << constraint_table_name(constraint.edges.at(key.second)) << " of " << constraint.timing_type
                      << " on " << constraint.pin << " on " << grid.rows.size();
            if (!grid.columns.empty())
                std::cout << " by " << grid.columns.size();
            std::cout << " points\n";
        }
        for (auto &miss : run.residual)
            std::cout << "haste constrain: " << miss << "\n";
        for (auto &failure : run.solver.failed)
            std::cerr << "haste constrain: the solver failed, so the bisection starts from the prediction: " << failure
                      << "\n";
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << "haste constrain: " << cell << " at " << corner.name << ", " << tables.constraint_transients
                  << " transients (" << runner.transients_cached() << " cached), " << tables.held_brackets << " of "
                  << tables.predicted_brackets << " predicted brackets held the boundary, " << run.probes
                  << " grid probes bisected, " << run.solver.held
                  << " of " << run.solver.centred << " solver brackets held (ngspice at most "
                  << format("%.2f", run.solver.farthest * 1e12) << " ps from the solver), "
                  << run.solver.failures << " solver failures, " << work->cost->transients << " solver transients in "
                  << format("%.1f", work->seconds) << " s, in " << format("%.1f", seconds)
                  << " s, written to " << tables_file(config, corner.name, cell).string() << "\n";
    });
});

static RegisterCommand constraint_sensitivity_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("constraint-sensitivity",
                                       "constraint sensitivities to each device's threshold on the aged corner's "
                                       "base, implicit or differenced at a capture cliff");
    static std::string cell_name;
    static std::string corner_name;
    static std::string out;
    static std::string backend;
    command->add_option("cell", cell_name, "cell name")->required();
    command->add_option("--corner", corner_name, "aged corner")->required();
    command->add_option("--out", out, "constraint sensitivity file to write")->required();
    command->add_option("--backend", backend, "ngspice or solver (default: the backend of config/haste.toml)");
    command->callback([&options] {
        auto start = std::chrono::steady_clock::now();
        Config config = options.load();
        const Corner &corner = config.corner(corner_name);
        if (!corner.aged)
            throw InputError("corner " + corner.name + " is not an aged corner");
        const Corner &base = config.corner(corner.base);
        Kit kit = load_kit(config);
        CellSpec spec = load_cell_spec(config, cell_name);
        CellTables base_tables = load_tables(config, base.name, cell_name);

        std::string chosen = backend.empty() ? config.backend : backend;
        if (!known_backend(chosen))
            throw InputError("backend '" + chosen + "' is neither ngspice nor solver");

        Runner runner(config);
        const CellNetlist &cell = kit.cell(cell_name);
        ConstraintSensitivity sensitivity;
        if (chosen == "solver") {
            // every bisection in the solver, on the base corner's device tables
            solver::DeviceFactory factory = solver::tabulated_factory(solver::cell_tables(runner, base, cell));
            auto cost = std::make_shared<solver::TrialCost>();
            TrialSimulator simulate
                = solver::solver_trials(config, base, spec, cell.subckt, kit.header, factory, config.jobs, cost);
            sensitivity = measure_constraint_sensitivity(solver_slopes(simulate, base, spec, cell, kit.header),
                                                         "solver", base, cell, spec, base_tables);
            sensitivity.transients = cost->transients;
        } else {
            sensitivity = measure_constraint_sensitivity(runner, base, spec, cell, base_tables, kit.header);
        }
        sensitivity.corner = corner.name;
        sensitivity.command = "haste constraint-sensitivity " + cell_name + " --corner " + corner.name
                              + (backend.empty() ? "" : " --backend " + backend) + " --out " + out;
        write_json(out, sensitivity);
        record_runtime(config, "constraint-sensitivity", cell_name, corner.name, runner);

        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        char wall[32];
        std::snprintf(wall, sizeof wall, "%.1f", seconds);
        long points = 0;
        for (auto &slopes : sensitivity.tables)
            points += static_cast<long>(slopes.form.size() * slopes.form.at(0).size());
        std::cout << "haste constraint-sensitivity: " << cell_name << " " << corner.name << ": "
                  << sensitivity.differenced_points << " of " << points << " points differenced, "
                  << sensitivity.transients << " " << sensitivity.backend << " transients ("
                  << runner.transients_cached() << " ngspice cached) in " << wall
                  << " s, written to " << out << "\n";
    });
});

}
