#pragma once

#include <memory>
#include <mutex>
#include <string>
#include <vector>

#include "constraints/trial.h"
#include "solver/arc.h"

namespace haste::solver {

struct TrialSolution {
    TrialValues values;
    Statistics statistics;
};

// one trial on the testbench that decks/constraint.sp builds for it, measured as the deck measures b, h, l, e and d
TrialSolution solve_trial(const DeckFrame &frame, const Thresholds &levels, const CellSpec &spec,
                          const TrialRequest &request, double load, const DeviceFactory &factory,
                          const std::string &what);

// what the solver's trials cost, summed over every batch
struct TrialCost {
    std::mutex guard;
    long transients = 0;
    Statistics statistics;
};

// run_trials in the solver on jobs threads; a request without a subcircuit of its own takes subckt
std::vector<TrialValues> solve_trials(const Config &config, const Corner &corner, const CellSpec &spec,
                                      const std::string &subckt, const LibertyHeader &header,
                                      const std::vector<TrialRequest> &requests, const DeviceFactory &factory,
                                      int jobs, TrialCost *cost = nullptr);

TrialSimulator solver_trials(const Config &config, const Corner &corner, const CellSpec &spec,
                             const std::string &subckt, const LibertyHeader &header, const DeviceFactory &factory,
                             int jobs, std::shared_ptr<TrialCost> cost = nullptr);

}
