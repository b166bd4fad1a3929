#include "verify/sensitivity_gate.h"
#include "core/error.h"
#include "core/json_file.h"
#include "core/text.h"
#include "solver/arc.h"
#include "verify/compare.h"
#include "verify/gate.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace haste::solver {

namespace {

const EdgeSensitivity &reference_edge(const CellSensitivity &reference, const EdgeSensitivity &edge)
{
    for (auto &entry : reference.edges)
        if (entry.pin == edge.pin && entry.related_pin == edge.related_pin && entry.timing_type == edge.timing_type
            && entry.output == edge.output)
            return entry;
    throw InputError("the reference sensitivities of " + reference.cell + " have no edge " + edge.related_pin + " to "
                     + edge.pin + " " + edge.timing_type + " " + edge.output + "; run " + reference_target);
}

}

double sensitivity_error(const std::map<std::string, double> &solver, const std::map<std::string, double> &reference,
                         const std::map<std::string, double> &largest_shift, std::string *largest)
{
    std::set<std::string> devices;
    for (auto *side : {&solver, &reference})
        for (auto &[device, value] : *side)
            devices.insert(device);
    double sum = 0, biggest = -1;
    for (auto &device : devices) {
        auto shift = largest_shift.find(device);
        if (shift == largest_shift.end())
            throw InputError("no shift for device " + device);
        auto solved = solver.find(device);
        auto measured = reference.find(device);
        double a = solved == solver.end() ? 0.0 : solved->second;
        double b = measured == reference.end() ? 0.0 : measured->second;
        double term = std::fabs(a - b) * std::fabs(shift->second);
        if (!std::isfinite(term))
            throw RunError("sensitivity of " + device + " is not a number");
        sum += term;
        if (term > biggest) {
            biggest = term;
            if (largest)
                *largest = device;
        }
    }
    return sum;
}

std::map<std::string, double> largest_shifts(const std::map<std::string, double> &build,
                                             const std::map<std::string, std::map<std::string, double>> &held_out)
{
    std::map<std::string, double> largest;
    for (auto &[device, shift] : build)
        largest[device] = std::fabs(shift);
    for (auto &[state, shifts] : held_out)
        for (auto &[device, shift] : shifts) {
            if (!largest.count(device))
                throw InputError("held-out state " + state + " shifts " + device + ", which the aged netlist lacks");
            largest[device] = std::max(largest[device], std::fabs(shift));
        }
    return largest;
}

double SensitivityPoint::limit() const { return sensitivity_share * timing_bound.limit(entry); }

bool SensitivityPoint::passes() const { return failure.empty() && std::isfinite(error) && error <= limit(); }

CellSensitivity read_reference(const fs::path &file, const std::string &cell, const Corner &corner,
                               const std::function<std::string(double time_step)> &deck_hash)
{
    if (!fs::exists(file))
        throw InputError(file.string() + ": no reference sensitivities of " + cell + "; run " + reference_target);
    CellSensitivity reference;
    try {
        reference = read_json(file).get<CellSensitivity>();
    } catch (const InputError &error) {
        throw InputError(file.string() + ": " + error.what());
    }
    if (reference.cell != cell || reference.corner != corner.name || reference.base != corner.base)
        throw InputError(file.string() + ": made for " + reference.cell + " at " + reference.corner + ", not " + cell
                         + " at " + corner.name);
    for (auto &edge : reference.edges)
        if (edge.backend != "ngspice")
            throw InputError(file.string() + ": edge " + edge.related_pin + " to " + edge.pin + " " + edge.output
                             + " was measured by " + edge.backend + ", and the reference must be ngspice's");
    if (!(std::fabs(reference.time_step - reference_time_step) <= 1e-6 * reference_time_step))
        throw InputError(file.string() + ": measured from " + format("%g", reference.time_step * 1e12)
                         + " ps steps, and the gate takes " + format("%g", reference_time_step * 1e12)
                         + " ps; run " + reference_target);
    if (reference.deck_hash.empty())
        throw InputError(file.string() + ": no deck hash; run " + reference_target);
    std::string today = deck_hash(reference.time_step);
    if (reference.deck_hash != today)
        throw InputError(file.string() + ": stale, measured from decks of hash " + reference.deck_hash.substr(0, 12)
                         + " and today's decks hash to " + today.substr(0, 12) + "; run " + reference_target);
    return reference;
}

void PointFailures::add(const std::string &edge, double slew, double load, const std::string &reason)
{
    reasons.emplace(std::make_tuple(edge, slew, load), reason);
}

std::string PointFailures::at(const std::string &edge, double slew, double load) const
{
    auto found = reasons.find(std::make_tuple(edge, slew, load));
    return found == reasons.end() ? std::string() : found->second;
}

