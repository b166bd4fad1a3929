#pragma once

#include <map>
#include <string>

#include "kit/kit.h"

namespace haste {

// the cell's subcircuit with a DC source in series with every gate; shifts in volts, positive weakens
std::string shifted_subckt(const CellNetlist &cell, const std::map<std::string, double> &shifts);

std::string source_name(const Device &device);

}
