#include "constraints/constrain.h"
#include "characterise/deck.h"
#include "constraints/bisect.h"
#include "core/error.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <memory>
#include <stdexcept>
#include <tuple>

namespace haste {

TrialRequest ConstraintJob::at(double offset, const std::string &subckt) const
{
    TrialRequest request;
    request.constraint = constraint;
    request.edge = edge;
    request.state = state;
    request.constrained_slew = constrained_slew;
    request.related_slew = related_slew;
    request.offset = offset;
    request.subckt = subckt;
    return request;
}

Check ConstraintJob::check() const { return check_of(*constraint, edge, state); }

std::string constraint_table_name(const ConstraintEdgeSpec &edge) { return edge.edge + "_constraint"; }

std::vector<ConstraintJob> constraint_jobs(const CellSpec &spec, const LibertyHeader &header)
{
    const LibertyTemplate &grid = header.find_template(constraint_template);
    const LibertyTemplate &pulse_grid = header.find_template(pulse_template);
    if (grid.indices.size() != 2 || pulse_grid.indices.size() != 1)
        throw InputError(std::string("the kit's ") + constraint_template + " must have two indices and "
                         + pulse_template + " one");
    std::vector<ConstraintJob> jobs;
    for (auto &constraint : spec.constraints) {
        bool pulse = check_of(constraint.timing_type) == Check::pulse;
        const std::vector<double> &rows = pulse ? pulse_grid.indices[0] : grid.indices[0];
        std::vector<double> columns = pulse ? std::vector<double>{0.0} : grid.indices[1];
        for (size_t e = 0; e < constraint.edges.size(); ++e)
            for (size_t s = 0; s < constraint.edges[e].states.size(); ++s)
                for (size_t i = 0; i < rows.size(); ++i)
                    for (size_t j = 0; j < columns.size(); ++j) {
                        ConstraintJob job;
                        job.constraint = &constraint;
                        job.edge = e;
                        job.state = s;
                        job.row = i;
                        job.column = j;
                        job.constrained_slew = rows[i];
                        job.related_slew = pulse ? rows[i] : columns[j];
                        jobs.push_back(job);
                    }
    }
    return jobs;
}

std::optional<TrialRequest> reference_request(const ConstraintJob &job, const Thresholds &levels,
                                              const std::string &subckt)
{
    Check check = job.check();
    if (check == Check::keep)
        return std::nullopt;
    bool rises = job.constraint->edges[job.edge].edge == "rise";
    bool related_rises = related_edge(job.constraint->timing_type) == "rise";
    double ramp = levels.ramp(job.constrained_slew, rises);
    double related_ramp = check == Check::pulse ? ramp : levels.ramp(job.related_slew, related_rises);
    return job.at(reference_offset(check, ramp, related_ramp), subckt);
}

double reference_delay(const TrialValues &trial, const TrialRequest &request, double vdd, const std::string &what)
{
    int rail = 1 - start_rail(trial, vdd, what);
    if (distance_from_rail(trial, rail, vdd) > rail_fraction * vdd || !trial.delay)
        throw RunError(what + ": the output does not switch at the reference offset of "
                       + spice_number(request.offset * 1e9) + " ns");
    return *trial.delay;
}

std::vector<double> reference_delays(const TrialSimulator &simulate, const Corner &corner, const CellSpec &spec,
                                     const LibertyHeader &header, const std::vector<ConstraintJob> &jobs,
                                     const std::string &stage)
{
    Thresholds levels = read_thresholds(header);
    std::vector<TrialRequest> requests;
    std::vector<size_t> job_of;
    for (size_t k = 0; k < jobs.size(); ++k)
        if (auto request = reference_request(jobs[k], levels, "")) {
            requests.push_back(*request);
            job_of.push_back(k);
        }
    std::vector<double> references(jobs.size(), 0.0);
    if (requests.empty())
        return references;
    std::vector<TrialValues> values = simulate(requests, stage);
    for (size_t r = 0; r < requests.size(); ++r)
        references[job_of[r]] = reference_delay(values.at(r), requests[r], corner.vdd,
                                                trial_label(spec, requests[r]) + " " + corner.name + " reference");
    return references;
}

std::vector<bool> judge_trials(const std::vector<ConstraintJob> &jobs, const std::vector<size_t> &job_of,
                               const std::vector<TrialValues> &values, const std::vector<double> &references,
                               double vdd, const CellSpec &spec)
{
    if (job_of.size() != values.size())
        throw RunError(spec.name + ": " + std::to_string(values.size()) + " trial results for "
                       + std::to_string(job_of.size()) + " trials");
    std::vector<bool> verdicts;
    for (size_t t = 0; t < values.size(); ++t) {
        const ConstraintJob &job = jobs.at(job_of[t]);
        std::string what = trial_label(spec, job.at(0));
        if (job.check() == Check::keep)
            verdicts.push_back(keeps(values[t], vdd, what));
        else
            verdicts.push_back(captures(values[t], vdd, references.at(job_of[t]), what));
    }
    return verdicts;
}

std::vector<ConstraintData> empty_constraint_tables(const CellSpec &spec, const std::string &corner,
                                                    const std::vector<double> &rows,
                                                    const std::vector<double> &columns,
                                                    const std::vector<double> &pulse_rows)
{
    std::vector<ConstraintData> constraints;
    for (auto &constraint : spec.constraints) {
        ConstraintData data;
        data.pin = constraint.pin;
        data.related_pin = constraint.related_pin;
        data.timing_type = constraint.timing_type;
        data.corner = corner;
        bool pulse = check_of(constraint.timing_type) == Check::pulse;
        for (auto &edge : constraint.edges) {
            ConstraintTable table;
            table.index1 = pulse ? pulse_rows : rows;
            if (!pulse)
                table.index2 = columns;
            size_t width = pulse ? 1 : table.index2.size();
            table.values.assign(table.index1.size(), std::vector<double>(width));
            table.state.assign(table.index1.size(), std::vector<int>(width));
            table.state_values.assign(edge.states.size(), table.values);
            data.tables[constraint_table_name(edge)] = table;
        }
        constraints.push_back(data);
    }
    return constraints;
}

std::pair<double, size_t> largest(const std::vector<double> &candidates)
{
    if (candidates.empty())
        throw RunError("no constraint value to choose from");
    size_t best = 0;
    for (size_t k = 1; k < candidates.size(); ++k)
        if (candidates[k] > candidates[best])
            best = k;
    return {candidates[best], best};
}

void take_largest_states(std::vector<ConstraintData> &constraints)
{
    for (auto &data : constraints)
        for (auto &[name, table] : data.tables) {
            for (size_t i = 0; i < table.values.size(); ++i)
                for (size_t j = 0; j < table.values[i].size(); ++j) {
                    std::vector<double> candidates;
                    for (auto &own : table.state_values)
                        candidates.push_back(own[i][j]);
                    auto [value, state] = largest(candidates);
                    table.values[i][j] = value;
                    table.state[i][j] = static_cast<int>(state);
                }
            table.check();
        }
}

namespace {

using TableKey = std::tuple<const ConstraintSpec *, size_t, size_t>;

TableKey table_of(const ConstraintJob &job) { return {job.constraint, job.edge, job.state}; }

bool same_slew(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(b)); }

}

