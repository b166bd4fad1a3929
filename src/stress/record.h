#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "core/config.h"
#include "kit/kit.h"
#include "stress/enumerate.h"
#include "stress/states.h"

namespace haste {

nlohmann::json stress_record(const CellNetlist &cell, const Corner &corner, const StressStates &states,
                             const std::vector<CombinationLevels> &levels, const std::vector<StateStress> &weighed);

// the per-state alphas of a stress file, which must cover exactly the cell's devices
std::vector<StateStress> read_stress_record(const fs::path &file, const CellNetlist &cell);

// the enumerated logic states of a stress file, so that other stress states can be weighed without ngspice
std::vector<CombinationLevels> read_stress_levels(const fs::path &file, const CellNetlist &cell);

}
