#include "aging/sensitivity.h"
#include "aging/netlist.h"
#include "characterise/state.h"
#include "core/error.h"

#include <algorithm>
#include <cmath>
#include <set>

namespace haste {

namespace {

const char *quantities[] = {"delay", "transition", "energy"};

std::string delay_table(const std::string &output) { return "cell_" + output; }
std::string transition_table(const std::string &output) { return output + "_transition"; }
std::string energy_table(const std::string &output) { return output + "_power"; }

double value(const PointResult &result, const std::string &quantity)
{
    if (quantity == "delay")
        return result.delay;
    if (quantity == "transition")
        return result.transition;
    return result.energy;
}

struct Job {
    const ArcSpec *arc;
    const EdgeSpec *edge;
    size_t edge_index;
    int state;
    std::vector<std::pair<size_t, size_t>> cells;
};

}

const std::vector<std::string> &sensitivity_backends()
{
    static const std::vector<std::string> known = {"ngspice", "solver"};
    return known;
}

bool screened_out(double delay_sensitivity, double transition_sensitivity)
{
    return std::fabs(delay_sensitivity) * screening_shift < screening_floor
        && std::fabs(transition_sensitivity) * screening_shift < screening_floor;
}

std::vector<double> sub_grid(const std::vector<double> &axis)
{
    if (axis.size() < 3)
        throw InputError("a sub-grid needs an axis of three or more points");
    return {axis.front(), axis[(axis.size() - 1) / 2], axis.back()};
}

size_t find_index(const std::vector<double> &axis, double value)
{
    for (size_t i = 0; i < axis.size(); ++i)
        if (std::fabs(axis[i] - value) <= 1e-9 * std::max(1.0, std::fabs(value)))
            return i;
    throw InputError("sub-grid point " + std::to_string(value) + " is not on the base table's grid");
}

std::vector<std::vector<int>> sub_grid_states(const ArcData &data, const std::string &output,
                                              const std::vector<double> &slews, const std::vector<double> &loads)
{
    const Table2 &delays = data.tables.at(delay_table(output));
    const auto &states = data.side_state.at(output);
    std::vector<std::vector<int>> picked(slews.size(), std::vector<int>(loads.size(), 0));
    for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < loads.size(); ++j)
            picked[i][j] = states.at(find_index(delays.index1, slews[i])).at(find_index(delays.index2, loads[j]));
    return picked;
}

