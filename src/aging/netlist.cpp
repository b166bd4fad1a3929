#include "aging/netlist.h"
#include "core/error.h"

#include <cstdio>
#include <sstream>

namespace haste {

std::string source_name(const Device &device) { return "VBTI_" + device.name; }

std::string shifted_subckt(const CellNetlist &cell, const std::map<std::string, double> &shifts)
{
    for (auto &[name, shift] : shifts) {
        cell.device(name);
        // negative values are the lower side of a central difference
        if (!(shift > -1.0 && shift < 1.0))
            throw InputError("shift of " + cell.name + " " + name + " is " + std::to_string(shift) + " V, outside -1 to 1 V");
    }

    std::ostringstream out;
    out << ".subckt " << cell.name;
    for (auto &port : cell.ports)
        out << " " << port;
    out << "\n";
    for (auto &device : cell.devices) {
        std::string gate = device.name + "_g";
        out << device.name << " " << device.drain << " " << gate << " " << device.source << " " << device.bulk << " "
            << device.model << " " << device.parameters << "\n";
    }
    for (auto &device : cell.devices) {
        auto found = shifts.find(device.name);
        double shift = found == shifts.end() ? 0.0 : found->second;
        char value[32];
        std::snprintf(value, sizeof value, "%.6g", shift);
        std::string gate = device.name + "_g";
        // nmos sees Vg - dv, pmos sees Vg + dv
        if (device.pmos)
            out << source_name(device) << " " << gate << " " << device.gate << " DC " << value << "\n";
        else
            out << source_name(device) << " " << device.gate << " " << gate << " DC " << value << "\n";
    }
    out << ".ends " << cell.name << "\n";
    return out.str();
}

}
