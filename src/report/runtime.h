#pragma once

#include <optional>
#include <string>
#include <vector>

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

// appends one line to build/runtime.jsonl for the runtime report; its wall time runs from the start of the process,
// or from the process's previous record, so that one command's records add up to its own run
void record_runtime(const Config &config, const std::string &stage, const std::string &cell,
                    const std::string &corner, const Runner &runner,
                    const std::optional<BracketCount> &brackets = std::nullopt,
                    const std::optional<SolverWork> &solver = std::nullopt);

// one line for a stage of make check that is no haste command (the build, the unit tests, signoff), timed by its
// caller
void record_stage(const Config &config, const std::string &stage, double wall_seconds);

struct RuntimeRecord {
    int line = 0;
    std::string stage;
    std::string cell;
    std::string corner;
    long run = 0;
    long cached = 0;
    double seconds = 0;               // the ngspice pool's wall time
    int workers = 0;
    double wall_seconds = 0;
    long solver_transients = 0;
    double solver_seconds = 0;
    std::optional<BracketCount> brackets;
};

// every line of the file; a missing or garbled field, a stage that make check does not run, or a haste stage that
// names no cell or more than one, fails naming the line
std::vector<RuntimeRecord> read_runtime_records(const fs::path &records);

// the part of make check's budget that a stage belongs to, or empty for a stage that make check does not run
std::string budget_part(const std::string &stage);

// ngspice transients of make check, from the architecture's budget table; the make check line holds the CI sample
// and its gates, and each further cell adds the budget of its own gates
struct BudgetLine {
    const char *part;
    long ngspice;
};
constexpr BudgetLine sample_budget{"CI sample", 3500};
constexpr BudgetLine gate_budget{"gates of the CI sample", 1000};
constexpr BudgetLine check_budget{"make check", 4500};
constexpr const char *other_part = "install, build, unit tests and signoff";

// gates of the configured cells outside the CI sample, which CI judges on their committed tables
struct FurtherBudget {
    const char *cell;
    long ngspice;
};
constexpr FurtherBudget further_budgets[] = {
    {"sg13g2_dfrbp_2", 350}, {"sg13g2_sdfrbpq_1", 350}, {"sg13g2_lgcp_1", 150}, {"sg13g2_sdfbbp_1", 700}};

// a further cell's budget; a cell without one fails naming it
long further_budget(const std::string &cell);

// the part of a further cell's gates
std::string further_part(const std::string &cell);

// "within, 12 to spare" or "over by 3"
std::string against_budget(long transients, long budget);

// reports/runtime.md from the recorded lines; with check_seconds, make check's own wall time, it also gives the time
// that no row holds. A row of a further cell counts in that cell's part, and a stage of the CI sample other than stress
// fails for it, because make check must not characterise a further cell.
std::string runtime_report(const fs::path &records, const std::string &run,
                           const std::optional<double> &check_seconds = std::nullopt,
                           const std::vector<std::string> &further = {});

fs::path runtime_records(const Config &config);

}
