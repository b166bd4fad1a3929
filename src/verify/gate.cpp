#include "verify/gate.h"
#include "aging/sensitivity.h"
#include "core/error.h"
#include "core/text.h"
#include "verify/compare.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace haste::solver {

namespace {

struct Target {
    const ArcSpec *arc = nullptr;
    const EdgeSpec *edge = nullptr;
    ArcPoint point;
    int state = 0;
    double delay = 0;                 // ngspice, ns
    double transition = 0;
};

std::string values(size_t count) { return std::to_string(count) + (count == 1 ? " value" : " values"); }

}

double GatePoint::limit() const { return timing_bound.limit(reference); }

bool GatePoint::passes() const { return failure.empty() && std::isfinite(error()) && std::fabs(error()) <= limit(); }

std::vector<GateTarget> gate_targets(const Config &config, const std::vector<std::string> &cells,
                                     const std::vector<std::string> &corners, const std::vector<std::string> &pairs)
{
    std::vector<GateTarget> targets;
    if (!pairs.empty()) {
        if (!cells.empty() || !corners.empty())
            throw InputError("check-solver takes either cell and corner pairs or cells and corners, not both");
        for (auto &pair : pairs) {
            size_t at = pair.find('@');
            if (at == std::string::npos || at == 0 || at + 1 == pair.size() || pair.find('@', at + 1) != std::string::npos)
                throw InputError("'" + pair + "' is not a pair CELL@CORNER");
            GateTarget target{pair.substr(0, at), &config.corner(pair.substr(at + 1))};
            for (auto &kept : targets)
                if (kept.cell == target.cell && kept.corner == target.corner)
                    throw InputError(pair + " is named twice");
            targets.push_back(target);
        }
        return targets;
    }

    const std::vector<std::string> &names = corners.empty() ? config.solver_corners : corners;
    const std::vector<std::string> &checked = cells.empty() ? config.cells : cells;
    if (names.empty())
        throw InputError("no corner to check: give --corner or name the solver's corners in config/haste.toml");
    if (checked.empty())
        throw InputError("no cell to check");
    for (auto &name : names)
        for (auto &cell : checked)
            targets.push_back({cell, &config.corner(name)});
    return targets;
}

void require_gate_inputs(const Config &config, const std::vector<GateTarget> &targets)
{
    std::vector<fs::path> missing;
    auto need = [&](const fs::path &file) {
        if (!fs::exists(file) && std::find(missing.begin(), missing.end(), file) == missing.end())
            missing.push_back(file);
    };
    for (auto &target : targets) {
        need(netlist_file(config, target.corner->name, target.cell));
        need(tables_file(config, target.corner->name, target.cell));
        if (target.corner->aged)
            need(tables_file(config, target.corner->base, target.cell));
    }
    if (missing.empty())
        return;
    std::string names;
    for (auto &file : missing)
        names += (names.empty() ? "" : ", ") + file.string();
    throw InputError("the solver gate lacks " + std::to_string(missing.size())
                     + (missing.size() == 1 ? " file: " : " files: ") + names);
}

