#include <iostream>

#include "commands/command.h"
#include "core/error.h"

namespace haste {

std::vector<CommandSetup> &commands()
{
    static std::vector<CommandSetup> all;
    return all;
}

Config Options::load() const
{
    Config loaded = load_config(config);
    if (jobs > 0)
        loaded.jobs = jobs;
    if (!launcher.empty())
        loaded.launcher = launcher;
    if (!tables.empty())
        loaded.tables = fs::absolute(tables);
    return loaded;
}

}

int main(int argc, char **argv)
{
    CLI::App app("haste: BTI-aged Liberty for SG13G2 sequential cells");
    haste::Options options;
    app.add_option("--config", options.config, "configuration file")->capture_default_str();
    app.add_option("-j,--jobs", options.jobs, "ngspice workers (default: the configuration's, else every core)");
    app.add_option("--launcher", options.launcher, "command prefix for each ngspice run, such as 'srun -n1 -c1'");
    app.add_option("--tables", options.tables, "folder of the characterised tables, CORNER/CELL.json (default: build/tables)");
    app.require_subcommand(1);
    for (auto &setup : haste::commands())
        setup(app, options);

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError &error) {
        return app.exit(error);
    } catch (const haste::InputError &error) {
        std::cerr << "haste: error: " << error.what() << "\n";
        return 2;
    } catch (const haste::RunError &error) {
        std::cerr << "haste: run failed: " << error.what() << "\n";
        return 3;
    } catch (const std::exception &error) {
        std::cerr << "haste: error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
