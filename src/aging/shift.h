#pragma once

#include <map>
#include <string>

#include "core/config.h"
#include "kit/kit.h"

namespace haste {

fs::path shift_file(const Config &config, const std::string &corner, const std::string &cell);
fs::path aged_netlist_file(const Config &config, const std::string &corner, const std::string &cell);

// the netlist file: a comment line naming the command, then the shifted subcircuit
std::string netlist_text(const CellNetlist &cell, const std::string &corner, const std::map<std::string, double> &shifts);

}
