#pragma once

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

    bool constraint() const { return quantity == "constraint"; }
    double error() const { return model - direct; }
    double limit() const { return bound_for(arc_class(timing_type)).limit(direct); }
    // fraction of the bound taken by the error
    double used() const;
    bool passes() const;
    std::string arc() const;
};

// per group, the point that takes the largest fraction of its bound; ties keep the first
std::map<std::string, size_t> worst_by(const std::vector<ComparedPoint> &points,
                                       const std::function<std::string(const ComparedPoint &)> &group);

// indices of the points that miss; an empty list cannot pass and throws
std::vector<size_t> misses(const std::vector<ComparedPoint> &points);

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

struct CellComparison {
    std::vector<ComparedPoint> points;
    long transients = 0;
    long cached = 0;
    long predicted_brackets = 0;
    long held_brackets = 0;
    SolverTally solver;
};

CellComparison compare_cell(Runner &runner, const Config &config, const Kit &kit, const Corner &corner,
                            const std::string &cell, const StressStates &states, const std::vector<ArcPoint> &points,
                            const CellSensitivity &sensitivity);

CellSensitivity read_sensitivity(const fs::path &file, const std::string &cell, const Corner &corner);

// the named held-out states in the file's order; an empty list takes them all
StressStates select_states(const StressStates &held_out, const std::vector<std::string> &names);

// setup, hold, recovery and removal; pulse widths are not compared
std::vector<const ConstraintSpec *> compared_constraints(const CellSpec &spec);

// cell, corner and base must match the run, and every compared table must have slopes
ConstraintSensitivity read_constraint_sensitivity(const fs::path &file, const CellSpec &spec, const Corner &corner);

// every compared table at each pair of slews, fresh and in each state bisected directly in every stimulus state
// with a solver, each bisection that it serves starts from the solver's own on the same netlist
CellComparison compare_constraints(Runner &runner, const Config &config, const Kit &kit, const Corner &corner,
                                   const std::string &cell, const StressStates &states,
                                   const std::vector<double> &slews, const ConstraintSensitivity &sensitivity,
                                   const SolverBisector &solver = {});

struct ComparisonRun {
    std::string command;
    std::string commit;
    std::string states;
    std::string constraint_states;
    long transients = 0;
    long cached = 0;
    int jobs = 0;
    double seconds = 0;
};

std::string comparison_report(const std::vector<ComparedPoint> &points, const ComparisonRun &run);

}
