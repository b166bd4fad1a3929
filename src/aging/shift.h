#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "bti/bti.h"
#include "core/config.h"
#include "kit/kit.h"
#include "stress/enumerate.h"

namespace haste {

struct DeviceShift {
    std::string device;
    bool pmos = false;
    std::string gate;
    std::map<std::string, double> alpha;
    std::map<std::string, double> shift;
    // the largest shift over the stress states, which the netlist applies
    double envelope = 0;
    std::string worst_state;
};

struct CellShift {
    std::string cell;
    std::string corner;
    bool aged = false;
    double vstress = 0;
    double temp = 0;
    double years = 0;
    bool extrapolated = false;
    std::string note;
    std::vector<DeviceShift> devices;

    std::map<std::string, double> shifts() const;
};

CellShift fresh_shift(const CellNetlist &cell, const Corner &corner);
CellShift aged_shift(const CellNetlist &cell, const Corner &corner, const std::vector<StateStress> &states, const BtiModel &model);

// the state with the largest shift; ties keep the first
std::pair<std::string, double> largest_shift(const std::vector<std::pair<std::string, double>> &shifts);

nlohmann::json shift_record(const CellShift &shift);

fs::path shift_file(const Config &config, const std::string &corner, const std::string &cell);
// every device's shift as the corner's netlist applies it
std::map<std::string, double> read_shift_file(const Config &config, const std::string &corner, const CellNetlist &cell);
fs::path aged_netlist_file(const Config &config, const std::string &corner, const std::string &cell);

// the netlist file: a comment line naming the command, then the shifted subcircuit
std::string netlist_text(const CellNetlist &cell, const std::string &corner, const std::map<std::string, double> &shifts);

}
