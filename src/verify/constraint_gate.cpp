#include "verify/constraint_gate.h"
#include "constraints/bisect.h"
#include "constraints/constrain.h"
#include "core/error.h"
#include "core/text.h"
#include "verify/gate.h"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace haste::solver {

namespace {

// first and last index of an axis
std::vector<size_t> ends(size_t count) { return count > 1 ? std::vector<size_t>{0, count - 1} : std::vector<size_t>{0}; }

double magnitude(const ConstraintGatePoint &point)
{
    return point.failure.empty() && std::isfinite(point.error()) ? std::fabs(point.error()) : INFINITY;
}

}

bool ConstraintGatePoint::passes() const
{
    return failure.empty() && std::isfinite(error()) && std::fabs(error()) <= constraint_bound;
}

void check_constraints(const Config &config, const Corner &corner, const LibertyHeader &header, const CellSpec &spec,
                       const std::string &subckt, const CellTables &written, const DeviceFactory &factory,
                       const std::set<std::string> &unserved, int jobs, ConstraintGateRun &run)
{
    if (written.cell != spec.name || written.corner != corner.name)
        throw InputError("the written tables of " + spec.name + " at " + corner.name + " hold " + written.cell + " at "
                         + written.corner);
    std::vector<ConstraintJob> jobs_all = constraint_jobs(spec, written_grids(spec, written));
    TrialSimulator simulate = solver_trials(config, corner, spec, subckt, header, factory, jobs, run.cost);

    for (auto &constraint : spec.constraints)
        for (size_t e = 0; e < constraint.edges.size(); ++e) {
            const ConstraintEdgeSpec &edge = constraint.edges[e];
            std::string name = check_name(spec.name, constraint, edge);
            const ConstraintTable &reference = base_table(written, constraint, e);
            std::vector<size_t> rows = ends(reference.index1.size());
            std::vector<size_t> columns = ends(reference.pulse() ? 1 : reference.index2.size());

            // every state at the grid's corners, from the full bracket
            std::vector<PlacedBisection> entries;
            for (auto &job : jobs_all) {
                if (job.constraint != &constraint || job.edge != e)
                    continue;
                bool corner_row = job.row == rows.front() || job.row == rows.back();
                bool corner_column = job.column == columns.front() || job.column == columns.back();
                if (!corner_row || !corner_column)
                    continue;
                bool on_grid = job.row < reference.index1.size()
                            && std::fabs(reference.index1[job.row] - job.constrained_slew) <= 1e-9
                            && (reference.pulse()
                                || (job.column < reference.index2.size()
                                    && std::fabs(reference.index2[job.column] - job.related_slew) <= 1e-9));
                if (!on_grid)
                    throw InputError(name + " at " + corner.name + ": the written table is not on its own grid");
                auto [low, high] = start_offsets(job.check());
                entries.push_back({job, "", {low, high, std::nullopt, trial_label(spec, job.at(0)) + " " + corner.name}});
            }
            std::string failure;
            std::vector<BisectionResult> results;
            try {
                results = bisect_placed(simulate, corner, spec, header, entries, BisectionRule{}, name);
            } catch (const std::exception &error) {
                failure = error.what();
            }

            // the largest state at each point, as the written table keeps it
            ConstraintData kept;
            kept.pin = constraint.pin;
            kept.related_pin = constraint.related_pin;
            kept.timing_type = constraint.timing_type;
            ConstraintTable &table = kept.tables[constraint_table_name(edge)];
            for (size_t i : rows)
                table.index1.push_back(reference.index1.at(i));
            if (!reference.pulse())
                for (size_t j : columns)
                    table.index2.push_back(reference.index2.at(j));
            table.values.assign(rows.size(), std::vector<double>(columns.size(), 0.0));
            table.state.assign(rows.size(), std::vector<int>(columns.size(), 0));
            table.state_values.assign(edge.states.size(), table.values);
            for (size_t k = 0; k < results.size(); ++k) {
                const ConstraintJob &job = entries[k].job;
                size_t i = job.row == rows.front() ? 0 : rows.size() - 1;
                size_t j = job.column == columns.front() ? 0 : columns.size() - 1;
                table.state_values.at(job.state).at(i).at(j) = results[k].bracket.pass * 1e9;
            }
            std::vector<ConstraintData> largest{kept};
            take_largest_states(largest);
            const ConstraintTable &solved = largest.front().tables.begin()->second;

            for (size_t i = 0; i < rows.size(); ++i)
                for (size_t j = 0; j < columns.size(); ++j) {
                    ConstraintGatePoint point;
                    point.corner = corner.name;
                    point.cell = spec.name;
                    point.pin = constraint.pin;
                    point.related_pin = constraint.related_pin;
                    point.timing_type = constraint.timing_type;
                    point.table = constraint_table_name(edge);
                    point.constrained_slew = reference.index1.at(rows[i]);
                    point.related_slew = reference.pulse() ? 0.0 : reference.index2.at(columns[j]);
                    point.reference = reference.values.at(rows[i]).at(columns[j]);
                    point.reference_state = reference.state.at(rows[i]).at(columns[j]);
                    point.solver = failure.empty() ? solved.values[i][j] : NAN;
                    point.solver_state = solved.state[i][j];
                    point.failure = failure;
                    point.served = unserved.count(name) == 0;
                    run.points.push_back(point);
                }
        }
}

