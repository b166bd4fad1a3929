#include "solver/tabulated_device.h"

#include <cmath>
#include <cstdio>

namespace haste::solver {

namespace {

std::string volts(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

// capacitance c between terminals a and b
void add_between(std::array<std::array<double, 4>, 4> &matrix, int a, int b, double c)
{
    matrix[a][a] += c;
    matrix[b][b] += c;
    matrix[a][b] -= c;
    matrix[b][a] -= c;
}

}

TabulatedDevice::TabulatedDevice(std::string name, std::shared_ptr<const DeviceTable> forward,
                                 std::shared_ptr<const DeviceTable> reverse, double shift)
    : name_(std::move(name)), forward_(std::move(forward)), reverse_(std::move(reverse)), shift_(shift)
{
    if (!forward_ || !reverse_)
        throw InputError(name_ + ": a tabulated device needs a table for each direction");
    if (forward_->pmos() != reverse_->pmos())
        throw InputError(name_ + ": its two tables are of different polarity");
}

DeviceState TabulatedDevice::evaluate(const Bias &bias) const { return state(bias, true, true); }

DeviceState TabulatedDevice::currents(const Bias &bias) const { return state(bias, true, false); }

DeviceState TabulatedDevice::capacitances(const Bias &bias) const { return state(bias, false, true); }

DeviceState TabulatedDevice::state(const Bias &bias, bool currents, bool capacitances) const
{
    const auto &v = bias.voltage;
    double polarity = forward_->pmos() ? -1 : 1;
    double channel_gate = v[gate] - polarity * shift_;

    // oriented terminal to netlist terminal
    bool reversed = polarity * (v[drain] - v[source]) < 0;
    std::array<int, 4> at = {gate, drain, source, bulk};
    if (reversed)
        std::swap(at[drain], at[source]);
    const DeviceTable &table = reversed ? *reverse_ : *forward_;

    double vs = v[at[source]];
    TablePoint point;
    try {
        double vgs = channel_gate - vs, vds = v[at[drain]] - vs, vbs = v[bulk] - vs;
        point = !capacitances ? table.current(vgs, vds, vbs)
              : !currents     ? table.charge(vgs, vds, vbs)
                              : table.lookup(vgs, vds, vbs);
    } catch (const BiasError &error) {
        const char *names[2][3] = {{"vgs", "vds", "vbs"}, {"vgd", "vsd", "vbd"}};
        std::string message = name_ + ": " + names[reversed][error.axis] + " = " + volts(error.voltage) + " V";
        if (error.axis == 0 && shift_ != 0)
            message += " (gate shift " + volts(shift_) + " V included)";
        throw RunError(message + " is outside its table, " + volts(error.low) + " to " + volts(error.high) + " V ("
                       + table.name() + ")");
    }

    DeviceState state;
    if (currents) {
        double current = polarity * point[Quantity::ids];
        state.current[at[drain]] = current;
        state.current[at[source]] = -current;

        std::array<double, 4> by{};
        by[gate] = polarity * point.ids_slope[0];
        by[drain] = polarity * point.ids_slope[1];
        by[bulk] = polarity * point.ids_slope[2];
        by[source] = -(by[gate] + by[drain] + by[bulk]);
        for (int j = 0; j < 4; ++j) {
            state.conductance[at[drain]][at[j]] = by[j];
            state.conductance[at[source]][at[j]] = -by[j];
        }
    }
    if (!capacitances)
        return state;

    // the model gives dQx/dVx on the diagonal and -dQx/dVy off it
    const Quantity intrinsic[4][4] = {{Quantity::cgg, Quantity::cgd, Quantity::cgs, Quantity::cgb},
                                      {Quantity::cdg, Quantity::cdd, Quantity::cds, Quantity::cdb},
                                      {Quantity::csg, Quantity::csd, Quantity::css, Quantity::csb},
                                      {Quantity::cbg, Quantity::cbd, Quantity::cbs, Quantity::cbb}};
    std::array<std::array<double, 4>, 4> oriented{};
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j)
            oriented[i][j] = i == j ? point[intrinsic[i][j]] : -point[intrinsic[i][j]];
    add_between(oriented, gate, source, point[Quantity::cgsol]);
    add_between(oriented, gate, drain, point[Quantity::cgdol]);
    add_between(oriented, bulk, source, point[Quantity::cjs]);
    add_between(oriented, bulk, drain, point[Quantity::cjd]);
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j)
            state.capacitance[at[i]][at[j]] = oriented[i][j];
    return state;
}

std::vector<std::unique_ptr<Device>> tabulated_devices(const CellNetlist &cell, const TableSet &tables,
                                                       const std::map<std::string, double> &shifts)
{
    auto table_of = [&](const Geometry &geometry) {
        auto found = tables.find(geometry.key());
        if (found == tables.end())
            throw InputError(cell.name + ": no device table for " + geometry.key());
        return found->second;
    };
    for (auto &[name, shift] : shifts)
        cell.device(name);

    std::vector<std::unique_ptr<Device>> devices;
    for (auto &device : cell.devices) {
        Geometry geometry = geometry_of(device);
        auto forward = table_of(geometry);
        auto reverse = geometry.symmetric() ? forward : table_of(geometry.mirrored());
        auto shift = shifts.find(device.name);
        devices.push_back(std::make_unique<TabulatedDevice>(device.name, forward, reverse,
                                                            shift == shifts.end() ? 0.0 : shift->second));
    }
    return devices;
}

}
