#include "constraints/sensitivity.h"
#include "aging/netlist.h"
#include "aging/sensitivity.h"
#include "characterise/deck.h"
#include "constraints/constrain.h"
#include "constraints/criteria.h"
#include "constraints/trial.h"
#include "core/error.h"
#include "core/table.h"

#include <cmath>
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

size_t position(const std::vector<double> &axis, double value)
{
    for (size_t i = 0; i < axis.size(); ++i)
        if (std::fabs(axis[i] - value) <= 1e-9 * std::max(1.0, std::fabs(value)))
            return i;
    throw InputError("sub-grid slew " + std::to_string(value) + " is not on the table's index");
}

// one sub-grid point of one table
struct Point {
    size_t table;
    size_t row;
    size_t column;
    ConstraintJob job;
    double offset;                    // s
    Check check;
    double reference_offset;          // s, capture and pulse only
};

// the trials that one point needs on one subcircuit: the trial, and the reference where the margin is a delay
void add_trials(std::vector<TrialRequest> &requests, const Point &point, double offset, const std::string &subckt,
                bool with_reference)
{
    requests.push_back(point.job.at(offset, subckt));
    if (with_reference)
        requests.push_back(point.job.at(point.reference_offset, subckt));
}

// bilinear over a table or its sub-grid, linear down the rows of a pulse width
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

double implicit_slope(double margin_slope_vth, double margin_slope_offset, const std::string &what)
{
    if (!std::isfinite(margin_slope_offset) || margin_slope_offset == 0)
        throw RunError(what + ": the margin does not change with the offset, so the constraint has no slope");
    return -margin_slope_vth / margin_slope_offset;
}

ConstraintSensitivity measure_constraint_sensitivity(Runner &runner, const Corner &base, const CellSpec &spec,
                                                     const CellNetlist &cell, const CellTables &base_tables,
                                                     const LibertyHeader &header)
{
    if (base_tables.constraints.empty())
        throw InputError(base_tables.cell + " at " + base_tables.corner + " has no constraints; run haste constrain first");
    ConstraintSensitivity result;
    result.cell = cell.name;
    result.base = base.name;
    long transients_before = runner.transients_run() + runner.transients_cached();
    Thresholds levels = read_thresholds(header);
    double vdd = base.vdd;

    // sub-grid of every table: first and last slew of each axis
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
            Check check = check_of(data.timing_type);
            slopes.margin = check == Check::keep ? "output" : "delay";
            slopes.index1 = {table.index1.front(), table.index1.back()};
            if (!table.pulse())
                slopes.index2 = {table.index2.front(), table.index2.back()};
            size_t columns = table.pulse() ? 1 : 2;
            slopes.offset.assign(2, std::vector<double>(columns));
            slopes.state.assign(2, std::vector<int>(columns));
            slopes.margin_slope.assign(2, std::vector<double>(columns));
            size_t e = edge_index(constraint, name);
            bool rises = constraint.edges[e].edge == "rise";
            bool related_rises = related_edge(constraint.timing_type) == "rise";
            for (size_t i = 0; i < 2; ++i)
                for (size_t j = 0; j < columns; ++j) {
                    size_t row = position(table.index1, slopes.index1[i]);
                    size_t column = table.pulse() ? 0 : position(table.index2, slopes.index2[j]);
                    Point point;
                    point.table = result.tables.size();
                    point.row = i;
                    point.column = j;
                    point.job.constraint = &constraint;
                    point.job.edge = e;
                    point.job.state = static_cast<size_t>(table.state.at(row).at(column));
                    point.job.constrained_slew = slopes.index1[i];
                    point.job.related_slew = table.pulse() ? slopes.index1[i] : slopes.index2[j];
                    point.offset = table.values.at(row).at(column) * 1e-9;
                    point.check = check;
                    if (check != Check::keep) {
                        double ramp = levels.ramp(point.job.constrained_slew, rises);
                        double related_ramp
                            = check == Check::pulse ? ramp : levels.ramp(point.job.related_slew, related_rises);
                        point.reference_offset = reference_offset(check, ramp, related_ramp);
                    }
                    slopes.offset[i][j] = table.values.at(row).at(column);
                    slopes.state[i][j] = table.state.at(row).at(column);
                    points.push_back(point);
                }
            result.tables.push_back(slopes);
        }
    }

    auto margin = [&](const Point &point, const TrialValues &trial, const TrialValues *reference,
                      const std::string &device) {
        std::string what = trial_label(spec, point.job.at(point.offset)) + " " + base.name + " " + device;
        if (point.check == Check::keep)
            return keep_margin(trial, vdd, what);
        if (!reference || !reference->delay)
            throw RunError(what + ": the reference trial gave no delay");
        // past a capture cliff the output never switches, and the delay margin has no value to difference
        int rail = 1 - start_rail(trial, vdd, what);
        if (distance_from_rail(trial, rail, vdd) > rail_fraction * vdd)
            throw RunError(what + ": under a " + spice_number(sensitivity_step * 1e3)
                           + " mV shift the output no longer switches at the bisected offset, so the delay margin "
                             "has no central difference there");
        return delay_margin(trial, *reference->delay, what);
    };

    // dg/dT and dT/dVth of each listed device at each listed point, in one batch
    using Work = std::vector<std::pair<const Point *, std::vector<const Device *>>>;
    auto measure = [&](const Work &work, const std::string &stage) {
        std::vector<TrialRequest> requests;
        std::string fresh = shifted_subckt(cell, {});
        for (auto &[point, devices] : work) {
            requests.push_back(point->job.at(point->offset + offset_step, fresh));
            requests.push_back(point->job.at(point->offset - offset_step, fresh));
            for (auto *device : devices)
                for (double sign : {1.0, -1.0})
                    add_trials(requests, *point, point->offset,
                               shifted_subckt(cell, {{device->name, sign * sensitivity_step}}),
                               point->check != Check::keep);
        }
        std::vector<TrialValues> values = run_trials(runner, base, spec, "", header, requests, stage);

        std::vector<std::pair<double, std::map<std::string, double>>> slopes;
        size_t next = 0;
        for (auto &[point, devices] : work) {
            std::string what = trial_label(spec, point->job.at(point->offset)) + " " + base.name;
            bool timed = point->check != Check::keep;
            // the reference is the same on both sides of the offset, so dg/dT is the delay's own slope
            auto measured = [&](const TrialValues &trial) {
                if (!timed)
                    return keep_margin(trial, vdd, what);
                if (!trial.delay)
                    throw RunError(what + ": no delay " + spice_number(offset_step * 1e12) + " ps from the bisected offset");
                return *trial.delay;
            };
            double later = measured(values[next]);
            double earlier = measured(values[next + 1]);
            next += 2;
            double per_ns = (later - earlier) / (2 * offset_step * 1e9);
            std::map<std::string, double> device_slopes;
            for (auto *device : devices) {
                double upper = margin(*point, values[next], timed ? &values[next + 1] : nullptr, device->name);
                next += timed ? 2 : 1;
                double lower = margin(*point, values[next], timed ? &values[next + 1] : nullptr, device->name);
                next += timed ? 2 : 1;
                double per_volt = (upper - lower) / (2 * sensitivity_step);
                device_slopes[device->name] = implicit_slope(per_volt, per_ns, what + " " + device->name);
            }
            slopes.push_back({per_ns, device_slopes});
        }
        return slopes;
    };

    // screening at the first point of every table
    std::vector<const Device *> all;
    for (auto &device : cell.devices)
        all.push_back(&device);
    Work first_work, rest_work;
    for (auto &point : points)
        if (point.row == 0 && point.column == 0)
            first_work.push_back({&point, all});
    auto first_slopes = measure(first_work, cell.name + " constraint sensitivity first points");
    std::vector<std::set<std::string>> kept(result.tables.size());
    for (size_t w = 0; w < first_work.size(); ++w) {
        const Point &point = *first_work[w].first;
        ConstraintSlopes &slopes = result.tables[point.table];
        slopes.margin_slope[0][0] = first_slopes[w].first;
        for (auto &[device, slope] : first_slopes[w].second) {
            slopes.first[device] = slope;
            if (screened_out(slope, 0.0)) {
                slopes.screened.push_back(device);
                continue;
            }
            kept[point.table].insert(device);
            slopes.devices[device].assign(slopes.offset.size(), std::vector<double>(slopes.offset[0].size()));
            slopes.devices[device][0][0] = slope;
        }
    }

    // the other points for the devices kept
    for (auto &point : points) {
        if (point.row == 0 && point.column == 0)
            continue;
        std::vector<const Device *> devices;
        for (auto &device : cell.devices)
            if (kept[point.table].count(device.name))
                devices.push_back(&device);
        rest_work.push_back({&point, devices});
    }
    auto rest_slopes = measure(rest_work, cell.name + " constraint sensitivity");
    for (size_t w = 0; w < rest_work.size(); ++w) {
        const Point &point = *rest_work[w].first;
        ConstraintSlopes &slopes = result.tables[point.table];
        slopes.margin_slope[point.row][point.column] = rest_slopes[w].first;
        for (auto &[device, slope] : rest_slopes[w].second)
            slopes.devices[device][point.row][point.column] = slope;
    }
    result.transients = runner.transients_run() + runner.transients_cached() - transients_before;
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