CellSensitivity measure_sensitivity(const EdgeSimulator &simulate, const CellSpec &spec, const CellNetlist &cell,
                                    const CellTables &base_tables, const LibertyHeader &header, const EdgeFilter &wanted)
{
    CellSensitivity result;
    result.cell = cell.name;
    result.base = base_tables.corner;
    result.edges = sub_grid_edges(spec, base_tables, header, wanted);

    auto points_of = [&](const EdgeSensitivity &entry, const std::vector<std::pair<size_t, size_t>> &cells) {
        std::vector<ArcPoint> points;
        for (auto &[i, j] : cells)
            points.push_back({entry.index1[i], entry.index2[j]});
        return points;
    };

    // one request per edge and side state, over the given sub-grid cells
    auto build_jobs = [&](const std::vector<std::pair<size_t, size_t>> &cells) {
        std::vector<Job> built;
        size_t edge_index = 0;
        for (auto &arc : spec.arcs)
            for (auto &edge : arc.edges) {
                if (wanted && !wanted(arc, edge))
                    continue;
                std::map<int, Job> by_state;
                for (auto &cell_index : cells) {
                    int state = result.edges[edge_index].state[cell_index.first][cell_index.second];
                    auto &job = by_state[state];
                    job.arc = &arc;
                    job.edge = &edge;
                    job.edge_index = edge_index;
                    job.state = state;
                    job.cells.push_back(cell_index);
                }
                for (auto &[state, job] : by_state)
                    built.push_back(job);
                ++edge_index;
            }
        return built;
    };

    // plus and minus one step on each listed device, over its jobs, in one batch so that every worker is busy
    using Slopes = std::vector<std::vector<std::map<std::string, double>>>;
    auto difference = [&](const std::vector<std::pair<const Device *, std::vector<Job>>> &work, const std::string &stage) {
        std::vector<Slopes> slopes;
        if (work.empty())
            return slopes;
        std::vector<EdgeRequest> requests;
        for (auto &[device, batch] : work)
            for (double sign : {1.0, -1.0}) {
                std::string subckt = shifted_subckt(cell, {{device->name, sign * sensitivity_step}});
                for (auto &job : batch)
                    requests.push_back({job.arc, job.edge, points_of(result.edges[job.edge_index], job.cells),
                                        job.state, subckt});
            }
        auto results = simulate(requests, stage);

        // per device, per job, per cell, per quantity
        size_t next = 0;
        for (auto &[device, batch] : work) {
            size_t upper = next, lower = next + batch.size();
            next += 2 * batch.size();
            Slopes device_slopes(batch.size());
            for (size_t k = 0; k < batch.size(); ++k)
                for (size_t p = 0; p < batch[k].cells.size(); ++p) {
                    std::map<std::string, double> slope;
                    for (auto *quantity : quantities)
                        slope[quantity] = (value(results.at(upper + k).at(p), quantity)
                                           - value(results.at(lower + k).at(p), quantity))
                                        / (2 * sensitivity_step);
                    device_slopes[k].push_back(slope);
                }
            slopes.push_back(device_slopes);
        }
        return slopes;
    };

    std::vector<std::pair<size_t, size_t>> centre = {{1, 1}};
    std::vector<std::pair<size_t, size_t>> rest;
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j)
            if (i != 1 || j != 1)
                rest.push_back({i, j});
    std::vector<Job> centre_jobs = build_jobs(centre);
    std::vector<Job> rest_jobs = build_jobs(rest);

    // every device at every point: a device that does nothing at the centre can lead at a corner of the sub-grid in
    // another side state (XN7 of sg13g2_dfrbp_2 on RESET_B falling over 2.5074 ns with CLK high)
    std::vector<std::pair<const Device *, std::vector<Job>>> centre_work;
    for (auto &device : cell.devices)
        centre_work.push_back({&device, centre_jobs});
    auto centre_slopes = difference(centre_work, cell.name + " sensitivity centre");

    std::vector<std::pair<const Device *, std::vector<Job>>> rest_work;
    for (size_t d = 0; d < cell.devices.size(); ++d) {
        const Device &device = cell.devices[d];
        std::set<size_t> kept;
        for (size_t k = 0; k < centre_jobs.size(); ++k) {
            auto &entry = result.edges[centre_jobs[k].edge_index];
            const auto &slope = centre_slopes[d][k][0];
            entry.centre[device.name] = slope.at("delay");
            kept.insert(centre_jobs[k].edge_index);
            for (auto *quantity : quantities) {
                Table2 table(entry.index1, entry.index2);
                table.at(1, 1) = slope.at(quantity);
                entry.devices[device.name][quantity] = table;
            }
        }
        std::vector<Job> batch;
        for (auto &job : rest_jobs)
            if (kept.count(job.edge_index))
                batch.push_back(job);
        if (!batch.empty())
            rest_work.push_back({&device, batch});
    }

    // the other eight sub-grid points
    auto rest_slopes = difference(rest_work, cell.name + " sensitivity");
    for (size_t w = 0; w < rest_work.size(); ++w) {
        const auto &[device, batch] = rest_work[w];
        for (size_t k = 0; k < batch.size(); ++k) {
            auto &entry = result.edges[batch[k].edge_index];
            for (size_t p = 0; p < batch[k].cells.size(); ++p)
                for (auto *quantity : quantities)
                    entry.devices[device->name][quantity].at(batch[k].cells[p].first, batch[k].cells[p].second)
                        = rest_slopes[w][k][p].at(quantity);
        }
    }
    return result;
}

std::vector<EdgeSensitivity> table_grid_edges(const CellSpec &spec, const CellTables &base_tables,
                                              const EdgeFilter &wanted)
{
    std::vector<EdgeSensitivity> edges;
    for (auto &arc : spec.arcs) {
        const ArcData &data = base_tables.arc(arc.pin, arc.related_pin, arc.timing_type);
        for (auto &edge : arc.edges) {
            if (wanted && !wanted(arc, edge))
                continue;
            const Table2 &delays = data.tables.at(delay_table(edge.output));
            EdgeSensitivity entry;
            entry.pin = arc.pin;
            entry.related_pin = arc.related_pin;
            entry.timing_type = arc.timing_type;
            entry.output = edge.output;
            entry.backend = "solver";
            entry.index1 = delays.index1;
            entry.index2 = delays.index2;
            entry.state = data.side_state.at(edge.output);
            if (entry.state.size() != entry.index1.size()
                || std::any_of(entry.state.begin(), entry.state.end(),
                               [&](const std::vector<int> &row) { return row.size() != entry.index2.size(); }))
                throw InputError("base tables of " + base_tables.cell + ": the side states of " + arc.related_pin
                                 + " to " + arc.pin + " " + edge.output + " do not match its delay table's grid");
            edges.push_back(entry);
        }
    }
    return edges;
}

