#include "core/toml_file.h"
#include "core/error.h"

namespace haste {

toml::table read_toml(const std::filesystem::path &file)
{
    if (!std::filesystem::exists(file))
        throw InputError(file.string() + ": file not found");
    try {
        return toml::parse_file(file.string());
    } catch (const toml::parse_error &error) {
        throw InputError(file.string(), static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
}

}
