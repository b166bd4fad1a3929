#include "solver/circuit.h"
#include "characterise/state.h"
#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace haste::solver {

double Pwl::at(double time) const
{
    if (points.empty())
        throw InputError("a piecewise-linear source has no points");
    if (time <= points.front().first)
        return points.front().second;
    for (size_t k = 1; k < points.size(); ++k) {
        auto &[t1, v1] = points[k];
        if (time > t1)
            continue;
        auto &[t0, v0] = points[k - 1];
        return t1 == t0 ? v1 : v0 + (v1 - v0) * (time - t0) / (t1 - t0);
    }
    return points.back().second;
}

size_t Circuit::node(const std::string &name)
{
    auto found = index.find(name);
    if (found != index.end())
        return found->second;
    names.push_back(name);
    index[name] = names.size() - 1;
    return names.size() - 1;
}

size_t Circuit::find(const std::string &name) const
{
    auto found = index.find(name);
    if (found == index.end())
        throw InputError("the circuit has no node " + name);
    return found->second;
}

void Circuit::drive(const std::string &name, Pwl wave)
{
    size_t at = node(name);
    if (at == 0)
        throw InputError("ground cannot be driven");
    for (size_t k = 1; k < wave.points.size(); ++k)
        if (!(wave.points[k].first >= wave.points[k - 1].first))
            throw InputError("the source on " + name + " has times out of order");
    wave.at(0);
    for (auto &source : sources)
        if (source.node == at)
            throw InputError("node " + name + " is driven twice");
    sources.push_back({at, std::move(wave)});
}

void Circuit::add(std::unique_ptr<Device> device, const std::array<std::string, 4> &nets)
{
    Placed placed;
    for (size_t k = 0; k < 4; ++k)
        placed.nodes[k] = node(nets[k]);
    placed.device = std::move(device);
    devices.push_back(std::move(placed));
}

void Circuit::add_capacitor(const std::string &a, const std::string &b, double farads)
{
    if (!(farads >= 0) || !std::isfinite(farads))
        throw InputError("capacitor between " + a + " and " + b + " has value " + std::to_string(farads));
    capacitors.push_back({node(a), node(b), farads});
}

void Circuit::set_nodeset(const std::string &name, double volts) { nodeset[node(name)] = volts; }

CellNetlist add_cell(Circuit &circuit, const std::string &subckt, const std::string &cell,
                     const DeviceFactory &factory)
{
    std::map<std::string, double> shifts;
    CellNetlist netlist = netlist_of(subckt, cell, &shifts);
    for (auto &device : netlist.devices) {
        auto found = shifts.find(device.name);
        double shift = found == shifts.end() ? 0.0 : found->second;
        std::unique_ptr<Device> made = factory(device, shift);
        if (!made)
            throw InputError(cell + ": no device model for " + device.name + " (" + device.model + ")");
        circuit.add(std::move(made), {device.gate, device.drain, device.source, device.bulk});
    }
    return netlist;
}

}
