#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/cell_spec.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste {

// a loop of stages that holds a value; a deck sets node and driven, the output of the stage that node drives
struct StorageLoop {
    std::vector<std::string> nets;
    std::string node;
    std::string driven;
};

// internal nets that drive no gate, such as the node between two series devices
std::vector<std::string> stack_nets(const CellNetlist &cell);

// for every net that drives a gate, the nets that its stages drive, reached through stack nets
std::map<std::string, std::vector<std::string>> stage_outputs(const CellNetlist &cell);

std::vector<StorageLoop> storage_loops(const CellNetlist &cell);

// switch-level levels after the steps, applied in order: 1, 0, or -1 where a net is left unknown
std::map<std::string, int> switch_levels(const CellNetlist &cell, const Stimulus &steps);

// the state that a deck sets by its DC operating point
struct OperatingState {
    std::map<std::string, int> inputs;
    std::map<std::string, int> nodeset;       // both nets of every storage loop
    std::map<std::string, int> expected;      // every net that drives a gate, and every output
    std::string text;                         // names the state in errors
};

OperatingState operating_state(const CellNetlist &cell, const std::vector<std::string> &outputs,
                               const Stimulus &steps);

// the cell as its devices see it; the series threshold sources of a shifted netlist are folded away, and each one's
// dv as its device sees it (positive weakens) goes into shifts when given
CellNetlist netlist_of(const std::string &subckt, const std::string &cell,
                       std::map<std::string, double> *shifts = nullptr);

// every VBTI_ source of a subcircuit as the dv that its device sees (positive weakens), by device name
std::map<std::string, double> gate_shifts(const std::string &subckt, const std::string &cell);

// ngspice's name of a net of instance X1
std::string probe_of(const CellNetlist &cell, const std::string &net);

std::string nodeset_line(const CellNetlist &cell, const OperatingState &state, double vdd);

// every expected net, named s<point>n<k> for check_state: at time zero of a transient, or after an op
std::string state_measures(const CellNetlist &cell, const OperatingState &state, size_t point,
                           std::vector<std::string> &names, bool transient = true);

// every expected net within 10% of its rail at the operating point; a miss names the net and the state
void check_state(const OperatingState &state, const Measurement &values, size_t point, double vdd,
                 const std::string &label);

}
