#include <iostream>

#include "aging/netlist.h"
#include "aging/shift.h"
#include "commands/command.h"
#include "core/error.h"
#include "core/json_file.h"
#include "kit/kit.h"

namespace haste {

static RegisterCommand shift_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("shift", "write a cell's threshold shifts and shifted netlist for a corner");
    static std::string cell_name;
    static std::string corner_name;
    command->add_option("cell", cell_name, "cell name")->required();
    command->add_option("--corner", corner_name, "corner name")->required();
    command->callback([&options] {
        Config config = options.load();
        if (!config.has_cell(cell_name))
            throw InputError("cell " + cell_name + " is not configured");
        const Corner &corner = config.corner(corner_name);
        if (corner.aged)
            throw InputError("aged corner " + corner.name + " needs the stress stage");
        Kit kit = load_kit(config);
        const CellNetlist &cell = kit.cell(cell_name);

        nlohmann::json devices = nlohmann::json::object();
        for (auto &device : cell.devices)
            devices[device.name] = {{"type", device.pmos ? "pmos" : "nmos"}, {"gate", device.gate}, {"shift", 0.0}};
        nlohmann::json record = {{"cell", cell.name}, {"corner", corner.name}, {"aged", false}, {"devices", devices}};

        write_json(shift_file(config, corner.name, cell.name), record);
        write_text(aged_netlist_file(config, corner.name, cell.name), netlist_text(cell, corner.name, {}));
        std::cout << "haste shift: " << cell.name << " " << corner.name << " fresh, every VBTI source at 0 V\n";
    });
});

}
