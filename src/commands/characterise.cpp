#include <chrono>
#include <cstdio>
#include <iostream>

#include "characterise/arc_sim.h"
#include "characterise/deck.h"
#include "characterise/refine.h"
#include "characterise/tables.h"
#include "commands/command.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/text.h"
#include "kit/kit.h"
#include "report/runtime.h"
#include "solver/arc.h"
#include "spice/runner.h"

namespace haste {

static RegisterCommand characterise_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("characterise", "simulate one cell's fresh tables at one corner");
    static std::string cell;
    static std::string corner_name;
    command->add_option("cell", cell, "cell name")->required();
    command->add_option("--corner", corner_name, "corner name")->required();
    command->callback([&options] {
        auto start = std::chrono::steady_clock::now();
        Config config = options.load();
        if (!config.has_cell(cell))
            throw InputError("cell '" + cell + "' is not configured in " + options.config);
        const Corner &corner = config.corner(corner_name);
        if (corner.aged)
            throw InputError(corner.name + " is an aged corner, built from sensitivities, not characterised directly");

        Kit kit = load_kit(config);
        CellSpec spec = load_cell_spec(config, cell);
        fs::path netlist = netlist_file(config, corner.name, cell);
        if (!fs::exists(netlist))
            throw InputError(netlist.string() + ": file not found; run 'haste shift " + cell + " --corner "
                             + corner.name + "' first");
        std::string subckt = read_text(netlist);
        Runner runner(config);

        // served edges at a covered corner are refined in the solver, on the corner's own device tables
        auto serves = [&](const ArcSpec &arc, const EdgeSpec &edge) {
            return config.solver_covers(corner.name) && config.serves_edge(solver::edge_name(cell, arc, edge));
        };
        size_t edges = 0, served = 0;
        for (auto &arc : spec.arcs)
            for (auto &edge : arc.edges) {
                ++edges;
                served += serves(arc, edge) ? 1 : 0;
            }
        GridProbe probe;
        solver::DeviceFactory factory;
        solver::Statistics statistics;
        SolverWork work;
        long swept = 0, swept_cached = 0;
        double sweep_seconds = 0;
        if (served > 0) {
            DeckFrame frame = make_frame(config, corner, spec, subckt, kit.header);
            factory = solver::tabulated_factory(solver::cell_tables(runner, corner, frame.netlist));
            swept = runner.transients_run() + runner.transients_cached();
            swept_cached = runner.transients_cached();
            sweep_seconds = runner.seconds();
            probe.method = "solver";
            probe.serves = serves;
            probe.simulate = [&](const std::vector<EdgeRequest> &requests, const std::string &) {
                auto begin = std::chrono::steady_clock::now();
                auto results = solver::solve_edges(config, corner, spec, subckt, kit.header, requests, factory,
                                                   &statistics, config.jobs);
                for (auto &request : requests)
                    work.transients += static_cast<long>(request.points.size());
                work.seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
                return results;
            };
        }

        CellTables tables = characterise_cell(runner, corner, spec, subckt, kit.header, probe);
        save_tables(config, tables);
        record_runtime(config, "characterise", cell, corner.name, runner, std::nullopt, work);

        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << "haste characterise: " << cell << " at " << corner.name << ", " << tables.transients
                  << " ngspice transients (" << runner.transients_cached() - swept_cached << " cached), ";
        if (swept > 0)
            std::cout << "device tables from " << swept << " sweeps (" << swept_cached << " cached) in "
                      << format("%.1f", sweep_seconds) << " s, ";
        std::cout << work.transients << " solver transients in " << format("%.1f", work.seconds) << " s on "
                  << config.jobs << " workers choosing " << served << " of " << edges << " edge grids, "
                  << format("%.1f", seconds) << " s in all, written to " << tables_file(config, corner.name, cell).string()
                  << "\n";
    });
});

}
