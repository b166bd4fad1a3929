#include "verify/compare.h"
#include "aging/netlist.h"
#include "aging/shift.h"
#include "bti/bti.h"
#include "constraints/constrain.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/json_file.h"
#include "core/text.h"
#include "solver/arc.h"
#include "stress/enumerate.h"
#include "stress/record.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <limits>
#include <cstdio>
#include <sstream>

namespace haste {

namespace {

const char *const class_order[] = {"combinational", "clock to output", "clear", "preset", "setup", "hold"};

std::string number(double value) { return format("%g", value); }

// a constraint's bound is flat, and its value may be near zero or negative, so it has no percentage
std::string percent(const ComparedPoint &point, Method method)
{
    if (point.constraint())
        return "-";
    if (point.direct == 0 || !std::isfinite(point.error(method)))
        return "n/a";
    return format("%.2f", 100 * point.error(method) / point.direct);
}

std::string ps_or(double ns, const std::string &otherwise) { return std::isfinite(ns) ? ps(ns) : otherwise; }

// a solver's reason kept on one table row
std::string table_text(std::string text)
{
    std::replace(text.begin(), text.end(), '|', '/');
    std::replace(text.begin(), text.end(), '\n', ' ');
    return text;
}

const EdgeSensitivity &find_edge(const CellSensitivity &sensitivity, const ArcSpec &arc, const EdgeSpec &edge)
{
    for (auto &entry : sensitivity.edges)
        if (entry.pin == arc.pin && entry.related_pin == arc.related_pin && entry.timing_type == arc.timing_type
            && entry.output == edge.output)
            return entry;
    throw InputError("sensitivity file of " + sensitivity.cell + " has no " + edge.output + " edge of " + arc.related_pin
                     + " to " + arc.pin + " (" + arc.timing_type + ")");
}

double quantity_of(const PointResult &result, const std::string &quantity)
{
    return quantity == "delay" ? result.delay : result.transition;
}

// one side state's points of one edge: where each point's result will be found
struct Group {
    size_t target;
    int state;
    std::vector<size_t> points;
};

struct Target {
    const ArcSpec *arc;
    const EdgeSpec *edge;
    const EdgeSensitivity *sensitivity;
    std::vector<int> state;            // per comparison point
};

// one table of a compared constraint at one pair of slews
struct ConstraintTarget {
    const ConstraintSpec *constraint;
    size_t edge;
    std::string table;
    double constrained_slew;
    double related_slew;
};

// each entry with a solver centre starts solver_margin either side of it
void centre_on(std::vector<PlacedBisection> &entries, const std::vector<std::optional<double>> &centres)
{
    for (size_t k = 0; k < entries.size(); ++k)
        if (centres.at(k)) {
            entries[k].start.prediction = centres[k];
            entries[k].start.margin = solver_margin;
        }
}

// the base value of one stimulus state at a point, bilinear in the state's own table, ns
double base_state_value(const CellTables &base, const ConstraintTarget &target, size_t state)
{
    const ConstraintTable &table = base_table(base, *target.constraint, target.edge);
    Table2 grid(table.index1, table.index2);
    grid.values = table.state_values.at(state);
    return grid.interpolate(target.constrained_slew, target.related_slew);
}

}

double Bound::limit(double direct) const { return std::max(relative * std::fabs(direct), absolute); }

std::string arc_class(const std::string &timing_type)
{
    if (timing_type == "combinational" || timing_type == "combinational_rise" || timing_type == "combinational_fall")
        return "combinational";
    if (timing_type == "rising_edge" || timing_type == "falling_edge")
        return "clock to output";
    if (timing_type == "clear" || timing_type == "preset")
        return timing_type;
    if (timing_type.rfind("setup_", 0) == 0 || timing_type.rfind("recovery_", 0) == 0)
        return "setup";
    if (timing_type.rfind("hold_", 0) == 0 || timing_type.rfind("removal_", 0) == 0)
        return "hold";
    throw InputError("timing type '" + timing_type + "' has no comparison class");
}

bool constraint_class(const std::string &name) { return name == "setup" || name == "hold"; }

Bound bound_for(const std::string &name) { return constraint_class(name) ? constraint_bound : timing_bound; }

const char *method_name(Method method) { return method == Method::model ? "model" : "solver"; }

double ComparedPoint::used(Method method) const
{
    double error_now = error(method);
    if (!std::isfinite(error_now))
        return std::numeric_limits<double>::infinity();
    return std::fabs(error_now) / limit();
}

bool ComparedPoint::passes(Method method) const
{
    return std::isfinite(error(method)) && std::fabs(error(method)) <= limit();
}

std::string ComparedPoint::arc() const { return cell + " " + related_pin + "-" + pin + " " + timing_type; }

std::map<std::string, size_t> worst_by(const std::vector<ComparedPoint> &points,
                                       const std::function<std::string(const ComparedPoint &)> &group, Method method)
{
    std::map<std::string, size_t> worst;
    for (size_t i = 0; i < points.size(); ++i) {
        if (method == Method::solver && !points[i].served)
            continue;
        auto found = worst.find(group(points[i]));
        if (found == worst.end())
            worst[group(points[i])] = i;
        else if (points[i].used(method) > points[found->second].used(method))
            found->second = i;
    }
    return worst;
}

std::vector<size_t> misses(const std::vector<ComparedPoint> &points, Method method)
{
    if (points.empty())
        throw InputError("no comparison points, so the held-out comparison cannot pass");
    std::vector<size_t> missed;
    for (size_t i = 0; i < points.size(); ++i)
        if ((method == Method::model || points[i].served) && !points[i].passes(method))
            missed.push_back(i);
    return missed;
}

std::vector<size_t> unserved_misses(const std::vector<ComparedPoint> &points)
{
    std::vector<size_t> missed;
    for (size_t i = 0; i < points.size(); ++i)
        if (!points[i].served && !points[i].passes(Method::solver))
            missed.push_back(i);
    return missed;
}

std::string miss_line(const ComparedPoint &point, Method method)
{
    std::string where = point.constraint()
                            ? format("slews %g", point.slew) + format("/%g ns", point.related_slew)
                            : format("slew %g ns, ", point.slew) + format("load %g pF", point.load);
    std::string line = std::string(method_name(method)) + (method == Method::solver && !point.served ? " (not served)" : "")
                     + ": " + point.arc() + " " + point.state + " " + point.output + " " + point.quantity + ", " + where
                     + ": direct " + ps(point.direct) + " ps, ";
    if (method == Method::solver && !point.solver_failure.empty())
        return line + "the solver failed: " + point.solver_failure;
    return line + method_name(method) + " " + ps_or(point.value(method), "none") + " ps, error "
         + ps_or(point.error(method), "none") + " ps, bound " + ps(point.limit()) + " ps";
}

SolverValue largest_bracket(const std::vector<SolverBracket> &brackets, const std::vector<PlacedBisection> &entries,
                            size_t begin, size_t end)
{
    if (begin >= end || end > brackets.size() || end > entries.size())
        throw std::logic_error("solver brackets " + std::to_string(begin) + " to " + std::to_string(end) + " of "
                               + std::to_string(brackets.size()));
    SolverValue result;
    std::vector<double> values;
    for (size_t e = begin; e < end; ++e) {
        const SolverBracket &bracket = brackets[e];
        if (bracket.centre && std::isfinite(*bracket.centre)) {
            values.push_back(*bracket.centre * 1e9);
            continue;
        }
        std::string reason = bracket.centre ? "a value that is not a number"
                           : bracket.failure.empty() ? "no bisection of the solver"
                                                     : bracket.failure;
        result.failure = entries[e].start.what + ": " + reason;
        return result;
    }
    auto [value, state] = largest(values);
    result.value = value;
    result.state = state;
    return result;
}

double equation_four(double fresh, const EdgeSensitivity &edge, const std::string &quantity,
                     const std::map<std::string, double> &shifts, double slew, double load)
{
    double value = fresh;
    for (auto &[device, tables] : edge.devices) {
        auto shift = shifts.find(device);
        if (shift == shifts.end())
            throw InputError("no shift for device " + device + " of " + edge.related_pin + " to " + edge.pin);
        auto table = tables.find(quantity);
        if (table == tables.end())
            throw InputError("device " + device + " of " + edge.related_pin + " to " + edge.pin + " has no " + quantity
                             + " sensitivity");
        value += table->second.interpolate(slew, load) * shift->second;
    }
    return value;
}

size_t nearest_index(const std::vector<double> &axis, double value)
{
    if (axis.empty())
        throw InputError("an empty table axis has no nearest point");
    size_t best = 0;
    for (size_t i = 1; i < axis.size(); ++i)
        if (std::fabs(axis[i] - value) < std::fabs(axis[best] - value))
            best = i;
    return best;
}

StressStates read_held_out(const fs::path &file, const StressStates &build)
{
    StressStates held_out = read_stress_states(file);
    for (auto &state : held_out.states)
        for (auto &used : build.states) {
            bool same = state.stored_one == used.stored_one && state.clock_duty == used.clock_duty
                     && state.data_high == used.data_high && state.reset_or_set_asserted == used.reset_or_set_asserted
                     && state.scan_enable == used.scan_enable;
            if (state.name == used.name || same)
                throw InputError(file.string() + ": state " + state.name + " is the build state " + used.name
                                 + ", so it is not held out");
        }
    return held_out;
}

std::map<std::string, std::map<std::string, double>> held_out_shifts(const Config &config, const CellNetlist &cell,
                                                                     const Corner &corner, const StressStates &states)
{
    auto roles = read_cell_stress(config.stress_states);
    const CellStress &stress = find_cell_stress(roles, cell.name, config.stress_states);
    fs::path file = stress_file(config, cell.name);
    std::vector<CombinationLevels> levels = read_stress_levels(file, cell);

    // the build states weighed again must give the file's own alphas, or the file is older than the roles
    StressStates build = read_stress_states(config.stress_states);
    for (auto &recorded : read_stress_record(file, cell)) {
        auto state = std::find_if(build.states.begin(), build.states.end(),
                                  [&](const StressState &entry) { return entry.name == recorded.state; });
        if (state == build.states.end())
            throw InputError(file.string() + ": build state " + recorded.state + " is not in "
                             + config.stress_states.string() + "; run haste stress again");
        StateStress again = weigh(cell, stress, levels, *state, corner.vdd);
        for (auto &[device, alpha] : recorded.alpha)
            if (std::fabs(again.alpha.at(device) - alpha) > 1e-9)
                throw InputError(file.string() + ": " + device + " in " + recorded.state + " weighs to "
                                 + std::to_string(again.alpha.at(device)) + ", the file has " + std::to_string(alpha)
                                 + "; run haste stress again");
    }

    BtiModel model = read_bti_model(config.bti_coefficients);
    std::map<std::string, std::map<std::string, double>> result;
    for (auto &state : states.states) {
        StateStress weighed = weigh(cell, stress, levels, state, corner.vdd);
        result[state.name] = aged_shift(cell, corner, {weighed}, model).shifts();
    }
    return result;
}

CellSensitivity read_sensitivity(const fs::path &file, const std::string &cell, const Corner &corner)
{
    nlohmann::json json = read_json(file);
    CellSensitivity sensitivity;
    try {
        sensitivity = json.get<CellSensitivity>();
    } catch (const InputError &error) {
        throw InputError(file.string() + ": " + error.what());
    }
    if (sensitivity.cell != cell || sensitivity.base != corner.base || sensitivity.corner != corner.name)
        throw InputError(file.string() + ": made for " + sensitivity.cell + " at " + sensitivity.corner + " on "
                         + sensitivity.base + ", not " + cell + " at " + corner.name + " on " + corner.base);
    return sensitivity;
}

StressStates select_states(const StressStates &held_out, const std::vector<std::string> &names)
{
    if (names.empty())
        return held_out;
    std::string known;
    for (auto &state : held_out.states)
        known += (known.empty() ? "" : ", ") + state.name;
    for (auto &name : names) {
        auto found = std::find_if(held_out.states.begin(), held_out.states.end(),
                                  [&](const StressState &state) { return state.name == name; });
        if (found == held_out.states.end())
            throw InputError("'" + name + "' is not a held-out state; the held-out states are " + known);
    }
    StressStates chosen = held_out;
    chosen.states.clear();
    for (auto &state : held_out.states)
        if (std::find(names.begin(), names.end(), state.name) != names.end())
            chosen.states.push_back(state);
    return chosen;
}

std::vector<const ConstraintSpec *> compared_constraints(const CellSpec &spec)
{
    std::vector<const ConstraintSpec *> compared;
    for (auto &constraint : spec.constraints)
        if (check_of(constraint.timing_type) != Check::pulse)
            compared.push_back(&constraint);
    return compared;
}

ConstraintSensitivity read_constraint_sensitivity(const fs::path &file, const CellSpec &spec, const Corner &corner)
{
    if (!fs::exists(file))
        throw InputError(file.string() + ": no constraint sensitivity file, which " + spec.name
                         + " needs for its setup, hold, recovery and removal");
    nlohmann::json json = read_json(file);
    ConstraintSensitivity sensitivity;
    try {
        sensitivity = json.get<ConstraintSensitivity>();
    } catch (const InputError &error) {
        throw InputError(file.string() + ": " + error.what());
    }
    if (sensitivity.cell != spec.name || sensitivity.base != corner.base || sensitivity.corner != corner.name)
        throw InputError(file.string() + ": made for " + sensitivity.cell + " at " + sensitivity.corner + " on "
                         + sensitivity.base + ", not " + spec.name + " at " + corner.name + " on " + corner.base);
    for (auto *constraint : compared_constraints(spec))
        for (auto &edge : constraint->edges) {
            std::string table = constraint_table_name(edge);
            auto same = [&](const ConstraintSlopes &slopes) {
                return slopes.pin == constraint->pin && slopes.related_pin == constraint->related_pin
                    && slopes.timing_type == constraint->timing_type && slopes.table == table;
            };
            if (std::none_of(sensitivity.tables.begin(), sensitivity.tables.end(), same))
                throw InputError(file.string() + ": no " + table + " of " + constraint->timing_type + " on "
                                 + constraint->pin);
        }
    return sensitivity;
}

namespace {

// what both comparisons of a cell read first: its base corner, netlist, spec, base tables and held-out shifts
struct HeldOutCell {
    const Corner &base;
    const CellNetlist &cell;
    CellSpec spec;
    CellTables base_tables;
    std::map<std::string, std::map<std::string, double>> shifts;
};

HeldOutCell held_out_cell(const Config &config, const Kit &kit, const Corner &corner, const std::string &cell_name,
                          const StressStates &states)
{
    const Corner &base = config.corner(corner.base);
    const CellNetlist &cell = kit.cell(cell_name);
    return {base, cell, load_cell_spec(config, cell_name), load_tables(config, base.name, cell_name),
            held_out_shifts(config, cell, corner, states)};
}

}

CellComparison compare_cell(Runner &runner, const Config &config, const Kit &kit, const Corner &corner,
                            const std::string &cell_name, const StressStates &states,
                            const std::vector<ArcPoint> &points, const CellSensitivity &sensitivity,
                            const EdgeSolver &solver)
{
    if (points.empty())
        throw InputError("no comparison points for " + cell_name);
    if (states.states.empty())
        throw InputError("no held-out states for " + cell_name);
    auto [base, cell, spec, base_tables, shifts] = held_out_cell(config, kit, corner, cell_name, states);
    long run_before = runner.transients_run();
    long cached_before = runner.transients_cached();

    // every edge's side state at each point, from the base tables' nearest grid point
    std::vector<Target> targets;
    for (auto &arc : spec.arcs) {
        std::string name = arc_class(arc.timing_type);
        if (constraint_class(name))
            throw InputError(cell_name + " " + arc.related_pin + "-" + arc.pin + " is a " + name
                             + " arc among the delay arcs; constraints belong under [[" + cell_name + ".constraint]]");
        const ArcData &data = base_tables.arc(arc.pin, arc.related_pin, arc.timing_type);
        for (auto &edge : arc.edges) {
            Target target{&arc, &edge, &find_edge(sensitivity, arc, edge), {}};
            const Table2 &delays = data.tables.at("cell_" + edge.output);
            const auto &side = data.side_state.at(edge.output);
            for (auto &point : points)
                target.state.push_back(side.at(nearest_index(delays.index1, point.slew))
                                           .at(nearest_index(delays.index2, point.load)));
            targets.push_back(target);
        }
    }

    std::vector<Group> groups;
    for (size_t t = 0; t < targets.size(); ++t) {
        std::map<int, std::vector<size_t>> by_state;
        for (size_t p = 0; p < points.size(); ++p)
            by_state[targets[t].state[p]].push_back(p);
        for (auto &[state, members] : by_state)
            groups.push_back({t, state, members});
    }
    auto request = [&](const Group &group, const std::string &subckt) {
        EdgeRequest entry{targets[group.target].arc, targets[group.target].edge, {}, group.state, subckt};
        for (size_t p : group.points)
            entry.points.push_back(points[p]);
        return entry;
    };

    // fresh base values at the points, then every held-out state on its own shifted netlist
    std::vector<EdgeRequest> fresh_requests;
    for (auto &group : groups)
        fresh_requests.push_back(request(group, ""));
    auto fresh = simulate_edges(runner, base, spec, shifted_subckt(cell, {}), kit.header, fresh_requests,
                                cell_name + " compare fresh");

    std::vector<EdgeRequest> aged_requests;
    for (auto &state : states.states) {
        std::string subckt = shifted_subckt(cell, shifts.at(state.name));
        for (auto &group : groups)
            aged_requests.push_back(request(group, subckt));
    }
    auto aged = simulate_edges(runner, corner, spec, "", kit.header, aged_requests, cell_name + " compare aged");

    // the solver on exactly the aged requests
    CellComparison result;
    std::vector<std::vector<PointResult>> solved;
    std::vector<std::vector<std::string>> solver_failed;
    if (solver) {
        auto begin = std::chrono::steady_clock::now();
        solved = solver(corner, aged_requests, solver_failed);
        result.solver_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
        bool shaped = solved.size() == aged_requests.size() && solver_failed.size() == aged_requests.size();
        for (size_t r = 0; shaped && r < aged_requests.size(); ++r)
            shaped = solved[r].size() == aged_requests[r].points.size()
                  && solver_failed[r].size() == aged_requests[r].points.size();
        if (!shaped)
            throw RunError(cell_name + ": the solver's results do not match its " + std::to_string(aged_requests.size())
                           + " requests");
        for (auto &entry : aged_requests)
            result.solver_transients += static_cast<long>(entry.points.size());
    }
    auto serves = [&](const Target &target) {
        return config.solver_covers(corner.name)
            && config.serves_edge(solver::edge_name(cell_name, *target.arc, *target.edge));
    };

    for (size_t s = 0; s < states.states.size(); ++s) {
        const std::string &state = states.states[s].name;
        for (size_t t = 0; t < targets.size(); ++t)
            for (size_t p = 0; p < points.size(); ++p)
                for (const char *quantity : {"delay", "transition"}) {
                    size_t g = 0, position = 0;
                    for (; g < groups.size(); ++g)
                        if (groups[g].target == t) {
                            auto at = std::find(groups[g].points.begin(), groups[g].points.end(), p);
                            if (at != groups[g].points.end()) {
                                position = at - groups[g].points.begin();
                                break;
                            }
                        }
                    const PointResult &base_value = fresh.at(g).at(position);
                    const PointResult &direct = aged.at(s * groups.size() + g).at(position);
                    ComparedPoint point;
                    point.cell = cell_name;
                    point.state = state;
                    point.pin = targets[t].arc->pin;
                    point.related_pin = targets[t].arc->related_pin;
                    point.timing_type = targets[t].arc->timing_type;
                    point.output = targets[t].edge->output;
                    point.quantity = quantity;
                    point.slew = points[p].slew;
                    point.load = points[p].load;
                    point.side_state = targets[t].state[p];
                    point.fresh = quantity_of(base_value, quantity);
                    point.direct = quantity_of(direct, quantity);
                    point.model = equation_four(point.fresh, *targets[t].sensitivity, quantity, shifts.at(state),
                                                point.slew, point.load);
                    point.served = serves(targets[t]);
                    size_t request = s * groups.size() + g;
                    if (!solver)
                        point.solver_failure = "no solver ran";
                    else if (!solver_failed[request][position].empty())
                        point.solver_failure = solver_failed[request][position];
                    else {
                        point.solver = quantity_of(solved[request][position], quantity);
                        if (!std::isfinite(point.solver))
                            point.solver_failure = std::string("the solver gave no ") + quantity;
                    }
                    result.points.push_back(point);
                }
    }
    result.transients = runner.transients_run() - run_before;
    result.cached = runner.transients_cached() - cached_before;
    return result;
}

std::vector<size_t> compared_states(const std::vector<double> &base_values, bool largest_state_only)
{
    if (base_values.empty())
        throw InputError("a constraint point without stimulus states");
    for (double value : base_values)
        if (!std::isfinite(value))
            throw InputError("a constraint point with a base value that is not finite");
    if (largest_state_only)
        return {largest(base_values).second};
    std::vector<size_t> every(base_values.size());
    for (size_t k = 0; k < every.size(); ++k)
        every[k] = k;
    return every;
}

CellComparison compare_constraints(Runner &runner, const Config &config, const Kit &kit, const Corner &corner,
                                   const std::string &cell_name, const StressStates &states,
                                   const std::vector<double> &slews, const ConstraintSensitivity &sensitivity,
                                   const SolverBisector &solver, const SolverBisector &every_entry,
                                   bool largest_state_only)
{
    if (states.states.empty())
        throw InputError("no held-out states for the constraints of " + cell_name);
    if (slews.empty())
        throw InputError("no comparison slews for the constraints of " + cell_name);
    auto [base, cell, spec, base_tables, shifts] = held_out_cell(config, kit, corner, cell_name, states);
    long run_before = runner.transients_run();
    long cached_before = runner.transients_cached();

    std::vector<ConstraintTarget> targets;
    for (auto *constraint : compared_constraints(spec))
        for (size_t e = 0; e < constraint->edges.size(); ++e)
            for (double constrained_slew : slews)
                for (double related_slew : slews)
                    targets.push_back({constraint, e, constraint_table_name(constraint->edges[e]), constrained_slew,
                                       related_slew});
    if (targets.empty())
        throw InputError(cell_name + " has no setup, hold, recovery or removal to compare");

    // shift sums first, so that a gap in the sensitivities fails before any run
    std::vector<std::vector<double>> moved(states.states.size());
    for (size_t s = 0; s < states.states.size(); ++s)
        for (auto &target : targets)
            moved[s].push_back(constraint_shift(sensitivity, target.constraint->pin, target.constraint->timing_type,
                                                target.table, target.constrained_slew, target.related_slew,
                                                shifts.at(states.states[s].name)));

    // fresh: every stimulus state of each point on the unshifted netlist
    std::vector<PlacedBisection> fresh_entries;
    std::vector<size_t> first_entry;
    for (size_t t = 0; t < targets.size(); ++t) {
        const ConstraintTarget &target = targets[t];
        first_entry.push_back(fresh_entries.size());
        std::vector<double> base_values;
        for (size_t k = 0; k < target.constraint->edges[target.edge].states.size(); ++k)
            base_values.push_back(base_state_value(base_tables, target, k));
        for (size_t k : compared_states(base_values, largest_state_only)) {
            ConstraintJob job;
            job.constraint = target.constraint;
            job.edge = target.edge;
            job.state = k;
            job.row = t;
            job.constrained_slew = target.constrained_slew;
            job.related_slew = target.related_slew;
            auto [low, high] = start_offsets(job.check());
            double prediction = base_values[k] * 1e-9;
            fresh_entries.push_back({job, "", {low, high, prediction, trial_label(spec, job.at(0)) + " " + base.name}});
        }
    }
    first_entry.push_back(fresh_entries.size());
    CellComparison result;
    std::string unshifted = shifted_subckt(cell, {});
    std::vector<PlacedBisection> fresh_starts = fresh_entries;
    std::vector<std::optional<double>> fresh_centres
        = solver_centres(solver, base, unshifted, fresh_entries, result.solver);
    centre_on(fresh_starts, fresh_centres);
    auto fresh = bisect_placed(runner, base, spec, unshifted, kit.header, fresh_starts, BisectionRule{},
                               cell_name + " compare constraints fresh");
    count_held(fresh_centres, fresh, result.solver);

    // aged: each held-out state's netlist, each stimulus state predicted from its own fresh value and the shift sum
    std::vector<PlacedBisection> aged_entries;
    for (size_t s = 0; s < states.states.size(); ++s) {
        std::string subckt = shifted_subckt(cell, shifts.at(states.states[s].name));
        for (size_t t = 0; t < targets.size(); ++t)
            for (size_t e = first_entry[t]; e < first_entry[t + 1]; ++e) {
                PlacedBisection entry = fresh_entries[e];
                entry.subckt = subckt;
                entry.start.prediction = fresh[e].bracket.pass + moved[s][t] * 1e-9;
                entry.start.what = trial_label(spec, entry.job.at(0)) + " " + corner.name + " " + states.states[s].name;
                aged_entries.push_back(entry);
            }
    }
    std::vector<SolverBracket> aged_brackets(aged_entries.size());
    if (solver)
        aged_brackets = solver(corner, "", aged_entries);
    if (aged_brackets.size() != aged_entries.size())
        throw RunError(corner.name + ": the solver gave " + std::to_string(aged_brackets.size()) + " brackets for "
                       + std::to_string(aged_entries.size()) + " bisections");

    // the entries that the solver does not serve are bisected for their judged value alone
    std::vector<PlacedBisection> unserved;
    std::vector<size_t> unserved_at;
    for (size_t k = 0; k < aged_entries.size(); ++k)
        if (!aged_brackets[k].served) {
            unserved.push_back(aged_entries[k]);
            unserved_at.push_back(k);
        }
    if (every_entry && !unserved.empty()) {
        std::vector<SolverBracket> more = every_entry(corner, "", unserved);
        if (more.size() != unserved.size())
            throw RunError(corner.name + ": the solver gave " + std::to_string(more.size()) + " brackets for "
                           + std::to_string(unserved.size()) + " unserved bisections");
        for (size_t i = 0; i < unserved.size(); ++i) {
            aged_brackets[unserved_at[i]].centre = more[i].centre;
            aged_brackets[unserved_at[i]].failure = more[i].failure;
        }
    }
    std::vector<std::optional<double>> aged_centres = bracket_centres(aged_brackets, aged_entries, result.solver);
    centre_on(aged_entries, aged_centres);
    auto aged = bisect_placed(runner, corner, spec, "", kit.header, aged_entries, BisectionRule{},
                              cell_name + " compare constraints aged");
    count_held(aged_centres, aged, result.solver);

    for (auto *results : {&fresh, &aged})
        for (auto &bisection : *results) {
            result.predicted_brackets += bisection.predicted;
            result.held_brackets += bisection.held;
        }

    // the largest over the stimulus states, as the tables keep it
    auto largest_of = [](const std::vector<BisectionResult> &results, size_t begin, size_t end) {
        std::vector<double> values;
        for (size_t e = begin; e < end; ++e)
            values.push_back(results[e].bracket.pass * 1e9);
        return largest(values);
    };
    for (size_t s = 0; s < states.states.size(); ++s)
        for (size_t t = 0; t < targets.size(); ++t) {
            const ConstraintTarget &target = targets[t];
            size_t block = s * fresh_entries.size();
            auto fresh_value = largest_of(fresh, first_entry[t], first_entry[t + 1]);
            auto direct_value = largest_of(aged, block + first_entry[t], block + first_entry[t + 1]);
            ComparedPoint point;
            point.cell = cell_name;
            point.state = states.states[s].name;
            point.pin = target.constraint->pin;
            point.related_pin = target.constraint->related_pin;
            point.timing_type = target.constraint->timing_type;
            point.output = target.constraint->edges[target.edge].edge;
            point.quantity = "constraint";
            point.slew = target.constrained_slew;
            point.related_slew = target.related_slew;
            point.side_state = static_cast<int>(aged_entries[block + first_entry[t] + direct_value.second].job.state);
            point.fresh = fresh_value.first;
            point.direct = direct_value.first;
            point.model = point.fresh + moved[s][t];
            size_t begin = block + first_entry[t], end = block + first_entry[t + 1];
            point.served = std::all_of(aged_brackets.begin() + begin, aged_brackets.begin() + end,
                                       [](const SolverBracket &bracket) { return bracket.served; });
            if (!solver && !every_entry)
                point.solver_failure = "no solver ran";
            else {
                SolverValue value = largest_bracket(aged_brackets, aged_entries, begin, end);
                point.solver = value.value;
                point.solver_failure = value.failure;
            }
            result.points.push_back(point);
        }
    result.transients = runner.transients_run() - run_before;
    result.cached = runner.transients_cached() - cached_before;
    return result;
}

ComparisonReport comparison_report(const std::vector<ComparedPoint> &points, const ComparisonRun &run)
{
    std::vector<size_t> model_missed = misses(points, Method::model);
    std::vector<size_t> solver_missed = misses(points, Method::solver);
    std::vector<size_t> unserved_missed = unserved_misses(points);
    auto is_constraint = [](const ComparedPoint &point) { return point.constraint(); };
    bool constraints = std::any_of(points.begin(), points.end(), is_constraint);
    long served = std::count_if(points.begin(), points.end(), [](const ComparedPoint &point) { return point.served; });
    long failures = std::count_if(points.begin(), points.end(),
                                  [](const ComparedPoint &point) { return !point.solver_failure.empty(); });
    std::ostringstream out;
    out << "# Held-out comparison of the aged corner\n\n";
    out << "The aged delay and transition tables are built by equation (4) of \"GNOMO: Greater-than-NOMinal Vdd "
           "Operation for BTI Mitigation\" (Section II-B), the fresh value plus the sum of each device's sensitivity "
           "times its shift. ";
    if (run.backend == "solver")
        out << "The sensitivities are measured in the transient solver at every point of each table's own refined "
               "grid, as a central difference of plus and minus 20 mV on each device. ";
    else
        out << "The sensitivities are measured in ngspice on the 3 by 3 sub-grid of each table and interpolated. ";
    out << "This comparison judges the methods of the aged corner at stress states that the build never used and at "
           "slews and loads that lie off every table grid, each against one direct ngspice run of the held-out "
           "state's shifted netlist at the point.\n\n";
    out << "| method | value at a point |\n| --- | --- |\n";
    out << "| sensitivity model | the fresh value at the same point and side state, simulated directly at the base "
           "corner, plus each device's interpolated sensitivity times its shift |\n";
    out << "| transient solver | the project's own solver on the same shifted netlist, stimulus, side state and load "
           "as the direct run |\n";
    out << "| logical effort | g and p of the arc from their sensitivities, not built yet |\n\n";
    out << "Delay and transition are simulated on the side state that is slowest at the nearest grid point of the base "
           "tables.";
    if (constraints)
        out << " Setup, hold, recovery and removal are compared at every pair of constrained and related slew drawn "
               "from the comparison slews, in the held-out states listed as constraint states below. The direct value "
               "is a bisection of the offset on the held-out state's shifted netlist at the aged corner, started "
            << number(solver_margin * 1e12)
            << " ps either side of the solver's own bisection of the same check, stimulus state, point and netlist "
               "where the solver serves the check, and otherwise from the fresh value plus the model's shift, widened "
               "in doubling steps where the bracket misses and halved to "
            << number(bisection_resolution * 1e12)
            << " ps. The fresh value is the same bisection at the base corner on the unshifted netlist. The solver's "
               "value is its own bisection from the full bracket to the same resolution. Each is taken in every "
               "stimulus state of the table's edge and the largest is kept, as in the written tables. The model's "
               "constraint sensitivities (dT/dVth) are measured at every point of the table's grid and interpolated "
               "bilinearly.";
    out << " Each device's shift for a held-out state follows from its alpha, weighed from the logic states that "
           "haste stress enumerated, through the envelope equation at the aged corner's stress conditions and "
           "lifetime.\n\n";

    auto verdict = [](const std::vector<size_t> &missed) {
        return missed.empty() ? std::string("pass") : std::to_string(missed.size()) + " points miss";
    };
    out << "| item | value |\n| --- | --- |\n";
    out << "| command | `" << run.command << "` |\n";
    out << "| commit | " << run.commit << " |\n";
    out << "| held-out states | " << run.states << " |\n";
    out << "| constraint states | " << (constraints ? run.constraint_states : "none compared") << " |\n";
    if (constraints && !run.largest_state_cells.empty()) {
        out << "| stimulus states | every one, except for ";
        for (size_t i = 0; i < run.largest_state_cells.size(); ++i)
            out << (i ? ", " : "") << run.largest_state_cells[i];
        out << ", compared in the stimulus state of the largest base value at each point |\n";
    }
    out << "| ngspice transients | " << run.transients << " run, " << run.cached << " cached |\n";
    out << "| solver transients | " << run.solver_transients << " in " << format("%.0f", run.solver_seconds)
        << " s |\n";
    out << "| wall time | " << format("%.0f", run.seconds) << " s with " << run.jobs << " workers |\n";
    out << "| points | " << points.size() << ", every point in " << run.points_file << " |\n";
    out << "| result | model " << verdict(model_missed) << ", solver " << verdict(solver_missed) << " |\n\n";

    out << "## Bound\n\n";
    out << "A delay or transition passes when a method is within " << format("%.0f", timing_bound.relative * 100)
        << "% of the direct value or " << number(timing_bound.absolute * 1e3)
        << " ps, whichever is larger. A constraint passes when it is within " << number(constraint_bound.absolute * 1e3)
        << " ps of the direct value, with no relative term. Recovery is judged with setup and removal with hold. "
           "Each method is judged on its own. \"Of bound\" is the error divided by the point's bound, and the worst "
           "point of a group is the one with the largest such fraction. A miss of the solver fails the comparison "
           "where the solver serves the arc edge or check at the aged corner, and a point that it does not serve is "
           "listed and never fails. A solver run that gives no value is a miss.\n\n";

    auto worst_error = [&](Method method, bool constraint) {
        double worst = 0;
        bool any = false, failed = false;
        for (auto &point : points) {
            if (point.constraint() != constraint || (method == Method::solver && !point.served))
                continue;
            if (!std::isfinite(point.error(method))) {
                failed = true;
                continue;
            }
            any = true;
            worst = std::max(worst, std::fabs(point.error(method)));
        }
        if (failed)
            return std::string("failed");
        return any ? ps(worst) : std::string("-");
    };
    auto worst_used = [&](Method method) {
        auto all = worst_by(points, [](const ComparedPoint &) { return std::string("all"); }, method);
        if (all.empty())
            return std::string("-");
        double used = points[all.at("all")].used(method);
        return std::isfinite(used) ? format("%.2f", used) : std::string("failed");
    };
    out << "## Methods\n\n";
    out << "| | sensitivity model | transient solver | logical effort |\n| --- | --- | --- | --- |\n";
    out << "| points judged | " << points.size() << " | " << served << " served of " << points.size()
        << " | not built yet |\n";
    out << "| misses | " << model_missed.size() << " | " << solver_missed.size() << ", and "
        << unserved_missed.size() << " where not served | - |\n";
    out << "| runs without a value | - | " << failures << " | - |\n";
    out << "| worst delay or transition error (ps) | " << worst_error(Method::model, false) << " | "
        << worst_error(Method::solver, false) << " | - |\n";
    if (constraints)
        out << "| worst constraint error (ps) | " << worst_error(Method::model, true) << " | "
            << worst_error(Method::solver, true) << " | - |\n";
    out << "| worst of bound | " << worst_used(Method::model) << " | " << worst_used(Method::solver) << " | - |\n";
    out << "| result | " << verdict(model_missed) << " | " << verdict(solver_missed) << " | - |\n\n";

    // one worst point per method and group
    auto where = [](const ComparedPoint &point, bool arc, bool state) {
        std::string text;
        if (state)
            text += point.state + ", ";
        if (arc)
            text += point.arc() + " ";
        text += point.output + " " + point.quantity + " at ";
        if (point.constraint())
            text += number(point.slew) + "/" + number(point.related_slew) + " ns";
        else
            text += number(point.slew) + " ns, " + number(point.load) + " pF";
        return text + ", direct " + ps(point.direct) + " ps";
    };
    auto cells = [&](const std::map<std::string, size_t> &worst, const std::string &key, Method method, bool arc,
                     bool state) {
        auto found = worst.find(key);
        if (found == worst.end())
            return std::string(method == Method::solver ? " none served | | |" : " none | | |");
        const ComparedPoint &point = points[found->second];
        std::string error = method == Method::solver && !point.solver_failure.empty()
                                ? "failed"
                                : ps_or(point.error(method), "none");
        std::string used = std::isfinite(point.used(method)) ? format("%.2f", point.used(method)) : "-";
        return " " + error + " | " + used + " | " + where(point, arc, state) + " |";
    };
    auto worst_table = [&](const std::string &title, const std::string &first,
                           const std::function<std::string(const ComparedPoint &)> &group,
                           const std::vector<std::string> &order, bool arc, bool state) {
        auto model = worst_by(points, group, Method::model);
        auto solver = worst_by(points, group, Method::solver);
        out << "## " << title << "\n\n";
        out << "| " << first << " | points | model error (ps) | model of bound | model's worst point | solver error (ps) "
               "| solver of bound | solver's worst point | logical effort |\n";
        out << "| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
        for (auto &key : order) {
            long count = std::count_if(points.begin(), points.end(),
                                       [&](const ComparedPoint &point) { return group(point) == key; });
            if (count == 0)
                continue;
            out << "| " << key << " | " << count << " |" << cells(model, key, Method::model, arc, state)
                << cells(solver, key, Method::solver, arc, state) << " not built yet |\n";
        }
        out << "\n";
    };
    auto first_seen = [&](const std::function<std::string(const ComparedPoint &)> &group) {
        std::vector<std::string> keys;
        for (auto &point : points)
            if (std::find(keys.begin(), keys.end(), group(point)) == keys.end())
                keys.push_back(group(point));
        return keys;
    };
    auto by_class = [](const ComparedPoint &point) { return arc_class(point.timing_type); };
    auto by_arc = [](const ComparedPoint &point) { return point.arc(); };
    auto by_state = [](const ComparedPoint &point) { return point.state; };
    worst_table("Worst per arc class", "class", by_class,
                std::vector<std::string>(std::begin(class_order), std::end(class_order)), true, true);
    worst_table("Worst per arc", "arc", by_arc, first_seen(by_arc), false, true);
    worst_table("Worst per held-out state", "held-out state", by_state, first_seen(by_state), true, false);

    if (!model_missed.empty() || !solver_missed.empty() || !unserved_missed.empty()) {
        out << "## Misses\n\n";
        for (size_t i : model_missed)
            out << "- " << miss_line(points[i], Method::model) << "\n";
        for (size_t i : solver_missed)
            out << "- " << miss_line(points[i], Method::solver) << "\n";
        for (size_t i : unserved_missed)
            out << "- " << miss_line(points[i], Method::solver) << "\n";
        out << "\n";
    }

    // every point, one row each
    std::ostringstream table;
    table << "# Held-out comparison points of the aged corner\n\n";
    table << "Every point of `" << run.command << "` at " << run.commit
          << ". The side state of a constraint is the stimulus state that gave the direct value. A solver value of "
             "\"failed\" gives its reason in the note.\n\n";
    table << "| held-out state | arc | edge | quantity | slew (ns) | related slew (ns) | load (pF) | side state | solver "
             "serves | fresh (ps) | direct (ps) | model (ps) | model error (ps) | model error (%) | model of bound | "
             "solver (ps) | solver error (ps) | solver error (%) | solver of bound | logical effort | note |\n";
    table << "|";
    for (int i = 0; i < 21; ++i)
        table << " --- |";
    table << "\n";
    for (auto &point : points) {
        table << "| " << point.state << " | " << point.arc() << " | " << point.output << " | " << point.quantity
              << " | " << number(point.slew) << " | " << (point.constraint() ? number(point.related_slew) : "-")
              << " | " << (point.constraint() ? "-" : number(point.load)) << " | " << point.side_state << " | "
              << (point.served ? "yes" : "no") << " | " << ps(point.fresh) << " | " << ps(point.direct) << " | ";
        for (Method method : {Method::model, Method::solver}) {
            bool failed = method == Method::solver && !point.solver_failure.empty();
            table << (failed ? std::string("failed") : ps_or(point.value(method), "none")) << " | "
                  << ps_or(point.error(method), "-") << " | " << percent(point, method) << " | "
                  << (std::isfinite(point.used(method)) ? format("%.2f", point.used(method)) : "-") << " | ";
        }
        table << "not built yet | " << table_text(point.solver_failure) << " |\n";
    }
    return {out.str(), table.str()};
}

}
