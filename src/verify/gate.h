#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "solver/arc.h"
#include "spice/runner.h"

namespace haste::solver {

// one quantity at one point of one arc edge
struct EdgePoint {
    std::string cell;
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string output;               // rise or fall
    std::string quantity;             // delay or transition
    double slew = 0;                  // ns
    double load = 0;                  // pF
    int side_state = 0;
    bool served = true;

    std::string edge() const { return cell + " " + related_pin + "-" + pin + " " + timing_type + " " + output; }
};

struct MissCount {
    size_t all = 0;
    size_t served = 0;
};

template <typename Point>
MissCount count_misses(const std::vector<Point> &points)
{
    MissCount count;
    for (auto &point : points)
        if (!point.passes()) {
            ++count.all;
            count.served += point.served ? 1 : 0;
        }
    return count;
}

struct GatePoint : EdgePoint {
    std::string corner;
    double reference = 0;             // ngspice, ns
    double solver = 0;                // ns
    std::string failure;              // why the solver gave no value
    std::string excursion_node;
    double excursion = 0;             // V outside the rails
    double excursion_level = 0;       // V

    double error() const { return solver - reference; }
    double limit() const;
    bool passes() const;
    double used() const { return std::fabs(error()) / limit(); }
};

// where the reference of each sub-grid point comes from: the corner's tables, or direct ngspice runs of its netlist
struct GateCell {
    const Corner *corner = nullptr;
    CellSpec spec;
    std::string subckt;
    CellTables tables;                // the corner's tables, or the base's for an aged corner, for side states
    bool direct = false;
};

struct SolverCost {
    long transients = 0;
    double seconds = 0;               // summed over workers
    long evaluations = 0;
    long time_points = 0;
};

struct GateRun {
    std::vector<GatePoint> points;
    long solver_transients = 0;
    double solver_seconds = 0;        // summed over workers
    std::map<std::string, SolverCost> cost;              // per cell
    std::map<std::string, double> table_seconds;         // per cell
    std::map<std::string, long> table_decks;             // per cell, swept and not cached
    std::map<std::string, long> table_geometries;        // per cell
    long spice_transients = 0;
    long spice_cached = 0;
    double solver_wall_seconds = 0;   // wall time of the solver's runs, all cells
};

// one cell at one corner of the gate
struct GateTarget {
    std::string cell;
    const Corner *corner = nullptr;
};

// pairs named as CELL@CORNER, or else each of cells (default: the configured cells) at each of corners (default: the
// corners where the solver chooses grids and brackets); given pairs exclude cells and corners
std::vector<GateTarget> gate_targets(const Config &config, const std::vector<std::string> &cells,
                                     const std::vector<std::string> &corners, const std::vector<std::string> &pairs);

// the netlist and tables of each target's corner, and the base tables of an aged one; a missing file fails, naming
// every missing file, before any run
void require_gate_inputs(const Config &config, const std::vector<GateTarget> &targets);

// every arc edge at the 3 by 3 sub-grid of the kit's delay grid, solved on jobs threads and compared
void check_cell(Runner &runner, const LibertyHeader &header, const GateCell &cell, const std::set<std::string> &unserved,
                int jobs, GateRun &run);

struct GateReport {
    std::string command;
    std::string commit;
    int jobs = 0;
    double seconds = 0;
};

// points, misses and the largest fraction of the bound at one corner; a failed solver run is worse than any error
struct CornerSummary {
    std::set<std::string> cells;
    size_t values = 0;
    size_t missed_served = 0;
    double worst = 0;
    bool failed = false;
};
std::map<std::string, CornerSummary> corner_summaries(const std::vector<GatePoint> &points);

std::string gate_report(const GateRun &run, const GateReport &about);
constexpr const char *gate_edge_heading = "## Worst per arc edge";

// one line per point, as the command prints them
std::string describe(const GatePoint &point);

}
