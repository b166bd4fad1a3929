#include <gtest/gtest.h>

#include "aging/netlist.h"
#include "characterise/measure.h"
#include "core/error.h"
#include "core/text.h"
#include "solver/bench.h"
#include "solver/transient.h"
#include "verify/constraint_check.h"

#include <chrono>
#include <cmath>
#include <iostream>
#include <regex>

using namespace haste;
using namespace haste::solver;

namespace {

// constant current i from the source terminal's node into the drain terminal's node
class CurrentSource : public solver::Device {
public:
    explicit CurrentSource(double amperes) : amperes_(amperes) {}
    const std::string &name() const override { return name_; }
    DeviceState evaluate(const Bias &) const override
    {
        DeviceState state;
        state.current[drain] = -amperes_;
        state.current[source] = amperes_;
        return state;
    }

private:
    std::string name_ = "I1";
    double amperes_;
};

// linear conductance between drain and source
class Resistor : public solver::Device {
public:
    explicit Resistor(double ohms) : siemens_(1 / ohms) {}
    const std::string &name() const override { return name_; }
    DeviceState evaluate(const Bias &bias) const override
    {
        DeviceState state;
        double flow = siemens_ * (bias.voltage[drain] - bias.voltage[source]);
        state.current[drain] = flow;
        state.current[source] = -flow;
        state.conductance[drain][drain] = state.conductance[source][source] = siemens_;
        state.conductance[drain][source] = state.conductance[source][drain] = -siemens_;
        return state;
    }

private:
    std::string name_ = "R1";
    double siemens_;
};

// charge C0 v + C1 v^2 / 2 between drain and source, so its capacitance is linear in v
class Varactor : public solver::Device {
public:
    Varactor(double constant, double slope) : constant_(constant), slope_(slope) {}
    const std::string &name() const override { return name_; }
    DeviceState evaluate(const Bias &bias) const override
    {
        DeviceState state;
        double c = constant_ + slope_ * (bias.voltage[drain] - bias.voltage[source]);
        state.capacitance[drain][drain] = state.capacitance[source][source] = c;
        state.capacitance[drain][source] = state.capacitance[source][drain] = -c;
        return state;
    }

private:
    std::string name_ = "C1";
    double constant_, slope_;
};

// square-law transistor with channel-length modulation and a constant gate to source capacitance; the gate offset
// follows the VBTI_ convention, vg - shift for an NMOS and vg + shift for a PMOS
class SquareLaw : public solver::Device {
public:
    SquareLaw(std::string name, bool pmos, double shift = 0) : name_(std::move(name)), pmos_(pmos), shift_(shift) {}
    const std::string &name() const override { return name_; }
    bool smooth() const override { return true; }

    double beta = 100e-6;             // A/V^2
    double threshold = 0.35;          // V
    double lambda = 0.05;             // 1/V
    double gate_capacitance = 1e-15;  // F

