#include "solver/arc.h"
#include "core/error.h"
#include "solver/bench.h"
#include "solver/tabulated_device.h"

#include <algorithm>
#include <cmath>

namespace haste::solver {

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

EdgeSolution solve_edge(const DeckFrame &frame, const Thresholds &levels, const CellSpec &spec, const ArcSpec &arc,
                        const EdgeSpec &edge, size_t state, const ArcPoint &point, const DeviceFactory &factory)
{
    if (state >= edge.states.size())
        throw InputError(spec.name + " " + arc.related_pin + "-" + arc.pin + " " + edge.output + " has no state "
                         + std::to_string(state));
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
    Result result;
    try {
        result = transient(circuit, options);
    } catch (const RunError &error) {
        throw RunError(label + ": " + error.what());
    }

    // the same checks as the deck's: initial state, output on its rail before the edge and settled at the end
    if (drive.state)
        for (auto &[net, level] : drive.state->expected) {
            double voltage = result.waveform(net).value.front();
            double distance = level ? vdd - voltage : voltage;
            if (!(distance <= 0.1 * vdd))
                throw RunError(label + ": " + net + " at " + spice_number(voltage) + " V for " + std::to_string(level)
                               + " at the operating point, with " + drive.state->text);
        }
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

    EdgeSolution solution;
    solution.delay = *timing.delay * 1e9;
    solution.transition = *timing.transition * 1e9 / levels.derate;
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
                                                  const DeviceFactory &factory, Statistics *total)
{
    Thresholds levels = read_thresholds(header);
    std::vector<std::vector<PointResult>> results;
    for (auto &request : requests) {
        if (request.state < 0)
            throw InputError(spec.name + " " + request.arc->related_pin + "-" + request.arc->pin + " "
                             + request.edge->output + ": the solver takes one side state a request");
        if (request.setup != Setup::operating_point)
            throw InputError(spec.name + ": the solver starts from the operating point alone");
        DeckFrame frame = make_frame(config, corner, spec, request.subckt.empty() ? subckt : request.subckt, header);
        std::vector<PointResult> points;
        for (auto &point : request.points) {
            EdgeSolution solution = solve_edge(frame, levels, spec, *request.arc, *request.edge,
                                               static_cast<size_t>(request.state), point, factory);
            points.push_back({solution.delay, solution.transition, NAN, request.state});
            if (total) {
                total->time_points += solution.statistics.time_points;
                total->rejected += solution.statistics.rejected;
                total->failures += solution.statistics.failures;
                total->iterations += solution.statistics.iterations;
                total->clamped += solution.statistics.clamped;
                total->evaluations += solution.statistics.evaluations;
                total->located += solution.statistics.located;
                total->seconds += solution.statistics.seconds;
            }
        }
        results.push_back(points);
    }
    return results;
}

}