std::vector<EdgeSensitivity> sub_grid_edges(const CellSpec &spec, const CellTables &base_tables,
                                            const LibertyHeader &header, const EdgeFilter &wanted)
{
    const LibertyTemplate &grid = header.find_template("TIMING_DELAY_7x7ds1");
    if (grid.indices.size() != 2)
        throw InputError("template TIMING_DELAY_7x7ds1 needs two indices");
    std::vector<double> slews = sub_grid(grid.indices[0]);
    std::vector<double> loads = sub_grid(grid.indices[1]);
    std::vector<EdgeSensitivity> edges = table_grid_edges(spec, base_tables, wanted);
    for (auto &entry : edges) {
        std::vector<std::vector<int>> states(slews.size(), std::vector<int>(loads.size()));
        for (size_t i = 0; i < slews.size(); ++i)
            for (size_t j = 0; j < loads.size(); ++j)
                states[i][j] = entry.state.at(find_index(entry.index1, slews[i])).at(find_index(entry.index2, loads[j]));
        entry.backend = "ngspice";
        entry.index1 = slews;
        entry.index2 = loads;
        entry.state = states;
    }
    return edges;
}

namespace {

// the arc and output edge of a sensitivity entry
std::pair<const ArcSpec *, const EdgeSpec *> spec_edge(const CellSpec &spec, const EdgeSensitivity &entry)
{
    for (auto &arc : spec.arcs)
        if (arc.pin == entry.pin && arc.related_pin == entry.related_pin && arc.timing_type == entry.timing_type)
            for (auto &edge : arc.edges)
                if (edge.output == entry.output)
                    return {&arc, &edge};
    throw InputError(spec.name + " has no arc edge " + entry.related_pin + " to " + entry.pin + " "
                     + entry.timing_type + " " + entry.output);
}

using Cells = std::vector<std::pair<size_t, size_t>>;

// plus and minus one step on each device that kept[e] names, at the grid cells points[e] of each edge e, in one
// batch; the slopes go into the edge's tables, which are made on first use
void difference_points(const EdgeSimulator &simulate, const CellSpec &spec, const CellNetlist &cell,
                       std::vector<EdgeSensitivity> &edges, const std::vector<Cells> &points,
                       const std::vector<std::set<std::string>> &kept, const std::string &stage)
{
    // one group per edge and side state
    std::vector<Job> groups;
    for (size_t e = 0; e < edges.size(); ++e) {
        auto [arc, edge] = spec_edge(spec, edges[e]);
        std::map<int, Job> by_state;
        for (auto &[i, j] : points[e]) {
            int state = edges[e].state.at(i).at(j);
            Job &job = by_state[state];
            job.arc = arc;
            job.edge = edge;
            job.edge_index = e;
            job.state = state;
            job.cells.push_back({i, j});
        }
        for (auto &[state, job] : by_state)
            groups.push_back(job);
    }

    // requests in pairs, plus then minus, each with its device and group
    std::vector<EdgeRequest> requests;
    std::vector<std::pair<const std::string *, size_t>> asked;
    for (auto &device : cell.devices) {
        std::string subckts[2] = {shifted_subckt(cell, {{device.name, sensitivity_step}}),
                                  shifted_subckt(cell, {{device.name, -sensitivity_step}})};
        for (size_t g = 0; g < groups.size(); ++g) {
            const Job &job = groups[g];
            if (!kept[job.edge_index].count(device.name))
                continue;
            for (auto &subckt : subckts) {
                EdgeRequest request{job.arc, job.edge, {}, job.state, subckt};
                for (auto &[i, j] : job.cells)
                    request.points.push_back({edges[job.edge_index].index1[i], edges[job.edge_index].index2[j]});
                requests.push_back(request);
            }
            asked.emplace_back(&device.name, g);
        }
    }
    if (requests.empty())
        return;
    auto results = simulate(requests, stage);

    for (size_t k = 0; k < asked.size(); ++k) {
        const std::string &device = *asked[k].first;
        const Job &job = groups[asked[k].second];
        const auto &upper = results.at(2 * k);
        const auto &lower = results.at(2 * k + 1);
        EdgeSensitivity &entry = edges[job.edge_index];
        for (auto *quantity : quantities) {
            auto &tables = entry.devices[device];
            if (!tables.count(quantity))
                tables[quantity] = Table2(entry.index1, entry.index2);
            for (size_t p = 0; p < job.cells.size(); ++p)
                tables[quantity].at(job.cells[p].first, job.cells[p].second)
                    = (value(upper.at(p), quantity) - value(lower.at(p), quantity)) / (2 * sensitivity_step);
        }
    }
}

}

