#include "solver/arc.h"
#include "constraints/constrain.h"
#include "core/error.h"
#include "core/text.h"
#include "solver/bench.h"
#include "solver/tabulated_device.h"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <map>
#include <thread>

namespace haste::solver {

std::string edge_name(const std::string &cell, const ArcSpec &arc, const EdgeSpec &edge)
{
    return cell + " " + arc.related_pin + "-" + arc.pin + " " + arc.timing_type + " " + edge.output;
}

std::string check_name(const std::string &cell, const ConstraintSpec &constraint, const ConstraintEdgeSpec &edge)
{
    return cell + " " + constraint.pin + " " + constraint.timing_type + " " + constraint_table_name(edge);
}

const Corner &table_corner(const Config &config, const Corner &corner)
{
    return corner.aged ? config.corner(corner.base) : corner;
}

TableSet cell_tables(Runner &runner, const Corner &corner, const CellNetlist &cell, const TableGrid &grid)
{
    return device_tables(runner, table_corner(runner.config(), corner), cell_geometries(cell), grid);
}

DeviceFactory tabulated_factory(const TableSet &tables)
{
    return [tables](const haste::Device &instance, double shift) -> std::unique_ptr<Device> {
        auto table_of = [&](const Geometry &geometry) {
            auto found = tables.find(geometry.key());
            if (found == tables.end())
                throw InputError(instance.name + ": no device table for " + geometry.key());
            return found->second;
        };
        Geometry geometry = geometry_of(instance);
        auto forward = table_of(geometry);
        auto reverse = geometry.symmetric() ? forward : table_of(geometry.mirrored());
        return std::make_unique<TabulatedDevice>(instance.name, forward, reverse, shift);
    };
}

void check_start(const Drive &drive, const Result &result, double vdd, const std::string &label)
{
    if (!drive.state)
        return;
    for (auto &[net, level] : drive.state->expected) {
        double voltage = result.waveform(net).value.front();
        double distance = level ? vdd - voltage : voltage;
        if (!(distance <= 0.1 * vdd))
            throw RunError(label + ": " + net + " at " + spice_number(voltage) + " V for " + std::to_string(level)
                           + " at the operating point, with " + drive.state->text);
    }
}

void add_statistics(Statistics &total, const Statistics &one)
{
    total.time_points += one.time_points;
    total.rejected += one.rejected;
    total.failures += one.failures;
    total.iterations += one.iterations;
    total.clamped += one.clamped;
    total.evaluations += one.evaluations;
    total.bypassed += one.bypassed;
    total.located += one.located;
    total.seconds += one.seconds;
}

void in_parallel(size_t count, int jobs, const std::function<void(size_t)> &work)
{
    std::atomic<size_t> next{0};
    auto worker = [&] {
        for (size_t k = next++; k < count; k = next++)
            work(k);
    };
    std::vector<std::thread> workers;
    for (int w = 1; w < std::min<int>(std::max(1, jobs), static_cast<int>(count)); ++w)
        workers.emplace_back(worker);
    worker();
    for (auto &thread : workers)
        thread.join();
}

EdgeSolution solve_edge(const DeckFrame &frame, const Thresholds &levels, const CellSpec &spec, const ArcSpec &arc,
                        const EdgeSpec &edge, size_t state, const ArcPoint &point, const DeviceFactory &factory,
                        bool bypass)
{
    check_edge(spec, arc, edge, state);
    bool input_rises = edge.input == "rise";
    bool output_rises = edge.output == "rise";
    double vdd = frame.vdd;
    std::string label = spec.name + " " + arc.related_pin + "-" + arc.pin + " " + edge.output + " state "
                        + std::to_string(state) + " at " + spice_number(point.slew) + " ns, "
                        + spice_number(point.load) + " pF";

    // the deck's stimulus and load
    Drive drive = frame.drive(Setup::operating_point, spec, edge.states[state], arc.related_pin, input_rises,
                              point.load);
    double ramp = levels.ramp(point.slew, input_rises);
    Bench bench = bench_of(frame, drive, arc.pin, ramp, point.load * 1e-12);
    Circuit circuit = testbench(bench, frame.subckt, frame.cell, factory);

    Options options;
    options.stop = stop_time(drive.edge, ramp, point.load);
    double first = (output_rises ? levels.lower_rise : levels.upper_fall) * vdd;
    double middle = (output_rises ? levels.output_rise : levels.output_fall) * vdd;
    double second = (output_rises ? levels.upper_rise : levels.lower_fall) * vdd;
    options.levels = {{arc.pin, first}, {arc.pin, middle}, {arc.pin, second}};
    if (!bypass)
        options.bypass = options.charge_bypass = 0;
    Result result;
    try {
        result = transient(circuit, options);
    } catch (const RunError &error) {
        throw RunError(label + ": " + error.what());
    }

    // the same checks as the deck's: initial state, output on its rail before the edge and settled at the end
    check_start(drive, result, vdd, label);
    Waveform output = result.waveform(arc.pin);
    double before = output.at(drive.edge);
    if (!(output_rises ? before <= 0.1 * vdd : before >= 0.9 * vdd))
        throw RunError(label + ": output at " + spice_number(before)
                       + " V when the edge starts, not within 10% of the rail it leaves");
    double after = output.at(options.stop - Timing::window / 2);
    if (!(output_rises ? after >= 0.9 * vdd : after <= 0.1 * vdd))
        throw RunError(label + ": output at " + spice_number(after) + " V by the end of the point, not within 10% of its rail");

    EdgeTiming timing = edge_timing(result.waveform(arc.related_pin), output, levels, vdd, input_rises, output_rises,
                                    drive.edge);
    if (!timing.delay || !timing.transition)
        throw RunError(label + ": the solver's output never passes its thresholds");

    // supply energy over the same windows as the deck's
    auto supply = std::find_if(frame.ports.begin(), frame.ports.end(), [](const std::string &port) {
        return lower(port) == "vdd";
    });
    if (supply == frame.ports.end())
        throw InputError(spec.name + " has no VDD port");
    double charged = output_rises ? point.load * 1e-12 : 0.0;

    EdgeSolution solution;
    solution.delay = *timing.delay * 1e9;
    solution.transition = *timing.transition * 1e9 / levels.derate;
    solution.energy = internal_energy(supply_charge(result.current(*supply), drive.edge, options.stop), vdd,
                                      drive.edge, options.stop, charged);
    solution.statistics = result.statistics;
    for (size_t node = 1; node < result.names.size(); ++node) {
        auto [low, high] = std::minmax_element(result.voltage[node].begin(), result.voltage[node].end());
        for (double extreme : {*low, *high}) {
            double outside = std::max(-extreme, extreme - vdd);
            if (solution.excursion_node.empty() || outside > solution.excursion) {
                solution.excursion_node = result.names[node];
                solution.excursion = outside;
                solution.excursion_level = extreme;
            }
        }
    }
    return solution;
}

std::vector<std::vector<PointResult>> solve_edges(const Config &config, const Corner &corner, const CellSpec &spec,
                                                  const std::string &subckt, const LibertyHeader &header,
                                                  const std::vector<EdgeRequest> &requests,
                                                  const DeviceFactory &factory, Statistics *total, int jobs,
                                                  std::vector<std::vector<std::string>> *failed)
{
    Thresholds levels = read_thresholds(header);
    std::map<std::string, DeckFrame> frames;
    std::vector<const DeckFrame *> frame_of;
    std::vector<std::pair<size_t, size_t>> items;
    std::vector<std::vector<PointResult>> results(requests.size());
    for (size_t r = 0; r < requests.size(); ++r) {
        const EdgeRequest &request = requests[r];
        if (request.state < 0)
            throw InputError(spec.name + " " + request.arc->related_pin + "-" + request.arc->pin + " "
                             + request.edge->output + ": the solver takes one side state a request");
        if (request.setup != Setup::operating_point)
            throw InputError(spec.name + ": the solver starts from the operating point alone");
        const std::string &text = request.subckt.empty() ? subckt : request.subckt;
        auto found = frames.find(text);
        if (found == frames.end())
            found = frames.emplace(text, make_frame(config, corner, spec, text, header)).first;
        frame_of.push_back(&found->second);
        results[r].resize(request.points.size());
        for (size_t p = 0; p < request.points.size(); ++p)
            items.emplace_back(r, p);
    }

    // every point on its own circuit; without failed, the first failure in request order is thrown once the workers
    // stop
    std::vector<Statistics> statistics(items.size());
    std::vector<std::string> failures(items.size());
    in_parallel(items.size(), jobs, [&](size_t k) {
        auto [r, p] = items[k];
        const EdgeRequest &request = requests[r];
        try {
            EdgeSolution solution = solve_edge(*frame_of[r], levels, spec, *request.arc, *request.edge,
                                               static_cast<size_t>(request.state), request.points[p], factory);
            results[r][p] = {solution.delay, solution.transition, solution.energy, request.state};
            statistics[k] = solution.statistics;
        } catch (const std::exception &error) {
            failures[k] = error.what();
        }
    });
    if (failed) {
        failed->assign(requests.size(), {});
        for (size_t r = 0; r < requests.size(); ++r)
            (*failed)[r].resize(requests[r].points.size());
    }
    for (size_t k = 0; k < items.size(); ++k) {
        if (failures[k].empty())
            continue;
        if (!failed)
            throw RunError(failures[k]);
        auto [r, p] = items[k];
        results[r][p] = {NAN, NAN, NAN, requests[r].state};
        (*failed)[r][p] = failures[k];
    }

    if (total)
        for (auto &entry : statistics)
            add_statistics(*total, entry);
    return results;
}

}
