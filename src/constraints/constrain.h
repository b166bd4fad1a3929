#pragma once

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <tuple>
#include <vector>

#include "characterise/tables.h"
#include "constraints/bisect.h"
#include "constraints/trial.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste {

inline const char *const constraint_template = "CONSTRAINT_4x4";
inline const char *const pulse_template = "mpw_CONSTRAINT_4x4";

// one point of one constraint table in one stimulus state
struct ConstraintJob {
    const ConstraintSpec *constraint = nullptr;
    size_t edge = 0;
    size_t state = 0;
    size_t row = 0;
    size_t column = 0;
    double constrained_slew = 0;      // ns
    double related_slew = 0;

    TrialRequest at(double offset, const std::string &subckt = "") const;
    // how the job's trials are judged, from its stimulus state
    Check check() const;
};

// "rise_constraint" or "fall_constraint"
std::string constraint_table_name(const ConstraintEdgeSpec &edge);

// index grid of one constraint table, ns
struct ConstraintGrid {
    std::vector<double> rows;         // constrained pin slew
    std::vector<double> columns;      // related pin slew; empty for a pulse width
};

// every table's grid by the index of its constraint in the cell and of its edge
using ConstraintGrids = std::map<std::pair<size_t, size_t>, ConstraintGrid>;

// the kit's constraint grids for every table of the cell
ConstraintGrids kit_grids(const CellSpec &spec, const LibertyHeader &header);

// the grids of written tables, every table of the cell present
ConstraintGrids written_grids(const CellSpec &spec, const CellTables &tables);

// every point of every table in every state, on the kit's constraint grids
std::vector<ConstraintJob> constraint_jobs(const CellSpec &spec, const LibertyHeader &header);

// the same on the given grids
std::vector<ConstraintJob> constraint_jobs(const CellSpec &spec, const ConstraintGrids &grids);

// reference delay of every timed job; keep jobs get none
std::vector<double> reference_delays(const TrialSimulator &simulate, const Corner &corner, const CellSpec &spec,
                                     const LibertyHeader &header, const std::vector<ConstraintJob> &jobs,
                                     const std::string &stage);

// the trial at a job's reference offset on the given subcircuit, or none for a keep job
std::optional<TrialRequest> reference_request(const ConstraintJob &job, const Thresholds &levels,
                                              const std::string &subckt);

// the reference trial's delay; its output must switch
double reference_delay(const TrialValues &trial, const TrialRequest &request, double vdd, const std::string &what);

// whether each trial passes its job's criterion
std::vector<bool> judge_trials(const std::vector<ConstraintJob> &jobs, const std::vector<size_t> &job_of,
                               const std::vector<TrialValues> &values, const std::vector<double> &references,
                               double vdd, const CellSpec &spec);

// prediction of a point from the bisected points of its own table, s
// inside the table it is v(i, j-1) + v(i-1, j) - v(i-1, j-1), on the first row or column the one neighbour, and
// point (0, 0) has none
std::optional<double> grid_prediction(const std::vector<std::vector<std::optional<double>>> &done, size_t row,
                                      size_t column);

// a constraint table of the base corner's tables, with a value table for each stimulus state of its edge
const ConstraintTable &base_table(const CellTables &base, const ConstraintSpec &constraint, size_t edge);

// every job's value in its own stimulus state on the base corner, s
std::vector<double> base_predictions(const std::vector<ConstraintJob> &jobs, const CellTables &base);

// bisects every job, the judge's trials naming jobs by index
// a job with a solver centre starts solver_margin either side of it, and the others from a prediction
// without base tables a point is predicted from its table's points already bisected, so that the tables go in waves
// of row + column, all tables together; with them every point is predicted from the base, all in one wave
std::vector<BisectionResult> bisect_jobs(const std::vector<ConstraintJob> &jobs,
                                         const std::vector<BisectionStart> &starts, const CellTables *base,
                                         const BatchJudge &judge,
                                         const std::vector<std::optional<double>> &centres = {});

// one bisection of a job on a subcircuit of its own ("" takes the call's), from its own start
struct PlacedBisection {
    ConstraintJob job;
    std::string subckt;
    BisectionStart start;
};

// the solver's own bisection of one entry from the full bracket: its passing end, or why it has none
// an entry whose check or corner the solver does not serve is not bisected
struct SolverBracket {
    bool served = false;
    std::optional<double> centre;     // s
    std::string failure;
};

// the solver's bracket of each entry at the corner, in order; entries without a subcircuit of their own take subckt
using SolverBisector = std::function<std::vector<SolverBracket>(
    const Corner &corner, const std::string &subckt, const std::vector<PlacedBisection> &entries)>;

// how the solver started a stage's bisections
struct SolverTally {
    long centred = 0;                 // brackets around the solver's own value
    long held = 0;                    // of those, the brackets that held the boundary at the first try
    long failures = 0;                // served entries started from today's prediction instead
    std::vector<std::string> failed;  // each failed entry and its reason
    double farthest = 0;              // s, ngspice's passing end from the solver's centre, the largest of any entry
};

