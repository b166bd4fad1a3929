#include "stress/states.h"
#include "core/cell_spec.h"
#include "core/error.h"

#include <set>

#include "core/toml_file.h"

namespace haste {

namespace {

const char *const roles[] = {"data", "clock", "scan_enable", "reset", "reset_low", "set", "set_low"};

double probability(const toml::table &table, const char *key, const std::string &where)
{
    auto value = table[key].value<double>();
    if (!value)
        throw InputError(where + ": '" + key + "' is missing or not a number");
    if (!(*value >= 0 && *value <= 1))
        throw InputError(where + ": '" + key + "' is " + std::to_string(*value) + ", not a probability");
    return *value;
}

void only_keys(const toml::table &table, const std::set<std::string> &keys, const std::string &where)
{
    for (auto &[key, node] : table) {
        (void)node;
        if (!keys.count(std::string(key.str())))
            throw InputError(where + ": unknown key '" + std::string(key.str()) + "'");
    }
}

}

Step write_step(const std::string &text, int value)
{
    std::string filled = text;
    for (size_t at = filled.find("=v"); at != std::string::npos; at = filled.find("=v", at))
        filled.replace(at + 1, 1, std::to_string(value));
    return parse_step(filled);
}

bool known_role(const std::string &role)
{
    for (auto *known : roles)
        if (role == known)
            return true;
    return false;
}

double high_probability(const std::string &role, const StressState &state)
{
    if (role == "data")
        return state.data_high;
    if (role == "clock")
        return state.clock_duty;
    if (role == "scan_enable")
        return state.scan_enable;
    if (role == "reset" || role == "set")
        return state.reset_or_set_asserted;
    if (role == "reset_low" || role == "set_low")
        return 1 - state.reset_or_set_asserted;
    throw InputError("unknown pin role '" + role + "'");
}

StressStates read_stress_states(const fs::path &file)
{
    toml::table root = read_toml(file);
    StressStates result;

    auto assumption = root["assumption"].value<std::string>();
    if (!assumption || assumption->empty())
        throw InputError(file.string() + ": 'assumption' is missing; the pins' independence must be stated");
    result.assumption = *assumption;

    auto *states = root["state"].as_array();
    if (!states || states->empty())
        throw InputError(file.string() + ": no [[state]] entries");
    std::set<std::string> names;
    for (auto &entry : *states) {
        auto *table = entry.as_table();
        if (!table)
            throw InputError(file.string() + ": a [[state]] is not a table");
        auto name = (*table)["name"].value<std::string>();
        if (!name || name->empty())
            throw InputError(file.string() + ": a [[state]] has no name");
        std::string where = file.string() + ": state " + *name;
        if (!names.insert(*name).second)
            throw InputError(where + " is given twice");
        only_keys(*table, {"name", "stored_one", "clock_duty", "data_high", "reset_or_set_asserted", "scan_enable"}, where);

        StressState state;
        state.name = *name;
        state.stored_one = probability(*table, "stored_one", where);
        state.clock_duty = probability(*table, "clock_duty", where);
        state.data_high = probability(*table, "data_high", where);
        state.reset_or_set_asserted = probability(*table, "reset_or_set_asserted", where);
        state.scan_enable = probability(*table, "scan_enable", where);
        result.states.push_back(state);
    }
    return result;
}

std::map<std::string, CellStress> read_cell_stress(const fs::path &file)
{
    toml::table root = read_toml(file);
    auto *cells = root["cell"].as_table();
    if (!cells || cells->empty())
        throw InputError(file.string() + ": no [cell.NAME] tables");

    std::map<std::string, CellStress> result;
    for (auto &[key, node] : *cells) {
        CellStress cell;
        cell.cell = std::string(key.str());
        std::string where = file.string() + ": cell " + cell.cell;
        auto *table = node.as_table();
        if (!table)
            throw InputError(where + " is not a table");
        only_keys(*table, {"pins", "write", "stored"}, where);

        auto *pins = (*table)["pins"].as_table();
        if (!pins || pins->empty())
            throw InputError(where + ": 'pins' must map every input to its role");
        for (auto &[pin, role_node] : *pins) {
            auto role = role_node.value<std::string>();
            if (!role || !known_role(*role))
                throw InputError(where + ": pin " + std::string(pin.str()) + " has no known role (data, clock, scan_enable, reset, reset_low, set or set_low)");
            cell.roles[std::string(pin.str())] = *role;
        }

        if (auto *write = (*table)["write"].as_array()) {
            for (auto &step : *write) {
                auto text = step.value<std::string>();
                if (!text)
                    throw InputError(where + ": a write step is not a string");
                for (int value : {0, 1}) {
                    Step parsed;
                    try {
                        parsed = write_step(*text, value);
                    } catch (const InputError &error) {
                        throw InputError(where + ": " + error.what());
                    }
                    for (auto &[pin, level] : parsed) {
                        (void)level;
                        if (!cell.roles.count(pin))
                            throw InputError(where + ": write step '" + *text + "' drives " + pin + ", which has no role");
                    }
                }
                cell.write.push_back(*text);
            }
            auto stored = (*table)["stored"].value<std::string>();
            if (!stored || stored->empty())
                throw InputError(where + ": 'stored' must name the output that shows the written value");
            if (cell.roles.count(*stored))
                throw InputError(where + ": 'stored' names input " + *stored);
            cell.stored = *stored;
        } else if ((*table)["write"] || (*table)["stored"]) {
            throw InputError(where + ": 'write' must be a list of steps, given together with 'stored'");
        }
        result[cell.cell] = cell;
    }
    return result;
}

const CellStress &find_cell_stress(const std::map<std::string, CellStress> &cells, const std::string &cell, const fs::path &file)
{
    auto found = cells.find(cell);
    if (found == cells.end())
        throw InputError(file.string() + ": no [cell." + cell + "] table");
    return found->second;
}

}