std::optional<double> grid_prediction(const std::vector<std::vector<std::optional<double>>> &done, size_t row,
                                      size_t column)
{
    auto value = [&](size_t i, size_t j) {
        if (i >= done.size() || j >= done[i].size() || !done[i][j])
            throw std::logic_error("point (" + std::to_string(row) + ", " + std::to_string(column)
                                   + ") is predicted before point (" + std::to_string(i) + ", " + std::to_string(j)
                                   + ") is bisected");
        return *done[i][j];
    };
    if (row == 0 && column == 0)
        return std::nullopt;
    if (row == 0)
        return value(0, column - 1);
    if (column == 0)
        return value(row - 1, 0);
    return value(row, column - 1) + value(row - 1, column) - value(row - 1, column - 1);
}

const ConstraintTable &base_table(const CellTables &base, const ConstraintSpec &constraint, size_t edge)
{
    const ConstraintEdgeSpec &spec = constraint.edges.at(edge);
    std::string name = constraint_table_name(spec);
    std::string what = base.cell + " at " + base.corner + ": " + name + " of " + constraint.timing_type + " on "
                       + constraint.pin;

    const ConstraintTable *table = nullptr;
    for (auto &data : base.constraints) {
        if (data.pin != constraint.pin || data.related_pin != constraint.related_pin
            || data.timing_type != constraint.timing_type)
            continue;
        if (data.corner != base.corner)
            throw InputError(what + " was bisected at " + data.corner + "; run haste constrain at " + base.corner);
        auto found = data.tables.find(name);
        if (found != data.tables.end())
            table = &found->second;
    }
    if (!table)
        throw InputError(what + ": no such table; run haste constrain at " + base.corner);
    if (table->state_values.size() != spec.states.size())
        throw InputError(what + ": values of " + std::to_string(table->state_values.size())
                         + " stimulus states for the " + std::to_string(spec.states.size())
                         + " of config/cells.toml");
    return *table;
}