bool screened_by_shift(const std::vector<double> &sensitivities, double largest_shift)
{
    for (double sensitivity : sensitivities)
        if (!(std::fabs(sensitivity) * std::fabs(largest_shift) < solver_screening_floor))
            return false;
    return true;
}

void measure_every_point(const EdgeSimulator &simulate, const CellSpec &spec, const CellNetlist &cell,
                         std::vector<EdgeSensitivity> &edges, const std::string &stage)
{
    std::vector<Cells> points(edges.size());
    std::set<std::string> every;
    for (auto &device : cell.devices)
        every.insert(device.name);
    for (size_t e = 0; e < edges.size(); ++e)
        for (size_t i = 0; i < edges[e].index1.size(); ++i)
            for (size_t j = 0; j < edges[e].index2.size(); ++j)
                points[e].push_back({i, j});
    difference_points(simulate, spec, cell, edges, points, std::vector<std::set<std::string>>(edges.size(), every),
                      stage);
}

long measure_screened(const EdgeSimulator &simulate, const CellSpec &spec, const CellNetlist &cell,
                      const LibertyHeader &header, const std::map<std::string, double> &largest_shift,
                      std::vector<EdgeSensitivity> &edges, const std::string &stage)
{
    for (auto &device : cell.devices)
        if (!largest_shift.count(device.name))
            throw InputError("no largest shift for device " + device.name + " of " + cell.name
                             + ", which screening needs");
    const LibertyTemplate &grid = header.find_template("TIMING_DELAY_7x7ds1");
    if (grid.indices.size() != 2)
        throw InputError("template TIMING_DELAY_7x7ds1 needs two indices");
    std::vector<double> slews = sub_grid(grid.indices[0]);
    std::vector<double> loads = sub_grid(grid.indices[1]);

    // the sub-grid of every edge for every device, then the other points for the kept devices
    std::vector<Cells> sub(edges.size()), rest(edges.size());
    for (size_t e = 0; e < edges.size(); ++e) {
        std::set<std::pair<size_t, size_t>> on_sub;
        for (double slew : slews)
            for (double load : loads)
                on_sub.insert({find_index(edges[e].index1, slew), find_index(edges[e].index2, load)});
        for (size_t i = 0; i < edges[e].index1.size(); ++i)
            for (size_t j = 0; j < edges[e].index2.size(); ++j)
                (on_sub.count({i, j}) ? sub : rest)[e].push_back({i, j});
    }
    std::set<std::string> every;
    for (auto &device : cell.devices)
        every.insert(device.name);
    difference_points(simulate, spec, cell, edges, sub, std::vector<std::set<std::string>>(edges.size(), every),
                      stage + " sub-grid");

    long saved = 0;
    std::vector<std::set<std::string>> kept(edges.size());
    for (size_t e = 0; e < edges.size(); ++e) {
        EdgeSensitivity &entry = edges[e];
        auto centre = sub[e][sub[e].size() / 2];
        for (auto &device : cell.devices) {
            auto &tables = entry.devices.at(device.name);
            entry.centre[device.name] = tables.at("delay").at(centre.first, centre.second);
            std::vector<double> timing;
            for (auto &[i, j] : sub[e])
                for (const char *quantity : {"delay", "transition"})
                    timing.push_back(tables.at(quantity).at(i, j));
            if (screened_by_shift(timing, largest_shift.at(device.name))) {
                entry.screened.push_back(device.name);
                entry.devices.erase(device.name);
                saved += 2 * static_cast<long>(rest[e].size());
            } else {
                kept[e].insert(device.name);
            }
        }
    }
    difference_points(simulate, spec, cell, edges, rest, kept, stage);
    return saved;
}

