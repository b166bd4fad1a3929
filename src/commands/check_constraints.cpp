#include <cstdio>
#include <iostream>

#include "commands/command.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/text.h"
#include "report/runtime.h"
#include "spice/runner.h"
#include "verify/constraint_check.h"
#include "verify/liberty_reader.h"

namespace haste {

static RegisterCommand check_constraints_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("check-constraints",
                                       "simulate every written constraint 0.5 ps either side of its value at one "
                                       "grid point, or its bound either side of the table read between grid points; "
                                       "exits non-zero unless each passes above and fails below");
    static std::string corner_name;
    static std::string lib;
    static std::string point = "0,0";
    static std::string at;
    static std::vector<std::string> cells;
    command->add_option("--corner", corner_name, "corner name")->required();
    command->add_option("--lib", lib, "Liberty file to read instead of build/liberty/CORNER/cells/CELL.lib");
    auto *point_option =
        command->add_option("--point", point, "table point as index_1,index_2 positions")->capture_default_str();
    auto *at_option = command->add_option("--at", at,
                        "read each table at CONSTRAINED,RELATED slews in ns, or at the centre of its last interval "
                        "(last), and bisect a point that misses its bound")
        ->excludes(point_option);
    command->add_option("cells", cells, "cells to check (default: every configured cell)");
    command->callback([&options, at_option] {
        Config config = options.load();
        const Corner &corner = config.corner(corner_name);
        std::vector<std::string> names = cells.empty() ? config.cells : cells;

        bool between = at_option->count() > 0;
        verify::BetweenPoint between_point;
        unsigned row = 0, column = 0;
        if (between) {
            between_point = verify::parse_between_point(at);
        } else {
            char extra = 0;
            if (std::sscanf(point.c_str(), "%u,%u%c", &row, &column, &extra) != 2)
                throw InputError("--point must be two positions such as 0,0, not '" + point + "'");
        }

        size_t checked = 0, wrong = 0;
        std::vector<std::string> misses;
        for (auto &cell : names) {
            Runner runner(config);
            fs::path file = lib.empty() ? config.build / "liberty" / corner.name / "cells" / (cell + ".lib") : fs::path(lib);
            fs::path netlist = config.build / "netlists" / corner.name / (cell + ".sp");
            verify::LibertyGroup library = verify::read_liberty(file);
            if (!fs::exists(netlist))
                throw InputError(netlist.string() + ": file not found; run 'haste shift " + cell + " --corner "
                                 + corner.name + "' first");

            verify::CheckRequest request;
            request.corner = corner;
            request.cell = cell;
            request.subckt = read_text(netlist);
            request.deck = config.root / "decks" / "constraint_check.sp";
            request.row = row;
            request.column = column;
            CellSpec spec = load_cell_spec(config, cell);
            request.dc_iterations = spec.dc_iterations;
            request.nodeset_every_net = spec.nodeset_every_net;

            if (between) {
                auto results = verify::check_between(runner, library, request, between_point);
                if (results.empty())
                    std::cout << corner.name << " " << cell << ": no constraint groups, none expected\n";
                for (auto &result : results) {
                    std::cout << corner.name << " " << verify::describe(result) << "\n";
                    ++checked;
                    if (!result.within())
                        misses.push_back(result.point.name.text() + " " + format("%+.2f", result.error()) + " ps");
                }
                record_runtime(config, "check-constraints between", cell, corner.name, runner);
                continue;
            }

            auto results = verify::check_cell(runner, library, request);
            if (results.empty())
                std::cout << corner.name << " " << cell << ": no constraint groups, none expected\n";
            for (auto &result : results) {
                std::cout << corner.name << " " << verify::describe(result) << "\n";
                ++checked;
                wrong += result.ok() ? 0 : 1;
            }
            record_runtime(config, "check-constraints", cell, corner.name, runner);
        }

        if (between) {
            std::cout << "haste check-constraints: " << checked - misses.size() << " of " << checked << " points at "
                      << corner.name << " read at " << at << " are within their bound of ngspice\n";
            if (!misses.empty()) {
                std::string named;
                for (auto &miss : misses)
                    named += (named.empty() ? "" : "; ") + miss;
                throw RunError(std::to_string(misses.size()) + " of " + std::to_string(checked)
                               + " constraint points at " + corner.name + " read at " + at
                               + " miss their bound (table minus ngspice): " + named);
            }
            return;
        }
        if (wrong > 0)
            throw RunError(std::to_string(wrong) + " of " + std::to_string(checked) + " constraint points at "
                           + corner.name + " do not pass 0.5 ps above and fail 0.5 ps below their written value");
        std::cout << "haste check-constraints: " << checked << " points at " << corner.name
                  << " pass 0.5 ps above and fail 0.5 ps below their written value\n";
    });
});

}