void judge_sensitivity(const CellSpec &spec, const CellTables &base_tables, const std::vector<EdgeSensitivity> &edges,
                       const CellSensitivity &reference_file, const std::map<std::string, double> &largest_shift,
                       const std::set<std::string> &unserved, const PointFailures &failures,
                       std::vector<SensitivityPoint> &points)
{
    for (auto &edge : edges) {
        const EdgeSensitivity &reference = reference_edge(reference_file, edge);
        const ArcData &data = base_tables.arc(edge.pin, edge.related_pin, edge.timing_type);
        std::string name;
        for (auto &arc : spec.arcs)
            for (auto &output : arc.edges)
                if (arc.pin == edge.pin && arc.related_pin == edge.related_pin && arc.timing_type == edge.timing_type
                    && output.output == edge.output)
                    name = edge_name(spec.name, arc, output);
        if (name.empty())
            throw InputError(spec.name + " has no arc edge " + edge.related_pin + " to " + edge.pin + " "
                             + edge.timing_type + " " + edge.output);

        for (size_t i = 0; i < edge.index1.size(); ++i)
            for (size_t j = 0; j < edge.index2.size(); ++j)
                for (const char *quantity : {"delay", "transition"}) {
                    std::string table = std::string(quantity) == "delay" ? "cell_" + edge.output
                                                                          : edge.output + "_transition";
                    const Table2 &entries = data.tables.at(table);
                    size_t row = find_index(reference.index1, edge.index1[i]);
                    size_t column = find_index(reference.index2, edge.index2[j]);

                    SensitivityPoint point;
                    point.cell = spec.name;
                    point.pin = edge.pin;
                    point.related_pin = edge.related_pin;
                    point.timing_type = edge.timing_type;
                    point.output = edge.output;
                    point.quantity = quantity;
                    point.slew = edge.index1[i];
                    point.load = edge.index2[j];
                    point.side_state = edge.state.at(i).at(j);
                    point.entry = entries.at(find_index(entries.index1, point.slew),
                                             find_index(entries.index2, point.load));
                    point.served = unserved.count(name) == 0;
                    point.failure = failures.at(name, point.slew, point.load);
                    if (!point.failure.empty()) {
                        point.error = NAN;
                        points.push_back(point);
                        continue;
                    }

                    // screened devices have no reference table and count as 0 on that side
                    std::map<std::string, double> solved, measured;
                    for (auto &[device, tables] : edge.devices)
                        solved[device] = tables.at(quantity).at(i, j);
                    for (auto &[device, tables] : reference.devices)
                        measured[device] = tables.at(quantity).at(row, column);
                    point.error = sensitivity_error(solved, measured, largest_shift, &point.device);
                    points.push_back(point);
                }
    }
}

void check_sensitivity(Runner &runner, const LibertyHeader &header, const SensitivityGateCell &cell,
                       const std::set<std::string> &unserved, int jobs, SensitivityGateRun &run)
{
    const Corner &base = *cell.base;
    const CellSpec &spec = cell.spec;

    // the sub-grid of every arc edge in the base tables' side states, as the reference was measured
    std::vector<EdgeSensitivity> edges = sub_grid_edges(spec, cell.base_tables, header, {});

    // a point where any shifted run fails keeps the first reason
    DeviceFactory factory = tabulated_factory(cell_tables(runner, base, cell.cell));
    Statistics statistics;
    PointFailures failures;
    auto solve = [&](const std::vector<EdgeRequest> &requests, const std::string &) {
        for (auto &request : requests)
            run.transients[spec.name] += static_cast<long>(request.points.size());
        std::vector<std::vector<std::string>> failed;
        auto results = solve_edges(runner.config(), base, spec, "", header, requests, factory, &statistics, jobs,
                                   &failed);
        for (size_t r = 0; r < requests.size(); ++r)
            for (size_t p = 0; p < requests[r].points.size(); ++p)
                if (!failed[r][p].empty())
                    failures.add(edge_name(spec.name, *requests[r].arc, *requests[r].edge), requests[r].points[p].slew,
                                 requests[r].points[p].load, failed[r][p]);
        return results;
    };
    auto start = std::chrono::steady_clock::now();
    measure_every_point(solve, spec, cell.cell, edges, spec.name + " sensitivity gate");
    run.wall_seconds[spec.name] += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    run.seconds[spec.name] += statistics.seconds;

    judge_sensitivity(spec, cell.base_tables, edges, cell.reference, cell.largest_shift, unserved, failures,
                      run.points);
}

std::string served_failure(const std::vector<SensitivityPoint> &points)
{
    for (auto &point : points)
        if (point.served && !point.failure.empty())
            return describe(point);
    return "";
}

