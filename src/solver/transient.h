#pragma once

#include <string>
#include <vector>

#include "characterise/measure.h"
#include "solver/circuit.h"

namespace haste::solver {

// Newton at one time point: converged when every node's update and current residual are below these
constexpr double update_tolerance = 10e-6;    // V
constexpr double residual_tolerance = 1e-9;   // A
constexpr double update_limit = 0.2;          // V, a larger update is clamped
constexpr int iteration_limit = 20;

// a time point is placed within this of every pass through a watched level
constexpr double crossing_tolerance = 1e-3;   // V

// a device whose terminals all moved less than these since its last evaluation is not evaluated again. Its currents
// are carried along its conductances, so the error is of second order in the move, and its capacitances stand. On
// sg13g2_dlhrq_1 the capacitances at 100 uV move a delay by about 0.02 fs and the sum of a point's sensitivities
// times 100 mV by under 1 fs.
constexpr double bypass_tolerance = 10e-6;    // V, currents
constexpr double charge_bypass_tolerance = 100e-6;   // V, capacitances at the step's midpoint

struct Level {
    std::string node;
    double volts = 0;
};

struct Options {
    double stop = 0;                  // s
    double max_step = 0;              // s; 0 takes stop / 50
    double first_step = 1e-12;        // s, the longest step after a breakpoint
    double min_step = 1e-18;          // s, the floor of the cuts after a failed time point
    double lte_tolerance = 1e-4;      // V, truncation error allowed in one step at any node
    double gmin = 1e-12;              // S from every solved node to ground
    bool operating_point = true;      // false starts from the nodeset and 0 V elsewhere, as ngspice's uic
    double bypass = bypass_tolerance; // V; 0 evaluates every device's currents at every iteration
    double charge_bypass = charge_bypass_tolerance;   // V; 0 the same for capacitances
    // measured thresholds; a crossing measured by linear interpolation then loses nothing to a long step
    std::vector<Level> levels;
};

struct Statistics {
    long time_points = 0;             // accepted, the start included
    long rejected = 0;                // steps refused by the truncation error estimate
    long failures = 0;                // time points whose Newton iteration failed
    long iterations = 0;
    long clamped = 0;                 // node updates clamped to 0.2 V
    long evaluations = 0;             // device calls, for currents or for capacitances
    long bypassed = 0;                // device calls saved by the bypass
    long located = 0;                 // steps shortened onto a watched level
    double seconds = 0;
};

struct Result {
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> voltage;         // [node][point]
    std::vector<std::string> driven;                  // names of the source nodes
    std::vector<std::vector<double>> supplied;        // [source][point], A, ngspice's sign
    Statistics statistics;

    Waveform waveform(const std::string &node) const;
    // the current of the source on a node, positive into the source from the node as ngspice's i(V...)
    Waveform current(const std::string &node) const;
};

// node voltages at time zero, the nodeset held while the sources step up from zero and then released
std::vector<double> operating_point(const Circuit &circuit, const Options &options, Statistics *statistics = nullptr);

Result transient(const Circuit &circuit, const Options &options);

}