void check_cell(Runner &runner, const LibertyHeader &header, const GateCell &cell, const std::set<std::string> &unserved,
                int jobs, GateRun &run)
{
    const Corner &corner = *cell.corner;
    const CellSpec &spec = cell.spec;
    const LibertyTemplate &grid = header.find_template("TIMING_DELAY_7x7ds1");
    std::vector<double> slews = sub_grid(grid.indices.at(0));
    std::vector<double> loads = sub_grid(grid.indices.at(1));
    Thresholds levels = read_thresholds(header);
    DeckFrame frame = make_frame(runner.config(), corner, spec, cell.subckt, header);

    // sub-grid points in the side state that the tables chose
    std::vector<Target> targets;
    for (auto &arc : spec.arcs) {
        const ArcData &data = cell.tables.arc(arc.pin, arc.related_pin, arc.timing_type);
        for (auto &edge : arc.edges) {
            auto states = sub_grid_states(data, edge.output, slews, loads);
            const Table2 &delays = data.tables.at("cell_" + edge.output);
            const Table2 &transitions = data.tables.at(edge.output + "_transition");
            for (size_t i = 0; i < slews.size(); ++i)
                for (size_t j = 0; j < loads.size(); ++j) {
                    Target target{&arc, &edge, {slews[i], loads[j]}, states[i][j]};
                    if (!cell.direct) {
                        size_t row = find_index(delays.index1, slews[i]), column = find_index(delays.index2, loads[j]);
                        target.delay = delays.at(row, column);
                        target.transition = transitions.at(row, column);
                    }
                    targets.push_back(target);
                }
        }
    }

    // direct ngspice runs of the corner's netlist, one request per edge and side state
    if (cell.direct) {
        std::vector<EdgeRequest> requests;
        std::vector<std::vector<size_t>> members;
        for (size_t t = 0; t < targets.size(); ++t) {
            size_t found = 0;
            for (; found < requests.size(); ++found)
                if (requests[found].edge == targets[t].edge && requests[found].state == targets[t].state)
                    break;
            if (found == requests.size()) {
                requests.push_back({targets[t].arc, targets[t].edge, {}, targets[t].state, ""});
                members.emplace_back();
            }
            requests[found].points.push_back(targets[t].point);
            members[found].push_back(t);
        }
        long run_before = runner.transients_run(), cached_before = runner.transients_cached();
        auto results = simulate_edges(runner, corner, spec, cell.subckt, header, requests,
                                      spec.name + " solver reference");
        run.spice_transients += runner.transients_run() - run_before;
        run.spice_cached += runner.transients_cached() - cached_before;
        for (size_t r = 0; r < requests.size(); ++r)
            for (size_t p = 0; p < members[r].size(); ++p) {
                targets[members[r][p]].delay = results.at(r).at(p).delay;
                targets[members[r][p]].transition = results.at(r).at(p).transition;
            }
    }

    // device tables, swept once per geometry and then cached
    auto start = std::chrono::steady_clock::now();
    long swept_before = runner.transients_run();
    TableSet tables = cell_tables(runner, corner, frame.netlist);
    run.table_seconds[spec.name] += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    run.table_decks[spec.name] += runner.transients_run() - swept_before;
    run.table_geometries[spec.name] = static_cast<long>(tables.size());
    DeviceFactory factory = tabulated_factory(tables);

    // every point on its own circuit, shared tables
    std::vector<EdgeSolution> solutions(targets.size());
    std::vector<std::string> failures(targets.size());
    auto solving = std::chrono::steady_clock::now();
    in_parallel(targets.size(), jobs, [&](size_t k) {
        const Target &target = targets[k];
        try {
            solutions[k] = solve_edge(frame, levels, spec, *target.arc, *target.edge, static_cast<size_t>(target.state),
                                      target.point, factory);
        } catch (const std::exception &error) {
            failures[k] = error.what();
        }
    });
    run.solver_wall_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - solving).count();

    for (size_t k = 0; k < targets.size(); ++k) {
        const Target &target = targets[k];
        const EdgeSolution &solution = solutions[k];
        run.solver_transients += 1;
        run.solver_seconds += solution.statistics.seconds;
        SolverCost &cost = run.cost[spec.name];
        cost.transients += 1;
        cost.seconds += solution.statistics.seconds;
        cost.evaluations += solution.statistics.evaluations;
        cost.time_points += solution.statistics.time_points;
        for (const char *quantity : {"delay", "transition"}) {
            GatePoint point;
            point.corner = corner.name;
            point.cell = spec.name;
            point.pin = target.arc->pin;
            point.related_pin = target.arc->related_pin;
            point.timing_type = target.arc->timing_type;
            point.output = target.edge->output;
            point.quantity = quantity;
            point.slew = target.point.slew;
            point.load = target.point.load;
            point.side_state = target.state;
            bool delay = point.quantity == "delay";
            point.reference = delay ? target.delay : target.transition;
            point.solver = failures[k].empty() ? (delay ? solution.delay : solution.transition) : NAN;
            point.failure = failures[k];
            point.served = unserved.count(edge_name(spec.name, *target.arc, *target.edge)) == 0;
            point.excursion_node = solution.excursion_node;
            point.excursion = solution.excursion;
            point.excursion_level = solution.excursion_level;
            run.points.push_back(point);
        }
    }
}

