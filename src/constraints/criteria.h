#pragma once

#include <optional>
#include <string>

#include "core/cell_spec.h"

namespace haste {

// how a check judges its trials
enum class Check {
    capture,                          // setup and recovery: the output takes the new value in time
    keep,                             // hold and removal: the output stays at its rail
    pulse,                            // pulse width: the output takes the value the pulse writes, in time
    switching,                        // hold with the opposite value stored: the output takes the new value in time
};

// the check of a timing type, which also sets the trial's orientation
Check check_of(const std::string &timing_type);

// the check that judges one stimulus state of an edge
Check check_of(const ConstraintSpec &constraint, size_t edge, size_t state);

constexpr double push_out_limit = 1.1;
constexpr double rail_fraction = 0.1;

// what one trial measured: volts, and seconds for the delay
struct TrialValues {
    double before = 0;                // output just before the first edge
    double high = 0;                  // extremes over the judged window
    double low = 0;
    double end = 0;                   // output at the end of the window
    std::optional<double> delay;      // constrained (or leading) edge to the output's first crossing
};

// the rail, 0 or 1, that the output starts from; an output between the rails fails the run
int start_rail(const TrialValues &values, double vdd, const std::string &what);

// largest distance of the window from the given rail, in volts
double distance_from_rail(const TrialValues &values, int rail, double vdd);

// keep: the window stays within 10% of the starting rail
bool keeps(const TrialValues &values, double vdd, const std::string &what);

// capture and pulse: the window sits within 10% of the other rail and the delay is at most 10% over the reference
bool captures(const TrialValues &values, double vdd, double reference_delay, const std::string &what);

// continuous margins, negative when the trial passes
double keep_margin(const TrialValues &values, double vdd, const std::string &what);
double delay_margin(const TrialValues &values, double reference_delay, const std::string &what);

}
