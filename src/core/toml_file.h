#pragma once

#include <filesystem>

#include <toml++/toml.hpp>

namespace haste {

// a missing file or a syntax error fails with the file and line
toml::table read_toml(const std::filesystem::path &file);

}
