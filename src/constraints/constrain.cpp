#include "constraints/constrain.h"
#include "characterise/deck.h"
#include "characterise/refine.h"
#include "constraints/bisect.h"
#include "core/error.h"
#include "core/text.h"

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

ConstraintGrids kit_grids(const CellSpec &spec, const LibertyHeader &header)
{
    const LibertyTemplate &grid = header.find_template(constraint_template);
    const LibertyTemplate &pulse_grid = header.find_template(pulse_template);
    if (grid.indices.size() != 2 || pulse_grid.indices.size() != 1)
        throw InputError(std::string("the kit's ") + constraint_template + " must have two indices and "
                         + pulse_template + " one");
    ConstraintGrids grids;
    for (size_t c = 0; c < spec.constraints.size(); ++c) {
        bool pulse = check_of(spec.constraints[c].timing_type) == Check::pulse;
        for (size_t e = 0; e < spec.constraints[c].edges.size(); ++e)
            grids[{c, e}] = pulse ? ConstraintGrid{pulse_grid.indices[0], {}} : ConstraintGrid{grid.indices[0], grid.indices[1]};
    }
    return grids;
}

ConstraintGrids written_grids(const CellSpec &spec, const CellTables &tables)
{
    ConstraintGrids grids;
    for (size_t c = 0; c < spec.constraints.size(); ++c)
        for (size_t e = 0; e < spec.constraints[c].edges.size(); ++e) {
            const ConstraintTable &table = base_table(tables, spec.constraints[c], e);
            grids[{c, e}] = {table.index1, table.index2};
        }
    return grids;
}

std::vector<ConstraintData> committed_constraints(const CellSpec &spec, const std::string &corner,
                                                  const CellTables &committed, const CellTables &base)
{
    std::string what = "the committed tables of " + spec.name + " at " + corner;
    if (committed.cell != spec.name || committed.corner != corner)
        throw InputError(what + " hold " + committed.cell + " at " + committed.corner);
    for (auto &data : committed.constraints)
        if (data.corner != corner)
            throw InputError(what + ": " + data.timing_type + " on " + data.pin + " was bisected at " + data.corner);
    ConstraintGrids taken = written_grids(spec, committed);
    ConstraintGrids wanted = written_grids(spec, base);
    for (auto &[key, grid] : wanted) {
        const ConstraintGrid &found = taken.at(key);
        if (found.rows != grid.rows || found.columns != grid.columns) {
            const ConstraintSpec &constraint = spec.constraints.at(key.first);
            throw InputError(what + ": " + constraint_table_name(constraint.edges.at(key.second)) + " of "
                             + constraint.timing_type + " on " + constraint.pin + " is not on the grid of "
                             + base.corner + "; run make to bisect it again");
        }
    }
    return committed.constraints;
}

std::vector<ConstraintJob> constraint_jobs(const CellSpec &spec, const LibertyHeader &header)
{
    return constraint_jobs(spec, kit_grids(spec, header));
}

