#include <chrono>
#include <cstdio>
#include <iostream>

#include "commands/command.h"
#include "report/runtime.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/json_file.h"
#include "kit/kit.h"
#include "spice/runner.h"
#include "stress/enumerate.h"
#include "stress/record.h"
#include "stress/states.h"

namespace haste {

namespace {

const Corner &stress_corner(const Config &config)
{
    for (auto &corner : config.corners)
        if (corner.aged)
            return corner;
    throw InputError("no aged corner is configured, so there is no stress condition to enumerate at");
}

void check_roles(const CellSpec &spec, const CellStress &stress, const fs::path &file)
{
    for (auto &input : spec.inputs)
        if (!stress.roles.count(input))
            throw InputError(file.string() + ": input " + input + " of " + spec.name + " has no role");
    for (auto &[pin, role] : stress.roles) {
        (void)role;
        if (std::find(spec.inputs.begin(), spec.inputs.end(), pin) == spec.inputs.end())
            throw InputError(file.string() + ": " + pin + " is not an input of " + spec.name);
    }
    if (spec.stores() != stress.has_state())
        throw InputError(file.string() + ": " + spec.name + (spec.stores() ? " stores a value but has no write steps" : " stores nothing but has write steps"));
}

}

static RegisterCommand stress_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("stress", "enumerate a cell's logic states in ngspice and write its stress probabilities");
    static std::string cell_name;
    command->add_option("cell", cell_name, "cell name")->required();
    command->callback([&options] {
        auto start = std::chrono::steady_clock::now();
        Config config = options.load();
        if (!config.has_cell(cell_name))
            throw InputError("cell " + cell_name + " is not configured");
        Kit kit = load_kit(config);
        const CellNetlist &cell = kit.cell(cell_name);
        StressStates states = read_stress_states(config.stress_states);
        auto cells = read_cell_stress(config.stress_states);
        const CellStress &stress = find_cell_stress(cells, cell.name, config.stress_states);
        check_roles(load_cell_spec(config, cell.name), stress, config.stress_states);
        const Corner &corner = stress_corner(config);

        Runner runner(config);
        std::vector<CombinationLevels> levels = enumerate_states(config, runner, cell, stress, corner);
        std::vector<StateStress> weighed;
        for (auto &state : states.states)
            weighed.push_back(weigh(cell, stress, levels, state, corner.vdd));
        write_json(stress_file(config, cell.name), stress_record(cell, corner, states, levels, weighed));
        record_runtime(config, "stress", cell.name, corner.name, runner);

        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        char elapsed[32];
        std::snprintf(elapsed, sizeof elapsed, "%.1f", seconds);
        std::cout << "haste stress: " << cell.name << ", " << levels.size() << " logic states at " << corner.name << ", "
                  << states.states.size() << " stress states, " << elapsed << " s (" << states.assumption << ")\n";
    });
});

}
