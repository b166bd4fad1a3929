#pragma once

#include <functional>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "characterise/state.h"
#include "core/config.h"
#include "spice/runner.h"
#include "verify/liberty_reader.h"

namespace haste::verify {

// written value plus and minus this must pass and fail
constexpr double check_margin = 0.5e-12;

// between grid points the table must hold the specification's bound, and a miss is bisected to the resolution
constexpr double constraint_bound = 5e-12;
constexpr double pulse_bound_share = 0.05;
constexpr double pulse_bound_floor = 2e-12;
constexpr double bisection_resolution = 0.1e-12;

// the pass criteria of doc/method.rst
constexpr double rail_limit = 0.1;    // of vdd
constexpr double delay_limit = 1.1;   // of the reference delay

// 20% to 80% of a straight ramp
constexpr double slew_share = 0.6;

enum class Criterion { capture, keep, pulse };

Criterion criterion_of(const std::string &timing_type);

// timing and load named in decks/constraint_check.sp, in seconds and farads
struct DeckTiming {
    double quiet = 0;                 // from time zero to the trial's first edge
    double half_period = 0;
    double settle = 0;
    double reference = 0;
    double clearance = 0;
    double sample = 0;                // before the trial, inside the quiet time
    double tail = 0;
    double load = 0;
};

DeckTiming read_deck_timing(const std::string &deck_text);

// input levels set together; the first step sets every input
using Levels = std::vector<std::pair<std::string, int>>;

// the inputs sit at their levels after the steps from time zero, and the deck sets the rest by its operating point
struct CheckState {
    std::vector<Levels> steps;
    int stored = 0;                   // output level that the steps leave
    Criterion criterion = Criterion::keep;
};

// a flip-flop's hold also judges a state with the opposite value stored as a capture, so the criterion is per state;
// a capture or pulse delay runs from the trigger's first edge after the trial starts
struct CheckDefinition {
    TableName name;                   // cell left empty
    std::string output;
    bool pin_rises = false;           // constrained edge, or the leading edge of a pulse
    std::string trigger;
    bool trigger_rises = false;
    std::vector<CheckState> states;   // the written value is the largest over these
};

// the checks of a cell; empty for a cell without constraints, an error for an unknown cell
std::vector<CheckDefinition> check_definitions(const std::string &cell);

// output levels of one trial in volts, and the delay in seconds
struct TrialWave {
    double start = 0;                 // just before the trial's first edge
    double high = 0;                  // over the judged window
    double low = 0;
    double final = 0;                 // at the end of the window
    std::optional<double> delay;      // constrained (or leading) edge to the output's first crossing
};

// the output must start within the rail limit of the stored level, else the state was not set up
void check_start(const TrialWave &wave, int stored, double vdd, const std::string &what);

bool passes(Criterion criterion, const TrialWave &wave, int stored, double vdd, double reference_delay);

// piecewise-linear inputs of one trial and its measurement times, in seconds and fractions of vdd
struct TrialLayout {
    std::vector<std::pair<std::string, std::vector<std::pair<double, double>>>> waves;
    double trial_start = 0;
    double window_start = 0;
    double window_end = 0;
    double stop = 0;
};

// offset is related minus constrained 50% point for setup and recovery, its reverse for hold and removal,
// and the 50% to 50% width for a pulse; ramps are whole 0 to vdd times. The timing type sets the order of the
// edges and the state's criterion the judged window.
TrialLayout lay_out_trial(const DeckTiming &timing, const CheckDefinition &check, size_t state, double pin_ramp,
                          double related_ramp, double offset);

double reference_offset(const DeckTiming &timing, Criterion criterion, double pin_ramp, double related_ramp);

struct StateVerdict {
    Criterion criterion = Criterion::keep;
    bool above = false;               // passes at written + margin
    bool below = false;               // passes at written - margin
    std::optional<double> reference;  // s
    std::optional<double> delay_above;
    std::optional<double> delay_below;
};

// the delay that a capture or pulse state is judged against, 0 for a keep state; the reference trial must switch and
// settle, else the run fails
double reference_delay(const CheckState &state, const std::optional<TrialWave> &reference, double vdd,
                       const std::string &label);

// one state's trials at written + margin and - margin
StateVerdict judge_state(const CheckState &state, const TrialWave &above, const TrialWave &below,
                         const std::optional<TrialWave> &reference, double vdd, const std::string &label);

struct PointResult {
    TableName name;
    size_t row = 0;
    size_t column = 0;
    double pin_slew = 0;              // ns
    double related_slew = 0;          // ns; the pin's own for a pulse
    double written = 0;               // ns
    double margin = check_margin;     // s
    std::vector<StateVerdict> states;