void to_json(nlohmann::json &json, const ConstraintSensitivity &sensitivity)
{
    json["cell"] = sensitivity.cell;
    json["corner"] = sensitivity.corner;
    json["base"] = sensitivity.base;
    json["command"] = sensitivity.command;
    json["step_v"] = sensitivity_step;
    json["offset_step_ns"] = offset_step * 1e9;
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
                                  {"margin_slope", slopes.margin_slope},
                                  {"devices", slopes.devices},
                                  {"first_point", slopes.first},
                                  {"screened", slopes.screened}});
}

void from_json(const nlohmann::json &json, ConstraintSensitivity &sensitivity)
{
    try {
        sensitivity.cell = json.at("cell");
        sensitivity.corner = json.at("corner");
        sensitivity.base = json.at("base");
        sensitivity.command = json.at("command");
        sensitivity.transients = json.at("transients");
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
            slopes.margin_slope = entry.at("margin_slope").get<std::vector<std::vector<double>>>();
            slopes.devices = entry.at("devices").get<std::map<std::string, std::vector<std::vector<double>>>>();
            slopes.first = entry.at("first_point").get<std::map<std::string, double>>();
            slopes.screened = entry.at("screened").get<std::vector<std::string>>();
            size_t columns = slopes.index2.empty() ? 1 : slopes.index2.size();
            for (auto &[device, values] : slopes.devices) {
                bool shaped = values.size() == slopes.index1.size();
                for (auto &row : values)
                    shaped = shaped && row.size() == columns;
                if (!shaped)
                    throw InputError("constraint sensitivity of " + device + " does not fit its sub-grid");
            }
            sensitivity.tables.push_back(slopes);
        }
    } catch (const nlohmann::json::exception &error) {
        throw InputError(std::string("garbled constraint sensitivity file: ") + error.what());
    }
}

}
