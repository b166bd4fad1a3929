#include <iostream>

#include "bti/stepping.h"
#include "commands/command.h"
#include "core/error.h"
#include "liberty/liberty.h"

namespace haste {

static RegisterCommand bti_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("bti", "step the BTI stress and recovery equations cycle by cycle beside the envelope");
    static std::string out;
    static std::string corner_name;
    command->add_option("--out", out, "report file")->required();
    command->add_option("--corner", corner_name, "aged corner whose conditions are used (default: the only aged corner)");
    command->callback([&options] {
        Config config = options.load();

        // aged corner
        const Corner *corner = nullptr;
        if (!corner_name.empty()) {
            corner = &config.corner(corner_name);
        } else {
            for (auto &candidate : config.corners) {
                if (!candidate.aged)
                    continue;
                if (corner)
                    throw InputError("more than one aged corner is configured; name one with --corner");
                corner = &candidate;
            }
            if (!corner)
                throw InputError("no aged corner is configured");
        }

        std::string line = "haste bti --out " + out;
        if (!corner_name.empty())
            line += " --corner " + corner_name;
        write_text(out, stepping_report(config.bti_coefficients, *corner, line, source_commit(config)));
        std::cout << "haste bti: " << out << "\n";
    });
});

}
