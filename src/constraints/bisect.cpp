#include "constraints/bisect.h"
#include "core/error.h"

#include <cmath>

namespace haste {

double Bracket::width() const { return std::fabs(pass - fail); }

void Bracket::record(double at, bool passed)
{
    if (passed)
        pass = at;
    else
        fail = at;
}

Bracket start_bracket(double low, double high, bool low_passes, bool high_passes, const std::string &what)
{
    if (low_passes == high_passes)
        throw RunError(what + ": " + (low_passes ? "both ends" : "neither end") + " of the start bracket "
                       + std::to_string(low * 1e9) + " to " + std::to_string(high * 1e9) + " ns pass"
                       + (low_passes ? "" : "es"));
    Bracket bracket;
    bracket.pass = low_passes ? low : high;
    bracket.fail = low_passes ? high : low;
    return bracket;
}

std::vector<Bracket> bisect_all(const std::vector<BisectionStart> &starts, int steps, const BatchJudge &judge)
{
    std::vector<double> ends;
    for (auto &start : starts) {
        if (!(start.high > start.low))
            throw InputError(start.what + ": the start bracket is empty");
        ends.push_back(start.low);
        ends.push_back(start.high);
    }
    std::vector<bool> verdicts = judge(ends);
    if (verdicts.size() != ends.size())
        throw RunError("bisection: " + std::to_string(verdicts.size()) + " verdicts for " + std::to_string(ends.size())
                       + " trials");

    std::vector<Bracket> brackets;
    for (size_t k = 0; k < starts.size(); ++k)
        brackets.push_back(start_bracket(starts[k].low, starts[k].high, verdicts[2 * k], verdicts[2 * k + 1],
                                         starts[k].what));

    for (int step = 0; step < steps && !brackets.empty(); ++step) {
        std::vector<double> middles;
        for (auto &bracket : brackets)
            middles.push_back(bracket.middle());
        verdicts = judge(middles);
        if (verdicts.size() != middles.size())
            throw RunError("bisection: " + std::to_string(verdicts.size()) + " verdicts for "
                           + std::to_string(middles.size()) + " trials");
        for (size_t k = 0; k < brackets.size(); ++k)
            brackets[k].record(middles[k], verdicts[k]);
    }
    return brackets;
}

}
