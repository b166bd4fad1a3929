#include <iostream>
#include <optional>
#include <string>
#include <vector>

#include "commands/command.h"
#include "core/error.h"
#include "report/runtime.h"

namespace haste {

static RegisterCommand report_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("report", "write a short report from recorded runs");
    command->require_subcommand(1);

    auto *runtime = command->add_subcommand("runtime", "transients and wall time of each stage, from build/runtime.jsonl");
    static std::string out;
    static std::string run;
    static std::optional<double> check_seconds;
    runtime->add_option("--out", out, "report file")->required();
    runtime->add_option("--run", run, "the run that made the records, as it should be named")->required();
    runtime->add_option("--check-seconds", check_seconds, "make check's own wall time, to show what no row holds");
    static std::vector<std::string> further;
    runtime->add_option("--further", further,
                        "configured cells outside the CI sample, whose gates have budgets of their own");
    runtime->callback([&options] {
        Config config = options.load();
        write_text(out, runtime_report(runtime_records(config), run, check_seconds, further));
        std::cout << "haste report runtime: " << out << "\n";
    });

    auto *record = command->add_subcommand("record", "add a stage that is no haste command to build/runtime.jsonl");
    static std::string stage;
    static double seconds = -1;
    record->add_option("--stage", stage, "install and build, unit tests or signoff")->required();
    record->add_option("--seconds", seconds, "its wall time")->required();
    record->callback([&options] {
        Config config = options.load();
        record_stage(config, stage, seconds);
    });
});

}