    DeviceState evaluate(const Bias &bias) const override
    {
        // a PMOS is the NMOS of the negated voltages, its currents negated and its conductances unchanged
        double sign = pmos_ ? -1 : 1;
        double vg = sign * bias.voltage[gate] - shift_;
        double vd = sign * bias.voltage[drain], vs = sign * bias.voltage[source];
        bool swapped = vd < vs;
        size_t high = swapped ? source : drain, low = swapped ? drain : source;
        if (swapped)
            std::swap(vd, vs);

        double overdrive = vg - vs - threshold, vds = vd - vs;
        double id = 0, gm = 0, gds = 0;
        if (overdrive > 0) {
            double modulation = 1 + lambda * vds;
            if (vds < overdrive) {
                double base = overdrive * vds - vds * vds / 2;
                id = beta * base * modulation;
                gm = beta * vds * modulation;
                gds = beta * ((overdrive - vds) * modulation + base * lambda);
            } else {
                id = beta / 2 * overdrive * overdrive * modulation;
                gm = beta * overdrive * modulation;
                gds = beta / 2 * overdrive * overdrive * lambda;
            }
        }

        DeviceState state;
        state.current[high] = sign * id;
        state.current[low] = -sign * id;
        state.conductance[high][gate] = gm;
        state.conductance[high][high] = gds;
        state.conductance[high][low] = -gm - gds;
        state.conductance[low][gate] = -gm;
        state.conductance[low][high] = -gds;
        state.conductance[low][low] = gm + gds;
        state.capacitance[gate][gate] = state.capacitance[source][source] = gate_capacitance;
        state.capacitance[gate][source] = state.capacitance[source][gate] = -gate_capacitance;
        return state;
    }

private:
    std::string name_;
    bool pmos_;
    double shift_;
};

// a conductance whose current turns to NaN once its drain passes a level
class Broken : public solver::Device {
public:
    explicit Broken(double level) : level_(level) {}
    const std::string &name() const override { return name_; }
    DeviceState evaluate(const Bias &bias) const override
    {
        DeviceState state;
        if (bias.voltage[drain] > level_)
            state.current[drain] = state.current[source] = std::nan("");
        return state;
    }

private:
    std::string name_ = "B1";
    double level_;
};

// a device whose table ends at a drain voltage, as a tabulated transistor's does
class Bounded : public solver::Device {
public:
    explicit Bounded(double limit) : limit_(limit) {}
    const std::string &name() const override { return name_; }
    DeviceState evaluate(const Bias &bias) const override
    {
        if (bias.voltage[drain] > limit_)
            throw RunError("device T1 at vds " + std::to_string(bias.voltage[drain]) + " V, outside its table");
        return {};
    }

private:
    std::string name_ = "T1";
    double limit_;
};

// a current that pulls its drain towards a level from both sides and jumps there, so no step can cross it
class Sliding : public solver::Device {
public:
    Sliding(double level, double amperes) : level_(level), amperes_(amperes) {}
    const std::string &name() const override { return name_; }
    DeviceState evaluate(const Bias &bias) const override
    {
        DeviceState state;
        double into = bias.voltage[drain] < level_ ? amperes_ : -amperes_;
        state.current[drain] = -into;
        state.current[source] = into;
        return state;
    }

private:
    std::string name_ = "S1";
    double level_, amperes_;
};

// square-law devices sized by the kit's w and l
std::unique_ptr<solver::Device> sized(const haste::Device &instance, double shift)
{
    double width = 0, length = 0;
    for (auto &word : split_words(instance.parameters)) {
        size_t equals = word.find('=');
        std::string key = lower(word.substr(0, equals));
        if (key == "w")
            width = spice_value(word.substr(equals + 1));
        else if (key == "l")
            length = spice_value(word.substr(equals + 1));
    }
    auto device = std::make_unique<SquareLaw>(instance.name, instance.pmos, shift);
    device->beta = (instance.pmos ? 40e-6 : 100e-6) * width / length;
    device->gate_capacitance = 8e-3 * width * length;
    return device;
}

const fs::path project = HASTE_SOURCE_DIR;

CellNetlist kit_cell(const std::string &name)
{
    Config config = load_config(project / "config/haste.toml");
    return read_subckts(config.cell_spice(), {name}).at(name);
}

DeckFrame frame_of(const CellNetlist &cell, double supply)
{
    DeckFrame frame;
    frame.cell = cell.name;
    frame.subckt = cell.subckt;
    frame.ports = cell.ports;
    frame.vdd = supply;
    frame.other_load = 0.001;
    frame.netlist = cell;
    return frame;
}

const double vdd = 1.2;

Circuit inverter(double vin, double nmos_shift = 0, double pmos_shift = 0)
{
    Circuit circuit;
    circuit.drive("VDD", {{{0.0, vdd}}});
    circuit.drive("A", {{{0.0, vin}}});
    circuit.add(std::make_unique<SquareLaw>("N", false, nmos_shift), {"A", "Y", "0", "0"});
    circuit.add(std::make_unique<SquareLaw>("P", true, pmos_shift), {"A", "Y", "VDD", "VDD"});
    return circuit;
}

// the input level at which the DC output passes vdd / 2, by bisection on operating points
double switching_point(double nmos_shift, double pmos_shift)
{
    Options options;
    double low = 0, high = vdd;
    while (high - low > 1e-7) {
        double middle = (low + high) / 2;
        Circuit circuit = inverter(middle, nmos_shift, pmos_shift);
        double out = operating_point(circuit, options)[circuit.find("Y")];
        (out > vdd / 2 ? low : high) = middle;
    }
    return (low + high) / 2;
}

// the time in ps that a solver error names
double named_time(const std::string &message)
{
    std::smatch found;
    if (!std::regex_search(message, found, std::regex("at ([-0-9.e+]+) ps")))
        return NAN;
    return std::stod(found[1]);
}

Waveform line(std::vector<double> time, std::vector<double> value) { return {std::move(time), std::move(value)}; }

}