std::map<std::string, size_t> worst_sensitivity(const std::vector<SensitivityPoint> &points,
                                                const std::function<std::string(const SensitivityPoint &)> &group)
{
    std::map<std::string, size_t> found;
    auto share = [&](size_t k) { return std::isfinite(points[k].used()) ? points[k].used() : INFINITY; };
    for (size_t k = 0; k < points.size(); ++k) {
        auto at = found.find(group(points[k]));
        if (at == found.end())
            found[group(points[k])] = k;
        else if (share(k) > share(at->second))
            at->second = k;
    }
    return found;
}

std::string describe(const SensitivityPoint &point)
{
    std::ostringstream out;
    out << "sensitivity " << point.edge() << " " << point.quantity << " at " << format("%g", point.slew) << " ns, "
        << format("%g", point.load) << " pF, state " << point.side_state << ": entry " << ps(point.entry) << " ps, ";
    if (!point.failure.empty())
        out << "solver failed (" << point.failure << ")";
    else
        out << "sum of |solver - ngspice| times shift " << ps(point.error) << " ps (most from " << point.device
            << "), half bound " << ps(point.limit()) << " ps, " << format("%.2f", point.used()) << " of it";
    out << (point.passes() ? "" : point.served ? ", MISS" : ", miss (not served)");
    return out.str();
}

std::string sensitivity_section(const SensitivityGateRun &run)
{
    std::ostringstream out;
    auto [missed, missed_served] = count_misses(run.points);

    out << sensitivity_heading << "\n\n";
    out << "At every point of the 3 by 3 sub-grid of every arc edge, each device is shifted by plus and minus 20 mV "
           "in the solver and the central differences are compared with ngspice's reference sensitivities in "
        << reference_folder << ", measured from " << format("%g", reference_time_step * 1e12)
        << " ps steps. The error of a point is the sum over devices of the difference times the device's "
           "largest shift over the aged corner's netlist and the held-out states. It must stay within half of the "
           "entry's bound, 5% of the base table's entry or 2 ps, whichever is larger. A device screened out of the "
           "reference counts as 0 there. A miss on a served arc edge fails the check.\n\n";
    out << "| item | value |\n| --- | --- |\n";
    out << "| points | " << run.points.size() / 2 << " (" << run.points.size() << " values) |\n";
    size_t failures = std::count_if(run.points.begin(), run.points.end(),
                                    [](const SensitivityPoint &point) { return !point.failure.empty(); });
    out << "| solver failures | " << failures << " values |\n";
    for (auto &[cell, count] : run.transients)
        out << "| solver transients of " << cell << " | " << count << " in " << format("%.1f", run.seconds.at(cell))
            << " s |\n";
    out << "| result | "
        << (missed_served ? "fail, " + std::to_string(missed_served) + " values of served arc edges miss"
                          : std::string("pass"))
        << (missed > missed_served ? ", " + std::to_string(missed - missed_served) + " values of unserved arc edges miss"
                                   : std::string(""))
        << " |\n\n";

    auto row = [&](const SensitivityPoint &point) {
        out << point.related_pin << "-" << point.pin << " " << point.timing_type << " | " << point.output << " | "
            << point.quantity << " | " << format("%g", point.slew) << " | " << format("%g", point.load) << " | "
            << ps(point.entry) << " | " << (point.failure.empty() ? ps(point.error) : "solver failed") << " | "
            << point.device << " | " << ps(point.limit())
            << " | " << format("%.2f", point.used()) << " |\n";
    };
    const char *header = " | arc | edge | quantity | slew (ns) | load (pF) | entry (ps) | error (ps) | largest term | "
                         "half bound (ps) | of half bound |\n";
    const char *rule = "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";

    out << "### Worst per arc class\n\n";
    out << "| class | cell" << header << rule;
    for (auto &[key, k] : worst_sensitivity(run.points, [](const SensitivityPoint &point) {
             return arc_class(point.timing_type) + " " + point.quantity;
         })) {
        out << "| " << arc_class(run.points[k].timing_type) << " | " << run.points[k].cell << " | ";
        row(run.points[k]);
    }

    out << "\n### Worst per arc edge\n\n";
    out << "| served | cell" << header << rule;
    for (auto &[key, k] : worst_sensitivity(run.points, [](const SensitivityPoint &point) { return point.edge(); })) {
        out << "| " << (run.points[k].served ? "yes" : "no") << " | " << run.points[k].cell << " | ";
        row(run.points[k]);
    }

    std::vector<const SensitivityPoint *> failed;
    for (auto &point : run.points)
        if (!point.failure.empty())
            failed.push_back(&point);
    if (!failed.empty()) {
        out << "\n### Solver failures\n\n";
        for (auto *point : failed)
            out << "- " << describe(*point) << "\n";
    }
    return out.str();
}

}
