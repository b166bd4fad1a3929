#include "core/json_file.h"
#include "core/config.h"
#include "core/error.h"

namespace haste {

nlohmann::json read_json(const std::filesystem::path &file)
{
    std::string text = read_text(file);
    try {
        return nlohmann::json::parse(text);
    } catch (const nlohmann::json::parse_error &error) {
        throw InputError(file.string() + ": " + error.what());
    }
}

void write_json(const std::filesystem::path &file, const nlohmann::json &json)
{
    write_text(file, json.dump(1) + "\n");
}

}
