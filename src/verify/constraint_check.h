#pragma once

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

// one state's trials at written + margin and - margin; a capture or pulse also needs its reference trial, which must
// switch and settle, else the run fails
StateVerdict judge_state(const CheckState &state, const TrialWave &above, const TrialWave &below,
                         const std::optional<TrialWave> &reference, double vdd, const std::string &label);

struct PointResult {
    TableName name;
    size_t row = 0;
    size_t column = 0;
    double pin_slew = 0;              // ns
    double related_slew = 0;          // ns; the pin's own for a pulse
    double written = 0;               // ns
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

}
