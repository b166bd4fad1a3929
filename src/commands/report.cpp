#include <iostream>

#include "commands/command.h"
#include "core/error.h"
#include "report/runtime.h"

namespace haste {

static RegisterCommand report_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("report", "write a short report from recorded runs");
    auto *runtime = command->add_subcommand("runtime", "transients and wall time of each stage, from build/runtime.jsonl");
    static std::string out;
    static std::string run;
    runtime->add_option("--out", out, "report file")->required();
    runtime->add_option("--run", run, "the run that made the records, as it should be named")->required();
    command->require_subcommand(1);
    runtime->callback([&options] {
        Config config = options.load();
        write_text(out, runtime_report(runtime_records(config), run));
        std::cout << "haste report runtime: " << out << "\n";
    });
});

}
