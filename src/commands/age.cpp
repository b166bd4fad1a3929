#include <algorithm>
#include <chrono>
#include <cmath>
#include <iostream>
#include <set>
#include <sstream>

#include "aging/sensitivity.h"
#include "aging/shift.h"
#include "characterise/arc_sim.h"
#include "commands/command.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/json_file.h"
#include "kit/kit.h"
#include "report/runtime.h"
#include "solver/arc.h"
#include "verify/compare.h"
#include "verify/gate.h"
#include "verify/sensitivity_gate.h"

namespace haste {

namespace {

const Corner &aged_corner(const Config &config, const std::string &name)
{
    const Corner &corner = config.corner(name);
    if (!corner.aged)
        throw InputError("corner " + name + " is not an aged corner");
    return corner;
}

}

static RegisterCommand sensitivity_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("sensitivity", "measure delay, slew and energy sensitivities to each device's threshold");
    static std::string cell_name;
    static std::string corner_name;
    static std::string out;
    static std::string backend;
    static double time_step_ps = 0;
    static CLI::Option *time_step_given = nullptr;
    static bool unless_current = false;
    command->add_option("cell", cell_name, "cell name")->required();
    command->add_option("--corner", corner_name, "aged corner")->required();
    command->add_option("--out", out, "sensitivity file to write")->required();
    command->add_option("--backend", backend, "ngspice or solver (default: the configured backend)");
    time_step_given = command->add_option("--time-step", time_step_ps,
                        "first ngspice step of the sensitivity decks in ps (default: the characterisation decks' 5 ps)");
    command->add_flag("--unless-current", unless_current,
                      "leave an ngspice file as it stands when its deck hash matches the decks of today");
    command->callback([&options] {
        auto start = std::chrono::steady_clock::now();
        Config config = options.load();
        if (!backend.empty())
            config.backend = backend;
        if (config.backend != "ngspice" && config.backend != "solver")
            throw InputError("--backend '" + config.backend + "' is neither ngspice nor solver");
        double time_step = deck_time_step;
        std::string time_step_option;
        if (time_step_given->count()) {
            if (!(time_step_ps > 0) || !std::isfinite(time_step_ps))
                throw InputError("--time-step takes a positive step in ps");
            time_step = time_step_ps * 1e-12;
            std::ostringstream text;
            text << " --time-step " << time_step_ps;
            time_step_option = text.str();
        }
        const Corner &corner = aged_corner(config, corner_name);
        const Corner &base = config.corner(corner.base);
        Kit kit = load_kit(config);
        CellSpec spec = load_cell_spec(config, cell_name);
        const CellNetlist &cell = kit.cell(cell_name);
        CellTables base_tables = load_tables(config, base.name, cell_name);
        std::string deck_hash = sensitivity_deck_hash(config, base, spec, cell, base_tables, kit.header, time_step);

        if (unless_current) {
            if (config.backend != "ngspice")
                throw InputError("--unless-current keeps ngspice files only");
            if (fs::exists(out)) {
                CellSensitivity kept = read_json(out).get<CellSensitivity>();
                // a file from the time when the ngspice sweep screened devices at the centre is made again
                bool spice = std::all_of(kept.edges.begin(), kept.edges.end(), [](const EdgeSensitivity &edge) {
                    return edge.backend == "ngspice" && edge.screened.empty();
                });
                if (spice && kept.deck_hash == deck_hash) {
                    std::cout << "haste sensitivity: " << out << " is current (deck hash " << deck_hash.substr(0, 12)
                              << ")\n";
                    return;
                }
            }
        }

        Runner runner(config);
        auto spice = [&](const std::vector<EdgeRequest> &requests, const std::string &stage) {
            return simulate_edges(runner, base, spec, "", kit.header, requests, stage, time_step);
        };

        // the solver's edges and the unserved ones that stay in ngspice
        EdgeSimulator solve;
        solver::DeviceFactory factory;
        solver::Statistics statistics;
        long solved = 0;
        double solving = 0;
        long swept = 0;
        if (config.backend == "solver") {
            factory = solver::tabulated_factory(solver::cell_tables(runner, base, cell));
            swept = runner.transients_run();
            solve = [&](const std::vector<EdgeRequest> &requests, const std::string &) {
                for (auto &request : requests)
                    solved += static_cast<long>(request.points.size());
                auto begin = std::chrono::steady_clock::now();
                auto results = solver::solve_edges(config, base, spec, "", kit.header, requests, factory, &statistics,
                                                   config.jobs);
                solving += std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
                return results;
            };
        }
        std::set<std::string> unserved(config.solver_unserved.begin(), config.solver_unserved.end());
        auto by_spice = [&](const ArcSpec &arc, const EdgeSpec &edge) {
            return unserved.count(solver::edge_name(cell_name, arc, edge)) > 0;
        };

        // screening takes each device's largest shift over the aged netlist and the held-out states, as the
        // sensitivity gate does
        std::map<std::string, double> largest_shift;
        if (solve) {
            StressStates held_out = read_held_out(config.root / "tests/cases/held_out.toml",
                                                  read_stress_states(config.stress_states));
            largest_shift = solver::largest_shifts(read_shift_file(config, corner.name, cell),
                                                   held_out_shifts(config, cell, corner, held_out));
        }
        CellSensitivity sensitivity = measure_sensitivity(spice, solve, by_spice, spec, cell, base_tables, kit.header,
                                                          solve ? &largest_shift : nullptr);
        sensitivity.base = base.name;
        sensitivity.corner = corner.name;
        sensitivity.transients = runner.transients_run() - swept;
        sensitivity.solver_transients = solved;
        sensitivity.time_step = time_step;
        sensitivity.deck_hash = deck_hash;
        sensitivity.command = "haste sensitivity " + cell_name + " --corner " + corner.name
                              + (backend.empty() ? "" : " --backend " + backend) + time_step_option + " --out " + out;
        write_json(out, sensitivity);
        record_runtime(config, "sensitivity", cell_name, corner.name, runner, std::nullopt, SolverWork{solved, solving});
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << "haste sensitivity: " << cell_name << " " << corner.name << " (" << config.backend << "): "
                  << sensitivity.transients << " ngspice transients from " << time_step * 1e12 << " ps steps ("
                  << runner.transients_cached() << " cached), "
                  << solved << " solver transients (" << static_cast<long>(statistics.seconds) << " s over "
                  << config.jobs << " workers, " << sensitivity.screened_transients << " saved by screening), "
                  << static_cast<long>(seconds) << " s in all\n";
    });
});

