#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>
#include <unistd.h>

#include "core/error.h"
#include "kit/kit.h"
#include "solver/device_table.h"
#include "solver/tabulated_device.h"

using namespace haste;
using namespace haste::solver;

namespace {

const fs::path source_dir = HASTE_SOURCE_DIR;

using Function = std::function<double(double, double, double)>;

// every quantity is f of the grid voltages in the table's own polarity, plus its own index
DeviceTable synthetic(const TableGrid &grid, const Function &f, bool pmos = false, const std::string &name = "synthetic")
{
    std::vector<double> values;
    for (int b = 0; b < grid.bulk.count; ++b)
        for (int d = 0; d < grid.drain.count; ++d)
            for (int g = 0; g < grid.gate.count; ++g)
                for (int q = 0; q < quantity_count; ++q)
                    values.push_back(f(grid.gate.at(g), grid.drain.at(d), grid.bulk.at(b)) + q);
    return DeviceTable(name, pmos, grid, values);
}

TableGrid small_grid()
{
    TableGrid grid;
    grid.gate = {-0.2, 0.1, 5};
    grid.drain = {0.0, 0.1, 4};
    grid.bulk = {-0.3, 0.15, 3};
    return grid;
}

double ids_at(const DeviceTable &table, double x, double y, double z) { return table.lookup(x, y, z)[Quantity::ids]; }

std::string message_of(const std::function<void()> &action)
{
    try {
        action();
    } catch (const std::exception &error) {
        return error.what();
    }
    return "";
}

}

TEST(DeviceTable, TrilinearFunctionIsExactOffTheGridAndInLastIntervals)
{
    // distinct coefficients keep every corner of every cell apart
    Function f = [](double x, double y, double z) { return (1 + 2 * x) * (3 - 5 * y) * (2 + 7 * z) + 11 * x * y; };
    DeviceTable table = synthetic(small_grid(), f);

    struct Probe {
        double x, y, z;
    };
    for (Probe p : {Probe{0.03, 0.17, -0.21}, Probe{0.17, 0.27, -0.04}, Probe{-0.19, 0.01, -0.29},
                    Probe{0.199, 0.299, -0.001}}) {
        TablePoint point = table.lookup(p.x, p.y, p.z);
        EXPECT_NEAR(point[Quantity::ids], f(p.x, p.y, p.z), 1e-12);
        EXPECT_NEAR(point[Quantity::cjd], f(p.x, p.y, p.z) + 20, 1e-12);
        EXPECT_NEAR(point.ids_slope[0], 2 * (3 - 5 * p.y) * (2 + 7 * p.z) + 11 * p.y, 1e-9);
        EXPECT_NEAR(point.ids_slope[1], -5 * (1 + 2 * p.x) * (2 + 7 * p.z) + 11 * p.x, 1e-9);
        EXPECT_NEAR(point.ids_slope[2], 7 * (1 + 2 * p.x) * (3 - 5 * p.y), 1e-9);
    }
}

TEST(DeviceTable, MonotoneCubicGivesHandValues)
{
    // vgs nodes 0, 1, 3, 7, 8 per step: interior slopes are harmonic means of the secants (4/3, 8/3, 8/5),
    // the first end slope (3*1 - 2)/2 = 0.5, and the last end slope (3*1 - 4)/2 turns negative, so it is 0
    const double nodes[5] = {0, 1, 3, 7, 8};
    Function f = [&](double x, double y, double z) {
        return nodes[std::lround((x + 0.2) / 0.1)] + 2 * y + 4 * z;
    };
    DeviceTable table = synthetic(small_grid(), f);
    double y = 0.137, z = -0.083, linear = 2 * y + 4 * z;

    struct Hand {
        double vgs, value;
    };
    for (Hand hand : {Hand{-0.15, 0.0625 + 0.5 - 0.125 * 4 / 3}, Hand{-0.05, 11.0 / 6}, Hand{0.15, 7.7}}) {
        TablePoint point = table.lookup(hand.vgs, y, z);
        EXPECT_NEAR(point[Quantity::ids], hand.value + linear, 1e-12) << hand.vgs;
        // the capacitances go through the same cubic, computed apart from ids
        EXPECT_NEAR(point[Quantity::cgg], hand.value + linear + 1, 1e-12) << hand.vgs;
        EXPECT_NEAR(point[Quantity::cjd], hand.value + linear + 20, 1e-12) << hand.vgs;
    }
    // per step -1.5*1 - 0.25*4/3 + 1.5*3 - 0.25*8/3 = 2, over a 0.1 V step
    EXPECT_NEAR(table.lookup(-0.05, y, z).ids_slope[0], 20.0, 1e-9);
}