// i t / C at every point: the first Euler step and every trapezoidal step after it are exact for a ramp
TEST(Solver, ConstantCurrentChargesCapacitorLinearly)
{
    Circuit circuit;
    circuit.add(std::make_unique<CurrentSource>(2e-6), {"0", "x", "0", "0"});
    circuit.add_capacitor("x", "0", 10e-15);
    Options options;
    options.stop = 5e-9;
    options.gmin = 0;
    options.operating_point = false;
    Result result = transient(circuit, options);

    ASSERT_GT(result.time.size(), 50u);
    Waveform x = result.waveform("x");
    for (size_t k = 0; k < x.time.size(); ++k)
        ASSERT_NEAR(x.value[k], 2e-6 * x.time[k] / 10e-15, 1e-12) << "at " << x.time[k];
    EXPECT_NEAR(x.value.back(), 1.0, 1e-12);
}

// with C = C0 + C1 v the charge C(midpoint) dv of a step is exact, so C0 v + C1 v^2 / 2 = i t at every point, up to
// the charge that the residual tolerance lets each step leave (at most residual_tolerance times t in all)
TEST(Solver, MidpointCapacitanceKeepsChargeExact)
{
    const double constant = 10e-15, slope = 8e-15, amperes = 2e-6;
    Circuit circuit;
    circuit.add(std::make_unique<CurrentSource>(amperes), {"0", "x", "0", "0"});
    circuit.add(std::make_unique<Varactor>(constant, slope), {"0", "x", "0", "0"});
    Options options;
    options.stop = 5e-9;
    options.gmin = 0;
    options.operating_point = false;
    Result result = transient(circuit, options);

    Waveform x = result.waveform("x");
    for (size_t k = 0; k < x.time.size(); ++k) {
        double charge = amperes * x.time[k];
        double exact = (-constant + std::sqrt(constant * constant + 2 * slope * charge)) / slope;
        ASSERT_NEAR(x.value[k], exact, residual_tolerance * x.time[k] / constant + 1e-12) << "at " << x.time[k];
    }
    EXPECT_EQ(x.time.back(), options.stop);
}

// 10 kOhm and 10 fF (tau 100 ps) behind a 0 to 1 V ramp of 10 ps from 100 ps; every step against the closed form
// started from the step's own first point, which is the error that the step control bounds
TEST(Solver, RcStepFollowsExponential)
{
    const double tau = 100e-12, start = 100e-12, rise = 10e-12;
    Pwl input = {{{0.0, 0.0}, {start, 0.0}, {start + rise, 1.0}}};
    Circuit circuit;
    circuit.drive("in", input);
    circuit.add(std::make_unique<Resistor>(10e3), {"0", "in", "x", "0"});
    circuit.add_capacitor("x", "0", 10e-15);
    Options options;
    options.stop = 1e-9;
    options.gmin = 0;
    Result result = transient(circuit, options);

    Waveform x = result.waveform("x");
    ASSERT_GT(x.time.size(), 20u);
    double worst = 0;
    for (size_t k = 1; k < x.time.size(); ++k) {
        double h = x.time[k] - x.time[k - 1];
        double from = input.at(x.time[k - 1]);
        double slope = (input.at(x.time[k]) - from) / h;
        double exact = from + slope * (h - tau) + (x.value[k - 1] - from + slope * tau) * std::exp(-h / tau);
        worst = std::max(worst, std::fabs(x.value[k] - exact));
    }
    EXPECT_LT(worst, options.lte_tolerance);
    EXPECT_GT(worst, options.lte_tolerance / 10);

    // the whole waveform, for the record
    auto closed = [&](double t) {
        auto during = [&](double u) { return (u - tau * (1 - std::exp(-u / tau))) / rise; };
        if (t <= start)
            return 0.0;
        if (t <= start + rise)
            return during(t - start);
        return 1.0 + (during(rise) - 1.0) * std::exp(-(t - start - rise) / tau);
    };
    double drift = 0;
    for (size_t k = 0; k < x.time.size(); ++k)
        drift = std::max(drift, std::fabs(x.value[k] - closed(x.time[k])));
    std::cout << "rc: " << x.time.size() << " points, largest step error " << worst * 1e6 << " uV, largest error "
              << drift * 1e6 << " uV\n";
}

