#include "aging/shift.h"
#include "aging/netlist.h"
#include "core/error.h"
#include "core/json_file.h"

namespace haste {

std::map<std::string, double> CellShift::shifts() const
{
    std::map<std::string, double> result;
    for (auto &device : devices)
        result[device.device] = device.envelope;
    return result;
}

CellShift fresh_shift(const CellNetlist &cell, const Corner &corner)
{
    if (corner.aged)
        throw InputError("corner " + corner.name + " is aged and needs the stress states");
    CellShift result;
    result.cell = cell.name;
    result.corner = corner.name;
    result.temp = corner.temp;
    result.extrapolated = extrapolated(corner.temp);
    result.note = "fresh corner, every VBTI source at 0 V";
    for (auto &device : cell.devices) {
        DeviceShift entry;
        entry.device = device.name;
        entry.pmos = device.pmos;
        entry.gate = device.gate;
        result.devices.push_back(entry);
    }
    return result;
}

std::pair<std::string, double> largest_shift(const std::vector<std::pair<std::string, double>> &shifts)
{
    if (shifts.empty())
        throw InputError("no stress states to take the largest shift over");
    auto worst = shifts.front();
    for (auto &entry : shifts)
        if (entry.second > worst.second)
            worst = entry;
    return worst;
}

CellShift aged_shift(const CellNetlist &cell, const Corner &corner, const std::vector<StateStress> &states, const BtiModel &model)
{
    if (!corner.aged)
        throw InputError("corner " + corner.name + " is not aged");
    if (!(corner.years > 0))
        throw InputError("aged corner " + corner.name + " has no lifetime in years");
    if (states.empty())
        throw InputError(cell.name + ": no stress states for " + corner.name);

    CellShift result;
    result.cell = cell.name;
    result.corner = corner.name;
    result.aged = true;
    result.vstress = corner.vdd;
    result.temp = corner.temp;
    result.years = corner.years;
    result.extrapolated = extrapolated(corner.temp);
    result.note = model.note;

    double lifetime = seconds_in_years(corner.years);
    for (auto &device : cell.devices) {
        const BtiCoefficients &coefficients = model.for_device(device.pmos);
        DeviceShift entry;
        entry.device = device.name;
        entry.pmos = device.pmos;
        entry.gate = device.gate;
        std::vector<std::pair<std::string, double>> per_state;
        for (auto &state : states) {
            auto found = state.alpha.find(device.name);
            if (found == state.alpha.end())
                throw InputError(cell.name + ": stress state " + state.state + " has no alpha for " + device.name);
            double shift = envelope_shift(coefficients, corner.vdd, corner.temp, found->second, lifetime);
            entry.alpha[state.state] = found->second;
            entry.shift[state.state] = shift;
            per_state.emplace_back(state.state, shift);
        }
        auto [worst, envelope] = largest_shift(per_state);
        entry.worst_state = worst;
        entry.envelope = envelope;
        result.devices.push_back(entry);
    }
    return result;
}

nlohmann::json shift_record(const CellShift &shift)
{
    nlohmann::json devices = nlohmann::json::object();
    for (auto &device : shift.devices) {
        nlohmann::json entry = {{"type", device.pmos ? "pmos" : "nmos"}, {"gate", device.gate}, {"shift", device.envelope}};
        if (shift.aged) {
            entry["mechanism"] = device.pmos ? "NBTI" : "PBTI";
            entry["alpha"] = device.alpha;
            entry["shift_per_state"] = device.shift;
            entry["worst_state"] = device.worst_state;
        }
        devices[device.device] = entry;
    }
    nlohmann::json record = {{"cell", shift.cell},
                             {"corner", shift.corner},
                             {"aged", shift.aged},
                             {"temp", shift.temp},
                             {"temperature_extrapolated", shift.extrapolated},
                             {"note", shift.note},
                             {"devices", devices}};
    if (shift.aged) {
        record["vstress"] = shift.vstress;
        record["years"] = shift.years;
        record["model"] = "envelope of GNOMO: Greater-than-NOMinal Vdd Operation for BTI Mitigation, Section II-A, equation (3), n = 1/6";
    }
    return record;
}

fs::path shift_file(const Config &config, const std::string &corner, const std::string &cell)
{
    return config.build / "shift" / corner / (cell + ".json");
}

std::map<std::string, double> read_shift_file(const Config &config, const std::string &corner, const CellNetlist &cell)
{
    fs::path file = shift_file(config, corner, cell.name);
    nlohmann::json record = read_json(file);
    std::map<std::string, double> shifts;
    try {
        for (auto &device : cell.devices)
            shifts[device.name] = record.at("devices").at(device.name).at("shift").get<double>();
    } catch (const nlohmann::json::exception &error) {
        throw InputError(file.string() + ": " + error.what());
    }
    return shifts;
}

fs::path aged_netlist_file(const Config &config, const std::string &corner, const std::string &cell)
{
    return config.build / "netlists" / corner / (cell + ".sp");
}

std::string netlist_text(const CellNetlist &cell, const std::string &corner, const std::map<std::string, double> &shifts)
{
    return "* haste shift " + cell.name + " --corner " + corner + "\n" + shifted_subckt(cell, shifts);
}

}
