#pragma once

#include <functional>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "core/config.h"

namespace haste {

struct Options {
    std::string config = "config/haste.toml";
    int jobs = 0;
    std::string launcher;
    std::string tables;

    // the configuration with the command line's overrides applied
    Config load() const;
};

using CommandSetup = std::function<void(CLI::App &app, Options &options)>;

// each verb registers itself from its own file
std::vector<CommandSetup> &commands();

struct RegisterCommand {
    explicit RegisterCommand(CommandSetup setup) { commands().push_back(std::move(setup)); }
};

}
