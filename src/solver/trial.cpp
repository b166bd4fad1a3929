#include "solver/trial.h"
#include "characterise/measure.h"
#include "core/error.h"
#include "solver/bench.h"

#include <algorithm>
#include <map>

namespace haste::solver {

TrialSolution solve_trial(const DeckFrame &frame, const Thresholds &levels, const CellSpec &spec,
                          const TrialRequest &request, double load, const DeviceFactory &factory,
                          const std::string &what)
{
    TrialPlan plan = plan_trial(frame, spec, request, levels, load, what);
    const ConstraintSpec &constraint = *request.constraint;
    Drive drive = plan.drive;
    drive.sources = trial_sources(plan, constraint, frame.vdd);
    Bench bench = bench_of(frame, drive, constraint.output, 0.0, load);
    Circuit circuit = testbench(bench, frame.subckt, frame.cell, factory);

    Options options;
    options.stop = plan.layout.stop;
    options.levels = {{constraint.output, plan.out_level}, {plan.trigger.pin, plan.trigger.level}};
    Result result;
    try {
        result = transient(circuit, options);
    } catch (const RunError &error) {
        throw RunError(what + ": " + error.what());
    }
    check_start(plan.drive, result, frame.vdd, what);

    // the deck's measures
    Waveform output = result.waveform(constraint.output);
    TrialSolution solution;
    TrialValues &values = solution.values;
    values.before = output.at(plan.before);
    values.high = maximum(output, plan.layout.window_start, plan.layout.window_end);
    values.low = minimum(output, plan.layout.window_start, plan.layout.window_end);
    values.end = output.at(plan.layout.window_end);
    if (plan.check != Check::keep) {
        auto trigger = crossing(result.waveform(plan.trigger.pin), plan.trigger.level,
                                plan.trigger.rises ? Direction::rise : Direction::fall, plan.drive.edge);
        auto target = crossing(output, plan.out_level, Direction::cross, plan.drive.edge);
        if (trigger && target)
            values.delay = *target - *trigger;
    }
    solution.statistics = result.statistics;
    return solution;
}

std::vector<TrialValues> solve_trials(const Config &config, const Corner &corner, const CellSpec &spec,
                                      const std::string &subckt, const LibertyHeader &header,
                                      const std::vector<TrialRequest> &requests, const DeviceFactory &factory,
                                      int jobs, TrialCost *cost)
{
    Thresholds levels = trial_thresholds(header);
    double load = trial_load(header);

    // one frame for each subcircuit, made before the threads start
    std::map<std::string, DeckFrame> frames;
    for (auto &request : requests) {
        const std::string &text = request.subckt.empty() ? subckt : request.subckt;
        if (!frames.count(text))
            frames.emplace(text, make_frame(config, corner, spec, text, header));
    }

    std::vector<TrialSolution> solutions(requests.size());
    std::vector<std::string> failures(requests.size());
    in_parallel(requests.size(), jobs, [&](size_t k) {
        const TrialRequest &request = requests[k];
        const DeckFrame &frame = frames.at(request.subckt.empty() ? subckt : request.subckt);
        try {
            solutions[k] = solve_trial(frame, levels, spec, request, load, factory,
                                       trial_label(spec, request) + " " + corner.name);
        } catch (const std::exception &error) {
            failures[k] = error.what();
        }
    });

    std::vector<TrialValues> values;
    for (size_t k = 0; k < requests.size(); ++k) {
        if (!failures[k].empty())
            throw RunError(failures[k]);
        values.push_back(solutions[k].values);
    }
    if (cost) {
        std::lock_guard<std::mutex> lock(cost->guard);
        cost->transients += static_cast<long>(requests.size());
        for (auto &solution : solutions)
            add_statistics(cost->statistics, solution.statistics);
    }
    return values;
}

TrialSimulator solver_trials(const Config &config, const Corner &corner, const CellSpec &spec,
                             const std::string &subckt, const LibertyHeader &header, const DeviceFactory &factory,
                             int jobs, std::shared_ptr<TrialCost> cost)
{
    return [&config, &corner, &spec, subckt, &header, factory, jobs, cost](const std::vector<TrialRequest> &requests,
                                                                          const std::string &) {
        return solve_trials(config, corner, spec, subckt, header, requests, factory, jobs, cost.get());
    };
}

}