std::map<std::string, CornerSummary> corner_summaries(const std::vector<GatePoint> &points)
{
    std::map<std::string, CornerSummary> summaries;
    for (auto &point : points) {
        CornerSummary &summary = summaries[point.corner];
        summary.cells.insert(point.cell);
        summary.values += 1;
        if (!point.passes() && point.served)
            summary.missed_served += 1;
        if (!point.failure.empty() || !std::isfinite(point.error()))
            summary.failed = true;
        else
            summary.worst = std::max(summary.worst, point.used());
    }
    return summaries;
}

std::string describe(const GatePoint &point)
{
    std::ostringstream out;
    out << point.corner << " " << point.edge() << " " << point.quantity << " at " << format("%g", point.slew)
        << " ns, " << format("%g", point.load) << " pF, state " << point.side_state << ": ngspice "
        << ps(point.reference) << " ps, ";
    if (!point.failure.empty())
        out << "solver failed (" << point.failure << ")";
    else
        out << "solver " << ps(point.solver) << " ps, error " << ps(point.error()) << " ps ("
            << format("%.2f", 100 * point.error() / point.reference) << "%), bound " << ps(point.limit()) << " ps";
    out << (point.passes() ? "" : point.served ? ", MISS" : ", miss (not served)");
    return out.str();
}

