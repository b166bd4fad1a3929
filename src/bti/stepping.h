#pragma once

#include <string>
#include <vector>

#include "bti/bti.h"
#include "core/config.h"

namespace haste {

// shift after a whole number of clock cycles, each alpha Tclk of stress by equation (1)
// followed by (1 - alpha) Tclk of recovery by equation (2)
struct SteppedShift {
    long cycles = 0;
    double elapsed = 0;  // s
    double shift = 0;    // V, at the end of the last recovery
    double peak = 0;     // V, at the end of the last stress
};

// one result at each cycle count of at, which must rise from 1
std::vector<SteppedShift> step_cycles(const BtiCoefficients &coefficients, double vstress, double temp, double alpha,
                                      const std::vector<long> &at);

// equation (1) from zero over the whole of t
double continuous_shift(const BtiCoefficients &coefficients, double vstress, double temp, double t);

const std::vector<long> &stepping_cycles();
const std::vector<double> &stepping_alphas();

// the report of haste bti, with the coefficients read from their file
std::string stepping_report(const fs::path &coefficients_file, const Corner &corner, const std::string &command,
                            const std::string &commit);

}
