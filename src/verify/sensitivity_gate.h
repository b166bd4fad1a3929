#pragma once

#include <functional>
#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "aging/sensitivity.h"
#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "verify/gate.h"
#include "spice/runner.h"

namespace haste::solver {

// share of an entry's bound that the sensitivities may take; the rest is left for the curvature of equation (4)
constexpr double sensitivity_share = 0.5;

// ngspice sensitivities that the gate compares with, one file per cell
constexpr const char *reference_folder = "tests/cases/sensitivity_reference";
constexpr const char *reference_target = "make sensitivity-reference";

// first ngspice step of the reference decks, s. The characterisation decks' 5 ps leaves about 0.2 ps of step noise in
// a short transition, which a 40 mV difference turns into about 5 ps/V, so the reference takes a tenth of it. The
// Makefile's sensitivity-reference passes the same step.
constexpr double reference_time_step = 0.5e-12;

// ns: the sum over devices of |solver - reference| times the device's largest shift (ns/V and V); a device with no
// value on one side counts as 0 there. largest names the device of the largest term.
double sensitivity_error(const std::map<std::string, double> &solver, const std::map<std::string, double> &reference,
                         const std::map<std::string, double> &largest_shift, std::string *largest = nullptr);

// the largest |shift| of each device over the aged corner's netlist and every held-out state
std::map<std::string, double> largest_shifts(const std::map<std::string, double> &build,
                                             const std::map<std::string, std::map<std::string, double>> &held_out);

struct SensitivityPoint : EdgePoint {
    double entry = 0;                 // base table, ns
    double error = 0;                 // ns, sensitivity_error
    std::string device;               // of the largest term
    std::string failure;              // why the solver gave no difference here

    double limit() const;
    double used() const { return error / limit(); }
    bool passes() const;
};

struct SensitivityGateRun {
    std::vector<SensitivityPoint> points;
    std::map<std::string, long> transients;              // solver, per cell
    std::map<std::string, double> seconds;               // solver, summed over workers, per cell
    std::map<std::string, double> wall_seconds;          // solver, per cell
};

struct SensitivityGateCell {
    const Corner *base = nullptr;
    CellSpec spec;
    CellNetlist cell;
    CellTables base_tables;
    CellSensitivity reference;
    std::map<std::string, double> largest_shift;
};

// the reference file of a cell: made for the corner, every edge by ngspice from reference_time_step, and measured
// from today's decks, whose hash deck_hash gives at the file's own step
CellSensitivity read_reference(const fs::path &file, const std::string &cell, const Corner &corner,
                               const std::function<std::string(double time_step)> &deck_hash);

// the solver's reason at each point that it could not finish, by arc edge name, slew (ns) and load (pF)
struct PointFailures {
    std::map<std::tuple<std::string, double, double>, std::string> reasons;

    // the first reason at a point stays
    void add(const std::string &edge, double slew, double load, const std::string &reason);
    std::string at(const std::string &edge, double slew, double load) const;
};

// one point per grid point and quantity of the solved edges against the reference; a failed point keeps its reason
// and no error
void judge_sensitivity(const CellSpec &spec, const CellTables &base_tables, const std::vector<EdgeSensitivity> &edges,
                       const CellSensitivity &reference, const std::map<std::string, double> &largest_shift,
                       const std::set<std::string> &unserved, const PointFailures &failures,
                       std::vector<SensitivityPoint> &points);

// every arc edge at the 3 by 3 sub-grid, every device differenced in the solver on jobs threads, against the reference
void check_sensitivity(Runner &runner, const LibertyHeader &header, const SensitivityGateCell &cell,
                       const std::set<std::string> &unserved, int jobs, SensitivityGateRun &run);

// the first point of a served arc edge where the solver failed, as describe prints it, or empty
std::string served_failure(const std::vector<SensitivityPoint> &points);

// per group, the point that takes the largest fraction of its bound; ties keep the first
std::map<std::string, size_t> worst_sensitivity(const std::vector<SensitivityPoint> &points,
                                                const std::function<std::string(const SensitivityPoint &)> &group);

constexpr const char *sensitivity_heading = "## Sensitivities against ngspice";

std::string describe(const SensitivityPoint &point);
std::string sensitivity_section(const SensitivityGateRun &run);

}