TEST(DeviceTable, MonotoneDataDoesNotOvershoot)
{
    const double steps[6] = {0, 0.01, 0.02, 1, 1.01, 1.02};
    TableGrid grid;
    grid.gate = grid.drain = grid.bulk = {0.0, 0.1, 6};
    for (int axis = 0; axis < 3; ++axis) {
        Function f = [&](double x, double y, double z) {
            double along[3] = {x, y, z};
            return steps[std::lround(along[axis] / 0.1)];
        };
        DeviceTable table = synthetic(grid, f);
        double previous = -1;
        for (int k = 0; k <= 500; ++k) {
            double v[3] = {0.21, 0.33, 0.42};
            v[axis] = 0.5 * k / 500;
            TablePoint point = table.lookup(v[0], v[1], v[2]);
            double value = point[Quantity::ids];
            EXPECT_GE(value, 0.0) << "axis " << axis << " at " << v[axis];
            EXPECT_LE(value, 1.02) << "axis " << axis << " at " << v[axis];
            EXPECT_GE(value, previous) << "axis " << axis << " at " << v[axis];
            EXPECT_GE(point[Quantity::cgsol], 17.0) << "axis " << axis << " at " << v[axis];
            EXPECT_LE(point[Quantity::cgsol], 18.02) << "axis " << axis << " at " << v[axis];
            previous = value;
        }
        // below the jump the node slopes are 0.01 and the harmonic mean 2*0.01*0.98/0.99 per step
        double v[3] = {0.21, 0.33, 0.42};
        v[axis] = 0.15;
        EXPECT_NEAR(ids_at(table, v[0], v[1], v[2]), 0.015 + 0.125 * (0.01 - 2 * 0.01 * 0.98 / 0.99), 1e-12)
            << "axis " << axis;
    }
}

TEST(DeviceTable, FirstDerivativeIsContinuousAcrossGridLines)
{
    Function f = [](double x, double y, double z) {
        return std::exp(3 * x) * (1 + y + 4 * y * y) * (2 + z + z * z * z) + std::sin(5 * x * y);
    };
    DeviceTable table = synthetic(small_grid(), f);
    const double nudge = 1e-9;

    struct Probe {
        double x, y, z;
        int axis;
    };
    for (Probe p : {Probe{0.0, 0.17, -0.21, 0}, Probe{0.1, 0.23, -0.07, 0}, Probe{0.03, 0.1, -0.21, 1},
                    Probe{0.13, 0.2, -0.04, 1}, Probe{0.03, 0.17, -0.15, 2}, Probe{-0.11, 0.27, -0.15, 2}}) {
        double low[3] = {p.x, p.y, p.z}, high[3] = {p.x, p.y, p.z};
        low[p.axis] -= nudge;
        high[p.axis] += nudge;
        TablePoint left = table.lookup(low[0], low[1], low[2]);
        TablePoint right = table.lookup(high[0], high[1], high[2]);
        for (int a = 0; a < 3; ++a)
            EXPECT_NEAR(left.ids_slope[a], right.ids_slope[a], 1e-6 * std::abs(right.ids_slope[a]) + 1e-9)
                << "slope " << a << " across the grid line of axis " << p.axis;
    }

    // the slopes are those of the interpolant itself, off the grid and in end intervals
    for (Probe p : {Probe{0.03, 0.17, -0.21, 0}, Probe{-0.17, 0.04, -0.26, 0}, Probe{0.18, 0.28, -0.02, 0}}) {
        TablePoint point = table.lookup(p.x, p.y, p.z);
        const double h = 1e-6;
        double centre[3] = {p.x, p.y, p.z};
        for (int a = 0; a < 3; ++a) {
            double up[3] = {p.x, p.y, p.z}, down[3] = {p.x, p.y, p.z};
            up[a] += h;
            down[a] -= h;
            double difference = (ids_at(table, up[0], up[1], up[2]) - ids_at(table, down[0], down[1], down[2])) / (2 * h);
            EXPECT_NEAR(point.ids_slope[a], difference, 1e-5 * std::abs(difference) + 1e-7)
                << "slope " << a << " at " << centre[0] << " " << centre[1] << " " << centre[2];
        }
    }
}

