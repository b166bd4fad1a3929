#include <cstdio>
#include <cstdlib>
#include <iostream>

#include "commands/command.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "report/sections.h"
#include "verify/gate.h"
#include "report/speed.h"

namespace haste {

namespace {

std::string seconds_text(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.1f s", seconds);
    return text;
}

}

static RegisterCommand bench_solver_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("bench-solver",
                                       "time a cell's delay sensitivity sweep and one constraint bisection of each kind "
                                       "in ngspice and in the transient solver, one worker each, and write the speed "
                                       "section of the solver report");
    static std::string cell_name;
    static std::string corner_name;
    static std::string scratch;
    static int cpu = -1;
    static std::string out = "reports/solver.md";
    static std::string sensitivity;
    command->add_option("cell", cell_name, "cell name")->required();
    command->add_option("--sensitivity", sensitivity,
                        "the cell's sensitivity file from the solver backend, whose screening is reported apart from "
                        "the ratio (default: sensitivity/CORNER/CELL.json)");
    command->add_option("--corner", corner_name, "aged corner; the sweep runs at its base")->required();
    command->add_option("--cpu", cpu, "core for both timed halves (default: not pinned)");
    command->add_option("--scratch", scratch,
                        "empty build folder for the device tables and the ngspice half, kept afterwards (default: a "
                        "new folder under the build folder, removed after a run that succeeds)");
    command->add_option("--out", out, "report whose speed section is written")->capture_default_str();
    command->callback([&options] {
        Config config = options.load();
        const Corner &corner = config.corner(corner_name);
        if (!corner.aged)
            throw InputError("corner " + corner_name + " is not an aged corner");
        const Corner &base = config.corner(corner.base);
        Kit kit = load_kit(config);
        CellSpec spec = load_cell_spec(config, cell_name);
        CellTables base_tables = load_tables(config, base.name, cell_name);
        fs::path stage_file = sensitivity.empty() ? config.root / "sensitivity" / corner.name / (cell_name + ".json")
                                                  : fs::path(sensitivity);
        solver::SpeedRun screening;
        solver::read_screening(stage_file, screening);

        // a build folder that no cache entry can be in
        fs::path folder = scratch;
        if (scratch.empty()) {
            fs::create_directories(config.build);
            std::string pattern = (config.build / "bench-solver-XXXXXX").string();
            if (!mkdtemp(pattern.data()))
                throw RunError("cannot make a scratch folder under " + config.build.string());
            folder = pattern;
        } else if (fs::exists(folder) && !fs::is_empty(folder)) {
            throw InputError("--scratch " + scratch + " is not empty, so its cache could serve the ngspice half");
        }
        Config fresh = config;
        fresh.build = fs::absolute(folder);
        std::cout << "haste bench-solver: ngspice and device tables in " << fresh.build.string() << "\n";

        solver::SpeedRun run = solver::speed_run(fresh, base, spec, kit.cell(cell_name), base_tables, kit.header,
                                                 config.jobs, cpu);
        if (scratch.empty())
            fs::remove_all(folder);
        run.stage_file = sensitivity.empty() ? fs::relative(stage_file, config.root).string() : sensitivity;
        run.stage_transients = screening.stage_transients;
        run.screened_transients = screening.screened_transients;

        solver::SpeedAbout about;
        about.command = "haste -j " + std::to_string(config.jobs) + " bench-solver " + cell_name + " --corner "
                      + corner.name + (cpu >= 0 ? " --cpu " + std::to_string(cpu) : "")
                      + (sensitivity.empty() ? "" : " --sensitivity " + sensitivity) + " --out " + out;
        about.commit = source_commit(config);
        about.machine = solver::machine_text();
        std::string section = solver::speed_section(run, about);
        std::string report = fs::exists(out) ? read_text(out) : "";
        write_text(out, with_section(report, solver::speed_heading, section, solver::gate_edge_heading));

        std::cout << "haste bench-solver: device tables " << run.tables_swept << " of " << run.table_geometries
                  << " geometries swept in " << seconds_text(run.table_seconds) << " with " << run.table_jobs
                  << " workers, before the clock\n";
        std::cout << "haste bench-solver: ngspice " << run.spice.transients << " transients in "
                  << seconds_text(run.spice.seconds) << ", solver " << run.solver.transients << " in "
                  << seconds_text(run.solver.seconds) << ", ratio " << run.ratio() << " (processor time "
                  << seconds_text(run.spice.processor_seconds) << " and " << seconds_text(run.solver.processor_seconds)
                  << ", ratio " << run.processor_ratio() << ")\n";
        for (bool delay : {true, false})
            if (const solver::SpeedPoint *worst = run.worst(delay))
                std::cout << "haste bench-solver: worst " << (delay ? "delay" : "transition") << " difference "
                          << 1e3 * worst->error(delay) << " ps of " << 1e3 * worst->reference(delay) << " ps, "
                          << worst->edge << " at " << worst->slew << " ns and " << worst->load << " pF, "
                          << worst->device << " " << 1e3 * worst->shift << " mV\n";
        for (auto &speed : run.constraints)
            std::cout << "haste bench-solver: " << speed.kind << " bisection, ngspice " << speed.spice.transients
                      << " trials in " << seconds_text(speed.spice.seconds) << ", solver " << speed.solver.transients
                      << " in " << seconds_text(speed.solver.seconds) << ", values " << 1e3 * speed.spice_value
                      << " and " << 1e3 * speed.solver_value << " ps" << (speed.failure.empty() ? "" : ", failed: ")
                      << speed.failure << "\n";
        if (!run.constraints.empty())
            std::cout << "haste bench-solver: constraint bisections ratio " << run.constraint_ratio() << "\n";
        std::cout << "haste bench-solver: screening saved " << run.screened_transients << " solver transients of "
                  << run.stage_transients + run.screened_transients << " in " << run.stage_file
                  << ", not in the ratio\n";
        std::cout << "haste bench-solver: " << run.failures() << " solver failures, report " << out << "\n";
    });
});

}