TEST(Solver, RampCornersAreTimePoints)
{
    Circuit circuit;
    circuit.drive("in", {{{0.0, 0.0}, {137e-12, 0.0}, {389e-12, 1.2}}});
    circuit.add(std::make_unique<Resistor>(10e3), {"0", "in", "x", "0"});
    circuit.add_capacitor("x", "0", 10e-15);
    Options options;
    options.stop = 1e-9;
    Result result = transient(circuit, options);

    for (double corner : {137e-12, 389e-12, 1e-9}) {
        auto found = std::find(result.time.begin(), result.time.end(), corner);
        ASSERT_NE(found, result.time.end()) << corner;
        // the step after a corner starts again from the first step
        if (corner < options.stop) {
            EXPECT_LE(*(found + 1) - corner, options.first_step * (1 + 1e-9));
        }
    }
    EXPECT_EQ(result.time.back(), 1e-9);
}

// equal beta and |vt|: both devices saturate with equal vds at vdd / 2, so the output passes vdd / 2 at vin = vdd / 2
TEST(Solver, SquareLawInverterSwitchesAtHalfSupply)
{
    EXPECT_NEAR(switching_point(0, 0), vdd / 2, 1e-5);

    Circuit circuit;
    circuit.drive("VDD", {{{0.0, vdd}}});
    circuit.drive("A", {{{0.0, 0.0}, {100e-12, 0.0}, {200e-12, vdd}, {1000e-12, vdd}, {1100e-12, 0.0}}});
    circuit.add(std::make_unique<SquareLaw>("N", false), {"A", "Y", "0", "0"});
    circuit.add(std::make_unique<SquareLaw>("P", true), {"A", "Y", "VDD", "VDD"});
    circuit.add_capacitor("Y", "0", 5e-15);
    Options options;
    options.stop = 2e-9;
    Result result = transient(circuit, options);

    Waveform y = result.waveform("Y");
    EXPECT_NEAR(y.value.front(), vdd, 1e-3);
    EXPECT_NEAR(y.at(1000e-12), 0.0, 1e-3);
    EXPECT_NEAR(y.value.back(), vdd, 1e-3);
    EXPECT_LE(maximum(y, 0, options.stop), vdd + 1e-3);
    EXPECT_GE(minimum(y, 0, options.stop), -1e-3);
    // the supply delivers the load's charge C vdd on the rise, ngspice's sign negative
    EXPECT_LT(integral(result.current("VDD"), 1000e-12, options.stop), -0.9 * 5e-15 * vdd);
}

// a weaker NMOS (vg - dv) moves the switching point up by dv / 2, a weaker PMOS (vg + dv) down by dv / 2
TEST(Solver, GateOffsetMovesSwitchingPoint)
{
    EXPECT_NEAR(switching_point(0.05, 0), vdd / 2 + 0.025, 1e-5);
    EXPECT_NEAR(switching_point(0, 0.05), vdd / 2 - 0.025, 1e-5);
    EXPECT_NEAR(switching_point(-0.04, 0), vdd / 2 - 0.02, 1e-5);
}

// behind 10 kOhm and 10 fF the node reaches 0.6 V at 200 ps + tau ln(0.7585 / 0.6), 223.45 ps; the solver's own
// error on this circuit stays under 0.4 mV (as RcStepFollowsExponential prints), 0.07 ps at the crossing's 6 mV/ps
TEST(Solver, NanCurrentFailsNamingNodeAndTime)
{
    const double tau = 100e-12;
    Circuit circuit;
    circuit.drive("in", {{{0.0, 0.0}, {100e-12, 0.0}, {200e-12, 1.2}}});
    circuit.add(std::make_unique<Resistor>(10e3), {"0", "in", "x", "0"});
    circuit.add_capacitor("x", "0", 10e-15);
    circuit.add(std::make_unique<Broken>(0.6), {"0", "x", "0", "0"});
    Options options;
    options.stop = 1e-9;
    options.gmin = 0;

    double at_ramp_end = 0.012e12 * tau / std::exp(1.0);
    double expected = 200 + 100 * std::log((1.2 - at_ramp_end) / 0.6);
    try {
        transient(circuit, options);
        FAIL() << "a NaN current passed";
    } catch (const RunError &error) {
        std::string message = error.what();
        EXPECT_NE(message.find("node x "), std::string::npos) << message;
        EXPECT_NEAR(named_time(message), expected, 0.1) << message;
    }
}

