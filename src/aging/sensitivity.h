#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/arc_sim.h"
#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste {

// central difference step on each device's series source, volts
constexpr double sensitivity_step = 0.020;
// a device is measured beyond the centre only if its sensitivity times this shift reaches the floor
constexpr double screening_shift = 0.100;
constexpr double screening_floor = 0.05e-3;

// sensitivities of one output edge of one arc, on a sub-grid, per device, in ns/V and pJ/V
struct EdgeSensitivity {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string output;
    std::vector<double> index1;
    std::vector<double> index2;
    std::vector<std::vector<int>> state;
    // device -> "delay", "transition", "energy"
    std::map<std::string, std::map<std::string, Table2>> devices;
    // device -> delay sensitivity at the sub-grid centre, for every device including screened ones
    std::map<std::string, double> centre;
    std::vector<std::string> screened;
};

struct CellSensitivity {
    std::string cell;
    std::string corner;
    std::string base;
    std::string command;
    double step = sensitivity_step;
    std::vector<EdgeSensitivity> edges;
    long transients = 0;
};

bool screened_out(double delay_sensitivity, double transition_sensitivity);

// first, middle and last entries of an axis
std::vector<double> sub_grid(const std::vector<double> &axis);

// position of a value on a table axis; throws when the axis lacks it
size_t find_index(const std::vector<double> &axis, double value);

// the side state that the tables chose at each sub-grid point of one output edge
std::vector<std::vector<int>> sub_grid_states(const ArcData &data, const std::string &output,
                                              const std::vector<double> &slews, const std::vector<double> &loads);

// one batch of requests, each on its own shifted subcircuit, with results per request and per point
using EdgeSimulator = std::function<std::vector<std::vector<PointResult>>(const std::vector<EdgeRequest> &requests,
                                                                          const std::string &stage)>;

// screening at the sub-grid's centre, then the other eight points for every kept device, in two batches
CellSensitivity measure_sensitivity(const EdgeSimulator &simulate, const CellSpec &spec, const CellNetlist &cell,
                                    const CellTables &base_tables, const LibertyHeader &header);

// the same in ngspice decks at the base corner
CellSensitivity measure_sensitivity(Runner &runner, const Corner &base, const CellSpec &spec, const CellNetlist &cell,
                                    const CellTables &base_tables, const LibertyHeader &header);

// equation (4): every delay, transition and energy entry of the base tables plus the sum of sensitivity times shift
CellTables apply_sensitivity(const CellTables &base_tables, const CellSensitivity &sensitivity,
                             const std::map<std::string, double> &shifts, const std::string &corner);

void to_json(nlohmann::json &json, const CellSensitivity &sensitivity);
void from_json(const nlohmann::json &json, CellSensitivity &sensitivity);

}
