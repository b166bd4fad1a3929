#include "constraints/constrain.h"
#include "characterise/deck.h"
#include "constraints/bisect.h"
#include "core/error.h"

#include <map>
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

std::vector<double> reference_delays(Runner &runner, const Corner &corner, const CellSpec &spec,
                                     const std::string &subckt, const LibertyHeader &header,
                                     const std::vector<ConstraintJob> &jobs, const std::string &stage)
{
    Thresholds levels = read_thresholds(header);
    std::vector<TrialRequest> requests;
    std::vector<size_t> job_of;
    for (size_t k = 0; k < jobs.size(); ++k) {
        const ConstraintJob &job = jobs[k];
        Check check = check_of(job.constraint->timing_type);
        if (check == Check::keep)
            continue;
        bool rises = job.constraint->edges[job.edge].edge == "rise";
        bool related_rises = related_edge(job.constraint->timing_type) == "rise";
        double ramp = levels.ramp(job.constrained_slew, rises);
        double related_ramp = check == Check::pulse ? ramp : levels.ramp(job.related_slew, related_rises);
        requests.push_back(job.at(reference_offset(check, ramp, related_ramp)));
        job_of.push_back(k);
    }
    std::vector<double> references(jobs.size(), 0.0);
    if (requests.empty())
        return references;
    std::vector<TrialValues> values = run_trials(runner, corner, spec, subckt, header, requests, stage);
    for (size_t r = 0; r < requests.size(); ++r) {
        std::string what = trial_label(spec, requests[r]) + " " + corner.name + " reference";
        const TrialValues &trial = values[r];
        int rail = 1 - start_rail(trial, corner.vdd, what);
        if (distance_from_rail(trial, rail, corner.vdd) > rail_fraction * corner.vdd || !trial.delay)
            throw RunError(what + ": the output does not switch at the reference offset of "
                           + spice_number(requests[r].offset * 1e9) + " ns");
        references[job_of[r]] = *trial.delay;
    }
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
        if (check_of(job.constraint->timing_type) == Check::keep)
            verdicts.push_back(keeps(values[t], vdd, what));
        else
            verdicts.push_back(captures(values[t], vdd, references.at(job_of[t]), what));
    }
    return verdicts;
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

std::vector<ConstraintData> characterise_constraints(Runner &runner, const Corner &corner, const CellSpec &spec,
                                                     const std::string &subckt, const LibertyHeader &header)
{
    std::vector<ConstraintJob> jobs = constraint_jobs(spec, header);
    if (jobs.empty())
        return {};
    std::vector<double> references
        = reference_delays(runner, corner, spec, subckt, header, jobs, spec.name + " constraint references");

    std::vector<BisectionStart> starts;
    for (auto &job : jobs) {
        auto [low, high] = start_offsets(check_of(job.constraint->timing_type));
        starts.push_back({low, high, std::nullopt, trial_label(spec, job.at(0)) + " " + corner.name});
    }
    int batch = 0;
    BatchJudge judge = [&](const std::vector<Trial> &trials) {
        std::vector<TrialRequest> requests;
        std::vector<size_t> job_of;
        for (auto &trial : trials) {
            job_of.push_back(trial.start);
            requests.push_back(jobs.at(trial.start).at(trial.offset));
        }
        std::string stage = spec.name + " bisection " + std::to_string(++batch);
        return judge_trials(jobs, job_of, run_trials(runner, corner, spec, subckt, header, requests, stage), references,
                            corner.vdd, spec);
    };
    std::vector<BisectionResult> results = bisect_all(starts, judge);

    // the largest value over the states at every point
    std::map<std::tuple<const ConstraintSpec *, size_t, size_t, size_t>, std::vector<std::pair<double, size_t>>> found;
    for (size_t k = 0; k < jobs.size(); ++k)
        found[{jobs[k].constraint, jobs[k].edge, jobs[k].row, jobs[k].column}].push_back(
            {results[k].bracket.pass * 1e9, jobs[k].state});

    const LibertyTemplate &grid = header.find_template(constraint_template);
    const LibertyTemplate &pulse_grid = header.find_template(pulse_template);
    std::vector<ConstraintData> result;
    for (auto &constraint : spec.constraints) {
        ConstraintData data;
        data.pin = constraint.pin;
        data.related_pin = constraint.related_pin;
        data.timing_type = constraint.timing_type;
        data.corner = corner.name;
        bool pulse = check_of(constraint.timing_type) == Check::pulse;
        for (size_t e = 0; e < constraint.edges.size(); ++e) {
            ConstraintTable table;
            table.index1 = pulse ? pulse_grid.indices[0] : grid.indices[0];
            if (!pulse)
                table.index2 = grid.indices[1];
            size_t columns = pulse ? 1 : table.index2.size();
            table.values.assign(table.index1.size(), std::vector<double>(columns));
            table.state.assign(table.index1.size(), std::vector<int>(columns));
            table.state_values.assign(constraint.edges[e].states.size(), table.values);
            for (size_t i = 0; i < table.index1.size(); ++i)
                for (size_t j = 0; j < columns; ++j) {
                    auto &entries = found.at({&constraint, e, i, j});
                    std::vector<double> values;
                    for (auto &entry : entries) {
                        values.push_back(entry.first);
                        table.state_values.at(entry.second)[i][j] = entry.first;
                    }
                    auto [value, index] = largest(values);
                    table.values[i][j] = value;
                    table.state[i][j] = static_cast<int>(entries[index].second);
                }
            table.check();
            data.tables[constraint_table_name(constraint.edges[e])] = table;
        }
        result.push_back(data);
    }
    return result;
}

}
