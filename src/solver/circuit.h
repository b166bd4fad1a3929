#pragma once

#include <array>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "kit/kit.h"
#include "solver/device.h"

namespace haste::solver {

// piecewise-linear voltage, held at its end values outside the points
struct Pwl {
    std::vector<std::pair<double, double>> points;    // (s, V), times ascending

    double at(double time) const;
};

// a grounded voltage source that fixes its node
struct Source {
    size_t node = 0;
    Pwl wave;
};

struct Capacitor {
    size_t a = 0, b = 0;
    double farads = 0;
};

struct Placed {
    std::unique_ptr<Device> device;
    std::array<size_t, 4> nodes{};                    // in Terminal order
};

// nodes by name, node 0 being ground ("0"); every node that no source fixes is solved for
struct Circuit {
    std::vector<std::string> names{"0"};
    std::map<std::string, size_t> index{{"0", 0}};
    std::vector<Placed> devices;
    std::vector<Capacitor> capacitors;
    std::vector<Source> sources;
    std::map<size_t, double> nodeset;                 // V, held through the first part of the operating point

    size_t node(const std::string &name);             // adds the node when it is new
    size_t find(const std::string &name) const;       // throws InputError for an unknown name
    size_t size() const { return names.size(); }

    void drive(const std::string &name, Pwl wave);
    void add(std::unique_ptr<Device> device, const std::array<std::string, 4> &nets);
    void add_capacitor(const std::string &a, const std::string &b, double farads);
    void set_nodeset(const std::string &name, double volts);
};

// makes the device of one kit instance; shift is the dv of its VBTI_ source, 0 without one
using DeviceFactory = std::function<std::unique_ptr<Device>(const haste::Device &instance, double shift)>;

// adds the devices of a cell's subcircuit text under the cell's own net names; returns the folded netlist
CellNetlist add_cell(Circuit &circuit, const std::string &subckt, const std::string &cell,
                     const DeviceFactory &factory);

}