// 10 uA into 10 fF reaches the 0.6 V jump at 600 ps
TEST(Solver, DiscontinuousCurrentFailsNamingNodeAndTime)
{
    Circuit circuit;
    circuit.add(std::make_unique<Sliding>(0.6, 10e-6), {"0", "x", "0", "0"});
    circuit.add_capacitor("x", "0", 10e-15);
    Options options;
    options.stop = 1e-9;
    options.gmin = 0;
    options.operating_point = false;
    try {
        transient(circuit, options);
        FAIL() << "a current jump that no step can cross passed";
    } catch (const RunError &error) {
        std::string message = error.what();
        EXPECT_NE(message.find("node x "), std::string::npos) << message;
        EXPECT_NEAR(named_time(message), 600, 0.01) << message;
    }
}

// an error from a device keeps its text and gains the time of the point being tried
TEST(Solver, DeviceErrorNamesTheTime)
{
    Circuit circuit;
    circuit.add(std::make_unique<CurrentSource>(10e-6), {"0", "x", "0", "0"});
    circuit.add_capacitor("x", "0", 10e-15);
    circuit.add(std::make_unique<Bounded>(0.6), {"0", "x", "0", "0"});
    Options options;
    options.stop = 1e-9;
    options.gmin = 0;
    options.operating_point = false;
    try {
        transient(circuit, options);
        FAIL() << "a bias outside the table passed";
    } catch (const RunError &error) {
        std::string message = error.what();
        std::smatch found;
        ASSERT_TRUE(std::regex_search(message, found, std::regex("^device T1 at vds ([0-9.]+) V, outside its table")))
            << message;
        // the node rises at 1 V/ns, so the time of the point tried is its voltage over that slope
        double volts = std::stod(found[1]);
        EXPECT_GT(volts, 0.6);
        EXPECT_NEAR(named_time(message), volts * 1000, 1e-3) << message;
    }
}

// input 50% at 1.05 ns; the output falls from 1.2 V to 0 over 1.10 to 1.20 ns and rises back over 2.00 to 2.05 ns
TEST(Measure, DelayAndTransitionOfSampledEdges)
{
    Thresholds levels;
    Waveform input = line({0, 1.0e-9, 1.1e-9, 1.9e-9, 1.95e-9, 3e-9}, {0, 0, 1.2, 1.2, 0, 0});
    // a glitch before the edge time, which td must skip
    Waveform output = line({0, 0.3e-9, 0.31e-9, 0.32e-9, 1.1e-9, 1.13e-9, 1.2e-9, 2.0e-9, 2.01e-9, 2.05e-9, 3e-9},
                           {1.2, 1.2, 0.1, 1.2, 1.2, 0.84, 0, 0, 0.24, 1.2, 1.2});

    EdgeTiming fall = edge_timing(input, output, levels, 1.2, true, false, 1e-9);
    ASSERT_TRUE(fall.delay && fall.transition);
    EXPECT_NEAR(*fall.delay, 100e-12, 1e-18);
    EXPECT_NEAR(*fall.transition, 60e-12, 1e-18);

    EdgeTiming rise = edge_timing(input, output, levels, 1.2, false, true, 1.9e-9);
    ASSERT_TRUE(rise.delay && rise.transition);
    EXPECT_NEAR(*rise.delay, 2.025e-9 - 1.925e-9, 1e-18);
    EXPECT_NEAR(*rise.transition, 2.04e-9 - 2.01e-9, 1e-18);

    EXPECT_NEAR(*crossing(output, 0.6, Direction::fall, 0), 0.3e-9 + 0.6 / 1.1 * 0.01e-9, 1e-18);
    EXPECT_FALSE(crossing(output, 0.6, Direction::rise, 2.5e-9));
    // a pass that straddles `after` is not counted, as with ngspice's td
    EXPECT_NEAR(*crossing(output, 0.6, Direction::rise, 0.315e-9), 2.025e-9, 1e-18);
    EXPECT_NEAR(*crossing(output, 0.6, Direction::cross, 0, 3), 1.15e-9, 1e-18);
    EXPECT_NEAR(integral(input, 0, 1.1e-9), 0.06e-9, 1e-21);
    EXPECT_NEAR(output.at(1.15e-9), 0.6, 1e-12);
}

