#pragma once

#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "aging/sensitivity.h"
#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "solver/gate.h"
#include "spice/runner.h"

namespace haste::solver {

// share of an entry's bound that the sensitivities may take; the rest is left for the curvature of equation (4)
constexpr double sensitivity_share = 0.5;

// ngspice sensitivities that the gate compares with, one file per cell
constexpr const char *reference_folder = "tests/cases/sensitivity_reference";
constexpr const char *reference_target = "make sensitivity-reference";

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

    double limit() const;
    double used() const { return error / limit(); }
    bool passes() const;
};

struct SensitivityGateRun {
    std::vector<SensitivityPoint> points;
    std::map<std::string, long> transients;              // solver, per cell
    std::map<std::string, double> seconds;               // solver, summed over workers, per cell
};

struct SensitivityGateCell {
    const Corner *base = nullptr;
    CellSpec spec;
    CellNetlist cell;
    CellTables base_tables;
    CellSensitivity reference;
    std::map<std::string, double> largest_shift;
};

// the reference file of a cell: made for the corner, every edge by ngspice, and measured from today's decks
CellSensitivity read_reference(const fs::path &file, const std::string &cell, const Corner &corner,
                               const std::string &deck_hash);

// every arc edge at the 3 by 3 sub-grid, every device differenced in the solver on jobs threads, against the reference
void check_sensitivity(Runner &runner, const LibertyHeader &header, const SensitivityGateCell &cell,
                       const std::set<std::string> &unserved, int jobs, SensitivityGateRun &run);

// per group, the point that takes the largest fraction of its bound; ties keep the first
std::map<std::string, size_t> worst_sensitivity(const std::vector<SensitivityPoint> &points,
                                                const std::function<std::string(const SensitivityPoint &)> &group);

constexpr const char *sensitivity_heading = "## Sensitivities against ngspice";

std::string describe(const SensitivityPoint &point);
std::string sensitivity_section(const SensitivityGateRun &run);

}