TEST(DeviceTable, BiasJustPastTheEdgeFailsNamingDeviceAndVoltage)
{
    Function f = [](double x, double y, double z) { return x + y + z; };
    auto nmos = std::make_shared<const DeviceTable>(synthetic(small_grid(), f, false, "nmos table"));
    auto pmos = std::make_shared<const DeviceTable>(synthetic(small_grid(), f, true, "pmos table"));

    EXPECT_NO_THROW(nmos->lookup(0.2, 0.3, 0.0));
    std::string past = message_of([&] { nmos->lookup(0.1, 0.1, 0.001); });
    EXPECT_NE(past.find("vbs = 0.001 V"), std::string::npos) << past;
    EXPECT_NE(past.find("nmos table"), std::string::npos) << past;

    TabulatedDevice device("XN0", nmos, nmos);
    Bias bias;
    bias.voltage = {0.3, 0.4, 0.1, 0.0};
    EXPECT_NO_THROW(device.evaluate(bias));
    bias.voltage = {0.3011, 0.4, 0.1, 0.0};
    std::string gate = message_of([&] { device.evaluate(bias); });
    EXPECT_NE(gate.find("XN0: vgs = 0.2011 V"), std::string::npos) << gate;

    // reversed, the bulk is measured from the netlist drain
    bias.voltage = {0.1, 0.1, 0.3, 0.101};
    std::string bulk = message_of([&] { device.evaluate(bias); });
    EXPECT_NE(bulk.find("XN0: vbd = 0.001 V"), std::string::npos) << bulk;

    // a PMOS table runs over negated voltages
    TabulatedDevice p_device("XP0", pmos, pmos);
    bias.voltage = {1.0, 0.9, 1.2, 1.2};
    EXPECT_NO_THROW(p_device.evaluate(bias));
    bias.voltage = {1.0, 0.9, 1.2, 1.2 - 0.0011};
    std::string p_bulk = message_of([&] { p_device.evaluate(bias); });
    EXPECT_NE(p_bulk.find("XP0: vbs = -0.0011 V"), std::string::npos) << p_bulk;
}

TEST(DeviceTable, GarbledSweepFailsNamingTheFile)
{
    TableGrid grid;
    grid.gate = grid.drain = grid.bulk = {0.0, 0.1, 2};
    for (std::string name : {"garbled.raw", "short.raw", "absent.raw"}) {
        fs::path file = source_dir / "tests/cases/device_table" / name;
        std::string message = message_of([&] { read_sweep(file, "sg13_lv_nmos", false, grid); });
        EXPECT_NE(message.find(file.string()), std::string::npos) << message;
    }
    std::string garbled = message_of([&] { read_sweep(source_dir / "tests/cases/device_table/garbled.raw", "", false, grid); });
    EXPECT_NE(garbled.find("not cgg"), std::string::npos) << garbled;
    std::string cut = message_of([&] { read_sweep(source_dir / "tests/cases/device_table/short.raw", "", false, grid); });
    EXPECT_NE(cut.find("short, 8 bytes of data where 1600 are needed"), std::string::npos) << cut;
}