// the solver's centre of each entry, none where it does not serve the entry or failed on it; without a solver none
std::vector<std::optional<double>> solver_centres(const SolverBisector &solver, const Corner &corner,
                                                  const std::string &subckt,
                                                  const std::vector<PlacedBisection> &entries, SolverTally &tally);

// the same from brackets that the solver already gave, one per entry
std::vector<std::optional<double>> bracket_centres(const std::vector<SolverBracket> &brackets,
                                                   const std::vector<PlacedBisection> &entries, SolverTally &tally);

// counts the centred brackets that held, and keeps the largest distance of ngspice's value from the solver's
void count_held(const std::vector<std::optional<double>> &centres, const std::vector<BisectionResult> &results,
                SolverTally &tally);

// bisects every entry together under the rule, each capture or pulse judged against a reference delay measured on
// its own subcircuit
std::vector<BisectionResult> bisect_placed(const TrialSimulator &simulate, const Corner &corner, const CellSpec &spec,
                                           const LibertyHeader &header, const std::vector<PlacedBisection> &entries,
                                           const BisectionRule &rule, const std::string &stage);

// the same in ngspice decks, the entries without a subcircuit of their own on subckt
std::vector<BisectionResult> bisect_placed(Runner &runner, const Corner &corner, const CellSpec &spec,
                                           const std::string &subckt, const LibertyHeader &header,
                                           const std::vector<PlacedBisection> &entries, const BisectionRule &rule,
                                           const std::string &stage);

// a setup, hold, recovery or removal interval gains its midpoint where the probe's largest value over the states
// misses the interpolation of its neighbours by more than half of the 5 ps bound, as a delay interval does at 2% or
// 1 ps against 5% or 2 ps; a pulse-width interval takes the delay rule itself, ns
constexpr double constraint_refine_limit = 0.0025;

// two levels on every interval that misses, and a third on those that still miss
constexpr int constraint_refine_levels = 3;

bool constraint_misses(double probed, double interpolated);

// a job by its table, state and slews
using JobKey = std::tuple<size_t, size_t, size_t, double, double>;
JobKey key_of(const CellSpec &spec, const ConstraintJob &job);

// a probe's value, s, from the solver or, where it does not serve the check or failed, from ngspice; with the
// solver's own bracket, which later centres the ngspice bisection of a chosen point
struct ProbedValue {
    double value = 0;
    SolverBracket solver;
};

// every job's probe, in order
using ConstraintProbe = std::function<std::vector<ProbedValue>(const std::vector<ConstraintJob> &jobs)>;

struct ChosenGrids {
    ConstraintGrids grids;
    std::map<JobKey, SolverBracket> probed;
    // a probe of the last level's new intervals that still misses, with its size
    std::vector<std::string> residual;
    long probes = 0;                  // bisections
};

// every table refined from the kit's grids on the largest value over its states
ChosenGrids choose_constraint_grids(const CellSpec &spec, const LibertyHeader &header, const ConstraintProbe &probe);

struct ConstraintRun {
    std::vector<ConstraintData> constraints;
    long predicted_brackets = 0;
    long held_brackets = 0;
    SolverTally solver;
    ConstraintGrids grids;
    std::vector<std::string> residual;
    long probes = 0;
};

// bisected constraints of every table on the given subcircuit; the largest value over the states is kept
// an aged corner needs its base corner's tables, and a fresh corner takes none
// with a solver, each job that it serves starts from the solver's own bisection
ConstraintRun characterise_constraints(Runner &runner, const Corner &corner, const CellSpec &spec,
                                       const std::string &subckt, const LibertyHeader &header, const CellTables *base,
                                       const SolverBisector &solver = {});

// an aged corner's constraints from committed tables of the same cell and corner, in place of its bisections; every
// table must lie on the grid of the base corner's tables, which a fresh bisection would take
std::vector<ConstraintData> committed_constraints(const CellSpec &spec, const std::string &corner,
                                                  const CellTables &committed, const CellTables &base);

// a zeroed table for every edge and stimulus state of every check, on the given grid (pulse widths on rows alone)
std::vector<ConstraintData> empty_constraint_tables(const CellSpec &spec, const std::string &corner,
                                                    const std::vector<double> &rows,
                                                    const std::vector<double> &columns,
                                                    const std::vector<double> &pulse_rows);

// the same, each table on its own grid
std::vector<ConstraintData> empty_constraint_tables(const CellSpec &spec, const std::string &corner,
                                                    const ConstraintGrids &grids);

// the largest of the candidates and its index; ties keep the first
std::pair<double, size_t> largest(const std::vector<double> &candidates);

// each table's written values and states from the largest of its states' own values
void take_largest_states(std::vector<ConstraintData> &constraints);

}