std::vector<ConstraintJob> constraint_jobs(const CellSpec &spec, const ConstraintGrids &grids)
{
    std::vector<ConstraintJob> jobs;
    for (size_t c = 0; c < spec.constraints.size(); ++c) {
        const ConstraintSpec &constraint = spec.constraints[c];
        bool pulse = check_of(constraint.timing_type) == Check::pulse;
        for (size_t e = 0; e < constraint.edges.size(); ++e) {
            auto found = grids.find({c, e});
            if (found == grids.end())
                throw InputError(spec.name + ": no grid for " + constraint_table_name(constraint.edges[e]) + " of "
                                 + constraint.timing_type + " on " + constraint.pin);
            const std::vector<double> &rows = found->second.rows;
            std::vector<double> columns = pulse ? std::vector<double>{0.0} : found->second.columns;
            if (rows.empty() || columns.empty() || pulse != found->second.columns.empty())
                throw InputError(spec.name + ": the grid of " + constraint_table_name(constraint.edges[e]) + " of "
                                 + constraint.timing_type + " on " + constraint.pin + " has the wrong shape");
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
    ConstraintGrids grids;
    for (size_t c = 0; c < spec.constraints.size(); ++c) {
        bool pulse = check_of(spec.constraints[c].timing_type) == Check::pulse;
        for (size_t e = 0; e < spec.constraints[c].edges.size(); ++e)
            grids[{c, e}] = pulse ? ConstraintGrid{pulse_rows, {}} : ConstraintGrid{rows, columns};
    }
    return empty_constraint_tables(spec, corner, grids);
}

std::vector<ConstraintData> empty_constraint_tables(const CellSpec &spec, const std::string &corner,
                                                    const ConstraintGrids &grids)
{
    std::vector<ConstraintData> constraints;
    for (size_t c = 0; c < spec.constraints.size(); ++c) {
        const ConstraintSpec &constraint = spec.constraints[c];
        ConstraintData data;
        data.pin = constraint.pin;
        data.related_pin = constraint.related_pin;
        data.timing_type = constraint.timing_type;
        data.corner = corner;
        bool pulse = check_of(constraint.timing_type) == Check::pulse;
        for (size_t e = 0; e < constraint.edges.size(); ++e) {
            const ConstraintGrid &grid = grids.at({c, e});
            ConstraintTable table;
            table.index1 = grid.rows;
            if (!pulse)
                table.index2 = grid.columns;
            size_t width = pulse ? 1 : table.index2.size();
            table.values.assign(table.index1.size(), std::vector<double>(width));
            table.state.assign(table.index1.size(), std::vector<int>(width));
            table.state_values.assign(constraint.edges[e].states.size(), table.values);
            data.tables[constraint_table_name(constraint.edges[e])] = table;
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

bool constraint_misses(double probed, double interpolated)
{
    if (!std::isfinite(probed) || !std::isfinite(interpolated))
        throw RunError("constraint refinement was given a value that is not a number");
    return std::fabs(probed - interpolated) > constraint_refine_limit;
}

JobKey key_of(const CellSpec &spec, const ConstraintJob &job)
{
    size_t index = static_cast<size_t>(job.constraint - spec.constraints.data());
    if (index >= spec.constraints.size())
        throw std::logic_error("a constraint job of another cell than " + spec.name);
    return {index, job.edge, job.state, job.constrained_slew, job.related_slew};
}

ChosenGrids choose_constraint_grids(const CellSpec &spec, const LibertyHeader &header, const ConstraintProbe &probe)
{
    ChosenGrids chosen;
    ConstraintGrids kit = kit_grids(spec, header);

    // two-index tables and pulse widths each start from their own kit axes
    for (bool pulse : {false, true}) {
        RefineRule rule;
        rule.misses = pulse ? RefineRule{}.misses : constraint_misses;
        rule.levels = constraint_refine_levels;
        rule.residual = true;
        rule.centre_splits_both = false;
        // the largest of a pulse width's states bends where they cross, which can leave the midpoint on the line
        rule.quarter_points = pulse;
        std::vector<std::pair<size_t, size_t>> tables;
        for (auto &[key, grid] : kit)
            if (grid.columns.empty() == pulse)
                tables.push_back(key);
        if (tables.empty())
            continue;
        const ConstraintGrid &start = kit.at(tables.front());
        std::vector<double> columns = pulse ? std::vector<double>{0.0} : start.columns;

        // every state of every asked point, the largest kept per point
        GridSimulate simulate = [&](const std::vector<std::vector<ArcPoint>> &wanted) {
            std::vector<ConstraintJob> jobs;
            for (size_t g = 0; g < tables.size(); ++g) {
                auto [c, e] = tables[g];
                for (auto &point : wanted[g])
                    for (size_t s = 0; s < spec.constraints[c].edges[e].states.size(); ++s) {
                        ConstraintJob job;
                        job.constraint = &spec.constraints[c];
                        job.edge = e;
                        job.state = s;
                        job.constrained_slew = point.slew;
                        job.related_slew = pulse ? point.slew : point.load;
                        jobs.push_back(job);
                    }
            }
            std::vector<ProbedValue> values = probe(jobs);
            if (values.size() != jobs.size())
                throw RunError(spec.name + ": the grid probe gave " + std::to_string(values.size()) + " values for "
                               + std::to_string(jobs.size()) + " bisections");
            chosen.probes += static_cast<long>(jobs.size());

            std::vector<std::vector<PointResult>> results(tables.size());
            size_t k = 0;
            for (size_t g = 0; g < tables.size(); ++g)
                for (size_t p = 0; p < wanted[g].size(); ++p) {
                    std::vector<double> states;
                    for (size_t s = 0; s < spec.constraints[tables[g].first].edges[tables[g].second].states.size();
                         ++s, ++k) {
                        if (!std::isfinite(values[k].value))
                            throw RunError(trial_label(spec, jobs[k].at(0)) + ": the grid probe gave no value");
                        states.push_back(values[k].value * 1e9);
                        chosen.probed[key_of(spec, jobs[k])] = values[k].solver;
                    }
                    double value = largest(states).first;
                    PointResult result;
                    result.delay = value;
                    result.transition = value;
                    results[g].push_back(result);
                }
            return results;
        };
        std::vector<RefinedGrid> refined = refine_grids(start.rows, columns, tables.size(), simulate, rule);

        for (size_t g = 0; g < tables.size(); ++g) {
            auto [c, e] = tables[g];
            const ConstraintSpec &constraint = spec.constraints[c];
            chosen.grids[tables[g]] = {refined[g].slews, pulse ? std::vector<double>{} : refined[g].loads};
            for (auto &miss : refined[g].residual)
                chosen.residual.push_back(
                    "still misses after " + std::to_string(rule.levels) + " levels: " + spec.name + " "
                    + constraint_table_name(constraint.edges[e]) + " of " + constraint.timing_type + " on " + constraint.pin + " at " + format("%.4f", miss.slew)
                    + (pulse ? "" : "/" + format("%.4f", miss.load)) + " ns: probe " + format("%.2f", miss.simulated * 1e3)
                    + " ps, interpolation " + format("%.2f", miss.interpolated * 1e3) + " ps");
        }
    }
    return chosen;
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
    if (spec.constraints.empty())
        return run;
    auto placed = [&](const std::vector<ConstraintJob> &jobs) {
        std::vector<PlacedBisection> entries;
        for (auto &job : jobs) {
            auto [low, high] = start_offsets(job.check());
            entries.push_back({job, "", {low, high, std::nullopt, trial_label(spec, job.at(0)) + " " + corner.name}});
        }
        return entries;
    };

    // an aged corner keeps the base corner's grids, so that its constraint sensitivities share them
    std::vector<ConstraintJob> jobs;
    std::vector<PlacedBisection> entries;
    std::vector<std::optional<double>> centres;
    if (base) {
        run.grids = written_grids(spec, *base);
        jobs = constraint_jobs(spec, run.grids);
        entries = placed(jobs);
        centres = solver_centres(solver, corner, subckt, entries, run.solver);
    } else {
        // a fresh corner's grids are refined in the solver where it serves the check, else in ngspice from the full
        // bracket, and the solver's values then centre ngspice's bisections of the chosen points
        ConstraintProbe probe = [&](const std::vector<ConstraintJob> &probed) {
            std::vector<PlacedBisection> asked = placed(probed);
            std::vector<SolverBracket> brackets
                = solver ? solver(corner, subckt, asked) : std::vector<SolverBracket>(asked.size());
            if (brackets.size() != asked.size())
                throw RunError(corner.name + ": the solver gave " + std::to_string(brackets.size())
                               + " brackets for " + std::to_string(asked.size()) + " grid probes");
            std::vector<ProbedValue> values(asked.size());
            std::vector<PlacedBisection> left;
            std::vector<size_t> where;
            for (size_t k = 0; k < asked.size(); ++k) {
                values[k].solver = brackets[k];
                if (brackets[k].served && brackets[k].centre) {
                    values[k].value = *brackets[k].centre;
                } else {
                    left.push_back(asked[k]);
                    where.push_back(k);
                }
            }
            if (!left.empty()) {
                std::vector<BisectionResult> results = bisect_placed(runner, corner, spec, subckt, header, left,
                                                                     BisectionRule{}, spec.name + " grid probe");
                for (size_t m = 0; m < where.size(); ++m)
                    values[where[m]].value = results.at(m).bracket.pass;
            }
            return values;
        };
        ChosenGrids chosen = choose_constraint_grids(spec, header, probe);
        run.grids = chosen.grids;
        run.residual = chosen.residual;
        run.probes = chosen.probes;

        jobs = constraint_jobs(spec, run.grids);
        entries = placed(jobs);
        std::vector<SolverBracket> brackets;
        for (auto &job : jobs) {
            auto found = chosen.probed.find(key_of(spec, job));
            brackets.push_back(found == chosen.probed.end() ? SolverBracket{} : found->second);
        }
        centres = bracket_centres(brackets, entries, run.solver);
    }

    std::vector<BisectionStart> starts;
    for (auto &entry : entries)
        starts.push_back(entry.start);
    TrialSimulator simulate = spice_trials(runner, corner, spec, subckt, header);
    std::vector<double> references
        = reference_delays(simulate, corner, spec, header, jobs, spec.name + " constraint references");
    BatchJudge judge
        = trial_judge(simulate, corner, spec, jobs, std::vector<std::string>(jobs.size()), references, spec.name);
    std::vector<BisectionResult> results = bisect_jobs(jobs, starts, base, judge, centres);
    count_held(centres, results, run.solver);

    // every state's value, then the largest over the states
    run.constraints = empty_constraint_tables(spec, corner.name, run.grids);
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
