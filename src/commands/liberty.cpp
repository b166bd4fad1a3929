#include <iostream>
#include <set>

#include "commands/command.h"
#include "core/error.h"
#include "kit/kit.h"
#include "liberty/liberty.h"

namespace haste {

static RegisterCommand liberty_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("liberty", "write the Liberty of one cell at one corner from its tables");
    static std::string cell;
    static std::string corner;
    command->add_option("cell", cell, "cell name")->required();
    command->add_option("--corner", corner, "corner name")->required();
    command->callback([&options] {
        Config config = options.load();
        Kit kit = load_kit(config);
        std::string text = cell_library(config, kit, cell, corner, "haste liberty " + cell + " --corner " + corner);
        fs::path file = cell_liberty_file(config, corner, cell);
        write_text(file, text);
        std::cout << "haste liberty: " << file.string() << "\n";
    });
});

// each argument is a per-cell file, or a cell name whose file is taken from build/liberty
static RegisterCommand merge_command([](CLI::App &app, Options &options) {
    auto *command = app.add_subcommand("merge", "merge per-cell Liberty files of one corner into one library");
    static std::string corner;
    static std::string out;
    static std::vector<std::string> cells;
    command->add_option("--corner", corner, "corner name")->required();
    command->add_option("--out", out, "merged library file")->required();
    command->add_option("cells", cells, "cell names or per-cell Liberty files, in library order")->required();
    command->callback([&options] {
        Config config = options.load();
        config.corner(corner);
        Kit kit = load_kit(config);

        std::string invocation = "haste merge --corner " + corner + " --out " + out;
        for (auto &cell : cells)
            invocation += " " + fs::path(cell).stem().string();

        std::vector<std::string> groups;
        std::set<std::string> seen;
        for (auto &argument : cells) {
            bool is_file = argument.find('/') != std::string::npos || fs::path(argument).extension() == ".lib";
            fs::path file = is_file ? fs::path(argument) : cell_liberty_file(config, corner, argument);
            std::string text = read_text(file);
            std::string name = read_library_name(text, file);
            if (name != library_name(corner))
                throw InputError(file.string() + ": library " + name + " is not of corner " + corner);
            auto found = read_cell_groups(text, file);
            if (found.size() != 1)
                throw InputError(file.string() + ": holds " + std::to_string(found.size()) + " cells, not one");
            if (!is_file && found[0].first != argument)
                throw InputError(file.string() + ": holds cell " + found[0].first + ", not " + argument);
            if (!seen.insert(found[0].first).second)
                throw InputError("cell " + found[0].first + " is given twice");
            groups.push_back(found[0].second);
        }

        std::string header = library_header(kit.header, config.corner(corner), provenance(config, invocation));
        write_text(out, library_text(header, groups));
        std::cout << "haste merge: " << groups.size() << " cells into " << out << "\n";
    });
});

}
