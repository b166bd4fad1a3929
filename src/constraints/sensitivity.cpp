#include "constraints/sensitivity.h"
#include "aging/netlist.h"
#include "aging/sensitivity.h"
#include "characterise/deck.h"
#include "constraints/constrain.h"
#include "constraints/criteria.h"
#include "constraints/trial.h"
#include "core/error.h"
#include "core/table.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <set>

namespace haste {

namespace {

const ConstraintSpec &find_spec(const CellSpec &spec, const ConstraintData &data)
{
    for (auto &constraint : spec.constraints)
        if (constraint.pin == data.pin && constraint.related_pin == data.related_pin
            && constraint.timing_type == data.timing_type)
            return constraint;
    throw InputError(spec.name + " has no constraint " + data.timing_type + " of " + data.pin + " in config/cells.toml");
}

size_t edge_index(const ConstraintSpec &constraint, const std::string &table)
{
    for (size_t e = 0; e < constraint.edges.size(); ++e)
        if (constraint_table_name(constraint.edges[e]) == table)
            return e;
    throw InputError(constraint.pin + " " + constraint.timing_type + " has no " + table);
}

// the margin of a table: the output's distance from its rail where every state keeps, the delay where every state
// is timed, and "by state" for a hold with switching states, whose point takes the margin of its state
std::string margin_name(const ConstraintSpec &constraint, size_t edge)
{
    bool keeps = false, timed = false;
    for (size_t k = 0; k < constraint.edges.at(edge).states.size(); ++k)
        (check_of(constraint, edge, k) == Check::keep ? keeps : timed) = true;
    return keeps && timed ? "by state" : keeps ? "output" : "delay";
}

// why a trial leaves the margin without a derivative, or nothing when it has one
std::string cliff(Check check, const TrialValues &trial, double vdd, const std::string &what)
{
    int rail = start_rail(trial, vdd, what);
    if (check == Check::keep)
        return distance_from_rail(trial, rail, vdd) > 0.5 * vdd
                   ? what + ": the output crosses half the supply, so the stored value flips"
                   : "";
    if (distance_from_rail(trial, 1 - rail, vdd) > rail_fraction * vdd || !trial.delay)
        return what + ": the output no longer switches at the bisected offset";
    return "";
}

std::string shifted_name(const std::string &what, const std::string &device, double sign)
{
    return what + " " + device + (sign > 0 ? " +" : " -") + spice_number(sensitivity_step * 1e3) + " mV";
}

const Device &find_device(const CellNetlist &cell, const std::string &name)
{
    for (auto &device : cell.devices)
        if (device.name == name)
            return device;
    throw InputError(cell.name + " has no device " + name);
}

// one point of one table
struct Point {
    size_t table;
    size_t row;
    size_t column;
    SlopePoint at;
};

// bilinear over a table, linear down the rows of a pulse width
double lookup(const std::vector<double> &index1, const std::vector<double> &index2,
              const std::vector<std::vector<double>> &values, double constrained_slew, double related_slew)
{
    if (index2.empty()) {
        std::vector<double> column;
        for (auto &row : values)
            column.push_back(row.at(0));
        return interpolate_linear(index1, column, constrained_slew);
    }
    Table2 grid(index1, index2);
    grid.values = values;
    return grid.interpolate(constrained_slew, related_slew);
}

}

std::string linear_range(double slope, const std::string &what)
{
    double moved = std::fabs(slope * sensitivity_step) * 1e-9;
    if (moved <= offset_step)
        return "";
    char reason[160];
    std::snprintf(reason, sizeof reason,
                  ": the implicit slope of %.4g ps/V moves the offset by %.4g ps under %g mV, past the %g ps over "
                  "which dg/dT was measured",
                  slope * 1e3, moved * 1e12, sensitivity_step * 1e3, offset_step * 1e12);
    return what + reason;
}

double implicit_slope(double margin_slope_vth, double margin_slope_offset, const std::string &what)
{
    if (!std::isfinite(margin_slope_offset) || margin_slope_offset == 0)
        throw RunError(what + ": the margin does not change with the offset, so the constraint has no slope");
    return -margin_slope_vth / margin_slope_offset;
}

std::vector<PointSlopes> implicit_slopes(Runner &runner, const Corner &base, const CellSpec &spec,
                                         const CellNetlist &cell, const LibertyHeader &header,
                                         const std::vector<SlopePoint> &points, const std::string &stage)
{
    Thresholds levels = read_thresholds(header);
    double vdd = base.vdd;
    std::string fresh = shifted_subckt(cell, {});

    // two offset steps, then each device at plus and minus one step with its own reference where the margin is a delay
    std::vector<TrialRequest> requests;
    for (auto &point : points) {
        requests.push_back(point.job.at(point.offset + offset_step, fresh));
        requests.push_back(point.job.at(point.offset - offset_step, fresh));
        for (auto &name : point.devices) {
            find_device(cell, name);
            for (double sign : {1.0, -1.0}) {
                std::string subckt = shifted_subckt(cell, {{name, sign * sensitivity_step}});
                requests.push_back(point.job.at(point.offset, subckt));
                if (auto reference = reference_request(point.job, levels, subckt))
                    requests.push_back(*reference);
            }
        }
    }
    std::vector<TrialValues> values = run_trials(runner, base, spec, "", header, requests, stage);

    std::vector<PointSlopes> slopes(points.size());
    size_t next = 0;
    for (size_t p = 0; p < points.size(); ++p) {
        const SlopePoint &point = points[p];
        PointSlopes &entry = slopes[p];
        Check check = point.job.check();
        bool timed = check != Check::keep;
        std::string what = trial_label(spec, point.job.at(point.offset)) + " " + base.name;
        auto note = [&](const std::string &reason) {
            if (entry.refusal.empty())
                entry.refusal = reason;
        };

        // the reference is the same on both sides of the offset, so dg/dT is the delay's own slope
        const TrialValues &later = values.at(next), &earlier = values.at(next + 1);
        next += 2;
        std::string step = spice_number(offset_step * 1e12) + " ps";
        note(cliff(check, later, vdd, what + " " + step + " later"));
        note(cliff(check, earlier, vdd, what + " " + step + " earlier"));
        if (entry.refusal.empty()) {
            double upper = timed ? *later.delay : keep_margin(later, vdd, what);
            double lower = timed ? *earlier.delay : keep_margin(earlier, vdd, what);
            entry.margin_slope = (upper - lower) / (2 * offset_step * 1e9);
            if (!std::isfinite(entry.margin_slope) || entry.margin_slope == 0)
                note(what + ": the margin does not change with the offset");
        }

        for (auto &name : point.devices) {
            std::array<double, 2> side{};
            for (size_t k = 0; k < 2; ++k) {
                std::string shifted = shifted_name(what, name, k == 0 ? 1.0 : -1.0);
                const TrialValues &trial = values.at(next);
                size_t reference = next + 1;
                next += timed ? 2 : 1;
                std::string reason = cliff(check, trial, vdd, shifted);
                note(reason);
                if (!reason.empty())
                    continue;
                if (!timed)
                    side[k] = keep_margin(trial, vdd, shifted);
                else
                    side[k] = delay_margin(trial,
                                           reference_delay(values.at(reference), requests.at(reference), vdd,
                                                           shifted + " reference"),
                                           shifted);
            }
            if (!entry.refusal.empty())
                continue;
            double slope = implicit_slope((side[0] - side[1]) / (2 * sensitivity_step), entry.margin_slope,
                                          what + " " + name);
            note(linear_range(slope, what + " " + name));
            entry.slopes[name] = slope;
        }
        if (!entry.refusal.empty())
            entry.slopes.clear();
    }
    return slopes;
}

std::vector<std::map<std::string, double>> differenced_slopes(const TrialSimulator &simulate, const Corner &base,
                                                              const CellSpec &spec, const CellNetlist &cell,
                                                              const LibertyHeader &header,
                                                              const std::vector<SlopePoint> &points,
                                                              const std::string &stage)
{
    std::vector<PlacedBisection> entries;
    for (auto &point : points) {
        auto [low, high] = start_offsets(point.job.check());
        std::string what = trial_label(spec, point.job.at(point.offset)) + " " + base.name;
        for (auto &name : point.devices) {
            find_device(cell, name);
            for (double sign : {1.0, -1.0})
                entries.push_back({point.job, shifted_subckt(cell, {{name, sign * sensitivity_step}}),
                                   {low, high, point.offset, shifted_name(what, name, sign)}});
        }
    }
    std::vector<BisectionResult> results = bisect_placed(simulate, base, spec, header, entries, differenced_rule, stage);

    std::vector<std::map<std::string, double>> slopes(points.size());
    size_t next = 0;
    for (size_t p = 0; p < points.size(); ++p)
        for (auto &name : points[p].devices) {
            double upper = results.at(next).bracket.pass, lower = results.at(next + 1).bracket.pass;
            next += 2;
            slopes[p][name] = (upper - lower) * 1e9 / (2 * sensitivity_step);
        }
    return slopes;
}

std::vector<std::map<std::string, double>> differenced_slopes(Runner &runner, const Corner &base,
                                                              const CellSpec &spec, const CellNetlist &cell,
                                                              const LibertyHeader &header,
                                                              const std::vector<SlopePoint> &points,
                                                              const std::string &stage)
{
    return differenced_slopes(spice_trials(runner, base, spec, "", header), base, spec, cell, header, points, stage);
}

SlopeMeasure spice_slopes(Runner &runner, const Corner &base, const CellSpec &spec, const CellNetlist &cell,
                          const LibertyHeader &header)
{
    return [&runner, &base, &spec, &cell, &header](const std::vector<SlopePoint> &points, const std::string &stage) {
        std::vector<PointSlopes> slopes = implicit_slopes(runner, base, spec, cell, header, points, stage);
        std::vector<SlopePoint> refused;
        std::vector<size_t> refused_index;
        for (size_t p = 0; p < points.size(); ++p)
            if (!slopes[p].refusal.empty()) {
                refused.push_back(points[p]);
                refused_index.push_back(p);
            }
        auto differenced = differenced_slopes(runner, base, spec, cell, header, refused, "differenced " + stage);
        for (size_t r = 0; r < refused.size(); ++r) {
            slopes[refused_index[r]].slopes = differenced[r];
            slopes[refused_index[r]].differenced = true;
        }
        return slopes;
    };
}

SlopeMeasure solver_slopes(const TrialSimulator &simulate, const Corner &base, const CellSpec &spec,
                           const CellNetlist &cell, const LibertyHeader &header)
{
    return [simulate, &base, &spec, &cell, &header](const std::vector<SlopePoint> &points, const std::string &stage) {
        auto differenced = differenced_slopes(simulate, base, spec, cell, header, points, stage);
        std::vector<PointSlopes> slopes(points.size());
        for (size_t p = 0; p < points.size(); ++p) {
            slopes[p].slopes = differenced[p];
            slopes[p].differenced = true;
        }
        return slopes;
    };
}

ConstraintSensitivity measure_constraint_sensitivity(Runner &runner, const Corner &base, const CellSpec &spec,
                                                     const CellNetlist &cell, const CellTables &base_tables,
                                                     const LibertyHeader &header)
{
    long before = runner.transients_run() + runner.transients_cached();
    ConstraintSensitivity result = measure_constraint_sensitivity(spice_slopes(runner, base, spec, cell, header),
                                                                  "ngspice", base, cell, spec, base_tables);
    result.transients = runner.transients_run() + runner.transients_cached() - before;
    return result;
}

ConstraintSensitivity measure_constraint_sensitivity(const SlopeMeasure &measure_points, const std::string &backend,
                                                     const Corner &base, const CellNetlist &cell, const CellSpec &spec,
                                                     const CellTables &base_tables)
{
    if (base_tables.constraints.empty())
        throw InputError(base_tables.cell + " at " + base_tables.corner + " has no constraints; run haste constrain first");
    ConstraintSensitivity result;
    result.cell = cell.name;
    result.base = base.name;
    result.backend = backend;

    // every point of every table's own grid
    std::vector<Point> points;
    for (auto &data : base_tables.constraints) {
        if (data.corner != base.name)
            throw InputError(base_tables.cell + ": constraints were bisected at " + data.corner + ", not " + base.name);
        const ConstraintSpec &constraint = find_spec(spec, data);
        for (auto &[name, table] : data.tables) {
            ConstraintSlopes slopes;
            slopes.pin = data.pin;
            slopes.related_pin = data.related_pin;
            slopes.timing_type = data.timing_type;
            slopes.table = name;
            size_t e = edge_index(constraint, name);
            slopes.margin = margin_name(constraint, e);
            slopes.index1 = table.index1;
            slopes.index2 = table.index2;
            size_t rows = table.index1.size();
            size_t columns = table.pulse() ? 1 : table.index2.size();
            slopes.offset = table.values;
            slopes.state = table.state;
            slopes.margin_slope.assign(rows, std::vector<double>(columns));
            slopes.form.assign(rows, std::vector<std::string>(columns));
            slopes.refusal.assign(rows, std::vector<std::string>(columns));
            for (size_t i = 0; i < rows; ++i)
                for (size_t j = 0; j < columns; ++j) {
                    Point point{result.tables.size(), i, j, {}};
                    point.at.job.constraint = &constraint;
                    point.at.job.edge = e;
                    point.at.job.state = static_cast<size_t>(table.state.at(i).at(j));
                    point.at.job.row = i;
                    point.at.job.column = j;
                    point.at.job.constrained_slew = table.index1[i];
                    point.at.job.related_slew = table.pulse() ? table.index1[i] : table.index2[j];
                    point.at.offset = table.values.at(i).at(j) * 1e-9;
                    points.push_back(point);
                }
            result.tables.push_back(slopes);
        }
    }

    auto measure = [&](const std::vector<Point *> &work, const std::string &stage) {
        std::vector<SlopePoint> at;
        for (auto *point : work)
            at.push_back(point->at);
        std::vector<PointSlopes> slopes = measure_points(at, stage);
        if (slopes.size() != work.size())
            throw RunError(stage + ": slopes of " + std::to_string(slopes.size()) + " points for "
                           + std::to_string(work.size()));
        for (size_t w = 0; w < work.size(); ++w) {
            ConstraintSlopes &table = result.tables[work[w]->table];
            size_t i = work[w]->row, j = work[w]->column;
            table.margin_slope[i][j] = slopes[w].margin_slope;
            table.form[i][j] = slopes[w].differenced ? "differenced" : "implicit";
            table.refusal[i][j] = slopes[w].refusal;
            result.differenced_points += slopes[w].differenced;
        }
        return slopes;
    };

    // screening at the first and last point of every table, where the slews are smallest and largest
    std::vector<std::string> all;
    for (auto &device : cell.devices)
        all.push_back(device.name);
    auto screening = [&](const Point &point) {
        const ConstraintSlopes &slopes = result.tables[point.table];
        bool first = point.row == 0 && point.column == 0;
        bool last = point.row + 1 == slopes.offset.size() && point.column + 1 == slopes.offset[0].size();
        return first || last;
    };
    std::vector<Point *> screen_work, rest_work;
    for (auto &point : points)
        if (screening(point)) {
            point.at.devices = all;
            screen_work.push_back(&point);
        }
    auto screened = measure(screen_work, cell.name + " constraint sensitivity screening points");
    std::vector<std::set<std::string>> kept(result.tables.size());
    for (size_t w = 0; w < screen_work.size(); ++w) {
        ConstraintSlopes &slopes = result.tables[screen_work[w]->table];
        bool first = screen_work[w]->row == 0;
        for (auto &[device, slope] : screened[w].slopes) {
            (first ? slopes.first : slopes.last)[device] = slope;
            if (!screened_out(slope, 0.0))
                kept[screen_work[w]->table].insert(device);
        }
    }
    for (size_t t = 0; t < result.tables.size(); ++t) {
        ConstraintSlopes &slopes = result.tables[t];
        for (auto &device : all) {
            if (!kept[t].count(device)) {
                slopes.screened.push_back(device);
                continue;
            }
            slopes.devices[device].assign(slopes.offset.size(), std::vector<double>(slopes.offset[0].size()));
        }
    }
    for (size_t w = 0; w < screen_work.size(); ++w)
        for (auto &[device, slope] : screened[w].slopes)
            if (kept[screen_work[w]->table].count(device))
                result.tables[screen_work[w]->table].devices[device][screen_work[w]->row][screen_work[w]->column] = slope;

    // the other points for the devices kept
    for (auto &point : points) {
        if (screening(point))
            continue;
        for (auto &device : all)
            if (kept[point.table].count(device))
                point.at.devices.push_back(device);
        rest_work.push_back(&point);
    }
    auto rest = measure(rest_work, cell.name + " constraint sensitivity");
    for (size_t w = 0; w < rest_work.size(); ++w)
        for (auto &[device, slope] : rest[w].slopes)
            result.tables[rest_work[w]->table].devices[device][rest_work[w]->row][rest_work[w]->column] = slope;
    return result;
}

double constraint_shift(const ConstraintSensitivity &sensitivity, const std::string &pin, const std::string &timing_type,
                        const std::string &table, double constrained_slew, double related_slew,
                        const std::map<std::string, double> &shifts)
{
    for (auto &slopes : sensitivity.tables) {
        if (slopes.pin != pin || slopes.timing_type != timing_type || slopes.table != table)
            continue;
        double sum = 0;
        for (auto &[device, values] : slopes.devices) {
            auto shift = shifts.find(device);
            if (shift == shifts.end())
                throw InputError("no shift for device " + device + " of " + sensitivity.cell);
            sum += lookup(slopes.index1, slopes.index2, values, constrained_slew, related_slew) * shift->second;
        }
        return sum;
    }
    throw InputError("the constraint sensitivities of " + sensitivity.cell + " have no " + table + " of " + timing_type
                     + " on " + pin);
}

double constraint_at(const CellTables &base_tables, const ConstraintSensitivity &sensitivity, const std::string &pin,
                     const std::string &timing_type, const std::string &table, double constrained_slew,
                     double related_slew, const std::map<std::string, double> &shifts)
{
    const ConstraintTable *base = nullptr;
    for (auto &data : base_tables.constraints)
        if (data.pin == pin && data.timing_type == timing_type && data.tables.count(table))
            base = &data.tables.at(table);
    if (!base)
        throw InputError(base_tables.cell + " at " + base_tables.corner + " has no " + table + " of " + timing_type
                         + " on " + pin);
    return lookup(base->index1, base->index2, base->values, constrained_slew, related_slew)
         + constraint_shift(sensitivity, pin, timing_type, table, constrained_slew, related_slew, shifts);
}

namespace {

// a margin slope that is not a number is written as null
nlohmann::json with_nulls(const std::vector<std::vector<double>> &values)
{
    nlohmann::json rows = nlohmann::json::array();
    for (auto &row : values) {
        nlohmann::json entries = nlohmann::json::array();
        for (double value : row)
            entries.push_back(std::isfinite(value) ? nlohmann::json(value) : nlohmann::json());
        rows.push_back(entries);
    }
    return rows;
}

std::vector<std::vector<double>> without_nulls(const nlohmann::json &rows)
{
    std::vector<std::vector<double>> values;
    for (auto &row : rows) {
        values.emplace_back();
        for (auto &entry : row)
            values.back().push_back(entry.is_null() ? std::nan("") : entry.get<double>());
    }
    return values;
}

}

void to_json(nlohmann::json &json, const ConstraintSensitivity &sensitivity)
{
    json["cell"] = sensitivity.cell;
    json["corner"] = sensitivity.corner;
    json["base"] = sensitivity.base;
    json["command"] = sensitivity.command;
    json["backend"] = sensitivity.backend;
    json["step_v"] = sensitivity_step;
    json["offset_step_ns"] = offset_step * 1e9;
    json["differenced"] = {{"step_v", sensitivity_step},
                           {"start_ps", differenced_rule.margin * 1e12},
                           {"resolution_ps", differenced_rule.resolution * 1e12},
                           {"points", sensitivity.differenced_points}};
    json["transients"] = sensitivity.transients;
    json["units"] = "offset in ns, dT/dVth in ns/V, margin slope per ns of offset (s/ns for delay, V/ns for output)";
    json["tables"] = nlohmann::json::array();
    for (auto &slopes : sensitivity.tables)
        json["tables"].push_back({{"pin", slopes.pin},
                                  {"related_pin", slopes.related_pin},
                                  {"timing_type", slopes.timing_type},
                                  {"table", slopes.table},
                                  {"margin", slopes.margin},
                                  {"index_1", slopes.index1},
                                  {"index_2", slopes.index2},
                                  {"offset", slopes.offset},
                                  {"state", slopes.state},
                                  {"margin_slope", with_nulls(slopes.margin_slope)},
                                  {"form", slopes.form},
                                  {"refusal", slopes.refusal},
                                  {"devices", slopes.devices},
                                  {"first_point", slopes.first},
                                  {"last_point", slopes.last},
                                  {"screened", slopes.screened}});
}

void from_json(const nlohmann::json &json, ConstraintSensitivity &sensitivity)
{
    try {
        sensitivity.cell = json.at("cell");
        sensitivity.corner = json.at("corner");
        sensitivity.base = json.at("base");
        sensitivity.command = json.at("command");
        if (!json.contains("backend"))
            throw InputError("constraint sensitivity file of " + sensitivity.cell
                             + " names no backend; measure it again with haste constraint-sensitivity");
        sensitivity.backend = json.at("backend");
        if (!known_backend(sensitivity.backend))
            throw InputError("constraint sensitivity file of " + sensitivity.cell + " names backend '"
                             + sensitivity.backend + "', which is neither ngspice nor solver");
        sensitivity.transients = json.at("transients");
        sensitivity.differenced_points = json.at("differenced").at("points");
        for (auto &entry : json.at("tables")) {
            ConstraintSlopes slopes;
            slopes.pin = entry.at("pin");
            slopes.related_pin = entry.at("related_pin");
            slopes.timing_type = entry.at("timing_type");
            slopes.table = entry.at("table");
            slopes.margin = entry.at("margin");
            slopes.index1 = entry.at("index_1").get<std::vector<double>>();
            slopes.index2 = entry.at("index_2").get<std::vector<double>>();
            slopes.offset = entry.at("offset").get<std::vector<std::vector<double>>>();
            slopes.state = entry.at("state").get<std::vector<std::vector<int>>>();
            slopes.margin_slope = without_nulls(entry.at("margin_slope"));
            slopes.form = entry.at("form").get<std::vector<std::vector<std::string>>>();
            slopes.refusal = entry.at("refusal").get<std::vector<std::vector<std::string>>>();
            slopes.devices = entry.at("devices").get<std::map<std::string, std::vector<std::vector<double>>>>();
            slopes.first = entry.at("first_point").get<std::map<std::string, double>>();
            slopes.last = entry.at("last_point").get<std::map<std::string, double>>();
            slopes.screened = entry.at("screened").get<std::vector<std::string>>();
            size_t columns = slopes.index2.empty() ? 1 : slopes.index2.size();
            for (auto &[device, values] : slopes.devices) {
                bool shaped = values.size() == slopes.index1.size();
                for (auto &row : values)
                    shaped = shaped && row.size() == columns;
                if (!shaped)
                    throw InputError("constraint sensitivity of " + device + " does not fit its table grid");
            }
            bool named = slopes.form.size() == slopes.index1.size();
            for (auto &row : slopes.form) {
                named = named && row.size() == columns;
                for (auto &form : row)
                    named = named && (form == "implicit" || form == "differenced");
            }
            if (!named)
                throw InputError("the forms of " + slopes.table + " of " + slopes.timing_type + " on " + slopes.pin
                                 + " are not one of implicit or differenced at every point");
            sensitivity.tables.push_back(slopes);
        }
    } catch (const nlohmann::json::exception &error) {
        throw InputError(std::string("garbled constraint sensitivity file: ") + error.what());
    }
}

}
