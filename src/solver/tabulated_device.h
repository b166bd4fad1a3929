#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "solver/device.h"
#include "solver/device_table.h"

namespace haste::solver {

// a transistor read from its tables, turned round so that its table sees vds >= 0 (NMOS) or <= 0 (PMOS)
class TabulatedDevice : public Device {
public:
    // reverse is the table of the mirrored geometry, used while the circuit drives the device backwards;
    // shift is the value dv of the device's VBTI_ source
    TabulatedDevice(std::string name, std::shared_ptr<const DeviceTable> forward,
                    std::shared_ptr<const DeviceTable> reverse, double shift = 0);

    const std::string &name() const override { return name_; }
    DeviceState evaluate(const Bias &bias) const override;
    DeviceState currents(const Bias &bias) const override;
    DeviceState capacitances(const Bias &bias) const override;
    // monotone cubic Hermite pieces in every axis, continuous with their first derivatives
    bool smooth() const override { return true; }
    double shift() const { return shift_; }

private:
    DeviceState state(const Bias &bias, bool currents, bool capacitances) const;

    std::string name_;
    std::shared_ptr<const DeviceTable> forward_, reverse_;
    double shift_;
};

// every transistor of the cell, with its shift in volts where shifts names it
std::vector<std::unique_ptr<Device>> tabulated_devices(const CellNetlist &cell, const TableSet &tables,
                                                       const std::map<std::string, double> &shifts = {});

}
