#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "core/config.h"
#include "core/table.h"

namespace haste {

// every value in library units: ns, pF, pJ (internal energy), pW (leakage)

struct PinData {
    std::string name;
    std::string direction;            // input or output
    double rise_capacitance = 0;      // inputs only
    double fall_capacitance = 0;
};

struct ArcData {
    std::string pin;                  // output pin
    std::string related_pin;
    std::string timing_type;          // combinational, rising_edge, clear, preset, ...
    std::string timing_sense;         // positive_unate, negative_unate, non_unate
    std::string when;                 // empty where the arc holds in every state
    // "cell_rise", "rise_transition", "cell_fall", "fall_transition"
    std::map<std::string, Table2> tables;
    // "rise_power", "fall_power": internal energy per output edge
    std::map<std::string, Table2> energy;
    // per output edge ("rise", "fall"), the index of the side state that gives each point's value
    std::map<std::string, std::vector<std::vector<int>>> side_state;
    // per output edge, the simulator whose probes chose the grid: "ngspice", or "solver" with ngspice's values
    std::map<std::string, std::string> grid_chosen_by;
};

// internal energy of an input toggle that leaves the outputs still, over input slew
struct InputEnergy {
    std::string pin;
    std::string when;
    std::vector<double> index;
    std::vector<double> rise_energy;
    std::vector<double> fall_energy;
};

struct LeakageState {
    std::string when;
    double power = 0;
};

// one constraint table; index_2 is empty for a pulse width, whose rows then hold one value each
struct ConstraintTable {
    std::vector<double> index1;       // constrained pin slew, ns
    std::vector<double> index2;       // related pin slew, ns
    std::vector<std::vector<double>> values;
    // per point, the index of the stimulus state that gave the value
    std::vector<std::vector<int>> state;
    // every stimulus state's own values, by state, row and column; an aged corner starts from them
    std::vector<std::vector<std::vector<double>>> state_values;

    bool pulse() const { return index2.empty(); }
    void check() const;
};

struct ConstraintData {
    std::string pin;                  // constrained pin
    std::string related_pin;
    std::string timing_type;          // setup_falling, hold_falling, recovery_falling, removal_falling, min_pulse_width
    // "rise_constraint", "fall_constraint"
    std::map<std::string, ConstraintTable> tables;
    // the corner whose netlist was bisected, so that tables copied to another corner are not written
    std::string corner;
};

struct CellTables {
    std::string cell;
    std::string corner;
    std::vector<PinData> pins;
    std::vector<ArcData> arcs;
    std::vector<InputEnergy> input_energy;
    std::vector<LeakageState> leakage;
    std::vector<ConstraintData> constraints;
    long constraint_transients = 0;
    // constraint bisections that started from a predicted bracket, and those whose bracket held the boundary
    long predicted_brackets = 0;
    long held_brackets = 0;
    // how the tables were made, such as "ngspice" or "equation (4) on typ_1p20V_125C"
    std::string method;
    long transients = 0;

    const PinData &pin(const std::string &name) const;
    const ArcData &arc(const std::string &pin, const std::string &related_pin, const std::string &timing_type) const;
};

void to_json(nlohmann::json &json, const CellTables &tables);
void from_json(const nlohmann::json &json, CellTables &tables);

fs::path tables_file(const Config &config, const std::string &corner, const std::string &cell);
CellTables load_tables(const Config &config, const std::string &corner, const std::string &cell);
void save_tables(const Config &config, const CellTables &tables);

}
