#include "solver/bracket.h"
#include "solver/arc.h"

#include <chrono>
#include <map>

namespace haste::solver {

std::vector<SolverBracket> bisect_each(const OneWorker &simulators, const Corner &corner, const CellSpec &spec,
                                       const std::string &subckt, const LibertyHeader &header,
                                       const std::vector<PlacedBisection> &entries, const std::vector<bool> &served,
                                       int jobs)
{
    if (served.size() != entries.size())
        throw std::logic_error(std::to_string(served.size()) + " served marks for " + std::to_string(entries.size())
                               + " entries");
    std::vector<size_t> chosen;
    for (size_t k = 0; k < entries.size(); ++k)
        if (served[k])
            chosen.push_back(k);

    std::vector<SolverBracket> brackets(entries.size());
    in_parallel(chosen.size(), jobs, [&](size_t c) {
        size_t k = chosen[c];
        SolverBracket &bracket = brackets[k];
        bracket.served = true;
        PlacedBisection entry = entries[k];
        entry.start.prediction.reset();
        entry.start.margin.reset();
        try {
            TrialSimulator simulate = simulators(corner, subckt);
            auto results = bisect_placed(simulate, corner, spec, header, {entry}, BisectionRule{},
                                         entry.start.what + " solver");
            bracket.centre = results.at(0).bracket.pass;
        } catch (const std::exception &error) {
            bracket.failure = error.what();
        }
    });
    return brackets;
}

SolverBisector solver_bisector(const Config &config, const CellSpec &spec, const CellNetlist &cell,
                               const LibertyHeader &header, Runner &tables, std::shared_ptr<BracketWork> work,
                               bool every_entry)
{
    auto factories = std::make_shared<std::map<std::string, DeviceFactory>>();
    return [&config, &spec, &cell, &header, &tables, work, factories, every_entry](
               const Corner &corner, const std::string &subckt, const std::vector<PlacedBisection> &entries) {
        std::vector<bool> served(entries.size(), false);
        bool any = false;
        if (config.solver_covers(corner.name))
            for (size_t k = 0; k < entries.size(); ++k) {
                const ConstraintJob &job = entries[k].job;
                const ConstraintEdgeSpec &edge = job.constraint->edges.at(job.edge);
                served[k] = config.serves_check(check_name(spec.name, *job.constraint, edge));
                any = any || served[k];
            }
        std::vector<bool> bisected = every_entry ? std::vector<bool>(entries.size(), true) : served;
        if (!any && !every_entry)
            return std::vector<SolverBracket>(entries.size());

        const Corner &swept = table_corner(config, corner);
        auto found = factories->find(swept.name);
        if (found == factories->end())
            found = factories->emplace(swept.name, tabulated_factory(cell_tables(tables, corner, cell))).first;
        DeviceFactory factory = found->second;

        auto start = std::chrono::steady_clock::now();
        std::shared_ptr<TrialCost> cost = work->cost;
        OneWorker simulators = [&config, &spec, &header, factory, cost](const Corner &at, const std::string &text) {
            return solver_trials(config, at, spec, text, header, factory, 1, cost);
        };
        std::vector<SolverBracket> brackets
            = bisect_each(simulators, corner, spec, subckt, header, entries, bisected, config.jobs);
        for (size_t k = 0; k < entries.size(); ++k)
            brackets[k].served = served[k];
        work->seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        return brackets;
    };
}

}