TEST(TabulatedDevice, SwappedSourceAndDrainSwapsCurrentsAndCapacitances)
{
    TableGrid grid;
    grid.gate = {-0.4, 0.1, 15};
    grid.drain = {0.0, 0.1, 9};
    grid.bulk = {-0.6, 0.15, 5};
    Function f = [](double x, double y, double z) { return 1 + x + 2 * y * y + 0.3 * z + x * y; };
    auto table = std::make_shared<const DeviceTable>(synthetic(grid, f));
    TabulatedDevice device("XN0", table, table);

    Bias forward, backward;
    forward.voltage = {0.9, 0.7, 0.1, -0.05};
    backward.voltage = {0.9, 0.1, 0.7, -0.05};
    DeviceState a = device.evaluate(forward), b = device.evaluate(backward);

    // forward against the table
    TablePoint point = table->lookup(0.8, 0.6, -0.15);
    auto c = [&](Quantity q) { return point[q]; };
    EXPECT_DOUBLE_EQ(a.current[drain], c(Quantity::ids));
    EXPECT_DOUBLE_EQ(a.current[source], -c(Quantity::ids));
    EXPECT_EQ(a.current[gate], 0.0);
    EXPECT_DOUBLE_EQ(a.conductance[drain][gate], point.ids_slope[0]);
    EXPECT_DOUBLE_EQ(a.conductance[drain][source], -(point.ids_slope[0] + point.ids_slope[1] + point.ids_slope[2]));
    EXPECT_DOUBLE_EQ(a.capacitance[gate][gate], c(Quantity::cgg) + c(Quantity::cgsol) + c(Quantity::cgdol));
    EXPECT_DOUBLE_EQ(a.capacitance[gate][source], -c(Quantity::cgs) - c(Quantity::cgsol));
    EXPECT_DOUBLE_EQ(a.capacitance[drain][gate], -c(Quantity::cdg) - c(Quantity::cgdol));
    EXPECT_DOUBLE_EQ(a.capacitance[drain][bulk], -c(Quantity::cdb) - c(Quantity::cjd));
    EXPECT_DOUBLE_EQ(a.capacitance[source][source], c(Quantity::css) + c(Quantity::cgsol) + c(Quantity::cjs));
    EXPECT_DOUBLE_EQ(a.capacitance[bulk][bulk], c(Quantity::cbb) + c(Quantity::cjs) + c(Quantity::cjd));
    EXPECT_DOUBLE_EQ(a.capacitance[source][drain], -c(Quantity::csd));

    // backward is the same device with its drain and source exchanged
    const int swapped[4] = {gate, source, drain, bulk};
    for (int i = 0; i < 4; ++i) {
        EXPECT_DOUBLE_EQ(b.current[swapped[i]], a.current[i]) << i;
        for (int j = 0; j < 4; ++j) {
            EXPECT_DOUBLE_EQ(b.conductance[swapped[i]][swapped[j]], a.conductance[i][j]) << i << " " << j;
            EXPECT_DOUBLE_EQ(b.capacitance[swapped[i]][swapped[j]], a.capacitance[i][j]) << i << " " << j;
        }
    }

    // an asymmetric device reads its mirrored table backwards
    Function g = [&](double x, double y, double z) { return 2 * f(x, y, z); };
    auto mirror = std::make_shared<const DeviceTable>(synthetic(grid, g));
    TabulatedDevice asymmetric("XN1", table, mirror);
    EXPECT_DOUBLE_EQ(asymmetric.evaluate(forward).current[drain], c(Quantity::ids));
    EXPECT_DOUBLE_EQ(asymmetric.evaluate(backward).current[source], mirror->lookup(0.8, 0.6, -0.15)[Quantity::ids]);
}

// the solver's two partial calls give exactly their parts of the whole evaluation, in both directions and shifted
TEST(TabulatedDevice, CurrentsAndCapacitancesAreTheirPartsOfTheWhole)
{
    TableGrid grid;
    grid.gate = {-0.4, 0.1, 15};
    grid.drain = {0.0, 0.1, 9};
    grid.bulk = {-0.6, 0.15, 5};
    Function f = [](double x, double y, double z) { return 1 + x + 2 * y * y + 0.3 * z + x * y * z; };
    auto table = std::make_shared<const DeviceTable>(synthetic(grid, f, true));
    TabulatedDevice device("XP0", table, table, 0.04);

    Bias forward, backward;
    forward.voltage = {0.37, 0.55, 1.1, 1.15};
    backward.voltage = {0.37, 1.1, 0.55, 1.15};
    for (const Bias &bias : {forward, backward}) {
        DeviceState whole = device.evaluate(bias), currents = device.currents(bias),
                    capacitances = device.capacitances(bias);
        EXPECT_NE(whole.current[drain], 0.0);
        for (int i = 0; i < 4; ++i) {
            EXPECT_EQ(currents.current[i], whole.current[i]) << i;
            EXPECT_EQ(capacitances.current[i], 0.0) << i;
            for (int j = 0; j < 4; ++j) {
                EXPECT_EQ(currents.conductance[i][j], whole.conductance[i][j]) << i << " " << j;
                EXPECT_EQ(currents.capacitance[i][j], 0.0) << i << " " << j;
                EXPECT_EQ(capacitances.capacitance[i][j], whole.capacitance[i][j]) << i << " " << j;
                EXPECT_EQ(capacitances.conductance[i][j], 0.0) << i << " " << j;
            }
        }
    }
}