std::map<std::string, size_t> worst_per_check(const std::vector<ConstraintGatePoint> &points)
{
    std::map<std::string, size_t> worst;
    for (size_t k = 0; k < points.size(); ++k) {
        auto found = worst.emplace(points[k].corner + " " + points[k].check(), k);
        if (!found.second && magnitude(points[k]) > magnitude(points[found.first->second]))
            found.first->second = k;
    }
    return worst;
}

std::string describe(const ConstraintGatePoint &point)
{
    std::ostringstream out;
    out << point.corner << " " << point.check() << " at " << format("%g", point.constrained_slew);
    if (point.timing_type != "min_pulse_width")
        out << "/" << format("%g", point.related_slew);
    out << " ns: ngspice " << ps(point.reference) << " ps (state " << point.reference_state << "), ";
    if (!point.failure.empty())
        out << "solver failed (" << point.failure << ")";
    else
        out << "solver " << ps(point.solver) << " ps (state " << point.solver_state << "), error "
            << ps(point.error()) << " ps, bound " << ps(constraint_bound) << " ps";
    out << (point.passes() ? "" : point.served ? ", MISS" : ", miss (not served)");
    return out.str();
}

std::string constraint_section(const ConstraintGateRun &run)
{
    std::ostringstream out;
    size_t missed = 0, missed_served = 0;
    for (auto &point : run.points)
        if (!point.passes()) {
            ++missed;
            missed_served += point.served;
        }

    out << constraint_heading << "\n\n";
    out << "Every constraint table is bisected in the solver at the four corners of its grid (the two ends of a pulse "
           "width's grid), from the full bracket to 0.1 ps in every stimulus state, with the pass criteria and trials "
           "of the ngspice decks. The largest value over the states is kept, as the written tables keep it, and is "
           "compared with the written constraint of the corner. On the aged netlist that is a direct ngspice "
           "bisection of the same netlist. A point passes within 5 ps. A check with a point outside the bound is not "
           "served by the solver and is listed in config/haste.toml (solver.unserved_constraints) and in "
           "signoff/pending with its error.\n\n";
    out << "| item | value |\n| --- | --- |\n";
    out << "| points | " << run.points.size() << " |\n";
    out << "| solver transients | " << run.cost->transients << " in " << format("%.1f", run.cost->statistics.seconds)
        << " s, summed over workers |\n";
    out << "| result | "
        << (missed_served ? "fail, " + std::to_string(missed_served) + " points of served checks miss"
                          : std::string("pass"))
        << (missed > missed_served ? ", " + std::to_string(missed - missed_served) + " points of unserved checks miss"
                                   : std::string(""))
        << " |\n\n";

    out << "### Worst per check\n\n";
    out << "| corner | check | served | slews (ns) | ngspice (ps) | solver (ps) | error (ps) |\n";
    out << "| --- | --- | --- | --- | --- | --- | --- |\n";
    for (auto &[key, k] : worst_per_check(run.points)) {
        const ConstraintGatePoint &point = run.points[k];
        out << "| " << point.corner << " | " << point.check() << " | " << (point.served ? "yes" : "no") << " | "
            << format("%g", point.constrained_slew);
        if (point.timing_type != "min_pulse_width")
            out << "/" << format("%g", point.related_slew);
        out << " | " << ps(point.reference) << " | ";
        if (point.failure.empty())
            out << ps(point.solver) << " | " << ps(point.error()) << " |\n";
        else
            out << "failed | |\n";
    }
    return out.str();
}

}