// the VBTI_ sources of an aged netlist become the devices' dv, with the outer net as gate
TEST(SolverNetlist, SeriesSourcesBecomeGateShifts)
{
    CellNetlist cell = kit_cell("sg13g2_inv_1");
    std::string text = shifted_subckt(cell, {{"XN0", 0.03}, {"XP0", -0.02}});
    std::map<std::string, double> shifts = gate_shifts(text, cell.name);
    EXPECT_DOUBLE_EQ(shifts.at("XN0"), 0.03);
    EXPECT_DOUBLE_EQ(shifts.at("XP0"), -0.02);

    std::map<std::string, double> made;
    Circuit circuit;
    add_cell(circuit, text, cell.name, [&](const haste::Device &instance, double shift) {
        made[instance.name + " " + instance.gate + " " + instance.drain] = shift;
        return sized(instance, shift);
    });
    EXPECT_EQ(made, (std::map<std::string, double>{{"XN0 A Y", 0.03}, {"XP0 A Y", -0.02}}));
    ASSERT_EQ(circuit.devices.size(), 2u);
    EXPECT_EQ(circuit.devices[1].nodes[gate], circuit.find("A"));
    EXPECT_EQ(circuit.devices[1].nodes[source], circuit.find("VDD"));
    EXPECT_FALSE(circuit.index.count("XN0_g"));

    // a plain kit netlist has no sources
    EXPECT_TRUE(gate_shifts(cell.subckt, cell.name).empty());
}

// opening edge of the latch with 0 stored and D high: GATE ramps at Timing::quiet, the loop by its nodeset
TEST(SolverNetlist, BenchTakesTheDeckStimulus)
{
    CellNetlist cell = kit_cell("sg13g2_dlhrq_1");
    CellSpec spec = read_cell_specs(project / "config/cells.toml").at(cell.name);
    const Stimulus &steps = spec.arcs[1].edges[0].states[0];
    DeckFrame frame = frame_of(cell, vdd);
    Drive drive = settled_drive(spec, cell, steps, "GATE", true, vdd);
    Bench bench = bench_of(frame, drive, "Q", 0.1e-9, 5e-15);

    EXPECT_EQ(bench.inputs.at("GATE").points,
              (std::vector<std::pair<double, double>>{{0, 0}, {Timing::quiet, 0}, {Timing::quiet + 0.1e-9, vdd}}));
    EXPECT_EQ(bench.inputs.at("D").points, (std::vector<std::pair<double, double>>{{0, vdd}}));
    EXPECT_EQ(bench.inputs.at("RESET_B").at(1e-9), vdd);
    EXPECT_EQ(bench.loads, (std::map<std::string, double>{{"Q", 5e-15}}));
    EXPECT_EQ(bench.nodeset, (std::map<std::string, double>{{"qint", 0}, {"qint_b", vdd}}));

    // the stepped set-up writes each step through the pins
    Drive stepped = make_drive(spec, steps, "GATE", true, vdd, 0.005);
    Bench written = bench_of(frame, stepped, "Q", 0.1e-9, 5e-15);
    const Pwl &gate_wave = written.inputs.at("GATE");
    EXPECT_EQ(gate_wave.at(0), vdd);
    EXPECT_EQ(gate_wave.at(Timing::first_hold + Timing::step_edge), 0);
    EXPECT_EQ(gate_wave.points.back(), std::make_pair(stepped.edge + 0.1e-9, vdd));
    EXPECT_TRUE(written.nodeset.empty());
}