std::vector<double> base_predictions(const std::vector<ConstraintJob> &jobs, const CellTables &base)
{
    std::vector<double> predictions;
    for (auto &job : jobs) {
        const ConstraintSpec &constraint = *job.constraint;
        const ConstraintTable &table = base_table(base, constraint, job.edge);
        bool pulse = check_of(constraint.timing_type) == Check::pulse;
        if (table.pulse() != pulse || job.row >= table.index1.size()
            || !same_slew(table.index1[job.row], job.constrained_slew)
            || (!pulse
                && (job.column >= table.index2.size() || !same_slew(table.index2[job.column], job.related_slew))))
            throw InputError(base.cell + " at " + base.corner + ": " + constraint_table_name(constraint.edges[job.edge])
                             + " of " + constraint.timing_type + " on " + constraint.pin
                             + ": the table is not on the kit's constraint grid");
        predictions.push_back(table.state_values[job.state].at(job.row).at(job.column) * 1e-9);
    }
    return predictions;
}

std::vector<BisectionResult> bisect_jobs(const std::vector<ConstraintJob> &jobs,
                                         const std::vector<BisectionStart> &starts, const CellTables *base,
                                         const BatchJudge &judge, const std::vector<std::optional<double>> &centres)
{
    if (starts.size() != jobs.size())
        throw std::logic_error(std::to_string(starts.size()) + " bisection starts for " + std::to_string(jobs.size())
                               + " jobs");
    if (!centres.empty() && centres.size() != jobs.size())
        throw std::logic_error(std::to_string(centres.size()) + " solver centres for " + std::to_string(jobs.size())
                               + " jobs");
    auto centre = [&](size_t k) { return centres.empty() ? std::nullopt : centres[k]; };
    auto centred = [&](BisectionStart start, double value) {
        start.prediction = value;
        start.margin = solver_margin;
        return start;
    };

    // aged corners in a single wave
    if (base) {
        std::vector<double> predictions = base_predictions(jobs, *base);
        std::vector<BisectionStart> predicted = starts;
        for (size_t k = 0; k < jobs.size(); ++k) {
            predicted[k].prediction = predictions[k];
            if (auto value = centre(k))
                predicted[k] = centred(starts[k], *value);
        }
        return bisect_all(predicted, judge);
    }

    // bisected points of every table
    std::map<TableKey, std::vector<std::vector<std::optional<double>>>> done;
    for (auto &job : jobs) {
        auto &grid = done[table_of(job)];
        if (grid.size() <= job.row)
            grid.resize(job.row + 1);
        if (grid[job.row].size() <= job.column)
            grid[job.row].resize(job.column + 1);
    }
    auto ready = [&](const ConstraintJob &job) {
        const auto &grid = done.at(table_of(job));
        auto finished = [&](size_t i, size_t j) { return j < grid[i].size() && grid[i][j].has_value(); };
        if (job.row == 0 && job.column == 0)
            return true;
        if (job.row == 0)
            return finished(0, job.column - 1);
        if (job.column == 0)
            return finished(job.row - 1, 0);
        return finished(job.row, job.column - 1) && finished(job.row - 1, job.column)
            && finished(job.row - 1, job.column - 1);
    };

    // each wave takes every centred job left and every point whose prediction is known
    std::vector<BisectionResult> results(jobs.size());
    std::vector<bool> bisected(jobs.size(), false);
    size_t left = jobs.size();
    while (left > 0) {
        std::vector<size_t> members;
        std::vector<BisectionStart> wave_starts;
        for (size_t k = 0; k < jobs.size(); ++k) {
            if (bisected[k])
                continue;
            if (auto value = centre(k)) {
                members.push_back(k);
                wave_starts.push_back(centred(starts[k], *value));
            } else if (ready(jobs[k])) {
                const ConstraintJob &job = jobs[k];
                members.push_back(k);
                wave_starts.push_back(starts[k]);
                wave_starts.back().prediction = grid_prediction(done.at(table_of(job)), job.row, job.column);
            }
        }
        if (members.empty())
            throw std::logic_error(std::to_string(left) + " constraint points have no neighbours to be predicted from");
        BatchJudge wave_judge = [&](const std::vector<Trial> &trials) {
            std::vector<Trial> named = trials;
            for (auto &trial : named)
                trial.start = members.at(trial.start);
            return judge(named);
        };
        std::vector<BisectionResult> finished = bisect_all(wave_starts, wave_judge);
        for (size_t m = 0; m < members.size(); ++m) {
            const ConstraintJob &job = jobs[members[m]];
            results[members[m]] = finished[m];
            bisected[members[m]] = true;
            done.at(table_of(job))[job.row][job.column] = finished[m].bracket.pass;
        }
        left -= members.size();
    }
    return results;
}