TEST(TabulatedDevice, ShiftsWeakenNmosAndPmosAlike)
{
    TableGrid grid;
    grid.gate = {-0.4, 0.1, 17};
    grid.drain = {0.0, 0.1, 13};
    grid.bulk = {-0.6, 0.15, 5};
    // conduction grows with the gate drive in the device's own polarity
    Function f = [](double x, double y, double z) { return 1e-4 * (1 + x) * (1 + x) * y * (1 + 0.1 * z); };
    auto nmos = std::make_shared<const DeviceTable>(synthetic(grid, f));
    auto pmos = std::make_shared<const DeviceTable>(synthetic(grid, f, true));
    const double dv = 0.05;

    Bias on;
    on.voltage = {0.8, 0.6, 0.0, 0.0};
    DeviceState fresh = TabulatedDevice("XN0", nmos, nmos).evaluate(on);
    DeviceState aged = TabulatedDevice("XN0", nmos, nmos, dv).evaluate(on);
    EXPECT_LT(aged.current[drain], fresh.current[drain]);
    EXPECT_GT(aged.current[drain], 0.0);
    EXPECT_DOUBLE_EQ(aged.current[drain], nmos->lookup(0.8 - dv, 0.6, 0.0)[Quantity::ids]);
    EXPECT_DOUBLE_EQ(aged.capacitance[gate][gate], nmos->lookup(0.8 - dv, 0.6, 0.0)[Quantity::cgg]
                                                       + nmos->lookup(0.8 - dv, 0.6, 0.0)[Quantity::cgsol]
                                                       + nmos->lookup(0.8 - dv, 0.6, 0.0)[Quantity::cgdol]);

    // a PMOS pulls its drain up, so current flows out of the drain; the shift weakens it as vg + dv
    Bias p_on;
    p_on.voltage = {0.4, 0.6, 1.2, 1.2};
    DeviceState p_fresh = TabulatedDevice("XP0", pmos, pmos).evaluate(p_on);
    DeviceState p_aged = TabulatedDevice("XP0", pmos, pmos, dv).evaluate(p_on);
    EXPECT_LT(p_fresh.current[drain], 0.0);
    EXPECT_GT(p_aged.current[drain], p_fresh.current[drain]);
    EXPECT_LT(p_aged.current[drain], 0.0);
    EXPECT_DOUBLE_EQ(p_aged.current[drain], -pmos->lookup(-0.8 + dv, -0.6, 0.0)[Quantity::ids]);
    EXPECT_DOUBLE_EQ(p_aged.conductance[drain][gate], -pmos->lookup(-0.8 + dv, -0.6, 0.0).ids_slope[0]);
    EXPECT_GT(p_aged.conductance[drain][gate], 0.0);
}

TEST(Geometry, SharedOnceAndMirroredWhenAsymmetric)
{
    haste::Device device{"XN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos",
                         "w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1", false};
    Geometry geometry = geometry_of(device);
    EXPECT_FALSE(geometry.symmetric());
    EXPECT_EQ(geometry.mirrored().parameters,
              "w=1.48u l=130.00n ng=2 ad=5.032e-13 as=2.812e-13 pd=4.32e-06 ps=2.24e-06 m=1");

    CellNetlist cell;
    cell.name = "pair";
    cell.devices = {device, device};
    cell.devices[1].name = "XN1";
    EXPECT_EQ(cell_geometries(cell).size(), 2u);
    cell.devices[0].parameters = cell.devices[1].parameters = "w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 "
                                                               "pd=2.16e-06 ps=2.16e-06 m=1";
    EXPECT_EQ(cell_geometries(cell).size(), 1u);
    cell.devices[0].parameters = "w=1.48u l=130.00n ng=2";
    EXPECT_THROW(cell_geometries(cell), InputError);
}

namespace {

// a scratch build folder of the test's own, with two ngspice workers
struct Bench {
    Config config;
    Kit kit;