CellSensitivity measure_sensitivity(const EdgeSimulator &spice, const EdgeSimulator &solver, const EdgeFilter &by_spice,
                                    const CellSpec &spec, const CellNetlist &cell, const CellTables &base_tables,
                                    const LibertyHeader &header, const std::map<std::string, double> *largest_shift)
{
    if (!solver)
        return measure_sensitivity(spice, spec, cell, base_tables, header);

    auto by_solver = [&](const ArcSpec &arc, const EdgeSpec &edge) { return !by_spice || !by_spice(arc, edge); };
    bool any_spice = false;
    for (auto &arc : spec.arcs)
        for (auto &edge : arc.edges)
            any_spice = any_spice || !by_solver(arc, edge);
    CellSensitivity result;
    if (any_spice)
        result = measure_sensitivity(spice, spec, cell, base_tables, header, [&](const ArcSpec &arc, const EdgeSpec &edge) {
            return !by_solver(arc, edge);
        });
    result.cell = cell.name;
    result.base = base_tables.corner;
    std::vector<EdgeSensitivity> solved = table_grid_edges(spec, base_tables, by_solver);
    if (largest_shift)
        result.screened_transients = measure_screened(solver, spec, cell, header, *largest_shift, solved,
                                                      cell.name + " solver sensitivity");
    else
        measure_every_point(solver, spec, cell, solved, cell.name + " solver sensitivity");

    // spec order, each edge from its own backend
    std::vector<EdgeSensitivity> merged;
    auto same = [](const EdgeSensitivity &entry, const ArcSpec &arc, const EdgeSpec &edge) {
        return entry.pin == arc.pin && entry.related_pin == arc.related_pin && entry.timing_type == arc.timing_type
            && entry.output == edge.output;
    };
    for (auto &arc : spec.arcs)
        for (auto &edge : arc.edges)
            for (auto *list : {&result.edges, &solved})
                for (auto &entry : *list)
                    if (same(entry, arc, edge))
                        merged.push_back(entry);
    result.edges = merged;
    return result;
}

std::string sensitivity_deck_hash(const Config &config, const Corner &base, const CellSpec &spec,
                                  const CellNetlist &cell, const CellTables &base_tables, const LibertyHeader &header,
                                  double time_step)
{
    // a slope of 1 ns/V on every device keeps each one past the screening, so the second batch holds every device
    std::vector<std::vector<EdgeRequest>> batches;
    auto recording = [&](const std::vector<EdgeRequest> &requests, const std::string &) {
        batches.push_back(requests);
        std::vector<std::vector<PointResult>> results;
        for (auto &request : requests) {
            double moved = 0;
            for (auto &[device, volts] : gate_shifts(request.subckt, cell.name))
                moved += volts;
            results.emplace_back(request.points.size(), PointResult{moved, moved, moved, request.state});
        }
        return results;
    };
    measure_sensitivity(recording, spec, cell, base_tables, header);

    std::string joined = read_text(config.kit_versions()) + '\0' + template_format;
    for (auto &batch : batches)
        for (auto &deck : edge_decks(config, base, spec, "", header, batch, time_step))
            joined += '\0' + deck.text + '\0' + spice_number(deck.tstep);
    return sha256_hex(joined);
}

CellSensitivity measure_sensitivity(Runner &runner, const Corner &base, const CellSpec &spec, const CellNetlist &cell,
                                    const CellTables &base_tables, const LibertyHeader &header)
{
    long transients_before = runner.transients_run();
    auto simulate = [&](const std::vector<EdgeRequest> &requests, const std::string &stage) {
        return simulate_edges(runner, base, spec, "", header, requests, stage);
    };
    CellSensitivity result = measure_sensitivity(simulate, spec, cell, base_tables, header);
    result.base = base.name;
    result.transients = runner.transients_run() - transients_before;
    return result;
}

CellTables apply_sensitivity(const CellTables &base_tables, const CellSensitivity &sensitivity,
                             const std::map<std::string, double> &shifts, const std::string &corner)
{
    CellTables aged = base_tables;
    aged.corner = corner;
    aged.method = "equation (4) on " + base_tables.corner;
    aged.transients = sensitivity.transients;
    for (auto &edge : sensitivity.edges)
        for (auto &[device, tables] : edge.devices)
            if (!shifts.count(device))
                throw InputError("no shift for device " + device + " of " + sensitivity.cell);

    for (auto &arc : aged.arcs) {
        for (auto &edge : sensitivity.edges) {
            if (edge.pin != arc.pin || edge.related_pin != arc.related_pin || edge.timing_type != arc.timing_type)
                continue;
            Table2 &delays = arc.tables.at(delay_table(edge.output));
            Table2 &transitions = arc.tables.at(transition_table(edge.output));
            Table2 *energies = arc.energy.count(energy_table(edge.output)) ? &arc.energy.at(energy_table(edge.output)) : nullptr;
            for (size_t i = 0; i < delays.index1.size(); ++i)
                for (size_t j = 0; j < delays.index2.size(); ++j) {
                    double slew = delays.index1[i];
                    double load = delays.index2[j];
                    for (auto &[device, tables] : edge.devices) {
                        double shift = shifts.at(device);
                        delays.at(i, j) += tables.at("delay").interpolate(slew, load) * shift;
                        transitions.at(i, j) += tables.at("transition").interpolate(slew, load) * shift;
                        if (energies)
                            energies->at(i, j) += tables.at("energy").interpolate(slew, load) * shift;
                    }
                }
        }
    }
    return aged;
}

