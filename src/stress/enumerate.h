#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "core/config.h"
#include "kit/kit.h"
#include "spice/runner.h"
#include "stress/states.h"

namespace haste {

// one logic state of a cell: a level on every input and, for a cell with a state, the stored value
struct Combination {
    std::vector<std::pair<std::string, int>> pins;
    int stored = -1;

    std::string describe() const;
};

struct CombinationLevels {
    Combination combination;
    // every net of the cell but the supplies, in volts, at the end of the hold
    std::map<std::string, double> voltages;
};

struct StateStress {
    std::string state;
    // probability of each gate-driving net being high
    std::map<std::string, double> high;
    // probability of each device being under stress
    std::map<std::string, double> alpha;
};

std::vector<Combination> combinations(const CellNetlist &cell, const CellStress &stress);

// every net of the cell but the supplies, in port order and then device order
std::vector<std::string> probed_nets(const CellNetlist &cell);

Deck state_deck(const std::string &deck_template, const CellNetlist &cell, const CellStress &stress,
                const Combination &combination, const Corner &corner);

// the levels of one run; a gate-driving net between 10% and 90% of vdd, or a stored value that was not written, fails
CombinationLevels read_levels(const CellNetlist &cell, const CellStress &stress, const Combination &combination,
                              const Measurement &measurement, double vdd);
void check_levels(const CellNetlist &cell, const CombinationLevels &levels, double vdd);

std::vector<CombinationLevels> enumerate_states(const Config &config, Runner &runner, const CellNetlist &cell,
                                                const CellStress &stress, const Corner &corner);

StateStress weigh(const CellNetlist &cell, const CellStress &stress, const std::vector<CombinationLevels> &levels,
                  const StressState &state, double vdd);

double device_alpha(const Device &device, double gate_high);

fs::path stress_file(const Config &config, const std::string &cell);
fs::path state_deck_file(const Config &config);

}
