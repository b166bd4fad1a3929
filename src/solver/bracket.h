#pragma once

#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "constraints/constrain.h"
#include "kit/kit.h"
#include "solver/trial.h"

namespace haste::solver {

// a solver simulator with one worker at the corner; requests without a subcircuit of their own take subckt
using OneWorker = std::function<TrialSimulator(const Corner &corner, const std::string &subckt)>;

// the solver's own bisection of each served entry from the full bracket to the usual resolution, its value the passing
// end; each entry runs on a simulator of its own, the entries spread over jobs threads, so that a failure stays with
// its entry
std::vector<SolverBracket> bisect_each(const OneWorker &simulators, const Corner &corner, const CellSpec &spec,
                                       const std::string &subckt, const LibertyHeader &header,
                                       const std::vector<PlacedBisection> &entries, const std::vector<bool> &served,
                                       int jobs);

// what a stage's solver brackets cost
struct BracketWork {
    std::shared_ptr<TrialCost> cost = std::make_shared<TrialCost>();
    double seconds = 0;               // wall time
};

// brackets of the checks that config serves at the corners of solver.corners, on the cell's device tables swept by
// tables at each table corner once; jobs threads come from config
// with every_entry the other entries are bisected too and stay marked unserved, so that no ngspice bisection starts
// from them
SolverBisector solver_bisector(const Config &config, const CellSpec &spec, const CellNetlist &cell,
                               const LibertyHeader &header, Runner &tables, std::shared_ptr<BracketWork> work,
                               bool every_entry = false);

}