void to_json(nlohmann::json &json, const CellSensitivity &sensitivity)
{
    json["cell"] = sensitivity.cell;
    json["corner"] = sensitivity.corner;
    json["base"] = sensitivity.base;
    json["command"] = sensitivity.command;
    json["step_v"] = sensitivity.step;
    json["time_step_s"] = sensitivity.time_step;
    json["transients"] = sensitivity.transients;
    json["solver_transients"] = sensitivity.solver_transients;
    json["screened_transients"] = sensitivity.screened_transients;
    if (!sensitivity.deck_hash.empty())
        json["deck_hash"] = sensitivity.deck_hash;
    json["units"] = "ns/V for delay and transition, pJ/V for energy";
    json["edges"] = nlohmann::json::array();
    for (auto &edge : sensitivity.edges) {
        nlohmann::json entry = {{"pin", edge.pin},           {"related_pin", edge.related_pin},
                                {"timing_type", edge.timing_type}, {"output", edge.output},
                                {"backend", edge.backend},
                                {"index_1", edge.index1},    {"index_2", edge.index2},
                                {"state", edge.state},       {"centre_delay", edge.centre},
                                {"screened", edge.screened}};
        entry["devices"] = nlohmann::json::object();
        for (auto &[device, tables] : edge.devices)
            for (auto &[quantity, table] : tables)
                entry["devices"][device][quantity] = table.values;
        json["edges"].push_back(entry);
    }
}

void from_json(const nlohmann::json &json, CellSensitivity &sensitivity)
{
    try {
        sensitivity.cell = json.at("cell");
        sensitivity.corner = json.at("corner");
        sensitivity.base = json.at("base");
        sensitivity.command = json.at("command");
        sensitivity.step = json.at("step_v");
        sensitivity.time_step = json.at("time_step_s");
        sensitivity.transients = json.at("transients");
        sensitivity.solver_transients = json.value("solver_transients", 0L);
        sensitivity.screened_transients = json.value("screened_transients", 0L);
        sensitivity.deck_hash = json.value("deck_hash", std::string());
        for (auto &entry : json.at("edges")) {
            EdgeSensitivity edge;
            edge.pin = entry.at("pin");
            edge.related_pin = entry.at("related_pin");
            edge.timing_type = entry.at("timing_type");
            edge.output = entry.at("output");
            std::string where = edge.related_pin + " to " + edge.pin + " " + edge.output;
            if (!entry.contains("backend"))
                throw InputError("edge " + where + " names no backend");
            edge.backend = entry.at("backend");
            const auto &known = sensitivity_backends();
            if (std::find(known.begin(), known.end(), edge.backend) == known.end())
                throw InputError("edge " + where + " has backend '" + edge.backend + "', neither ngspice nor solver");
            edge.index1 = entry.at("index_1").get<std::vector<double>>();
            edge.index2 = entry.at("index_2").get<std::vector<double>>();
            edge.state = entry.at("state").get<std::vector<std::vector<int>>>();
            edge.centre = entry.at("centre_delay").get<std::map<std::string, double>>();
            edge.screened = entry.at("screened").get<std::vector<std::string>>();
            for (auto &[device, tables] : entry.at("devices").items())
                for (auto &[quantity, values] : tables.items()) {
                    Table2 table(edge.index1, edge.index2);
                    table.values = values.get<std::vector<std::vector<double>>>();
                    table.check();
                    edge.devices[device][quantity] = table;
                }
            sensitivity.edges.push_back(edge);
        }
    } catch (const nlohmann::json::exception &error) {
        throw InputError(std::string("garbled sensitivity file: ") + error.what());
    }
}

}
