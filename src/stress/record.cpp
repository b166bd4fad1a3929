#include "stress/record.h"
#include "core/error.h"
#include "core/json_file.h"

#include <algorithm>

namespace haste {

nlohmann::json stress_record(const CellNetlist &cell, const Corner &corner, const StressStates &states,
                             const std::vector<CombinationLevels> &levels, const std::vector<StateStress> &weighed)
{
    std::vector<std::string> gates = cell.gate_nets();
    std::vector<std::string> stack_nodes;
    for (auto &net : probed_nets(cell))
        if (std::find(gates.begin(), gates.end(), net) == gates.end())
            stack_nodes.push_back(net);

    nlohmann::json record;
    record["cell"] = cell.name;
    record["corner"] = corner.name;
    record["vdd"] = corner.vdd;
    record["temp"] = corner.temp;
    record["assumption"] = states.assumption;
    record["high_above"] = corner.vdd / 2;
    record["nets_not_judged"] = stack_nodes;

    nlohmann::json combinations = nlohmann::json::array();
    for (auto &entry : levels) {
        nlohmann::json pins = nlohmann::json::object();
        for (auto &[pin, level] : entry.combination.pins)
            pins[pin] = level;
        nlohmann::json item = {{"state", entry.combination.describe()}, {"pins", pins}, {"voltages", entry.voltages}};
        if (entry.combination.stored >= 0)
            item["stored"] = entry.combination.stored;
        combinations.push_back(item);
    }
    record["combinations"] = combinations;

    nlohmann::json state_list = nlohmann::json::array();
    for (size_t i = 0; i < weighed.size(); ++i) {
        const StressState &state = states.states.at(i);
        nlohmann::json devices = nlohmann::json::object();
        for (auto &device : cell.devices)
            devices[device.name] = {{"type", device.pmos ? "pmos" : "nmos"},
                                    {"gate", device.gate},
                                    {"alpha", weighed[i].alpha.at(device.name)}};
        state_list.push_back({{"name", state.name},
                              {"stored_one", state.stored_one},
                              {"clock_duty", state.clock_duty},
                              {"data_high", state.data_high},
                              {"reset_or_set_asserted", state.reset_or_set_asserted},
                              {"scan_enable", state.scan_enable},
                              {"nets", weighed[i].high},
                              {"devices", devices}});
    }
    record["states"] = state_list;
    return record;
}

std::vector<StateStress> read_stress_record(const fs::path &file, const CellNetlist &cell)
{
    nlohmann::json record = read_json(file);
    std::vector<StateStress> result;
    try {
        if (record.at("cell").get<std::string>() != cell.name)
            throw InputError(file.string() + ": written for cell " + record.at("cell").get<std::string>() + ", not " + cell.name);
        auto &states = record.at("states");
        if (!states.is_array() || states.empty())
            throw InputError(file.string() + ": no stress states");
        for (auto &entry : states) {
            StateStress state;
            state.state = entry.at("name").get<std::string>();
            state.high = entry.at("nets").get<std::map<std::string, double>>();
            auto &devices = entry.at("devices");
            if (devices.size() != cell.devices.size())
                throw InputError(file.string() + ": state " + state.state + " has " + std::to_string(devices.size())
                                 + " devices, the kit's " + cell.name + " has " + std::to_string(cell.devices.size()));
            for (auto &device : cell.devices) {
                if (!devices.contains(device.name))
                    throw InputError(file.string() + ": state " + state.state + " has no device " + device.name);
                auto &item = devices.at(device.name);
                if (item.at("type").get<std::string>() != (device.pmos ? "pmos" : "nmos") || item.at("gate").get<std::string>() != device.gate)
                    throw InputError(file.string() + ": device " + device.name + " differs from the kit's netlist; run haste stress again");
                double alpha = item.at("alpha").get<double>();
                if (!(alpha >= 0 && alpha <= 1))
                    throw InputError(file.string() + ": device " + device.name + " has alpha " + std::to_string(alpha));
                state.alpha[device.name] = alpha;
            }
            result.push_back(state);
        }
    } catch (const nlohmann::json::exception &error) {
        throw InputError(file.string() + ": " + error.what());
    }
    return result;
}

std::vector<CombinationLevels> read_stress_levels(const fs::path &file, const CellNetlist &cell)
{
    nlohmann::json record = read_json(file);
    std::vector<CombinationLevels> result;
    try {
        if (record.at("cell").get<std::string>() != cell.name)
            throw InputError(file.string() + ": written for cell " + record.at("cell").get<std::string>() + ", not " + cell.name);
        auto &combinations = record.at("combinations");
        if (!combinations.is_array() || combinations.empty())
            throw InputError(file.string() + ": no enumerated combinations");
        for (auto &item : combinations) {
            CombinationLevels levels;
            for (auto &[pin, level] : item.at("pins").items())
                levels.combination.pins.emplace_back(pin, level.get<int>());
            if (item.contains("stored"))
                levels.combination.stored = item.at("stored").get<int>();
            levels.voltages = item.at("voltages").get<std::map<std::string, double>>();
            result.push_back(levels);
        }
    } catch (const nlohmann::json::exception &error) {
        throw InputError(file.string() + ": " + error.what());
    }
    return result;
}

}
