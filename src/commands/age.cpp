#include <iostream>

#include "aging/sensitivity.h"
#include "aging/shift.h"
#include "characterise/arc_sim.h"
#include "commands/command.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/json_file.h"
#include "kit/kit.h"
#include "report/runtime.h"

namespace haste {

namespace {

const Corner &aged_corner(const Config &config, const std::string &name)
{
    const Corner &corner = config.corner(name);
    if (!corner.aged)
        throw InputError("corner " + name + " is not an aged corner");
    return corner;
}

std::map<std::string, double> read_shifts(const Config &config, const std::string &corner, const CellNetlist &cell)
{
    fs::path file = shift_file(config, corner, cell.name);
    nlohmann::json record = read_json(file);
    std::map<std::string, double> shifts;
    try {
        for (auto &device : cell.devices)
            shifts[device.name] = record.at("devices").at(device.name).at("shift").get<double>();
    } catch (const nlohmann::json::exception &error) {
        throw InputError(file.string() + ": " + error.what());
    }
    return shifts;
}

}

static RegisterCommand sensitivity_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("sensitivity", "measure delay, slew and energy sensitivities to each device's threshold");
    static std::string cell_name;
    static std::string corner_name;
    static std::string out;
    command->add_option("cell", cell_name, "cell name")->required();
    command->add_option("--corner", corner_name, "aged corner")->required();
    command->add_option("--out", out, "sensitivity file to write")->required();
    command->callback([&options] {
        Config config = options.load();
        const Corner &corner = aged_corner(config, corner_name);
        const Corner &base = config.corner(corner.base);
        Kit kit = load_kit(config);
        CellSpec spec = load_cell_spec(config, cell_name);
        CellTables base_tables = load_tables(config, base.name, cell_name);

        Runner runner(config);
        CellSensitivity sensitivity
            = measure_sensitivity(runner, base, spec, kit.cell(cell_name), base_tables, kit.header);
        sensitivity.corner = corner.name;
        sensitivity.command = "haste sensitivity " + cell_name + " --corner " + corner.name + " --out " + out;
        write_json(out, sensitivity);
        record_runtime(config, "sensitivity", cell_name, corner.name, runner);
        std::cout << "haste sensitivity: " << cell_name << " " << corner.name << ": " << runner.transients_run()
                  << " transients (" << runner.transients_cached() << " cached) in " << runner.seconds() << " s\n";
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

        CellTables aged = apply_sensitivity(base_tables, sensitivity, read_shifts(config, corner.name, cell), corner.name);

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
