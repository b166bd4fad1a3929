#include <chrono>
#include <cstdio>
#include <iostream>

#include "characterise/arc_sim.h"
#include "characterise/tables.h"
#include "commands/command.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "kit/kit.h"
#include "report/runtime.h"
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
        CellTables tables = characterise_cell(runner, corner, spec, subckt, kit.header);
        save_tables(config, tables);
        record_runtime(config, "characterise", cell, corner.name, runner);

        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        char wall[32];
        std::snprintf(wall, sizeof wall, "%.1f", seconds);
        std::cout << "haste characterise: " << cell << " at " << corner.name << ", " << tables.transients
                  << " transients (" << runner.transients_cached() << " cached) in " << wall << " s, written to "
                  << tables_file(config, corner.name, cell).string() << "\n";
    });
});

}
