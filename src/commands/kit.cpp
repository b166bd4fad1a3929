#include <iostream>

#include "commands/command.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/json_file.h"
#include "kit/kit.h"

namespace haste {

static RegisterCommand kit_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("kit", "check the configured cells against the kit and write build/kit.json");
    command->callback([&options] {
        Config config = options.load();
        Kit kit = read_kit(config);
        write_json(kit_file(config), kit);
        std::cout << "haste kit: " << kit.cells.size() << " cells from " << config.kit_dir().string() << "\n";
    });
});

static RegisterCommand list_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("list", "print the configured cells, corners or sensitivity backend, one a line");
    static std::string what;
    command->add_option("what", what,
                        "cells, constrained-cells, corners, fresh-corners, aged-corners, solver-corners or backend")
        ->required();
    command->callback([&options] {
        Config config = options.load();
        if (what == "cells") {
            for (auto &cell : config.cells)
                std::cout << cell << "\n";
        } else if (what == "constrained-cells") {
            for (auto &cell : config.cells)
                if (!load_cell_spec(config, cell).constraints.empty())
                    std::cout << cell << "\n";
        } else if (what == "corners" || what == "fresh-corners" || what == "aged-corners") {
            for (auto &corner : config.corners)
                if (what == "corners" || (what == "aged-corners") == corner.aged)
                    std::cout << corner.name << "\n";
        } else if (what == "solver-corners") {
            for (auto &corner : config.solver_corners)
                std::cout << corner << "\n";
        } else if (what == "backend") {
            std::cout << config.backend << "\n";
        } else {
            throw InputError("haste list takes cells, constrained-cells, corners, fresh-corners, aged-corners, "
                             "solver-corners or backend, not '" + what + "'");
        }
    });
});

}
