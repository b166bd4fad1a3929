#pragma once

#include <array>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "core/config.h"
#include "core/error.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste::solver {

// what the deck saves at every point, in its order; names as the kit's PSP model gives them
enum class Quantity {
    ids,
    cgg, cgd, cgs, cgb,
    cdg, cdd, cds, cdb,
    csg, csd, css, csb,
    cbg, cbd, cbs, cbb,
    cgsol, cgdol,
    cjs, cjd,
};
constexpr int quantity_count = 21;
const std::array<const char *, quantity_count> &quantity_names();

// one swept axis in the NMOS sense, V
struct Axis {
    double first = 0;
    double step = 0;
    int count = 0;

    double at(int index) const { return first + step * index; }
    double last() const { return at(count - 1); }
};

// vgs, vds and vbs of an NMOS table; a PMOS table is swept with every voltage negated
struct TableGrid {
    Axis gate, drain, bulk;

    long points() const { return static_cast<long>(gate.count) * drain.count * bulk.count; }
};

// vgs -1.7 to 1.7 V, vds 0 to 1.7 V, vbs -1.7 to 0.4 V; 25 mV steps, 75 mV in vbs
TableGrid full_grid();

// one instance geometry as the kit netlist gives it; instances of equal key share a table
struct Geometry {
    std::string model;
    std::string parameters;
    bool pmos = false;

    std::string key() const { return model + " " + parameters; }
    // the same device with source and drain areas and perimeters exchanged
    Geometry mirrored() const;
    bool symmetric() const;
};

Geometry geometry_of(const haste::Device &device);

// distinct geometries of a cell in device order, with the mirror of every asymmetric one
std::vector<Geometry> cell_geometries(const CellNetlist &cell);

// values at one bias
struct TablePoint {
    std::array<double, quantity_count> values{};
    // d ids / d vgs, vds and vbs
    std::array<double, 3> ids_slope{};

    double operator[](Quantity quantity) const { return values[static_cast<int>(quantity)]; }
};

// a bias outside a table: the axis (0 vgs, 1 vds, 2 vbs), its voltage and the table's range, V
class BiasError : public RunError {
public:
    BiasError(const std::string &message, int axis, double voltage, double low, double high)
        : RunError(message), axis(axis), voltage(voltage), low(low), high(high) {}
    int axis;
    double voltage, low, high;
};

// ids and capacitances of one geometry over a grid, interpolated by monotone cubics in each axis
class DeviceTable {
public:
    // values holds quantity_count numbers a point, vgs fastest and vbs slowest, in the device's own polarity
    DeviceTable(std::string name, bool pmos, TableGrid grid, std::vector<double> values);

    const std::string &name() const { return name_; }
    bool pmos() const { return pmos_; }
    const TableGrid &grid() const { return grid_; }

    // biases in volts as the device sees them (negative vgs turns a PMOS on); throws BiasError outside the grid
    TablePoint lookup(double vgs, double vds, double vbs) const;
    // ids and its slopes alone, the capacitances left at zero
    TablePoint current(double vgs, double vds, double vbs) const;
    // the capacitances alone, ids and its slopes left at zero
    TablePoint charge(double vgs, double vds, double vbs) const;
    double node(int gate, int drain, int bulk, Quantity quantity) const;

private:
    TablePoint interpolate(double vgs, double vds, double vbs, bool capacitances, bool ids) const;

    std::string name_;
    bool pmos_;
    TableGrid grid_;
    std::vector<double> values_;
    std::vector<double> currents_;
};

// a binary ngspice raw file of the device table deck; a garbled or short file throws naming it
DeviceTable read_sweep(const fs::path &file, const std::string &name, bool pmos, const TableGrid &grid);

// the deck that sweeps one geometry at the corner's temperature
Deck table_deck(const Config &config, const Corner &corner, const Geometry &geometry, const TableGrid &grid);

using TableSet = std::map<std::string, std::shared_ptr<const DeviceTable>>;

// a table for every geometry by key, sweeping those that the corner's table folder lacks
TableSet device_tables(Runner &runner, const Corner &corner, const std::vector<Geometry> &geometries,
                       const TableGrid &grid = full_grid());

}