    explicit Bench(const std::string &name)
    {
        config = load_config(source_dir / "config/haste.toml");
        config.build = fs::temp_directory_path() / ("haste_" + name + "_" + std::to_string(::getpid()));
        config.jobs = 2;
        kit = read_kit(config);
    }
    ~Bench() { fs::remove_all(config.build); }
};

// ngspice's own operating point of one device at one bias, with the drain terminal current
Deck operating_point(const Corner &corner, const Geometry &geometry, double vgs, double vds, double vbs)
{
    std::string instance = "@n.xm.n" + geometry.model;
    std::string text = "* device operating point\n" + corner_header(corner) + "XM d g 0 b " + geometry.key() + "\n"
                       + "VG g 0 " + spice_number(vgs) + "\nVD d 0 " + spice_number(vds) + "\nVB b 0 "
                       + spice_number(vbs) + "\n.control\nset num_threads=1\nop\n";
    Deck deck;
    for (auto name : quantity_names()) {
        text += std::string("echo \"haste ") + name + " $&" + instance + "[" + name + "]\"\n";
        deck.required.push_back(name);
    }
    text += "let drain = -i(VD)\necho \"haste drain $&drain\"\n.endc\n.end\n";
    deck.required.push_back("drain");
    deck.label = "operating point " + geometry.key();
    deck.text = text;
    return deck;
}

}

TEST(SpiceDeviceTable, InverterDevicesMatchNgspiceOffTheGrid)
{
    Bench bench("device_table");
    const Corner &corner = bench.config.corner("typ_1p20V_125C");
    const CellNetlist &cell = bench.kit.cell("sg13g2_inv_1");
    Geometry nmos = geometry_of(cell.device("XN0")), pmos = geometry_of(cell.device("XP0"));
    ASSERT_FALSE(nmos.pmos);
    ASSERT_TRUE(pmos.pmos);

    // a window of the full grid's nodes around a bias halfway between them, near the knee of the output curve
    TableGrid full = full_grid(), grid;
    grid.gate = {full.gate.at(97), full.gate.step, 5};
    grid.drain = {full.drain.at(10), full.drain.step, 5};
    grid.bulk = {full.bulk.at(19), full.bulk.step, 4};
    double vgs = 0.7625, vds = 0.2875, vbs = -0.1625;
    Runner runner(bench.config);
    TableSet tables = device_tables(runner, corner, {nmos, pmos}, grid);
    auto reference = runner.run({operating_point(corner, nmos, vgs, vds, vbs),
                                 operating_point(corner, pmos, -vgs, -vds, -vbs)},
                                "test");

    for (int k = 0; k < 2; ++k) {
        const Geometry &geometry = k == 0 ? nmos : pmos;
        const Measurement &spice = reference[static_cast<size_t>(k)];
        double sign = geometry.pmos ? -1 : 1;
        auto table = tables.at(geometry.key());
        TablePoint point = table->lookup(sign * vgs, sign * vds, sign * vbs);
        auto relative = [&](double value, double wanted) { return std::abs(value / wanted - 1); };
        std::cout << geometry.key() << "\n";
        for (int q = 0; q < quantity_count; ++q)
            std::cout << "  " << quantity_names()[q] << " table " << point.values[q] << " ngspice "
                      << spice.at(quantity_names()[q]) << " ("
                      << 100 * relative(point.values[q], spice.at(quantity_names()[q])) << "%)\n";

        EXPECT_LT(relative(point[Quantity::ids], spice.at("ids")), 0.01);
        EXPECT_LT(relative(point[Quantity::cgg], spice.at("cgg")), 0.02);
        EXPECT_LT(relative(point[Quantity::cgsol] + point[Quantity::cgdol], spice.at("cgsol") + spice.at("cgdol")), 0.02);

        // the terminal current has the sign of the circuit
        Bias bias;
        bias.voltage = {sign * vgs, sign * vds, 0, sign * vbs};
        DeviceState state = TabulatedDevice(geometry.key(), table, table).evaluate(bias);
        std::cout << "  drain current " << state.current[drain] << " ngspice " << spice.at("drain") << "\n";
        EXPECT_LT(relative(state.current[drain], spice.at("drain")), 0.01);
    }
}