static RegisterCommand age_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("age", "build an aged corner's tables by equation (4) from the base tables");
    static std::string cell_name;
    static std::string corner_name;
    static std::string sensitivity_path;
    command->add_option("cell", cell_name, "cell name")->required();
    command->add_option("--corner", corner_name, "aged corner")->required();
    command->add_option("--sensitivity", sensitivity_path, "sensitivity file")->required();
    command->callback([&options] {
        Config config = options.load();
        const Corner &corner = aged_corner(config, corner_name);
        Kit kit = load_kit(config);
        const CellNetlist &cell = kit.cell(cell_name);
        CellSpec spec = load_cell_spec(config, cell_name);
        CellTables base_tables = load_tables(config, corner.base, cell_name);
        CellSensitivity sensitivity;
        try {
            sensitivity = read_json(sensitivity_path).get<CellSensitivity>();
        } catch (const InputError &error) {
            throw InputError(sensitivity_path + ": " + error.what());
        }
        if (sensitivity.cell != cell_name || sensitivity.base != corner.base)
            throw InputError(sensitivity_path + ": made for " + sensitivity.cell + " on " + sensitivity.base + ", not "
                             + cell_name + " on " + corner.base);

        CellTables aged = apply_sensitivity(base_tables, sensitivity, read_shift_file(config, corner.name, cell), corner.name);

        // pin capacitance, input energy and leakage come straight from the aged netlist
        Runner runner(config);
        std::string netlist = read_text(netlist_file(config, corner.name, cell_name));
        aged.pins.clear();
        aged.input_energy.clear();
        aged.leakage.clear();
        characterise_static(runner, corner, spec, netlist, kit.header, aged);
        aged.transients += runner.transients_run() + runner.transients_cached();
        save_tables(config, aged);
        record_runtime(config, "age", cell_name, corner.name, runner);
        std::cout << "haste age: " << cell_name << " " << corner.name << ": " << runner.transients_run()
                  << " transients (" << runner.transients_cached() << " cached) in " << runner.seconds() << " s\n";
    });
});

}