std::string gate_report(const GateRun &run, const GateReport &about)
{
    std::ostringstream out;
    auto [missed, missed_served] = count_misses(run.points);

    out << "# Transient solver against ngspice\n\n";
    out << "The solver's delay and transition are compared with ngspice at the nine points of the 3 by 3 sub-grid "
           "(first, middle and last slew and load of the kit's delay grid) for every arc edge, in the side state that "
           "the corner's tables chose there (the base corner's tables on the aged netlist). The gate runs at every "
           "corner where the solver chooses grids and brackets bisections. At a fresh corner the reference is that "
           "corner's characterised table. On the aged netlist it is a direct ngspice run of that netlist at each "
           "point, because the aged tables come from equation (4). Both simulate the same testbench, and both are "
           "measured by the same code.\n\n";
    out << "A point passes when the solver is within 5% of ngspice or 2 ps, whichever is larger. An arc edge with a "
           "point outside the bound is not served by the solver and is listed in config/haste.toml and signoff/pending "
           "with its error. A miss on a served arc edge fails the check.\n\n";
    out << "This file is written by `haste check-solver`, whose command is in the table below, except for the speed "
           "section, which `haste bench-solver` writes and the check carries over.\n\n";

    out << "| item | value |\n| --- | --- |\n";
    out << "| command | `" << about.command << "` |\n";
    out << "| commit | " << about.commit << " |\n";
    out << "| points | " << run.points.size() / 2 << " (" << run.points.size() << " values) |\n";
    out << "| solver transients | " << run.solver_transients << " in " << format("%.1f", run.solver_seconds)
        << " s, " << format("%.0f", 1e3 * run.solver_seconds / std::max(1L, run.solver_transients))
        << " ms each on average |\n";
    for (auto &[cell, cost] : run.cost) {
        double count = static_cast<double>(std::max(1L, cost.transients));
        out << "| solver transient of " << cell << " | " << format("%.1f", 1e3 * cost.seconds / count) << " ms, "
            << format("%.0f", cost.time_points / count) << " time points, " << format("%.0f", cost.evaluations / count)
            << " device evaluations (mean of " << cost.transients << ") |\n";
    }
    out << "| ngspice transients | " << run.spice_transients << " run, " << run.spice_cached << " cached |\n";
    for (auto &[cell, seconds] : run.table_seconds)
        out << "| device tables of " << cell << " | " << run.table_decks.at(cell) << " of "
            << run.table_geometries.at(cell) << " geometries swept, the rest cached, in " << format("%.1f", seconds)
            << " s |\n";
    out << "| wall time | " << format("%.0f", about.seconds) << " s with " << about.jobs << " workers |\n";
    out << "| result | "
        << (missed_served ? "fail, " + values(missed_served) + " of served arc edges miss" : std::string("pass"))
        << (missed > missed_served ? ", " + values(missed - missed_served) + " of unserved arc edges miss" : std::string(""))
        << " |\n\n";

    // worst by fraction of the bound
    auto worst = [&](const std::function<std::string(const GatePoint &)> &group) {
        std::map<std::string, size_t> found;
        for (size_t k = 0; k < run.points.size(); ++k) {
            const GatePoint &point = run.points[k];
            std::string key = group(point);
            auto at = found.find(key);
            double used = point.failure.empty() ? point.used() : INFINITY;
            if (at == found.end())
                found[key] = k;
            else if (used > (run.points[at->second].failure.empty() ? run.points[at->second].used() : INFINITY))
                at->second = k;
        }
        return found;
    };
    auto row = [&](const GatePoint &point) {
        out << point.corner << " | " << point.cell << " " << point.related_pin << "-" << point.pin << " "
            << point.timing_type << " | " << point.output << " | " << point.quantity << " | " << format("%g", point.slew)
            << " | " << format("%g", point.load) << " | " << ps(point.reference) << " | ";
        if (point.failure.empty())
            out << ps(point.solver) << " | " << ps(point.error()) << " | "
                << format("%.2f", 100 * point.error() / point.reference) << " | " << format("%.2f", point.used());
        else
            out << "failed | | |";
        out << " |\n";
    };
    const char *header = " | corner | arc | edge | quantity | slew (ns) | load (pF) | ngspice (ps) | solver (ps) | "
                         "error (ps) | error (%) | of bound |\n";
    const char *rule = "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";

    out << "## Per corner\n\n";
    out << "| corner | cells | points | served values that miss | largest error, of bound |\n";
    out << "| --- | --- | ---: | ---: | ---: |\n";
    for (auto &[corner, summary] : corner_summaries(run.points)) {
        std::string cells;
        for (auto &cell : summary.cells)
            cells += (cells.empty() ? "" : ", ") + cell;
        out << "| " << corner << " | " << cells << " | " << summary.values / 2 << " | " << summary.missed_served
            << " | " << (summary.failed ? std::string("solver failed") : format("%.2f", summary.worst)) << " |\n";
    }
    out << "\n";

    out << "## Worst per arc class\n\n";
    out << "| class" << header << rule;
    auto by_class = [](const GatePoint &point) {
        return arc_class(point.timing_type) + " " + point.corner + " " + point.quantity;
    };
    for (auto &[key, k] : worst(by_class)) {
        out << "| " << arc_class(run.points[k].timing_type) << " | ";
        row(run.points[k]);
    }

    out << "\n" << gate_edge_heading << "\n\n";
    out << "| served" << header << rule;
    for (auto &[key, k] : worst([](const GatePoint &point) { return point.edge() + " " + point.corner; })) {
        out << "| " << (run.points[k].served ? "yes" : "no") << " | ";
        row(run.points[k]);
    }

    out << "\n## Largest excursion past the rails\n\n";
    out << "The device tables run 0.5 V past each rail in vgs and vds and to 0.4 V of forward body bias. The largest "
           "excursion of any node over every run of a cell shows the margin left.\n\n";
    out << "| corner | cell | node | voltage (V) | outside the rails (V) | arc edge | slew (ns) | load (pF) |\n";
    out << "| --- | --- | --- | --- | --- | --- | --- | --- |\n";
    std::map<std::string, const GatePoint *> largest;
    for (auto &point : run.points) {
        const GatePoint *&kept = largest[point.corner + " " + point.cell];
        if (point.failure.empty() && (!kept || point.excursion > kept->excursion))
            kept = &point;
    }
    for (auto &[key, point] : largest)
        if (point)
            out << "| " << point->corner << " | " << point->cell << " | " << point->excursion_node << " | "
                << format("%.3f", point->excursion_level) << " | " << format("%.3f", point->excursion) << " | "
                << point->related_pin << "-" << point->pin << " " << point->timing_type << " " << point->output
                << " | " << format("%g", point->slew) << " | " << format("%g", point->load) << " |\n";
    return out.str();
}

}
