#pragma once

#include <functional>
#include <string>
#include <vector>

namespace haste {

// 16 halvings of a 6.5536 ns bracket end 0.1 ps apart
constexpr int bisection_steps = 16;
constexpr double bisection_span = 6.5536e-9;
constexpr double bisection_resolution = 0.1e-12;

struct Bracket {
    double pass = 0;
    double fail = 0;

    double width() const;
    double middle() const { return 0.5 * (pass + fail); }
    void record(double at, bool passed);
};

// exactly one end of the start bracket must pass
Bracket start_bracket(double low, double high, bool low_passes, bool high_passes, const std::string &what);

// judges every offset of one batch; one verdict per offset, in order
using BatchJudge = std::function<std::vector<bool>(const std::vector<double> &offsets)>;

struct BisectionStart {
    double low = 0;
    double high = 0;
    std::string what;                 // names the table point in errors
};

// one batch for both ends of every bracket, then one per step; each result is the passing end
std::vector<Bracket> bisect_all(const std::vector<BisectionStart> &starts, int steps, const BatchJudge &judge);

}
