#pragma once

#include <cmath>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/tables.h"
#include "constraints/constrain.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste {

// central difference step on the offset or pulse width, seconds
constexpr double offset_step = 2e-12;

// the simulators that a sensitivity file can come from
inline bool known_backend(const std::string &name) { return name == "ngspice" || name == "solver"; }

// sensitivities of one constraint table at every point of its grid, in ns/V
struct ConstraintSlopes {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string table;                // rise_constraint or fall_constraint
    // "delay" (tau - 1.1 tau_ref, s), "output" (distance from the rail less 10%, V), or "by state" where the state
    // at each point decides
    std::string margin;
    std::vector<double> index1;
    std::vector<double> index2;       // empty for a pulse width
    std::vector<std::vector<double>> offset;      // the base value, ns
    std::vector<std::vector<int>> state;
    std::vector<std::vector<double>> margin_slope;  // dg/dT, per ns; not a number where a trial crossed a cliff
    // "implicit", or "differenced" where the implicit form refused for the reason given
    std::vector<std::vector<std::string>> form;
    std::vector<std::vector<std::string>> refusal;
    std::map<std::string, std::vector<std::vector<double>>> devices;
    // dT/dVth of every device at the first and last points, screened ones included
    std::map<std::string, double> first;
    std::map<std::string, double> last;
    std::vector<std::string> screened;
};

struct ConstraintSensitivity {
    std::string cell;
    std::string corner;
    std::string base;
    std::string command;
    std::string backend;              // ngspice or solver
    std::vector<ConstraintSlopes> tables;
    long differenced_points = 0;
    long transients = 0;
};

// one table point: its job in the state that sets the constraint, the bisected offset and the devices to measure
struct SlopePoint {
    ConstraintJob job;
    double offset = 0;                // s
    std::vector<std::string> devices;
};

struct PointSlopes {
    double margin_slope = std::nan("");           // dg/dT, per ns
    std::map<std::string, double> slopes;         // dT/dVth, ns/V
    std::string refusal;                          // why the implicit form does not stand, empty where it does
    bool differenced = false;
};

// the slopes of every point of one batch
using SlopeMeasure
    = std::function<std::vector<PointSlopes>(const std::vector<SlopePoint> &points, const std::string &stage)>;

// the implicit form at every point, in one batch; where a trial crosses a cliff or a slope leaves its linear range
// the point has its reason and no slopes
std::vector<PointSlopes> implicit_slopes(Runner &runner, const Corner &base, const CellSpec &spec,
                                         const CellNetlist &cell, const LibertyHeader &header,
                                         const std::vector<SlopePoint> &points, const std::string &stage);

// the differenced form: two direct bisections under differenced_rule at plus and minus one step on each device
std::vector<std::map<std::string, double>> differenced_slopes(const TrialSimulator &simulate, const Corner &base,
                                                              const CellSpec &spec, const CellNetlist &cell,
                                                              const LibertyHeader &header,
                                                              const std::vector<SlopePoint> &points,
                                                              const std::string &stage);
std::vector<std::map<std::string, double>> differenced_slopes(Runner &runner, const Corner &base,
                                                              const CellSpec &spec, const CellNetlist &cell,
                                                              const LibertyHeader &header,
                                                              const std::vector<SlopePoint> &points,
                                                              const std::string &stage);

// the implicit form linearises the margin over the offset step alone, so a slope whose 20 mV step moves the offset
// further than that is refused with this reason; empty where it stands
std::string linear_range(double slope, const std::string &what);

// dT/dVth = -(dg/dVth) / (dg/dT), from central differences of the margin at the bisected offset
// where a shifted trial crosses a capture cliff the margin has no derivative, and the slope is instead the difference
// of two direct bisections at plus and minus one step, under differenced_rule
double implicit_slope(double margin_slope_vth, double margin_slope_offset, const std::string &what);

// ngspice: the implicit form, and the differenced form in ngspice where the implicit one refuses
SlopeMeasure spice_slopes(Runner &runner, const Corner &base, const CellSpec &spec, const CellNetlist &cell,
                          const LibertyHeader &header);
// the solver: the differenced form at every point
SlopeMeasure solver_slopes(const TrialSimulator &simulate, const Corner &base, const CellSpec &spec,
                           const CellNetlist &cell, const LibertyHeader &header);

// every point of every table, the devices screened at each table's first and last points; transients are left
// for the caller to count
ConstraintSensitivity measure_constraint_sensitivity(const SlopeMeasure &measure_points, const std::string &backend,
                                                     const Corner &base, const CellNetlist &cell, const CellSpec &spec,
                                                     const CellTables &base_tables);

// the ngspice backend, its transients counted
ConstraintSensitivity measure_constraint_sensitivity(Runner &runner, const Corner &base, const CellSpec &spec,
                                                     const CellNetlist &cell, const CellTables &base_tables,
                                                     const LibertyHeader &header);

// sum over devices of the bilinear slope at the point times the device's shift, in ns
double constraint_shift(const ConstraintSensitivity &sensitivity, const std::string &pin, const std::string &timing_type,
                        const std::string &table, double constrained_slew, double related_slew,
                        const std::map<std::string, double> &shifts);

// equation (4) for a constraint: the base table's value plus constraint_shift, in ns
double constraint_at(const CellTables &base_tables, const ConstraintSensitivity &sensitivity, const std::string &pin,
                     const std::string &timing_type, const std::string &table, double constrained_slew,
                     double related_slew, const std::map<std::string, double> &shifts);

void to_json(nlohmann::json &json, const ConstraintSensitivity &sensitivity);
void from_json(const nlohmann::json &json, ConstraintSensitivity &sensitivity);

}