// the kit latch with square-law devices: the operating point holds the stored 0 and the opening edge writes D; with
// the output's thresholds watched, a hundredfold tighter step control moves delay and transition by under 0.05 ps
TEST(SolverNetlist, KitLatchOpensOnGate)
{
    CellNetlist cell = kit_cell("sg13g2_dlhrq_1");
    CellSpec spec = read_cell_specs(project / "config/cells.toml").at(cell.name);
    const Stimulus &steps = spec.arcs[1].edges[0].states[0];
    Drive drive = settled_drive(spec, cell, steps, "GATE", true, vdd);
    Bench bench = bench_of(frame_of(cell, vdd), drive, "Q", 0.1e-9, 5e-15);
    Circuit circuit = testbench(bench, cell.subckt, cell.name, sized);
    Options options;
    options.stop = 2e-9;
    options.levels = {{"Q", 0.2 * vdd}, {"Q", 0.5 * vdd}, {"Q", 0.8 * vdd}};
    Result result = transient(circuit, options);

    for (auto &[net, level] : drive.state->expected)
        EXPECT_NEAR(result.waveform(net).value.front(), level * vdd, 0.1 * vdd) << net;
    Waveform q = result.waveform("Q");
    EXPECT_LT(q.at(Timing::quiet), 0.01);
    EXPECT_GT(q.value.back(), 0.99 * vdd);
    EXPECT_EQ(result.statistics.located, 3);
    EdgeTiming timing = edge_timing(result.waveform("GATE"), q, Thresholds(), vdd, true, true, drive.edge);
    ASSERT_TRUE(timing.delay && timing.transition);

    options.lte_tolerance /= 100;
    Result fine = transient(circuit, options);
    EdgeTiming reference = edge_timing(fine.waveform("GATE"), fine.waveform("Q"), Thresholds(), vdd, true, true, drive.edge);
    ASSERT_TRUE(reference.delay && reference.transition);
    std::cout << "dlhrq_1 opening edge: delay " << *timing.delay * 1e12 << " ps, transition " << *timing.transition * 1e12
              << " ps in " << result.time.size() << " points; " << *reference.delay * 1e12 << " ps and "
              << *reference.transition * 1e12 << " ps in " << fine.time.size() << "\n";
    EXPECT_NEAR(*timing.delay, *reference.delay, 0.05e-12);
    EXPECT_NEAR(*timing.transition, *reference.transition, 0.05e-12);
}

// a watched level gets a time point within the crossing tolerance, and only where the node passes it
TEST(Solver, WatchedLevelsArePlacedOnTheWaveform)
{
    Circuit circuit;
    circuit.drive("in", {{{0.0, 0.0}, {100e-12, 0.0}, {110e-12, 1.0}}});
    circuit.add(std::make_unique<Resistor>(10e3), {"0", "in", "x", "0"});
    circuit.add_capacitor("x", "0", 10e-15);
    Options options;
    options.stop = 1e-9;
    options.levels = {{"x", 0.2}, {"x", 0.5}, {"x", 0.8}, {"x", 1.5}};
    Result result = transient(circuit, options);

    Waveform x = result.waveform("x");
    for (double level : {0.2, 0.5, 0.8}) {
        auto nearest = std::min_element(x.value.begin(), x.value.end(),
                                        [&](double a, double b) { return std::fabs(a - level) < std::fabs(b - level); });
        EXPECT_LE(std::fabs(*nearest - level), crossing_tolerance) << level;
    }
    EXPECT_EQ(result.statistics.located, 3);
}

// solver time per device evaluation and per time point on the latch, over repeated runs; the square-law device's own
// time is measured apart, so that the rest is the solver's
TEST(SolverCost, KitLatchTimePerEvaluationAndPoint)
{
    CellNetlist cell = kit_cell("sg13g2_dlhrq_1");
    CellSpec spec = read_cell_specs(project / "config/cells.toml").at(cell.name);
    Drive drive = settled_drive(spec, cell, spec.arcs[1].edges[0].states[0], "GATE", true, vdd);
    Circuit circuit = testbench(bench_of(frame_of(cell, vdd), drive, "Q", 0.1e-9, 5e-15), cell.subckt, cell.name, sized);
    Options options;
    options.stop = 2e-9;
    options.levels = {{"Q", 0.2 * vdd}, {"Q", 0.5 * vdd}, {"Q", 0.8 * vdd}};

    const int runs = 20;
    Statistics total;
    std::vector<double> first;
    for (int run = 0; run < runs; ++run) {
        Result result = transient(circuit, options);
        if (first.empty())
            first = result.waveform("Q").value;
        else
            ASSERT_EQ(result.waveform("Q").value, first);
        total.seconds += result.statistics.seconds;
        total.evaluations += result.statistics.evaluations;
        total.time_points += result.statistics.time_points;
        total.iterations += result.statistics.iterations;
    }

    Bias bias;
    bias.voltage = {0.7, 0.4, 0.0, 0.0};
    const int repeats = 200000;
    double sink = 0;
    auto start = std::chrono::steady_clock::now();
    for (int k = 0; k < repeats; ++k) {
        bias.voltage[drain] = 0.4 + 1e-9 * (k % 7);
        sink += circuit.devices[k % circuit.devices.size()].device->evaluate(bias).current[drain];
    }
    double device = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count() / repeats;
    EXPECT_TRUE(std::isfinite(sink));

    double per_evaluation = total.seconds / static_cast<double>(total.evaluations);
    std::cout << "dlhrq_1 opening edge, " << runs << " runs: " << total.time_points / runs << " time points, "
              << total.iterations / runs << " iterations, " << total.evaluations / runs << " evaluations per run; "
              << total.seconds / runs * 1e3 << " ms per run, " << total.seconds / static_cast<double>(total.time_points) * 1e6
              << " us per time point, " << per_evaluation * 1e9 << " ns per evaluation, of which the device "
              << device * 1e9 << " ns\n";
}

