#pragma once

#include <filesystem>

#include <nlohmann/json.hpp>

namespace haste {

nlohmann::json read_json(const std::filesystem::path &file);
void write_json(const std::filesystem::path &file, const nlohmann::json &json);

}
