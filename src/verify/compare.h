#pragma once

#include <cmath>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "aging/sensitivity.h"
#include "characterise/arc_sim.h"
#include "constraints/constrain.h"
#include "constraints/sensitivity.h"
#include "core/cell_spec.h"
#include "core/config.h"
#include "kit/kit.h"
#include "spice/runner.h"
#include "stress/states.h"

namespace haste {

// a model value that misses its bound; the command exits non-zero
class GateMiss : public std::runtime_error {
public:
    explicit GateMiss(const std::string &message) : std::runtime_error(message) {}
};

struct Bound {
    double relative = 0;
    double absolute = 0;              // ns

    double limit(double direct) const;
};

const Bound timing_bound{0.05, 0.002};
// setup and hold: a flat 5 ps
const Bound constraint_bound{0.0, 0.005};

// combinational, clock to output, clear, preset, and setup or hold for constraint arcs
std::string arc_class(const std::string &timing_type);
bool constraint_class(const std::string &name);
Bound bound_for(const std::string &name);

// the methods judged against the direct runs; logical effort is not built yet
enum class Method { model, solver };

const char *method_name(Method method);

struct ComparedPoint {
    std::string cell;
    std::string state;
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string output;               // rise or fall
    std::string quantity;             // delay, transition, or constraint
    double slew = 0;                  // ns; the constrained pin's slew for a constraint
    double related_slew = 0;          // ns, constraints only
    double load = 0;                  // pF, delay and transition only
    int side_state = 0;               // for a constraint, the stimulus state that gave the direct value
    double fresh = 0;                 // direct at the base corner, ns
    double direct = 0;                // direct on the shifted netlist, ns
    double model = 0;                 // equation (4), ns
    double solver = NAN;              // the transient solver on the same netlist and stimulus, ns
    std::string solver_failure;       // why the solver gave no value
    bool served = false;              // the solver serves the edge or check at the corner

    bool constraint() const { return quantity == "constraint"; }
    double value(Method method = Method::model) const { return method == Method::model ? model : solver; }
    double error(Method method = Method::model) const { return value(method) - direct; }
    double limit() const { return bound_for(arc_class(timing_type)).limit(direct); }
    // fraction of the bound taken by the error; a method without a value takes infinity
    double used(Method method = Method::model) const;
    bool passes(Method method = Method::model) const;
    std::string arc() const;
};

// per group, the point where the method takes the largest fraction of its bound; ties keep the first, and the solver
// is ranked on the points that it serves alone
std::map<std::string, size_t> worst_by(const std::vector<ComparedPoint> &points,
                                       const std::function<std::string(const ComparedPoint &)> &group,
                                       Method method = Method::model);

// indices of the points where the method misses, the solver's on the points it serves; an empty list cannot pass and
// throws
std::vector<size_t> misses(const std::vector<ComparedPoint> &points, Method method = Method::model);

// indices of the points that the solver does not serve and misses; they are listed and never fail
std::vector<size_t> unserved_misses(const std::vector<ComparedPoint> &points);

// one line naming a point and the method's value, error and bound, or the solver's reason where it failed
std::string miss_line(const ComparedPoint &point, Method method);

// equation (4) at one point: the base value plus each kept device's interpolated sensitivity times its shift
double equation_four(double fresh, const EdgeSensitivity &edge, const std::string &quantity,
                     const std::map<std::string, double> &shifts, double slew, double load);

// nearest entry of a sorted axis; a tie takes the lower
size_t nearest_index(const std::vector<double> &axis, double value);

// held-out states must differ from every build state, by name and by probabilities
StressStates read_held_out(const fs::path &file, const StressStates &build);

// each held-out state's device shifts, weighed from the cell's enumerated logic states
std::map<std::string, std::map<std::string, double>> held_out_shifts(const Config &config, const CellNetlist &cell,
                                                                     const Corner &corner, const StressStates &states);

// the solver's values of edge requests at a corner, each request on its own subcircuit; a point that the solver cannot
// finish takes NaN values and its reason in failed, per request and point
using EdgeSolver = std::function<std::vector<std::vector<PointResult>>(
    const Corner &corner, const std::vector<EdgeRequest> &requests, std::vector<std::vector<std::string>> &failed)>;

struct CellComparison {
    std::vector<ComparedPoint> points;
    long transients = 0;
    long cached = 0;
    long solver_transients = 0;
    double solver_seconds = 0;        // wall time of the solver's edge runs
    long predicted_brackets = 0;
    long held_brackets = 0;
    SolverTally solver;
};

// delay and transition at each point, fresh and in each held-out state in ngspice; in each state the solver runs the
// aged requests too, and without a solver every point is a solver failure
CellComparison compare_cell(Runner &runner, const Config &config, const Kit &kit, const Corner &corner,
                            const std::string &cell, const StressStates &states, const std::vector<ArcPoint> &points,
                            const CellSensitivity &sensitivity, const EdgeSolver &solver = {});

CellSensitivity read_sensitivity(const fs::path &file, const std::string &cell, const Corner &corner);

// the named held-out states in the file's order; an empty list takes them all
StressStates select_states(const StressStates &held_out, const std::vector<std::string> &names);

// setup, hold, recovery and removal; pulse widths are not compared
std::vector<const ConstraintSpec *> compared_constraints(const CellSpec &spec);

// cell, corner and base must match the run, and every compared table must have slopes
ConstraintSensitivity read_constraint_sensitivity(const fs::path &file, const CellSpec &spec, const Corner &corner);

// every compared table at each pair of slews, fresh and in each state bisected directly in every stimulus state
// with a solver, each bisection that it serves starts from the solver's own on the same netlist, and the solver's
// aged value is the largest of its own bisections over the stimulus states; every_entry bisects the aged entries that
// solver leaves out, for a value that is judged and never used
// with largest_state_only each point is bisected in the one stimulus state whose base value is the largest there,
// the state that its written value and its constraint sensitivity follow
CellComparison compare_constraints(Runner &runner, const Config &config, const Kit &kit, const Corner &corner,
                                   const std::string &cell, const StressStates &states,
                                   const std::vector<double> &slews, const ConstraintSensitivity &sensitivity,
                                   const SolverBisector &solver = {}, const SolverBisector &every_entry = {},
                                   bool largest_state_only = false);

// the stimulus states of a point that are bisected: every one, or the one of the largest base value
std::vector<size_t> compared_states(const std::vector<double> &base_values, bool largest_state_only);

// the solver's value of one constraint point from its brackets of the point's stimulus states: the largest centre in
// s, or the first failure's reason; a bracket with neither fails with the entry's label
struct SolverValue {
    double value = NAN;               // ns
    size_t state = 0;
    std::string failure;
};
SolverValue largest_bracket(const std::vector<SolverBracket> &brackets, const std::vector<PlacedBisection> &entries,
                            size_t begin, size_t end);

struct ComparisonRun {
    std::string command;
    std::string commit;
    std::string states;
    std::string constraint_states;
    std::vector<std::string> largest_state_cells;   // constraints compared in the largest stimulus state alone
    long transients = 0;
    long cached = 0;
    long solver_transients = 0;
    double solver_seconds = 0;
    std::string backend;              // of the sensitivities, as config/haste.toml names it
    std::string points_file;
    int jobs = 0;
    double seconds = 0;
};

// the summary, with the worst points of each method per class, arc and state, and the table of every point
struct ComparisonReport {
    std::string summary;
    std::string points;
};

ComparisonReport comparison_report(const std::vector<ComparedPoint> &points, const ComparisonRun &run);

}