namespace {

// delay of the latch's opening edge with square-law devices, sg13g2_dlhrq_1's device shifted by volts where named
double latch_delay(const std::string &device, double volts, double bypass, Statistics *statistics = nullptr)
{
    CellNetlist cell = kit_cell("sg13g2_dlhrq_1");
    CellSpec spec = read_cell_specs(project / "config/cells.toml").at(cell.name);
    Drive drive = settled_drive(spec, cell, spec.arcs[1].edges[0].states[0], "GATE", true, vdd);
    std::string subckt = device.empty() ? cell.subckt : shifted_subckt(cell, {{device, volts}});
    Circuit circuit = testbench(bench_of(frame_of(cell, vdd), drive, "Q", 0.1e-9, 5e-15), subckt, cell.name, sized);
    Options options;
    options.stop = 2e-9;
    options.levels = {{"Q", 0.2 * vdd}, {"Q", 0.5 * vdd}, {"Q", 0.8 * vdd}};
    options.bypass = bypass;
    options.charge_bypass = bypass > 0 ? charge_bypass_tolerance : 0.0;
    Result result = transient(circuit, options);
    if (statistics)
        *statistics = result.statistics;
    EdgeTiming timing = edge_timing(result.waveform("GATE"), result.waveform("Q"), Thresholds(), vdd, true, true,
                                    drive.edge);
    if (!timing.delay)
        throw RunError("the latch's output never passes its thresholds");
    return *timing.delay;
}

}

// the bypass saves evaluations and moves the delay of square-law devices by under 0.01 ps; every device's
// sensitivity, times a shift of 100 mV and summed, moves by under 0.05 ps, a twentieth of the least half bound of the
// sensitivity gate
TEST(Solver, BypassKeepsDelayAndSensitivities)
{
    Statistics with, without;
    double bypassed = latch_delay("", 0, bypass_tolerance, &with);
    double evaluated = latch_delay("", 0, 0, &without);
    std::cout << "dlhrq_1 opening edge: " << with.evaluations << " evaluations and " << with.bypassed
              << " bypassed, against " << without.evaluations << "; delay moved by "
              << (bypassed - evaluated) * 1e15 << " fs\n";
    EXPECT_EQ(without.bypassed, 0);
    EXPECT_GT(with.bypassed, without.evaluations / 10);
    EXPECT_EQ(with.evaluations + with.bypassed, without.evaluations);
    EXPECT_NEAR(bypassed, evaluated, 0.01e-12);

    double moved = 0, largest = 0;
    for (auto &device : kit_cell("sg13g2_dlhrq_1").devices) {
        double slopes[2];
        for (int pass = 0; pass < 2; ++pass) {
            double bypass = pass == 0 ? bypass_tolerance : 0;
            slopes[pass] = (latch_delay(device.name, 0.02, bypass) - latch_delay(device.name, -0.02, bypass)) / 0.04;
        }
        moved += std::fabs(slopes[0] - slopes[1]) * 0.1;
        largest = std::max(largest, std::fabs(slopes[1]));
    }
    std::cout << "sum of sensitivity changes times 100 mV " << moved * 1e15 << " fs; largest sensitivity "
              << largest * 1e12 << " ps/V\n";
    EXPECT_GT(largest, 10e-12);
    EXPECT_LT(moved, 0.05e-12);
}
