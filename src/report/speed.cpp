#include "report/speed.h"
#include "aging/sensitivity.h"
#include "characterise/arc_sim.h"
#include "constraints/constrain.h"
#include "core/error.h"
#include "core/json_file.h"
#include "core/text.h"
#include "solver/arc.h"
#include "solver/circuit.h"
#include "solver/trial.h"
#include "verify/compare.h"
#include "verify/constraint_gate.h"
#include "verify/gate.h"

#include <sched.h>
#include <sys/resource.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

namespace haste::solver {

namespace {

struct Batch {
    std::vector<EdgeRequest> requests;
    std::vector<std::vector<PointResult>> results;
};

double load_average()
{
    std::ifstream in("/proc/loadavg");
    double minute = -1;
    if (!(in >> minute))
        return -1;
    return minute;
}

// user and system seconds of this process and of its children that have been waited for
double processor_time()
{
    double total = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage usage{};
        if (getrusage(who, &usage) != 0)
            return -1;
        total += usage.ru_utime.tv_sec + 1e-6 * usage.ru_utime.tv_usec + usage.ru_stime.tv_sec
               + 1e-6 * usage.ru_stime.tv_usec;
    }
    return total;
}

void pin(int cpu)
{
    cpu_set_t set;
    CPU_ZERO(&set);
    CPU_SET(cpu, &set);
    if (sched_setaffinity(0, sizeof set, &set) != 0)
        throw InputError("cannot pin the timed halves to core " + std::to_string(cpu) + ": " + std::strerror(errno));
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string load_text(const SpeedHalf &half)
{
    if (half.load_before < 0 || half.load_after < 0)
        return "unknown";
    return format("%.2f", half.load_before) + " to " + format("%.2f", half.load_after);
}

std::string kind_of(const std::string &timing_type)
{
    for (const char *kind : {"setup", "hold", "recovery", "removal"})
        if (timing_type.rfind(std::string(kind) + "_", 0) == 0)
            return kind;
    if (timing_type == "min_pulse_width")
        return "pulse width";
    throw InputError("no kind of check for timing type '" + timing_type + "'");
}

}

double SpeedPoint::used(bool delay) const
{
    return std::fabs(error(delay)) / timing_bound.limit(reference(delay));
}

long SpeedRun::failures() const
{
    long count = 0;
    for (auto &point : points)
        count += point.failure.empty() ? 0 : 1;
    return count;
}

const SpeedPoint *SpeedRun::worst(bool delay) const
{
    const SpeedPoint *found = nullptr;
    for (auto &point : points)
        if (point.failure.empty() && (!found || point.used(delay) > found->used(delay)))
            found = &point;
    return found;
}

long SpeedRun::outside_bound() const
{
    long count = 0;
    for (auto &point : points)
        if (point.failure.empty() && (point.used(true) > 1 || point.used(false) > 1))
            ++count;
    return count;
}

double SpeedRun::constraint_ratio() const
{
    double spice = 0, solver = 0;
    for (auto &speed : constraints)
        if (speed.failure.empty()) {
            spice += speed.spice.seconds;
            solver += speed.solver.seconds;
        }
    return spice / solver;
}

std::vector<ConstraintSpeed> constraint_speed(const Config &config, const Corner &base, const CellSpec &spec,
                                              const CellNetlist &cell, const LibertyHeader &header,
                                              const DeviceFactory &factory)
{
    Config single = config;
    single.jobs = 1;
    std::vector<ConstraintSpeed> timed;
    std::set<std::string> kinds;
    for (auto &job : constraint_jobs(spec, header)) {
        Check check = job.check();
        if (job.edge != 0 || job.state != 0 || job.row != 1 || job.column != (check == Check::pulse ? 0u : 1u))
            continue;
        ConstraintSpeed speed;
        speed.kind = kind_of(job.constraint->timing_type);
        if (!kinds.insert(speed.kind).second)
            continue;
        const ConstraintEdgeSpec &edge = job.constraint->edges[job.edge];
        speed.check = check_name(spec.name, *job.constraint, edge);
        speed.constrained_slew = job.constrained_slew;
        speed.related_slew = check == Check::pulse ? 0.0 : job.related_slew;
        auto [low, high] = start_offsets(check);
        std::string what = trial_label(spec, job.at(0)) + " " + base.name + " speed";
        std::vector<PlacedBisection> entries = {{job, "", {low, high, std::nullopt, what}}};

        auto half = [&](const TrialSimulator &simulate, SpeedHalf &timing, double &value) {
            timing.load_before = load_average();
            double processor = processor_time();
            auto start = std::chrono::steady_clock::now();
            try {
                value = bisect_placed(simulate, base, spec, header, entries, BisectionRule{}, what).at(0).bracket.pass
                      * 1e9;
            } catch (const RunError &error) {
                if (speed.failure.empty())
                    speed.failure = error.what();
            }
            timing.seconds = seconds_since(start);
            timing.processor_seconds = processor_time() - processor;
            timing.load_after = load_average();
        };

        Runner runner(single);
        half(spice_trials(runner, base, spec, cell.subckt, header), speed.spice, speed.spice_value);
        speed.spice.transients = runner.transients_run();
        if (runner.transients_cached() > 0)
            throw InputError(std::to_string(runner.transients_cached()) + " ngspice trials came from the cache in "
                             + config.build.string() + "; the benchmark needs a fresh build folder");

        auto cost = std::make_shared<TrialCost>();
        half(solver_trials(single, base, spec, cell.subckt, header, factory, 1, cost), speed.solver,
             speed.solver_value);
        speed.solver.transients = cost->transients;
        timed.push_back(speed);
    }
    return timed;
}

SpeedRun speed_run(const Config &config, const Corner &base, const CellSpec &spec, const CellNetlist &cell,
                   const CellTables &base_tables, const LibertyHeader &header, int table_jobs, int cpu)
{
    SpeedRun run;
    run.cell = cell.name;
    run.corner = base.name;
    run.cpu = cpu;
    run.table_jobs = table_jobs;

    // device tables, swept before the clock and read again only for the solver half, so that the ngspice half forks
    // from a process without them in memory
    Config sweeping = config;
    sweeping.jobs = table_jobs;
    Runner table_runner(sweeping);
    auto start = std::chrono::steady_clock::now();
    run.table_geometries = static_cast<long>(cell_tables(table_runner, base, cell).size());
    run.table_seconds = seconds_since(start);
    run.tables_swept = table_runner.transients_run();

    if (cpu >= 0)
        pin(cpu);
    Config single = config;
    single.jobs = 1;

    // ngspice half, recording every batch that the sweep asks for
    std::vector<Batch> batches;
    Runner runner(single);
    auto recording = [&](const std::vector<EdgeRequest> &requests, const std::string &stage) {
        auto results = simulate_edges(runner, base, spec, "", header, requests, stage);
        batches.push_back({requests, results});
        return results;
    };
    run.spice.load_before = load_average();
    double processor = processor_time();
    start = std::chrono::steady_clock::now();
    measure_sensitivity(recording, spec, cell, base_tables, header);
    run.spice.seconds = seconds_since(start);
    run.spice.processor_seconds = processor_time() - processor;
    run.spice.load_after = load_average();
    run.spice.transients = runner.transients_run();
    if (runner.transients_cached() > 0)
        throw InputError(std::to_string(runner.transients_cached()) + " ngspice transients came from the cache in "
                         + config.build.string() + "; the benchmark needs a fresh build folder");

    // solver half, the same requests in the same order
    DeviceFactory factory = tabulated_factory(cell_tables(table_runner, base, cell));
    std::vector<std::vector<std::vector<PointResult>>> solved(batches.size());
    std::vector<std::vector<std::string>> failed(batches.size());
    run.solver.load_before = load_average();
    processor = processor_time();
    start = std::chrono::steady_clock::now();
    for (size_t b = 0; b < batches.size(); ++b)
        for (auto &request : batches[b].requests) {
            try {
                solved[b].push_back(
                    solve_edges(single, base, spec, "", header, {request}, factory, &run.statistics).at(0));
                failed[b].emplace_back();
            } catch (const std::exception &error) {
                solved[b].emplace_back(request.points.size());
                failed[b].push_back(error.what());
            }
            run.solver.transients += static_cast<long>(request.points.size());
        }
    run.solver.seconds = seconds_since(start);
    run.solver.processor_seconds = processor_time() - processor;
    run.solver.load_after = load_average();

    run.constraints = constraint_speed(single, base, spec, cell, header, factory);

    // both halves point by point
    for (size_t b = 0; b < batches.size(); ++b)
        for (size_t r = 0; r < batches[b].requests.size(); ++r) {
            const EdgeRequest &request = batches[b].requests[r];
            std::string device;
            double shift = 0;
            for (auto &[name, volts] : gate_shifts(request.subckt, cell.name))
                if (volts != 0) {
                    device = name;
                    shift = volts;
                }
            for (size_t p = 0; p < request.points.size(); ++p) {
                SpeedPoint point;
                point.edge = edge_name(cell.name, *request.arc, *request.edge);
                point.device = device;
                point.shift = shift;
                point.state = request.state;
                point.slew = request.points[p].slew;
                point.load = request.points[p].load;
                point.spice_delay = batches[b].results.at(r).at(p).delay;
                point.spice_transition = batches[b].results.at(r).at(p).transition;
                point.solver_delay = solved[b][r].at(p).delay;
                point.solver_transition = solved[b][r].at(p).transition;
                point.failure = failed[b][r];
                run.points.push_back(point);
            }
        }
    return run;
}

void read_screening(const fs::path &file, SpeedRun &run)
{
    if (!fs::exists(file))
        throw InputError(file.string() + ": no sensitivity file, whose screening the benchmark reports");
    nlohmann::json json = read_json(file);
    for (const char *key : {"solver_transients", "screened_transients"})
        if (!json.is_object() || !json.contains(key) || !json.at(key).is_number_integer() || json.at(key).get<long>() < 0)
            throw InputError(file.string() + ": no count of " + key + "; run haste sensitivity with the solver backend");
    run.stage_file = file.string();
    run.stage_transients = json.at("solver_transients").get<long>();
    run.screened_transients = json.at("screened_transients").get<long>();
}

std::string speed_section(const SpeedRun &run, const SpeedAbout &about)
{
    std::ostringstream out;
    out << speed_heading << "\n\n";
    out << "This section is written by `haste bench-solver` alone, and `haste check-solver` carries it over unchanged. "
           "It times the list of transients that the ngspice backend of `haste sensitivity` runs for "
        << run.cell << " at " << run.corner
        << ": every device at plus and minus 20 mV at the centre of the 3 by 3 sub-grid of every arc edge, then every "
           "device kept by the screening at the other eight points, each in the side state of the base tables. The "
           "list runs once in ngspice decks and once in the solver, one after the other on one core with one worker "
           "each. The ngspice half runs in a fresh build folder, so that no deck comes from the cache. Device tables "
           "are swept before the clock starts. The goal is a ratio of wall times of "
        << format("%.0f", speed_goal)
        << ", per transient on this identical list. Screening removes transients from both simulators' lists alike, "
           "so the transients that it saves in the solver backend of `haste sensitivity` are given as a count from "
           "its sensitivity file and never enter the ratio. Other work on the machine slows either half by its time "
           "slices, which the processor times leave out, so both are given with the load average over each half.\n\n";

    auto per_transient = [](const SpeedHalf &half) {
        std::string text = format("%.1f", half.seconds) + " s, "
                         + format("%.1f", 1e3 * half.seconds / std::max(1L, half.transients)) + " ms a transient";
        if (half.processor_seconds >= 0)
            text += ", " + format("%.1f", half.processor_seconds) + " s of processor time";
        return text;
    };
    double count = static_cast<double>(std::max(1L, run.solver.transients));
    out << "| item | value |\n| --- | --- |\n";
    out << "| command | `" << about.command << "` |\n";
    out << "| commit | " << about.commit << " |\n";
    out << "| machine | " << (about.machine.empty() ? "unknown" : about.machine)
        << (run.cpu >= 0 ? ", timed halves on core " + std::to_string(run.cpu) : std::string(", timed halves not pinned"))
        << " |\n";
    out << "| load average (1 min) | ngspice half " << load_text(run.spice) << ", solver half " << load_text(run.solver)
        << " |\n";
    out << "| device tables | " << run.tables_swept << " of " << run.table_geometries << " geometries swept in "
        << format("%.1f", run.table_seconds) << " s with " << run.table_jobs << " workers, before the clock |\n";
    out << "| transients | " << run.spice.transients << " in ngspice, " << run.solver.transients << " in the solver |\n";
    out << "| ngspice | " << per_transient(run.spice) << " |\n";
    out << "| solver | " << per_transient(run.solver) << ", " << format("%.0f", run.statistics.time_points / count)
        << " time points and " << format("%.0f", run.statistics.evaluations / count) << " device evaluations each |\n";
    out << "| ratio of wall times | " << format("%.1f", run.ratio()) << " (goal " << format("%.0f", speed_goal) << ") |\n";
    if (run.spice.processor_seconds > 0 && run.solver.processor_seconds > 0)
        out << "| ratio of processor times | " << format("%.1f", run.processor_ratio()) << " |\n";
    for (bool delay : {true, false}) {
        const SpeedPoint *point = run.worst(delay);
        out << "| worst " << (delay ? "delay" : "transition") << " difference | ";
        if (point)
            out << format("%.2f", 1e3 * point->error(delay)) << " ps ("
                << format("%.2f", 100 * point->error(delay) / point->reference(delay)) << "% of "
                << format("%.2f", 1e3 * point->reference(delay)) << " ps, " << format("%.2f", point->used(delay))
                << " of the gate's bound), " << point->edge << " at " << format("%g", point->slew) << " ns and "
                << format("%g", point->load) << " pF, " << point->device << " at " << format("%+.0f", 1e3 * point->shift)
                << " mV";
        else
            out << "none";
        out << " |\n";
    }
    out << "| outside the gate's bound | " << run.outside_bound() << " of " << run.points.size()
        << " transients (not a gate) |\n";
    out << "| solver failures | " << run.failures() << " |\n";
    if (run.stage_transients >= 0 && run.screened_transients >= 0)
        out << "| screening in the solver backend (not in the ratio) | " << run.screened_transients << " of "
            << run.stage_transients + run.screened_transients << " transients saved, " << run.stage_transients
            << " run, by " << run.stage_file << " |\n";
    if (run.constraints.empty())
        return out.str();

    out << "| ratio of wall times, constraint bisections | " << format("%.1f", run.constraint_ratio())
        << " (sensitivity sweep " << format("%.1f", run.ratio()) << ") |\n";
    out << "| ngspice runs that the gate still needs | device tables, " << run.tables_swept << " of "
        << run.table_geometries << " geometries in " << format("%.1f", run.table_seconds)
        << " s above, and the direct runs of each aged netlist that the gate's table lists |\n\n";

    out << "One bisection of each kind of check is timed after the sweep, at the second slew of each axis of its grid in "
           "its first stimulus state, from the full bracket to 0.1 ps with its reference trial. Each runs in ngspice "
           "decks of one trial each, as the bisection asks for them, and then in the solver, one worker each.\n\n";
    out << "| kind | check | slews (ns) | ngspice trials | ngspice (s) | solver trials | solver (s) | ratio | "
           "ngspice (ps) | solver (ps) |\n";
    out << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (auto &speed : run.constraints) {
        out << "| " << speed.kind << " | " << speed.check << " | " << format("%g", speed.constrained_slew);
        if (speed.kind != "pulse width")
            out << "/" << format("%g", speed.related_slew);
        out << " | " << speed.spice.transients << " | " << format("%.2f", speed.spice.seconds) << " | "
            << speed.solver.transients << " | " << format("%.2f", speed.solver.seconds) << " | "
            << format("%.1f", speed.spice.seconds / speed.solver.seconds) << " | ";
        if (speed.failure.empty())
            out << format("%.2f", 1e3 * speed.spice_value) << " | " << format("%.2f", 1e3 * speed.solver_value)
                << " |\n";
        else
            out << "failed (" << speed.failure << ") | |\n";
    }
    return out.str();
}

std::string machine_text()
{
    std::ifstream in("/proc/cpuinfo");
    std::string line, model;
    int cores = 0;
    while (std::getline(in, line)) {
        if (line.rfind("processor", 0) == 0)
            ++cores;
        size_t colon = line.find(':');
        if (model.empty() && line.rfind("model name", 0) == 0 && colon != std::string::npos)
            model = line.substr(colon + 2);
    }
    if (!cores)
        return model;
    return std::to_string(cores) + " cores" + (model.empty() ? "" : ", " + model);
}

}
