#include "solver/transient.h"
#include "core/error.h"

#include <Eigen/Dense>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <set>

namespace haste::solver {

namespace {

const double failure_cut = 0.125;

enum class Rule { dc, euler, trapezoid };

std::string number_text(const char *format, double value)
{
    char text[40];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

std::string time_text(double seconds) { return number_text("%.6g ps", seconds * 1e12); }

class Engine {
public:
    Engine(const Circuit &circuit, const Options &options)
        : circuit_(circuit), options_(options), size_(circuit.size()), current_(size_), charge_(size_), total_(size_),
          capacitive_(size_), kept_(2 * circuit.devices.size())
    {
        std::vector<bool> driven(size_, false);
        driven[0] = true;
        for (auto &source : circuit.sources)
            driven[source.node] = true;
        for (size_t node = 0; node < size_; ++node)
            if (!driven[node])
                unknowns_.push_back(node);
        for (auto &placed : circuit.devices)
            smooth_.push_back(placed.device->smooth());
    }

    Statistics statistics;
    double time = 0;                  // of the point being solved, for errors

    const std::vector<size_t> &unknowns() const { return unknowns_; }
    const Eigen::VectorXd &total() const { return total_; }
    const Eigen::VectorXd &capacitive() const { return capacitive_; }

    // x holds the first guess with the fixed nodes set, and the solution when it converges
    bool newton(Eigen::VectorXd &x, const std::vector<size_t> &unknowns, Rule rule, double step,
                const Eigen::VectorXd &previous, const Eigen::VectorXd &previous_capacitive, size_t &worst);

    Eigen::VectorXd operating_point();

private:
    // the last evaluation of a device, for currents or for capacitances
    struct Kept {
        bool valid = false;
        Bias bias;
        DeviceState state;
    };

    void assemble(const Eigen::VectorXd &x, const Eigen::VectorXd &previous, bool charge, double scale);
    const DeviceState &evaluate(size_t index, const Bias &bias, bool charge, bool middle);

    const Circuit &circuit_;
    Options options_;
    size_t size_;
    std::vector<size_t> unknowns_;
    std::vector<int> row_;            // node to Jacobian row, -1 for a fixed node
    Eigen::VectorXd current_, charge_, total_, capacitive_;
    Eigen::VectorXd residual_, update_;
    Eigen::MatrixXd jacobian_;
    Eigen::PartialPivLU<Eigen::MatrixXd> lu_;
    std::vector<Kept> kept_;          // currents of device k at 2k, capacitances at 2k + 1
    std::vector<bool> smooth_;
    DeviceState carried_;             // kept currents carried to a new bias
};

const DeviceState &Engine::evaluate(size_t index, const Bias &bias, bool charge, bool middle)
{
    // bypass: the kept currents move along the kept conductances, which leaves an error of second order in the
    // change, and the kept capacitances stand as they are
    Kept &kept = kept_[2 * index + (middle ? 1 : 0)];
    double tolerance = middle ? options_.charge_bypass : options_.bypass;
    if (kept.valid && tolerance > 0 && smooth_[index]) {
        std::array<double, 4> moved;
        bool still = true;
        for (size_t k = 0; k < 4; ++k) {
            moved[k] = bias.voltage[k] - kept.bias.voltage[k];
            still = still && std::fabs(moved[k]) < tolerance;
        }
        if (still) {
            ++statistics.bypassed;
            if (middle)
                return kept.state;
            carried_.conductance = kept.state.conductance;
            for (size_t i = 0; i < 4; ++i) {
                double current = kept.state.current[i];
                for (size_t j = 0; j < 4; ++j)
                    current += kept.state.conductance[i][j] * moved[j];
                carried_.current[i] = current;
            }
            return carried_;
        }
    }

    ++statistics.evaluations;
    const Placed &placed = circuit_.devices[index];
    try {
        kept.state = middle ? placed.device->capacitances(bias) : placed.device->currents(bias);
    } catch (const std::exception &error) {
        kept.valid = false;
        throw RunError(std::string(error.what()) + (charge ? ", at " + time_text(time) : ", at the operating point"));
    }
    kept.bias = bias;
    kept.valid = true;
    return kept.state;
}

void Engine::assemble(const Eigen::VectorXd &x, const Eigen::VectorXd &previous, bool charge, double scale)
{
    current_.setZero();
    charge_.setZero();
    jacobian_.setZero();
    for (size_t index = 0; index < circuit_.devices.size(); ++index) {
        const auto &nodes = circuit_.devices[index].nodes;
        std::array<int, 4> rows;
        Bias bias;
        for (size_t k = 0; k < 4; ++k) {
            rows[k] = row_[nodes[k]];
            bias.voltage[k] = x[nodes[k]];
        }
        const DeviceState &state = evaluate(index, bias, charge, false);
        for (size_t i = 0; i < 4; ++i) {
            current_[nodes[i]] += state.current[i];
            if (rows[i] < 0)
                continue;
            for (size_t j = 0; j < 4; ++j)
                if (rows[j] >= 0)
                    jacobian_(rows[i], rows[j]) += state.conductance[i][j];
        }
        if (!charge)
            continue;

        // charge moved over the step by the capacitance at the step's midpoint
        Bias middle;
        for (size_t k = 0; k < 4; ++k)
            middle.voltage[k] = (x[nodes[k]] + previous[nodes[k]]) / 2;
        const DeviceState &at_middle = evaluate(index, middle, charge, true);
        for (size_t i = 0; i < 4; ++i)
            for (size_t j = 0; j < 4; ++j) {
                double c = at_middle.capacitance[i][j];
                charge_[nodes[i]] += c * (x[nodes[j]] - previous[nodes[j]]);
                if (rows[i] >= 0 && rows[j] >= 0)
                    jacobian_(rows[i], rows[j]) += scale * c;
            }
    }
    if (!charge)
        return;
    for (auto &capacitor : circuit_.capacitors) {
        double c = capacitor.farads;
        double moved = c * ((x[capacitor.a] - previous[capacitor.a]) - (x[capacitor.b] - previous[capacitor.b]));
        charge_[capacitor.a] += moved;
        charge_[capacitor.b] -= moved;
        int a = row_[capacitor.a], b = row_[capacitor.b];
        if (a >= 0)
            jacobian_(a, a) += scale * c;
        if (b >= 0)
            jacobian_(b, b) += scale * c;
        if (a >= 0 && b >= 0) {
            jacobian_(a, b) -= scale * c;
            jacobian_(b, a) -= scale * c;
        }
    }
}

bool Engine::newton(Eigen::VectorXd &x, const std::vector<size_t> &unknowns, Rule rule, double step,
                    const Eigen::VectorXd &previous, const Eigen::VectorXd &previous_capacitive, size_t &worst)
{
    double scale = rule == Rule::trapezoid ? 2 / step : rule == Rule::euler ? 1 / step : 0;
    auto n = static_cast<Eigen::Index>(unknowns.size());
    row_.assign(size_, -1);
    for (Eigen::Index r = 0; r < n; ++r)
        row_[unknowns[r]] = static_cast<int>(r);
    residual_.resize(n);
    jacobian_.resize(n, n);
    worst = n ? unknowns[0] : 0;

    for (int iteration = 0; iteration < iteration_limit; ++iteration) {
        ++statistics.iterations;
        assemble(x, previous, rule != Rule::dc, scale);
        capacitive_.setZero();
        if (rule != Rule::dc) {
            capacitive_ = scale * charge_;
            if (rule == Rule::trapezoid)
                capacitive_ -= previous_capacitive;
        }
        total_ = current_ + capacitive_;
        for (Eigen::Index r = 0; r < n; ++r) {
            total_[unknowns[r]] += options_.gmin * x[unknowns[r]];
            residual_[r] = total_[unknowns[r]];
            jacobian_(r, r) += options_.gmin;
        }
        if (n == 0)
            return true;
        if (!residual_.allFinite() || !jacobian_.allFinite()) {
            for (Eigen::Index r = 0; r < n; ++r)
                if (!std::isfinite(residual_[r]) || !jacobian_.row(r).allFinite()) {
                    worst = unknowns[r];
                    break;
                }
            return false;
        }

        lu_.compute(jacobian_);
        update_ = lu_.solve(residual_);
        double largest = 0;
        bool converged = true;
        for (Eigen::Index r = 0; r < n; ++r) {
            if (!std::isfinite(update_[r])) {
                worst = unknowns[r];
                return false;
            }
            double measure = std::max(std::fabs(update_[r]) / update_tolerance, std::fabs(residual_[r]) / residual_tolerance);
            if (measure >= 1)
                converged = false;
            if (measure > largest) {
                largest = measure;
                worst = unknowns[r];
            }
        }
        // the point whose residual was checked is kept, so that its capacitive currents stand
        if (converged)
            return true;

        for (Eigen::Index r = 0; r < n; ++r) {
            double change = -update_[r];
            if (std::fabs(change) > update_limit) {
                change = std::copysign(update_limit, change);
                ++statistics.clamped;
            }
            x[unknowns[r]] += change;
        }
    }
    return false;
}

Eigen::VectorXd Engine::operating_point()
{
    // targets at time zero; a source wins over a nodeset on the same node
    Eigen::VectorXd target = Eigen::VectorXd::Zero(size_);
    std::vector<bool> fixed(size_, false);
    fixed[0] = true;
    for (auto &source : circuit_.sources) {
        target[source.node] = source.wave.at(0);
        fixed[source.node] = true;
    }
    for (auto &[node, volts] : circuit_.nodeset)
        if (!fixed[node]) {
            target[node] = volts;
            fixed[node] = true;
        }
    std::vector<size_t> beside_nodeset;
    for (size_t node = 0; node < size_; ++node)
        if (!fixed[node])
            beside_nodeset.push_back(node);

    Eigen::VectorXd none = Eigen::VectorXd::Zero(size_);
    Eigen::VectorXd x = Eigen::VectorXd::Zero(size_);
    size_t worst = 0;

    // source stepping from zero, every source and nodeset scaled alike
    double reached = 0, step = 0.1;
    while (reached < 1) {
        double trial = std::min(1.0, reached + step);
        Eigen::VectorXd guess = x;
        for (size_t node = 1; node < size_; ++node)
            if (fixed[node])
                guess[node] = trial * target[node];
        if (newton(guess, beside_nodeset, Rule::dc, 0, none, none, worst)) {
            x = guess;
            reached = trial;
            step = std::min(0.5, 2 * step);
            continue;
        }
        ++statistics.failures;
        step /= 4;
        if (step < 1e-4)
            throw RunError("no operating point: node " + circuit_.names[worst] + " fails to converge with the sources at "
                           + number_text("%.4g", trial * 100) + "% of their values");
    }

    if (!circuit_.nodeset.empty() && !newton(x, unknowns_, Rule::dc, 0, none, none, worst))
        throw RunError("no operating point once the nodeset is released: node " + circuit_.names[worst]
                       + " fails to converge");
    return x;
}

double third_difference(const std::vector<double> &t, const std::vector<double> &v)
{
    double d10 = (v[1] - v[0]) / (t[1] - t[0]);
    double d21 = (v[2] - v[1]) / (t[2] - t[1]);
    double d32 = (v[3] - v[2]) / (t[3] - t[2]);
    double e0 = (d21 - d10) / (t[2] - t[0]);
    double e1 = (d32 - d21) / (t[3] - t[1]);
    return (e1 - e0) / (t[3] - t[0]);
}

}

Waveform Result::waveform(const std::string &node) const
{
    auto found = std::find(names.begin(), names.end(), node);
    if (found == names.end())
        throw InputError("the solver result has no node " + node);
    return {time, voltage[static_cast<size_t>(found - names.begin())]};
}

Waveform Result::current(const std::string &node) const
{
    auto found = std::find(driven.begin(), driven.end(), node);
    if (found == driven.end())
        throw InputError("the solver result has no source on node " + node);
    return {time, supplied[static_cast<size_t>(found - driven.begin())]};
}

std::vector<double> operating_point(const Circuit &circuit, const Options &options, Statistics *statistics)
{
    auto start = std::chrono::steady_clock::now();
    Engine engine(circuit, options);
    Eigen::VectorXd x = engine.operating_point();
    engine.statistics.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (statistics)
        *statistics = engine.statistics;
    return std::vector<double>(x.data(), x.data() + x.size());
}

Result transient(const Circuit &circuit, const Options &options)
{
    if (!(options.stop > 0))
        throw InputError("a transient needs a positive stop time");
    if (!(options.first_step > 0) || !(options.min_step > 0) || !(options.lte_tolerance > 0))
        throw InputError("the solver's first step, step floor and truncation tolerance must be positive");
    auto start = std::chrono::steady_clock::now();
    Engine engine(circuit, options);
    size_t size = circuit.size();
    const std::vector<size_t> &unknowns = engine.unknowns();

    // start
    Eigen::VectorXd v = Eigen::VectorXd::Zero(size);
    if (options.operating_point) {
        v = engine.operating_point();
    } else {
        for (auto &[node, volts] : circuit.nodeset)
            v[node] = volts;
        for (auto &source : circuit.sources)
            v[source.node] = source.wave.at(0);
    }

    // currents at time zero, for the sources
    Eigen::VectorXd none = Eigen::VectorXd::Zero(size);
    size_t worst = 0;
    Eigen::VectorXd settled = v;
    engine.newton(settled, {}, Rule::dc, 0, none, none, worst);

    Result result;
    result.names = circuit.names;
    result.voltage.assign(size, {});
    for (auto &source : circuit.sources)
        result.driven.push_back(circuit.names[source.node]);
    result.supplied.assign(circuit.sources.size(), {});
    auto record = [&](double time, const Eigen::VectorXd &x, const Eigen::VectorXd &total) {
        result.time.push_back(time);
        for (size_t node = 0; node < size; ++node)
            result.voltage[node].push_back(x[node]);
        for (size_t s = 0; s < circuit.sources.size(); ++s)
            result.supplied[s].push_back(-total[circuit.sources[s].node]);
    };
    record(0, v, engine.total());

    // every corner of every source, and the stop time
    std::set<double> breakpoints = {options.stop};
    for (auto &source : circuit.sources)
        for (auto &point : source.wave.points)
            if (point.first > 0 && point.first < options.stop)
                breakpoints.insert(point.first);

    // accepted points since the last breakpoint, at most the last three
    struct Point {
        double time;
        Eigen::VectorXd voltage, capacitive;
    };
    std::vector<Point> segment = {{0, v, Eigen::VectorXd::Zero(size)}};
    double longest = options.max_step > 0 ? options.max_step : options.stop / 50;
    double opening = std::min(options.first_step, longest);
    double step = opening;
    size_t steps = 0;                 // accepted since the last breakpoint
    double located = 0;               // the next step, when it is placed on a watched level
    int locating = 0;

    std::vector<std::pair<size_t, double>> watched;
    for (auto &level : options.levels)
        watched.emplace_back(circuit.find(level.node), level.volts);

    auto cut_or_fail = [&](double factor, double when, const std::string &what) {
        step *= factor;
        if (step < options.min_step)
            throw RunError(what + " at node " + circuit.names[worst] + " at " + time_text(when)
                           + ", with the step cut below " + number_text("%g", options.min_step) + " s");
    };

    while (segment.back().time < options.stop) {
        const Point &last = segment.back();
        double next = *breakpoints.upper_bound(last.time);
        double remaining = next - last.time;
        if (located > 0) {
            step = located;
            located = 0;
        } else {
            // the two trapezoidal steps after the Euler step have no history to judge them, so they keep its length
            if (steps < 3)
                step = opening;
            step = std::min(step, longest);
            if (step < remaining * (1 - 1e-9) && remaining - step < step / 4)
                step = remaining / 2;
        }
        bool lands = step >= remaining * (1 - 1e-9);
        if (lands)
            step = remaining;
        double when = lands ? next : last.time + step;
        engine.time = when;
        Rule rule = steps == 0 ? Rule::euler : Rule::trapezoid;

        auto with_sources = [&](Eigen::VectorXd x, double at) {
            for (auto &source : circuit.sources)
                x[source.node] = source.wave.at(at);
            return x;
        };

        // two half steps judge the Euler step, whose error is about twice the difference
        double growth = 2;
        Eigen::VectorXd halves;
        if (rule == Rule::euler) {
            double half_time = last.time + step / 2;
            Eigen::VectorXd middle = with_sources(last.voltage, half_time);
            bool solved = engine.newton(middle, unknowns, rule, step / 2, last.voltage, last.capacitive, worst);
            if (solved) {
                Eigen::VectorXd middle_capacitive = engine.capacitive();
                halves = with_sources(middle, when);
                solved = engine.newton(halves, unknowns, rule, step / 2, middle, middle_capacitive, worst);
            }
            if (!solved) {
                ++engine.statistics.failures;
                cut_or_fail(failure_cut, when, "no convergence");
                opening = step;
                continue;
            }
        }

        // first guess by extrapolating the last two points
        Eigen::VectorXd x = last.voltage;
        if (segment.size() >= 2) {
            const Point &before = segment[segment.size() - 2];
            double ratio = step / (last.time - before.time);
            for (size_t node : unknowns)
                x[node] += ratio * (last.voltage[node] - before.voltage[node]);
        }
        x = with_sources(x, when);
        if (!engine.newton(x, unknowns, rule, step, last.voltage, last.capacitive, worst)) {
            ++engine.statistics.failures;
            cut_or_fail(failure_cut, when, "no convergence");
            if (steps < 3)
                opening = step;
            continue;
        }

        // truncation error: 2 |x - halves| for the Euler step, h^3 v''' / 12 by the third divided difference for a
        // trapezoidal step
        if (rule == Rule::euler || steps >= 3) {
            double ratio = 0;
            for (size_t node : unknowns) {
                double error;
                if (rule == Rule::euler) {
                    error = 2 * std::fabs(x[node] - halves[node]);
                } else {
                    std::vector<double> times, values;
                    for (auto &point : segment) {
                        times.push_back(point.time);
                        values.push_back(point.voltage[node]);
                    }
                    times.push_back(when);
                    values.push_back(x[node]);
                    error = std::fabs(third_difference(times, values)) * step * step * step / 2;
                }
                if (error / options.lte_tolerance > ratio) {
                    ratio = error / options.lte_tolerance;
                    worst = node;
                }
            }
            double order = rule == Rule::euler ? 2 : 3;
            double factor = ratio > 0 ? 0.9 * std::pow(ratio, -1 / order) : 2;
            if (ratio > 1) {
                ++engine.statistics.rejected;
                cut_or_fail(std::max(rule == Rule::euler ? 0.1 : 0.25, factor), when, "truncation error above "
                            + number_text("%g", options.lte_tolerance) + " V");
                if (rule == Rule::euler)
                    opening = step;
                continue;
            }
            if (rule == Rule::trapezoid)
                growth = std::min(2.0, factor);
        }

        // a pass through a watched level is tried again as a point of its own, a few times at most
        if (locating < 4) {
            double earliest = when;
            for (auto &[node, level] : watched) {
                double before = last.voltage[node] - level, after = x[node] - level;
                if (before * after < 0 && std::fabs(before) > crossing_tolerance && std::fabs(after) > crossing_tolerance)
                    earliest = std::min(earliest, last.time + step * before / (before - after));
            }
            if (earliest < when && earliest - last.time > options.min_step) {
                located = earliest - last.time;
                ++locating;
                ++engine.statistics.located;
                continue;
            }
        }
        locating = 0;

        record(when, x, engine.total());
        segment.push_back({when, x, engine.capacitive()});
        if (segment.size() > 3)
            segment.erase(segment.begin());
        ++steps;
        step *= growth;
        if (lands) {
            segment = {segment.back()};
            steps = 0;
            opening = std::min(options.first_step, longest);
        }
    }

    result.statistics = engine.statistics;
    result.statistics.time_points = static_cast<long>(result.time.size());
    result.statistics.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return result;
}

}