std::vector<std::optional<double>> solver_centres(const SolverBisector &solver, const Corner &corner,
                                                  const std::string &subckt,
                                                  const std::vector<PlacedBisection> &entries, SolverTally &tally)
{
    if (!solver || entries.empty())
        return std::vector<std::optional<double>>(entries.size());
    std::vector<SolverBracket> brackets = solver(corner, subckt, entries);
    if (brackets.size() != entries.size())
        throw RunError(corner.name + ": the solver gave " + std::to_string(brackets.size()) + " brackets for "
                       + std::to_string(entries.size()) + " bisections");
    return bracket_centres(brackets, entries, tally);
}

std::vector<std::optional<double>> bracket_centres(const std::vector<SolverBracket> &brackets,
                                                   const std::vector<PlacedBisection> &entries, SolverTally &tally)
{
    if (brackets.size() != entries.size())
        throw std::logic_error(std::to_string(brackets.size()) + " solver brackets for " + std::to_string(entries.size())
                               + " bisections");
    std::vector<std::optional<double>> centres(entries.size());
    for (size_t k = 0; k < entries.size(); ++k) {
        const SolverBracket &bracket = brackets[k];
        if (!bracket.served)
            continue;
        if (bracket.centre) {
            // a centre that is not a number fails where the bisection starts
            centres[k] = bracket.centre;
            ++tally.centred;
            continue;
        }
        if (bracket.failure.empty())
            throw RunError(entries[k].start.what + ": the solver gave neither a value nor a reason");
        ++tally.failures;
        tally.failed.push_back(entries[k].start.what + ": " + bracket.failure);
    }
    return centres;
}

void count_held(const std::vector<std::optional<double>> &centres, const std::vector<BisectionResult> &results,
                SolverTally &tally)
{
    if (centres.size() != results.size())
        throw std::logic_error(std::to_string(centres.size()) + " solver centres for " + std::to_string(results.size())
                               + " bisections");
    for (size_t k = 0; k < results.size(); ++k) {
        if (!centres[k])
            continue;
        tally.held += results[k].held;
        tally.farthest = std::max(tally.farthest, std::fabs(results[k].bracket.pass - *centres[k]));
    }
}

namespace {

// each batch of trials in one call of the simulator, each job on its own subcircuit ("" takes the simulator's)
BatchJudge trial_judge(const TrialSimulator &simulate, const Corner &corner, const CellSpec &spec,
                       const std::vector<ConstraintJob> &jobs, const std::vector<std::string> &subckts,
                       const std::vector<double> &references, const std::string &stage)
{
    auto batch = std::make_shared<int>(0);
    return [simulate, &corner, &spec, jobs, subckts, references, stage, batch](const std::vector<Trial> &trials) {
        std::vector<TrialRequest> requests;
        std::vector<size_t> job_of;
        for (auto &trial : trials) {
            job_of.push_back(trial.start);
            requests.push_back(jobs.at(trial.start).at(trial.offset, subckts.at(trial.start)));
        }
        std::string name = stage + " bisection " + std::to_string(++*batch);
        return judge_trials(jobs, job_of, simulate(requests, name), references, corner.vdd, spec);
    };
}

}

