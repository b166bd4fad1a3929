#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "core/config.h"

namespace haste {

// one step of a stimulus: input levels applied together, such as {{"GATE", 0}, {"D", 1}}
using Step = std::vector<std::pair<std::string, int>>;
using Stimulus = std::vector<Step>;

struct EdgeSpec {
    std::string output;               // rise or fall
    std::string input;                // rise or fall of the related pin
    std::vector<Stimulus> states;     // side states; the slowest is kept per point
};

struct ArcSpec {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::string when;
    std::vector<EdgeSpec> edges;
};

struct InputEnergySpec {
    std::string pin;
    std::string when;
    Stimulus rise;                    // the pin rises after these steps
    Stimulus fall;
};

struct LeakageSpec {
    std::string when;
    Stimulus steps;
};

// a setup, hold, recovery, removal or pulse width check of one input
struct ConstraintEdgeSpec {
    std::string edge;                 // rise or fall of the constrained pin; for a pulse, its leading edge
    std::vector<Stimulus> states;     // steps before the trial; the largest value is kept per point
    // the last this many states are a hold's switching states, read from the edge's own switching list
    size_t switching = 0;

    bool switches(size_t state) const { return state < states.size() && state + switching >= states.size(); }
};

// the edge of a pin that starts a timed trial's delay
struct DelayStart {
    std::string pin;
    std::string edge;                 // rise or fall
};

struct ConstraintSpec {
    std::string pin;
    std::string related_pin;          // the pin itself for min_pulse_width
    std::string timing_type;          // setup_falling, hold_falling, recovery_falling, removal_falling, ...
    std::string output;               // the output that judges each trial
    std::optional<DelayStart> delay_from;   // without it the constrained pin's own edge
    std::vector<ConstraintEdgeSpec> edges;
};

struct LatchSpec {
    std::string state;
    std::string state_n;
    std::string enable;
    std::string data_in;
    std::string clear;
    std::string preset;
};

struct FlipFlopSpec {
    std::string state;
    std::string state_n;
    std::string next_state;
    std::string clocked_on;
    std::string clear;
    std::string preset;
};

// Liberty's test_cell: the cell's function with scan off, and each scan pin's signal_type
struct TestCellSpec {
    std::string next_state;
    std::map<std::string, std::string> signal_type;
};

struct CellSpec {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;
    std::vector<std::string> clock_pins;
    int dc_iterations = 0;            // ngspice's itl1 for the operating point, where its default is too few
    bool nodeset_every_net = false;   // every known net in the .nodeset, not the storage loops alone
    bool has_latch = false;
    LatchSpec latch;
    bool has_ff = false;
    FlipFlopSpec ff;
    std::map<std::string, std::string> nextstate_type;   // input pin to Liberty's nextstate_type
    bool has_test_cell = false;
    TestCellSpec test_cell;
    std::vector<ArcSpec> arcs;
    std::vector<InputEnergySpec> input_energy;
    std::vector<LeakageSpec> leakage;
    std::vector<ConstraintSpec> constraints;

    bool stores() const { return has_latch || has_ff; }
};

// the related pin's edge that a timing type names: rise, fall, or empty for a pulse width
std::string related_edge(const std::string &timing_type);

Step parse_step(const std::string &text);
std::map<std::string, CellSpec> read_cell_specs(const fs::path &file);
CellSpec load_cell_spec(const Config &config, const std::string &cell);

}