    bool passes_above() const;        // every state passes
    bool fails_below() const;         // some state fails
    bool ok() const { return passes_above() && fails_below(); }
};

struct CheckRequest {
    Corner corner;
    std::string cell;
    std::string subckt;               // the netlist that holds the cell's subcircuit
    fs::path deck;                    // decks/constraint_check.sp
    size_t row = 0;
    size_t column = 0;
    int dc_iterations = 0;            // the cell's itl1 from its description, 0 for ngspice's default
    bool nodeset_every_net = false;   // the cell's description asks for every known net in the .nodeset
};

// the parts of every trial deck of one cell and corner
struct CheckFrame {
    std::string template_text;        // decks/constraint_check.sp
    DeckTiming timing;
    Corner corner;
    std::string cell;
    std::string subckt;
    std::vector<std::string> ports;
    CellNetlist netlist;              // as its devices see it
    int dc_iterations = 0;
    bool nodeset_every_net = false;
};

CheckFrame check_frame(const CheckRequest &request);

// the DC operating point that sets a state; the check's output is among the expected nets
OperatingState operating_state_of(const CheckFrame &frame, const CheckDefinition &check, size_t state);

// one trial; the deck requires the output's values and every expected net of the operating point
Deck trial_deck(const CheckFrame &frame, const CheckDefinition &check, const OperatingState &state,
                const TrialLayout &layout, const std::string &label, double offset);

// every constraint table that the cell's checks name, at one grid point; the library must hold exactly those
std::vector<PointResult> check_cell(Runner &runner, const LibertyGroup &library, const CheckRequest &request);

// the given checks only, at one grid point
std::vector<PointResult> check_tables(Runner &runner, const LibertyGroup &library, const CheckRequest &request,
                                      std::vector<CheckDefinition> checks);

std::string describe(const PointResult &point);

// one trial of one state of a check at a pair of slews in ns and an offset in s
struct TrialSpec {
    size_t check = 0;
    size_t state = 0;
    double pin_slew = 0;
    double related_slew = 0;
    double offset = 0;
    std::string kind;                 // names the trial in its label
};

// every trial in one run; each output must start at its state's stored level and each operating point must hold
std::vector<TrialWave> run_trials(Runner &runner, const CheckFrame &frame, const std::vector<CheckDefinition> &checks,
                                  const std::vector<TrialSpec> &trials, const std::string &stage);

// the bound in s of a table value in ns
double bound_of(const std::string &timing_type, double value);

// the --at point in ns, or the centre of each table's last interval in both axes
struct BetweenPoint {
    bool last = false;
    double constrained = 0;
    double related = 0;
};

BetweenPoint parse_between_point(const std::string &text);

// a point of the table read as OpenSTA reads it: bilinear over both slews, or linear over the pin's own slew for a
// pulse; a point outside the table's indices fails
PointResult read_between(const ConstraintTableRead &table, const TableName &name, const BetweenPoint &point,
                         const std::string &source);

// one check's trial at one offset in s
struct Probe {
    size_t check = 0;
    double offset = 0;
};

struct TrialVerdict {
    bool pass = false;
    std::optional<double> delay;      // s
    std::optional<double> reference;  // s
};

// the verdict of every state of the probed check at each probe, from one batch of runs; throws when a run fails
using TrialRun = std::function<std::vector<std::vector<TrialVerdict>>(const std::vector<Probe> &)>;

// whether each probe passes in every state; a probe's check indexes the searches
using BatchTrial = std::function<std::vector<bool>(const std::vector<Probe> &)>;

// a bracket in s whose end results are known; a bracket that does not hold a fail below a pass widens in doubling
// steps
struct BoundarySearch {
    double low = 0;
    double high = 0;
    bool low_fails = false;
    bool high_passes = false;
    std::string name;                 // for errors
};

// the smallest offset in s that passes, to the resolution, one batch per step over every search
std::vector<double> find_boundaries(std::vector<BoundarySearch> searches, const BatchTrial &trial,
                                    double resolution = bisection_resolution);

struct BetweenResult {
    PointResult point;                // the margin is the bound
    std::optional<double> boundary;   // ns; ngspice's, bisected after a miss

    bool within() const { return point.ok(); }
    double error() const;             // ps, table minus ngspice
};

// trials at each point's value plus and minus its margin, then the misses bisected together
std::vector<BetweenResult> judge_between(const std::vector<PointResult> &points, const TrialRun &run);

// every constraint table of the cell read at the point and set against ngspice; the library must hold exactly the
// tables that the cell's checks name
std::vector<BetweenResult> check_between(Runner &runner, const LibertyGroup &library, const CheckRequest &request,
                                         const BetweenPoint &point);

// the given checks only
std::vector<BetweenResult> check_between_tables(Runner &runner, const LibertyGroup &library,
                                                const CheckRequest &request, const BetweenPoint &point,
                                                std::vector<CheckDefinition> checks);

std::string describe(const BetweenResult &result);

}
