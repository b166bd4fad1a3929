#include <algorithm>
#include <cstdio>
#include <iostream>

#include "aging/shift.h"
#include "bti/bti.h"
#include "commands/command.h"
#include "core/error.h"
#include "core/json_file.h"
#include "kit/kit.h"
#include "stress/enumerate.h"
#include "stress/record.h"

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
        Kit kit = load_kit(config);
        const CellNetlist &cell = kit.cell(cell_name);

        CellShift shift;
        if (corner.aged)
            shift = aged_shift(cell, corner, read_stress_record(stress_file(config, cell.name), cell), read_bti_model(config.bti_coefficients));
        else
            shift = fresh_shift(cell, corner);

        write_json(shift_file(config, corner.name, cell.name), shift_record(shift));
        write_text(aged_netlist_file(config, corner.name, cell.name), netlist_text(cell, corner.name, shift.shifts()));

        std::cout << "haste shift: " << cell.name << " " << corner.name;
        if (shift.aged) {
            auto [least, most] = std::minmax_element(shift.devices.begin(), shift.devices.end(),
                                                     [](auto &a, auto &b) { return a.envelope < b.envelope; });
            char range[96];
            std::snprintf(range, sizeof range, ", shifts %.2f mV (%s) to %.2f mV (%s)", least->envelope * 1e3,
                          least->device.c_str(), most->envelope * 1e3, most->device.c_str());
            std::cout << range << ", " << shift.note;
        } else {
            std::cout << ", every VBTI source at 0 V";
        }
        if (shift.extrapolated)
            std::cout << ", temperature outside the BTI model's range of -40 to 125 C, extrapolated";
        std::cout << "\n";
    });
});

}
