#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "characterise/deck.h"
#include "constraints/criteria.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste {

// trial timing in seconds
struct TrialTiming {
    // the output is judged until 2 ns after the last edge has finished
    static constexpr double half_period = 2e-9;
    // the reference offset or pulse width, lengthened where the ramps would not otherwise be 1 ns apart
    static constexpr double reference = 2e-9;
    static constexpr double clearance = 1e-9;
    // a capture is judged over the last nanosecond of the window
    static constexpr double settled = 1e-9;
    static constexpr double before = 0.1e-9;
    static constexpr double tail = 0.1e-9;
};

// pwl points of one trial after the steps: time in s, level as a fraction of vdd
struct Layout {
    std::vector<std::pair<double, double>> constrained;
    std::vector<std::pair<double, double>> related;     // empty for a pulse
    double window_start = 0;
    double window_end = 0;
    double stop = 0;
};

// the trial's edges, the first ramp starting at start; ramps are full 0 to vdd times in s
// a capture puts the constrained edge before the related one and the others after it, and a keep is judged from
// the start while the others are judged over the window's last nanosecond
Layout lay_out(Check check, bool constrained_rises, bool related_rises, double constrained_ramp, double related_ramp,
               double offset, double start);

double reference_offset(Check check, double constrained_ramp, double related_ramp);

// the start bracket of a check's offset
std::pair<double, double> start_offsets(Check check);

struct TrialRequest {
    const ConstraintSpec *constraint = nullptr;
    size_t edge = 0;
    size_t state = 0;
    double constrained_slew = 0;      // ns
    double related_slew = 0;          // ns; ignored for a pulse
    double offset = 0;                // s
    std::string subckt;               // empty takes the call's
    Setup setup = Setup::operating_point;
};

// the load on the constrained output, F, and the thresholds, which must give one output level for both edges
double trial_load(const LibertyHeader &header);
Thresholds trial_thresholds(const LibertyHeader &header);

// the input crossing that starts a timed trial's delay, the first after the trial starts
struct Trigger {
    std::string pin;
    bool rises = false;
    double level = 0;                 // V
};

// one trial on a frame: the drive before the trial's own points are added, its layout and its measure levels
struct TrialPlan {
    Check check = Check::capture;
    bool constrained_rises = false;
    bool related_rises = false;
    Drive drive;
    Layout layout;
    Trigger trigger;
    double out_level = 0;             // V
    double before = 0;                // s, where the output's level before the trial is taken
};

TrialPlan plan_trial(const DeckFrame &frame, const CellSpec &spec, const TrialRequest &request,
                     const Thresholds &levels, double load, const std::string &what);

// the drive's sources with the trial's points written as the numbers that the deck's parameters take
std::string trial_sources(const TrialPlan &plan, const ConstraintSpec &constraint, double vdd);

// the decks of every trial, packed by shared stimulus; each deck's values go to results, one per request
std::vector<PlannedDeck> trial_decks(const Config &config, const Corner &corner, const CellSpec &spec,
                                     const std::string &subckt, const LibertyHeader &header,
                                     const std::vector<TrialRequest> &requests, std::vector<TrialValues> &results);

// runs every trial in one batch, packed into decks of trials that share their stimulus
std::vector<TrialValues> run_trials(Runner &runner, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                                    const LibertyHeader &header, const std::vector<TrialRequest> &requests,
                                    const std::string &stage);

std::string trial_label(const CellSpec &spec, const TrialRequest &request);

// one batch of trials, results in request order, from ngspice decks or the solver
using TrialSimulator
    = std::function<std::vector<TrialValues>(const std::vector<TrialRequest> &requests, const std::string &stage)>;

// run_trials on the given subcircuit, which a request without its own takes
TrialSimulator spice_trials(Runner &runner, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                            const LibertyHeader &header);

}
