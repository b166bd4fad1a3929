#pragma once

#include <optional>
#include <string>

#include "core/config.h"

namespace haste {

class Runner;

// a bisecting stage also gives how many predicted brackets it started and how many held the boundary
struct BracketCount {
    long predicted = 0;
    long held = 0;
    // checks whose solver bisection failed, so that today's prediction started them
    long solver_failures = 0;
};

// the transient solver's share of a stage
struct SolverWork {
    long transients = 0;
    double seconds = 0;               // wall time of the stage's solver runs
};

// appends one line to build/runtime.jsonl for the runtime report
void record_runtime(const Config &config, const std::string &stage, const std::string &cell,
                    const std::string &corner, const Runner &runner,
                    const std::optional<BracketCount> &brackets = std::nullopt,
                    const std::optional<SolverWork> &solver = std::nullopt);

// reports/runtime.md from the recorded lines
std::string runtime_report(const fs::path &records, const std::string &run);

fs::path runtime_records(const Config &config);

}
