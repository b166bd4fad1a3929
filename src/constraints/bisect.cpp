#include "constraints/bisect.h"
#include "core/error.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace haste {

namespace {

std::string in_ns(double seconds) { return std::to_string(seconds * 1e9); }

// a bisection in progress; while widening, only the kept end of the bracket is known
struct Search {
    Bracket bracket;
    double resolution = bisection_resolution;
    bool widening = false;
    bool to_full = false;             // the next batch tries both ends of the full bracket
    bool downward = false;            // two passes: the boundary lies below the kept end
    double kept = 0;
    double distance = 0;
    double limit = 0;                 // the full bracket's end on the widening side

    bool open() const { return widening || to_full || !bracket.resolved(resolution); }
    double next() const { return downward ? std::max(limit, kept - distance) : std::min(limit, kept + distance); }
};

RunError beyond_full_bracket(const std::string &what, double end, bool passes)
{
    return RunError(what + ": the boundary lies beyond the full bracket, whose end at " + in_ns(end) + " ns "
                    + (passes ? "passes" : "fails"));
}

std::vector<bool> judged(const BatchJudge &judge, const std::vector<Trial> &trials)
{
    std::vector<bool> verdicts = judge(trials);
    if (verdicts.size() != trials.size())
        throw RunError("bisection: " + std::to_string(verdicts.size()) + " verdicts for " + std::to_string(trials.size())
                       + " trials");
    return verdicts;
}

}

double Bracket::width() const { return std::fabs(pass - fail); }

void Bracket::record(double at, bool passed)
{
    if (passed)
        pass = at;
    else
        fail = at;
}

// the relative slack lets 16 halvings of the full bracket count as resolved in spite of rounding
bool Bracket::resolved(double resolution) const { return width() <= resolution * (1 + 1e-6); }

Bracket start_bracket(double low, double high, bool low_passes, bool high_passes, const std::string &what)
{
    if (low_passes == high_passes)
        throw RunError(what + ": " + (low_passes ? "both ends" : "neither end") + " of the start bracket "
                       + in_ns(low) + " to " + in_ns(high) + " ns pass" + (low_passes ? "" : "es"));
    Bracket bracket;
    bracket.pass = low_passes ? low : high;
    bracket.fail = low_passes ? high : low;
    return bracket;
}

std::pair<double, double> predicted_bracket(double prediction, double low, double high, double margin)
{
    double centre = std::clamp(prediction, low, high);
    return {std::max(low, centre - margin), std::min(high, centre + margin)};
}

std::vector<BisectionResult> bisect_all(const std::vector<BisectionStart> &starts, const BatchJudge &judge,
                                        const BisectionRule &rule)
{
    if (starts.empty())
        return {};
    if (!(rule.margin > 0) || !(rule.resolution > 0))
        throw std::logic_error("a bisection rule needs a positive margin and resolution");

    // both ends of every start bracket
    std::vector<Trial> trials;
    for (size_t k = 0; k < starts.size(); ++k) {
        const BisectionStart &start = starts[k];
        if (!(start.high > start.low))
            throw InputError(start.what + ": the start bracket is empty");
        if (start.prediction && !std::isfinite(*start.prediction))
            throw InputError(start.what + ": the predicted offset is not a number");
        if (start.margin && !(std::isfinite(*start.margin) && *start.margin > 0))
            throw InputError(start.what + ": the bracket margin is not a positive number");
        double margin = start.margin.value_or(rule.margin);
        auto [low, high] = start.prediction ? predicted_bracket(*start.prediction, start.low, start.high, margin)
                                            : std::make_pair(start.low, start.high);
        trials.push_back({k, low});
        trials.push_back({k, high});
    }
    std::vector<bool> verdicts = judged(judge, trials);

    std::vector<BisectionResult> results(starts.size());
    std::vector<Search> searches(starts.size());
    for (size_t k = 0; k < starts.size(); ++k) {
        const BisectionStart &start = starts[k];
        double low = trials[2 * k].offset, high = trials[2 * k + 1].offset;
        bool low_passes = verdicts[2 * k], high_passes = verdicts[2 * k + 1];
        Search &search = searches[k];
        search.resolution = rule.resolution;
        results[k].predicted = start.prediction.has_value();
        if (!start.prediction || low_passes != high_passes) {
            search.bracket = start_bracket(low, high, low_passes, high_passes, start.what);
            results[k].held = results[k].predicted;
            continue;
        }
        if (rule.widen_to_full) {
            search.to_full = true;
            continue;
        }

        // a miss keeps the end nearer the boundary and widens from it
        search.widening = true;
        search.downward = low_passes;
        search.kept = search.downward ? low : high;
        search.limit = search.downward ? start.low : start.high;
        search.distance = 2 * start.margin.value_or(rule.margin);
        search.bracket.record(search.kept, low_passes);
        if (search.kept == search.limit)
            throw beyond_full_bracket(start.what, search.limit, low_passes);
    }

    // one batch per step of every open bracket
    for (;;) {
        trials.clear();
        for (size_t k = 0; k < searches.size(); ++k) {
            if (!searches[k].open())
                continue;
            if (searches[k].to_full) {
                trials.push_back({k, starts[k].low});
                trials.push_back({k, starts[k].high});
            } else {
                trials.push_back({k, searches[k].widening ? searches[k].next() : searches[k].bracket.middle()});
            }
        }
        if (trials.empty())
            break;
        verdicts = judged(judge, trials);

        for (size_t t = 0; t < trials.size(); ++t) {
            Search &search = searches[trials[t].start];
            double offset = trials[t].offset;
            if (search.to_full) {
                search.bracket = start_bracket(offset, trials[t + 1].offset, verdicts[t], verdicts[t + 1],
                                               starts[trials[t].start].what + " (the full bracket, after the bracket "
                                                                              "around the prediction missed)");
                search.to_full = false;
                ++t;
                continue;
            }
            search.bracket.record(offset, verdicts[t]);
            if (!search.widening)
                continue;
            if (verdicts[t] != search.downward) {
                search.widening = false;
                continue;
            }
            if (offset == search.limit)
                throw beyond_full_bracket(starts[trials[t].start].what, offset, verdicts[t]);
            search.distance *= 2;
        }
    }

    for (size_t k = 0; k < searches.size(); ++k)
        results[k].bracket = searches[k].bracket;
    return results;
}

}
