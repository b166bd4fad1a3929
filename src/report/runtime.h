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
};

// appends one line to build/runtime.jsonl for the runtime report
void record_runtime(const Config &config, const std::string &stage, const std::string &cell,
                    const std::string &corner, const Runner &runner,
                    const std::optional<BracketCount> &brackets = std::nullopt);

// reports/runtime.md from the recorded lines
std::string runtime_report(const fs::path &records, const std::string &run);

fs::path runtime_records(const Config &config);

}
