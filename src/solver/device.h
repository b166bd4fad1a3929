#pragma once

#include <array>
#include <string>

namespace haste::solver {

// terminal order of every per-device array
enum Terminal { gate = 0, drain = 1, source = 2, bulk = 3 };

// node voltages at a device's terminals, V against ground, in the netlist's own drain and source order
struct Bias {
    std::array<double, 4> voltage{};
};

// what the solver needs of one device at one bias, in the netlist's own terminal order
struct DeviceState {
    // current flowing into each terminal from its node, A; the four sum to zero
    std::array<double, 4> current{};
    // d current[i] / d voltage[j], S
    std::array<std::array<double, 4>, 4> conductance{};
    // d charge[i] / d voltage[j], F: intrinsic matrix plus overlap, fringe and junction terms
    std::array<std::array<double, 4>, 4> capacitance{};
};

// one device instance: a tabulated transistor, or an analytic one in tests
// an instance carries the value dv of its VBTI_ series source, so its channel sees vg - dv (NMOS) or vg + dv (PMOS),
// as the aged netlist's gate node does, while the bias given here is the outer gate node's
class Device {
public:
    virtual ~Device() = default;
    virtual const std::string &name() const = 0;
    virtual DeviceState evaluate(const Bias &bias) const = 0;
    // the solver takes the currents at a time point and the capacitances at a step's midpoint, so a device may fill
    // only those parts; both default to the whole evaluation
    virtual DeviceState currents(const Bias &bias) const { return evaluate(bias); }
    virtual DeviceState capacitances(const Bias &bias) const { return evaluate(bias); }
    // true when the currents have continuous first derivatives everywhere, so that the solver's bypass may carry them
    // along the conductances; a jump inside the bypass tolerance would pass unseen otherwise
    virtual bool smooth() const { return false; }
};

}
