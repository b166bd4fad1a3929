#pragma once

#include <functional>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace haste {

// 16 halvings of a 6.5536 ns bracket end 0.1 ps apart
constexpr double bisection_span = 6.5536e-9;
constexpr double bisection_resolution = 0.1e-12;

// a predicted bracket runs 50 ps either side of the prediction; a miss widens by twice the margin, then doubles
constexpr double prediction_margin = 50e-12;

// a bracket around the solver's own bisection of the same check; its gate's worst constraint error is 1.5 ps
constexpr double solver_margin = 3e-12;

struct Bracket {
    double pass = 0;
    double fail = 0;

    double width() const;
    double middle() const { return 0.5 * (pass + fail); }
    void record(double at, bool passed);
    // no wider than the resolution, give or take rounding
    bool resolved(double resolution = bisection_resolution) const;
};

// exactly one end of the start bracket must pass
Bracket start_bracket(double low, double high, bool low_passes, bool high_passes, const std::string &what);

// the start bracket around a prediction, clamped into the full bracket low to high
std::pair<double, double> predicted_bracket(double prediction, double low, double high,
                                            double margin = prediction_margin);

// how a bisection starts from a prediction, widens and stops
struct BisectionRule {
    double margin = prediction_margin;          // half width of a predicted start bracket, s
    double resolution = bisection_resolution;   // s
    // a predicted bracket that does not hold one pass and one fail gives way to the full bracket at once, which
    // must; otherwise it widens from its nearer end by twice its margin, then four times, eight times, ...
    bool widen_to_full = false;
};

// a differenced constraint sensitivity: 5 ps either side of the base value, halved to 0.01 ps
constexpr BisectionRule differenced_rule{5e-12, 0.01e-12, true};

struct BisectionStart {
    double low = 0;                   // full bracket, s
    double high = 0;
    std::optional<double> prediction; // s; without one the full bracket is bisected
    std::string what;                 // names the table point in errors
    std::optional<double> margin = std::nullopt; // s; without one the rule's
};

// one offset to judge for the start of the given index
struct Trial {
    size_t start = 0;
    double offset = 0;
};

// judges every trial of one batch; one verdict per trial, in order
using BatchJudge = std::function<std::vector<bool>(const std::vector<Trial> &trials)>;

struct BisectionResult {
    Bracket bracket;
    bool predicted = false;
    // the predicted bracket held the boundary at the first try
    bool held = false;
};

// every start is bisected together, one batch per step, until each bracket is resolved
// a predicted bracket that misses is widened on the rule that trials pass at large offsets, or replaced by the full
// bracket where the rule says so
std::vector<BisectionResult> bisect_all(const std::vector<BisectionStart> &starts, const BatchJudge &judge,
                                        const BisectionRule &rule = {});

}
