#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/cell_spec.h"
#include "core/config.h"

namespace haste {

struct StressState {
    std::string name;
    double stored_one = 0;
    double clock_duty = 0;
    double data_high = 0;
    double reset_or_set_asserted = 0;
    double scan_enable = 0;
};

struct StressStates {
    std::vector<StressState> states;
    // how the pin probabilities combine, printed with every result
    std::string assumption;
};

// how a cell's own pins are driven: the role of each input, and the steps that store a value
struct CellStress {
    std::string cell;
    std::map<std::string, std::string> roles;
    // each step as PIN=0, PIN=1 or PIN=v, where v is the value being stored
    std::vector<std::string> write;
    // the output that shows the stored value once written
    std::string stored;

    bool has_state() const { return !write.empty(); }
};

StressStates read_stress_states(const fs::path &file);
std::map<std::string, CellStress> read_cell_stress(const fs::path &file);
const CellStress &find_cell_stress(const std::map<std::string, CellStress> &cells, const std::string &cell, const fs::path &file);

// a write step with v replaced by the stored value
Step write_step(const std::string &text, int value);

bool known_role(const std::string &role);
double high_probability(const std::string &role, const StressState &state);

}