std::vector<BisectionResult> bisect_placed(const TrialSimulator &simulate, const Corner &corner, const CellSpec &spec,
                                           const LibertyHeader &header, const std::vector<PlacedBisection> &entries,
                                           const BisectionRule &rule, const std::string &stage)
{
    if (entries.empty())
        return {};
    Thresholds levels = read_thresholds(header);
    std::vector<ConstraintJob> jobs;
    std::vector<BisectionStart> starts;
    std::vector<TrialRequest> reference_requests;
    std::vector<size_t> referenced;
    for (size_t k = 0; k < entries.size(); ++k) {
        jobs.push_back(entries[k].job);
        starts.push_back(entries[k].start);
        if (auto request = reference_request(entries[k].job, levels, entries[k].subckt)) {
            reference_requests.push_back(*request);
            referenced.push_back(k);
        }
    }
    std::vector<double> references(entries.size(), 0.0);
    if (!reference_requests.empty()) {
        std::vector<TrialValues> values = simulate(reference_requests, stage + " references");
        for (size_t r = 0; r < referenced.size(); ++r)
            references[referenced[r]] = reference_delay(values.at(r), reference_requests[r], corner.vdd,
                                                        entries[referenced[r]].start.what + " reference");
    }

    std::vector<std::string> subckts;
    for (auto &entry : entries)
        subckts.push_back(entry.subckt);
    return bisect_all(starts, trial_judge(simulate, corner, spec, jobs, subckts, references, stage), rule);
}

std::vector<BisectionResult> bisect_placed(Runner &runner, const Corner &corner, const CellSpec &spec,
                                           const std::string &subckt, const LibertyHeader &header,
                                           const std::vector<PlacedBisection> &entries, const BisectionRule &rule,
                                           const std::string &stage)
{
    return bisect_placed(spice_trials(runner, corner, spec, subckt, header), corner, spec, header, entries, rule, stage);
}

ConstraintRun characterise_constraints(Runner &runner, const Corner &corner, const CellSpec &spec,
                                       const std::string &subckt, const LibertyHeader &header, const CellTables *base,
                                       const SolverBisector &solver)
{
    if (corner.aged && !base)
        throw InputError(corner.name + " is aged, so its constraints need the tables of " + corner.base);
    if (!corner.aged && base)
        throw InputError(corner.name + " is fresh, so its constraints take no base tables");
    if (base && (base->cell != spec.name || base->corner != corner.base))
        throw InputError("the base tables of " + spec.name + " at " + corner.name + " hold " + base->cell + " at "
                         + base->corner);

    ConstraintRun run;
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, header);
    if (jobs.empty())
        return run;
    std::vector<BisectionStart> starts;
    for (auto &job : jobs) {
        auto [low, high] = start_offsets(job.check());
        starts.push_back({low, high, std::nullopt, trial_label(spec, job.at(0)) + " " + corner.name});
    }

    // the solver's own bisections first, each from the full bracket
    std::vector<PlacedBisection> entries;
    for (size_t k = 0; k < jobs.size(); ++k)
        entries.push_back({jobs[k], "", starts[k]});
    std::vector<std::optional<double>> centres = solver_centres(solver, corner, subckt, entries, run.solver);

    TrialSimulator simulate = spice_trials(runner, corner, spec, subckt, header);
    std::vector<double> references
        = reference_delays(simulate, corner, spec, header, jobs, spec.name + " constraint references");
    BatchJudge judge
        = trial_judge(simulate, corner, spec, jobs, std::vector<std::string>(jobs.size()), references, spec.name);
    std::vector<BisectionResult> results = bisect_jobs(jobs, starts, base, judge, centres);
    count_held(centres, results, run.solver);

    // empty tables on the kit's grids
    const LibertyTemplate &grid = header.find_template(constraint_template);
    const LibertyTemplate &pulse_grid = header.find_template(pulse_template);
    run.constraints
        = empty_constraint_tables(spec, corner.name, grid.indices[0], grid.indices[1], pulse_grid.indices[0]);

    // every state's value, then the largest over the states
    for (size_t k = 0; k < jobs.size(); ++k) {
        const ConstraintJob &job = jobs[k];
        size_t index = static_cast<size_t>(job.constraint - spec.constraints.data());
        ConstraintTable &table
            = run.constraints.at(index).tables.at(constraint_table_name(job.constraint->edges[job.edge]));
        table.state_values.at(job.state).at(job.row).at(job.column) = results[k].bracket.pass * 1e9;
        run.predicted_brackets += results[k].predicted;
        run.held_brackets += results[k].held;
    }
    take_largest_states(run.constraints);
    return run;
}

}
