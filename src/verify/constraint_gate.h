#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "solver/trial.h"

namespace haste::solver {

// setup, hold, recovery, removal and pulse widths alike, ns
constexpr double constraint_bound = 5e-3;

// one grid corner of one constraint table, the largest over its stimulus states
struct ConstraintGatePoint {
    std::string corner;
    std::string cell;
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string table;                // rise_constraint or fall_constraint
    double constrained_slew = 0;      // ns
    double related_slew = 0;          // ns, 0 for a pulse width
    int reference_state = 0;
    int solver_state = 0;
    double reference = 0;             // the written table, ns
    double solver = 0;                // ns
    std::string failure;              // why the solver gave no value
    bool served = true;

    std::string check() const { return cell + " " + pin + " " + timing_type + " " + table; }
    double error() const { return solver - reference; }
    bool passes() const;
};

struct ConstraintGateRun {
    std::vector<ConstraintGatePoint> points;
    std::shared_ptr<TrialCost> cost = std::make_shared<TrialCost>();
};

// every check of a cell at the corners of its grid, each stimulus state bisected from the full bracket in the solver
// on subckt, against the corner's written tables
void check_constraints(const Config &config, const Corner &corner, const LibertyHeader &header, const CellSpec &spec,
                       const std::string &subckt, const CellTables &written, const DeviceFactory &factory,
                       const std::set<std::string> &unserved, int jobs, ConstraintGateRun &run);

// the point of largest error of each check at each corner, by "corner check"; a failed point is the largest
std::map<std::string, size_t> worst_per_check(const std::vector<ConstraintGatePoint> &points);

// one line per point, as the command prints them
std::string describe(const ConstraintGatePoint &point);

constexpr const char *constraint_heading = "## Constraints";
std::string constraint_section(const ConstraintGateRun &run);

}
