#include "verify/compare.h"
#include "aging/netlist.h"
#include "aging/shift.h"
#include "bti/bti.h"
#include "constraints/constrain.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "core/json_file.h"
#include "core/text.h"
#include "stress/enumerate.h"
#include "stress/record.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace haste {

namespace {

const char *const class_order[] = {"combinational", "clock to output", "clear", "preset", "setup", "hold"};

std::string number(double value) { return format("%g", value); }

// a constraint's bound is flat, and its value may be near zero or negative, so it has no percentage
std::string percent(const ComparedPoint &point)
{
    if (point.constraint())
        return "-";
    if (point.direct == 0)
        return "n/a";
    return format("%.2f", 100 * point.error() / point.direct);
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

std::string table_rule(size_t columns)
{
    std::string rule = "|";
    for (size_t i = 0; i < columns; ++i)
        rule += " --- |";
    return rule + "\n";
}

std::string result_cells(const ComparedPoint &point)
{
    return ps(point.fresh) + " | " + ps(point.direct) + " | " + ps(point.model) + " | "
         + ps(point.error()) + " | " + percent(point) + " | " + format("%.2f", point.used()) + " |\n";
}

// delay, transition and constraint points side by side, for the worst points and the misses
std::string point_row(const ComparedPoint &point)
{
    std::ostringstream row;
    row << "| " << point.state << " | " << point.arc() << " | " << point.output << " | " << point.quantity << " | "
        << number(point.slew) << " | " << (point.constraint() ? number(point.related_slew) : "-") << " | "
        << (point.constraint() ? "-" : number(point.load)) << " | " << point.side_state << " | "
        << result_cells(point);
    return row.str();
}

std::string point_header(const std::string &first)
{
    std::string columns = "held-out state | arc | edge | quantity | slew (ns) | related slew (ns) | load (pF) | side "
                          "state | fresh (ps) | direct (ps) | model (ps) | error (ps) | error (%) | of bound";
    size_t count = 14;
    if (!first.empty()) {
        columns = first + " | " + columns;
        ++count;
    }
    return "| " + columns + " |\n" + table_rule(count);
}

std::string timing_row(const ComparedPoint &point)
{
    std::ostringstream row;
    row << "| " << point.state << " | " << point.arc() << " | " << point.output << " | " << point.quantity << " | "
        << number(point.slew) << " | " << number(point.load) << " | " << point.side_state << " | "
        << result_cells(point);
    return row.str();
}

std::string timing_header()
{
    return "| held-out state | arc | edge | quantity | slew (ns) | load (pF) | side state | fresh (ps) | direct (ps) "
           "| model (ps) | error (ps) | error (%) | of bound |\n"
         + table_rule(13);
}

std::string constraint_row(const ComparedPoint &point)
{
    std::ostringstream row;
    row << "| " << point.state << " | " << point.arc() << " | " << point.output << " | " << number(point.slew) << " | "
        << number(point.related_slew) << " | " << point.side_state << " | " << ps(point.direct - point.fresh)
        << " | " << result_cells(point);
    return row.str();
}

std::string constraint_header()
{
    return "| held-out state | arc | constrained edge | constrained slew (ns) | related slew (ns) | stimulus state "
           "| direct - fresh (ps) | fresh (ps) | direct (ps) | model (ps) | error (ps) | error (%) | of bound |\n"
         + table_rule(13);
}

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

double ComparedPoint::used() const { return std::fabs(error()) / limit(); }

bool ComparedPoint::passes() const { return std::isfinite(error()) && std::fabs(error()) <= limit(); }

std::string ComparedPoint::arc() const { return cell + " " + related_pin + "-" + pin + " " + timing_type; }

std::map<std::string, size_t> worst_by(const std::vector<ComparedPoint> &points,
                                       const std::function<std::string(const ComparedPoint &)> &group)
{
    std::map<std::string, size_t> worst;
    for (size_t i = 0; i < points.size(); ++i) {
        auto found = worst.find(group(points[i]));
        if (found == worst.end())
            worst[group(points[i])] = i;
        else if (points[i].used() > points[found->second].used())
            found->second = i;
    }
    return worst;
}

std::vector<size_t> misses(const std::vector<ComparedPoint> &points)
{
    if (points.empty())
        throw InputError("no comparison points, so the held-out comparison cannot pass");
    std::vector<size_t> missed;
    for (size_t i = 0; i < points.size(); ++i)
        if (!points[i].passes())
            missed.push_back(i);
    return missed;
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

CellComparison compare_cell(Runner &runner, const Config &config, const Kit &kit, const Corner &corner,
                            const std::string &cell_name, const StressStates &states,
                            const std::vector<ArcPoint> &points, const CellSensitivity &sensitivity)
{
    if (points.empty())
        throw InputError("no comparison points for " + cell_name);
    if (states.states.empty())
        throw InputError("no held-out states for " + cell_name);
    const Corner &base = config.corner(corner.base);
    const CellNetlist &cell = kit.cell(cell_name);
    CellSpec spec = load_cell_spec(config, cell_name);
    CellTables base_tables = load_tables(config, base.name, cell_name);
    auto shifts = held_out_shifts(config, cell, corner, states);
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

    CellComparison result;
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
                    result.points.push_back(point);
                }
    }
    result.transients = runner.transients_run() - run_before;
    result.cached = runner.transients_cached() - cached_before;
    return result;
}

CellComparison compare_constraints(Runner &runner, const Config &config, const Kit &kit, const Corner &corner,
                                   const std::string &cell_name, const StressStates &states,
                                   const std::vector<double> &slews, const ConstraintSensitivity &sensitivity,
                                   const SolverBisector &solver)
{
    if (states.states.empty())
        throw InputError("no held-out states for the constraints of " + cell_name);
    if (slews.empty())
        throw InputError("no comparison slews for the constraints of " + cell_name);
    const Corner &base = config.corner(corner.base);
    const CellNetlist &cell = kit.cell(cell_name);
    CellSpec spec = load_cell_spec(config, cell_name);
    CellTables base_tables = load_tables(config, base.name, cell_name);
    auto shifts = held_out_shifts(config, cell, corner, states);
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
        auto [low, high] = start_offsets(check_of(target.constraint->timing_type));
        for (size_t k = 0; k < target.constraint->edges[target.edge].states.size(); ++k) {
            ConstraintJob job;
            job.constraint = target.constraint;
            job.edge = target.edge;
            job.state = k;
            job.row = t;
            job.constrained_slew = target.constrained_slew;
            job.related_slew = target.related_slew;
            double prediction = base_state_value(base_tables, target, k) * 1e-9;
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
    std::vector<std::optional<double>> aged_centres = solver_centres(solver, corner, "", aged_entries, result.solver);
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
            point.side_state = static_cast<int>(direct_value.second);
            point.fresh = fresh_value.first;
            point.direct = direct_value.first;
            point.model = point.fresh + moved[s][t];
            result.points.push_back(point);
        }
    result.transients = runner.transients_run() - run_before;
    result.cached = runner.transients_cached() - cached_before;
    return result;
}

std::string comparison_report(const std::vector<ComparedPoint> &points, const ComparisonRun &run)
{
    std::vector<size_t> missed = misses(points);
    auto is_constraint = [](const ComparedPoint &point) { return point.constraint(); };
    bool constraints = std::any_of(points.begin(), points.end(), is_constraint);
    bool timing = !std::all_of(points.begin(), points.end(), is_constraint);
    std::ostringstream out;
    out << "# Held-out comparison of the aged corner\n\n";
    out << "The aged tables are built by equation (4) of \"GNOMO: Greater-than-NOMinal Vdd Operation for BTI "
           "Mitigation\" (Section II-B) from sensitivities measured on a 3 by 3 sub-grid. This comparison checks that "
           "model at stress states that the build never used and at slews and loads that lie off every table grid. "
           "At each point the shifted netlist is simulated directly in ngspice on the side state that is slowest at "
           "the nearest grid point of the base tables. The model value is the fresh value at the same point and side "
           "state, also simulated directly at the base corner, plus the sum of each device's interpolated sensitivity "
           "times its shift, so the comparison judges the sensitivities alone.\n\n";
    if (constraints)
        out << "Setup, hold, recovery and removal are compared at every pair of constrained and related slew drawn "
               "from the comparison slews. The fresh value is a bisection of the offset at the base corner on the "
               "unshifted netlist, started "
            << number(solver_margin * 1e12)
            << " ps either side of the transient solver's own bisection of the same check, stimulus state, point and "
               "netlist where the solver serves the check at the corner, and otherwise "
            << number(prediction_margin * 1e12)
            << " ps either side of the base tables' bilinear value at the point. A bracket that misses is widened from "
               "its nearer end by twice its half width and then in doubling steps, and the bracket is halved to "
            << number(bisection_resolution * 1e12)
            << " ps. The direct value is the same bisection on the held-out state's shifted netlist at the aged "
               "corner, started from the solver's bisection of that netlist, or where the solver has none from the "
               "fresh value plus the model's shift. Both are bisected in every stimulus state "
               "of the table's edge and the largest is kept, as in the written tables. The model value is the fresh "
               "value plus the sum of each device's constraint sensitivity (dT/dVth, measured at every point of the "
               "table's grid and interpolated bilinearly) times its shift. Constraints are compared only in the held-out states listed "
               "as constraint states below.\n\n";
    out << "Each device's shift for a held-out state follows from its alpha, weighed from the logic states that "
           "haste stress enumerated, through the envelope equation at the aged corner's stress conditions and "
           "lifetime.\n\n";

    out << "| item | value |\n| --- | --- |\n";
    out << "| command | `" << run.command << "` |\n";
    out << "| commit | " << run.commit << " |\n";
    out << "| held-out states | " << run.states << " |\n";
    out << "| constraint states | " << (constraints ? run.constraint_states : "none compared") << " |\n";
    out << "| transients | " << run.transients << " run, " << run.cached << " cached |\n";
    out << "| wall time | " << format("%.0f", run.seconds) << " s with " << run.jobs << " workers |\n";
    out << "| points | " << points.size() << " |\n";
    out << "| result | " << (missed.empty() ? "pass" : std::to_string(missed.size()) + " points miss") << " |\n\n";

    out << "## Bound\n\n";
    out << "A delay or transition passes when the model is within " << format("%.0f", timing_bound.relative * 100)
        << "% of the direct value or " << number(timing_bound.absolute * 1e3)
        << " ps, whichever is larger. A constraint passes when the model is within "
        << number(constraint_bound.absolute * 1e3)
        << " ps of the direct value, with no relative term. Recovery is judged with setup and removal with hold. "
           "The column \"of bound\" is the error divided by the point's bound, and the worst point of a group is the "
           "one with the largest such fraction.\n\n";

    auto worst_table = [&](const std::map<std::string, size_t> &worst, const std::vector<std::string> &order,
                           const std::string &first) {
        out << point_header(first);
        for (auto &key : order) {
            auto found = worst.find(key);
            if (found == worst.end())
                continue;
            out << (first.empty() ? "" : "| " + key + " ") << point_row(points[found->second]);
        }
        out << "\n";
    };

    out << "## Worst per arc class\n\n";
    auto by_class = worst_by(points, [](const ComparedPoint &point) { return arc_class(point.timing_type); });
    worst_table(by_class, std::vector<std::string>(std::begin(class_order), std::end(class_order)), "class");

    out << "## Worst per arc\n\n";
    auto by_arc = worst_by(points, [](const ComparedPoint &point) { return point.arc(); });
    std::vector<std::string> arcs;
    for (auto &point : points)
        if (std::find(arcs.begin(), arcs.end(), point.arc()) == arcs.end())
            arcs.push_back(point.arc());
    worst_table(by_arc, arcs, "");

    if (!missed.empty()) {
        out << "## Misses\n\n" << point_header("");
        for (size_t i : missed)
            out << point_row(points[i]);
        out << "\n";
    }

    if (timing) {
        out << "## Delay and transition points\n\n" << timing_header();
        for (auto &point : points)
            if (!point.constraint())
                out << timing_row(point);
    }
    if (constraints) {
        out << (timing ? "\n" : "") << "## Constraint points\n\n";
        out << "The stimulus state is the one that gave the direct value. The column \"direct - fresh\" is the aging "
               "shift of the constraint itself.\n\n"
            << constraint_header();
        for (auto &point : points)
            if (point.constraint())
                out << constraint_row(point);
    }
    return out.str();
}

}
