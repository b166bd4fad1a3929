#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

#include "aging/netlist.h"
#include "characterise/arc_sim.h"
#include "characterise/measure.h"
#include "core/cell_spec.h"
#include "core/text.h"
#include "kit/kit.h"
#include "solver/arc.h"
#include "solver/bench.h"
#include "solver/transient.h"
#include "verify/constraint_check.h"
#include "verify/liberty_reader.h"

using namespace haste;
using namespace haste::solver;

namespace {

const fs::path project = HASTE_SOURCE_DIR;

struct Setting {
    Config config;
    Kit kit;

    // a build folder of the test's own, or the project's when folder is empty
    explicit Setting(const std::string &folder)
    {
        config = load_config(project / "config/haste.toml");
        if (!folder.empty())
            config.build = config.root / "build" / "tests" / folder;
        config.jobs = 2;
        kit = read_kit(config);
    }
};

// the full grid's own nodes over the inverter's range (vgs -0.5 to 1.7 V, vbs -0.2 to 0.25 V), a sixth of its points
TableGrid inverter_grid()
{
    TableGrid full = full_grid(), grid = full;
    grid.gate = {full.gate.at(48), full.gate.step, 89};
    grid.bulk = {full.bulk.at(20), full.bulk.step, 7};
    return grid;
}

double liberty_number(const verify::LibertyGroup &group, const std::string &name)
{
    const std::string *value = group.simple_value(name);
    if (!value)
        throw InputError(group.source + ": no " + name);
    return std::stod(*value);
}

const verify::LibertyGroup &only(const std::vector<const verify::LibertyGroup *> &groups, const std::string &what)
{
    if (groups.size() != 1)
        throw InputError("expected one " + what + ", found " + std::to_string(groups.size()));
    return *groups.front();
}

std::string unquoted(const std::string &text)
{
    std::string trimmed = trim(text);
    return trimmed.size() >= 2 && trimmed.front() == '"' ? trimmed.substr(1, trimmed.size() - 2) : trimmed;
}

const verify::LibertyGroup &pin_group(const verify::LibertyGroup &cell, const std::string &name)
{
    for (auto *pin : cell.children("pin"))
        if (pin->arguments.size() == 1 && pin->arguments[0] == name)
            return *pin;
    throw InputError(cell.source + ": no pin " + name);
}

// the first entry of one table of the timing group of pin related to related
double liberty_entry(const verify::LibertyGroup &cell, const std::string &pin, const std::string &related,
                     const std::string &table)
{
    for (auto *timing : pin_group(cell, pin).children("timing")) {
        const std::string *name = timing->simple_value("related_pin");
        if (!name || unquoted(*name) != related)
            continue;
        auto values = only(timing->children(table), table).complex_values("values");
        return std::stod(values.at(0)->at(0));
    }
    throw InputError(cell.source + ": no timing of " + pin + " related to " + related);
}

}

// the input level where v(Y) = v(A), by bisection on the solver's operating points, against ngspice's own dc sweep;
// 1% in ids moves the threshold by about 1 mV, so 2 mV is a value the tables must reach
TEST(SpiceSolver, InverterSwitchingThresholdMatchesDcSweep)
{
    Setting setting("SpiceSolver.InverterSwitchingThresholdMatchesDcSweep");
    const Corner &corner = setting.config.corner("typ_1p20V_125C");
    const CellNetlist &cell = setting.kit.cell("sg13g2_inv_1");
    Runner runner(setting.config);
    DeviceFactory factory = tabulated_factory(cell_tables(runner, corner, cell, inverter_grid()));

    Deck deck;
    deck.label = "sg13g2_inv_1 dc transfer " + corner.name;
    deck.text = read_text(project / "tests/cases/solver/inverter_dc.sp");
    deck.text = replace_all(deck.text, "{{corner}}", corner_header(corner));
    deck.text = replace_all(deck.text, "{{subckt}}", cell.subckt);
    deck.required = {"threshold"};
    deck.transients = 0;
    double spice = runner.run({deck}, "dc transfer").at(0).at("threshold");

    auto above = [&](double input) {
        Circuit circuit;
        add_cell(circuit, cell.subckt, cell.name, factory);
        circuit.drive("VDD", {{{0.0, corner.vdd}}});
        circuit.drive("VSS", {{{0.0, 0.0}}});
        circuit.drive("A", {{{0.0, input}}});
        return operating_point(circuit, Options())[circuit.find("Y")] > input;
    };
    double low = 0, high = corner.vdd;
    while (high - low > 1e-5)
        (above((low + high) / 2) ? low : high) = (low + high) / 2;
    double solver = (low + high) / 2;

    std::cout << "sg13g2_inv_1 switching threshold at " << corner.name << ": ngspice " << spice * 1e3 << " mV, solver "
              << solver * 1e3 << " mV\n";
    EXPECT_NEAR(solver, spice, 2e-3);
}

// the charge that the input source gives over a full swing and the settling after it, at the smallest slew and load,
// as characterisation measures the pin capacitance; the overlap terms are most of an off device's share
TEST(SpiceSolver, InverterInputChargeMatchesLibertyPinCapacitance)
{
    Setting setting("SpiceSolver.InverterInputChargeMatchesLibertyPinCapacitance");
    const Corner &corner = setting.config.corner("typ_1p20V_125C");
    const CellNetlist &cell = setting.kit.cell("sg13g2_inv_1");
    CellSpec spec = load_cell_spec(setting.config, cell.name);
    Runner runner(setting.config);
    DeviceFactory factory = tabulated_factory(cell_tables(runner, corner, cell, inverter_grid()));

    verify::LibertyGroup library = verify::read_liberty(project / "liberty" / corner.name / "cells" / (cell.name + ".lib"));
    const verify::LibertyGroup &written = only(library.children("cell"), "cell");
    const verify::LibertyGroup &input = pin_group(written, "A");

    const LibertyTemplate &grid = setting.kit.header.find_template("TIMING_DELAY_7x7ds1");
    double slew = grid.indices.at(0).at(0), load = grid.indices.at(1).at(0);
    DeckFrame frame = make_frame(setting.config, corner, spec, cell.subckt, setting.kit.header);
    Thresholds levels = read_thresholds(setting.kit.header);
    for (auto &edge : spec.arcs.at(0).edges) {
        bool rising = edge.input == "rise";
        Drive drive = frame.drive(Setup::operating_point, spec, edge.states.at(0), "A", rising, load);
        double ramp = levels.ramp(slew, rising);
        Circuit circuit = testbench(bench_of(frame, drive, "Y", ramp, load * 1e-12), cell.subckt, cell.name, factory);
        Options options;
        options.stop = stop_time(drive.edge, ramp, load);
        Result result = transient(circuit, options);

        double solver = std::fabs(integral(result.current("A"), drive.edge, options.stop)) / corner.vdd * 1e12;
        double written_value = liberty_number(input, rising ? "rise_capacitance" : "fall_capacitance");
        std::cout << "sg13g2_inv_1 A " << edge.input << " capacitance: Liberty " << written_value * 1e3
                  << " fF, solver " << solver * 1e3 << " fF\n";
        EXPECT_NEAR(solver / written_value, 1.0, 0.05) << edge.input;
    }
}

// the latch's D fall with GATE high at the smallest slew and load, where net89 leaves the rails: it must run to the
// end on the full tables, and its delay must match the written table; the tables are swept into the project's own
// build folder, where haste check-solver finds them again
TEST(SpiceSolver, LatchDataFallRunsToCompletion)
{
    Setting setting("");
    const Corner &corner = setting.config.corner("typ_1p20V_125C");
    const CellNetlist &cell = setting.kit.cell("sg13g2_dlhrq_1");
    CellSpec spec = load_cell_spec(setting.config, cell.name);
    Runner runner(setting.config);
    DeviceFactory factory = tabulated_factory(cell_tables(runner, corner, cell));

    const ArcSpec &arc = spec.arcs.at(0);
    const EdgeSpec &edge = arc.edges.at(1);
    ASSERT_EQ(arc.related_pin, "D");
    ASSERT_EQ(edge.output, "fall");
    DeckFrame frame = make_frame(setting.config, corner, spec, cell.subckt, setting.kit.header);
    EdgeSolution solution = solve_edge(frame, read_thresholds(setting.kit.header), spec, arc, edge, 0,
                                       {0.0186, 0.001}, factory);

    verify::LibertyGroup library = verify::read_liberty(project / "liberty" / corner.name / "cells" / (cell.name + ".lib"));
    const verify::LibertyGroup &written = only(library.children("cell"), "cell");
    double delay = liberty_entry(written, "Q", "D", "cell_fall");
    std::cout << "sg13g2_dlhrq_1 D fall, GATE high, 0.0186 ns and 0.001 pF: delay " << solution.delay * 1e3
              << " ps (Liberty " << delay * 1e3 << " ps), transition " << solution.transition * 1e3
              << " ps; largest excursion " << solution.excursion_node << " at " << solution.excursion_level << " V, "
              << solution.excursion * 1e3 << " mV past its rail, in " << solution.statistics.time_points
              << " time points and " << solution.statistics.seconds * 1e3 << " ms\n";
    EXPECT_NEAR(solution.delay, delay, std::max(0.05 * delay, 0.002));
}

// the bypass on the latch's full tables, at the D fall with GATE high in the middle of the sub-grid: delay and
// transition move by under 0.01 ps, and every device's sensitivities, times 100 mV and summed, by under 0.05 ps, a
// twentieth of the least half bound of the sensitivity gate
TEST(SpiceSolver, LatchBypassKeepsDelayAndSensitivities)
{
    Setting setting("");
    const Corner &corner = setting.config.corner("typ_1p20V_125C");
    const CellNetlist &cell = setting.kit.cell("sg13g2_dlhrq_1");
    CellSpec spec = load_cell_spec(setting.config, cell.name);
    Runner runner(setting.config);
    DeviceFactory factory = tabulated_factory(cell_tables(runner, corner, cell));
    const ArcSpec &arc = spec.arcs.at(0);
    const EdgeSpec &edge = arc.edges.at(1);
    Thresholds levels = read_thresholds(setting.kit.header);
    ArcPoint point{0.3294, 0.0648};
    auto solve = [&](const std::string &device, double volts, bool bypass) {
        std::string subckt = device.empty() ? shifted_subckt(cell, {}) : shifted_subckt(cell, {{device, volts}});
        DeckFrame frame = make_frame(setting.config, corner, spec, subckt, setting.kit.header);
        return solve_edge(frame, levels, spec, arc, edge, 0, point, factory, bypass);
    };

    EdgeSolution with = solve("", 0, true), without = solve("", 0, false);
    std::cout << "sg13g2_dlhrq_1 D fall at 0.3294 ns and 0.0648 pF: " << with.statistics.evaluations
              << " evaluations and " << with.statistics.bypassed << " bypassed, against "
              << without.statistics.evaluations << "; delay moved by " << (with.delay - without.delay) * 1e6
              << " fs, transition by " << (with.transition - without.transition) * 1e6 << " fs\n";
    EXPECT_EQ(without.statistics.bypassed, 0);
    EXPECT_GT(with.statistics.bypassed, without.statistics.evaluations / 10);
    EXPECT_NEAR(with.delay, without.delay, 0.01e-3);
    EXPECT_NEAR(with.transition, without.transition, 0.01e-3);

    double moved = 0, largest = 0;
    for (auto &device : cell.devices) {
        EdgeSolution upper[2], lower[2];
        for (int pass = 0; pass < 2; ++pass) {
            upper[pass] = solve(device.name, 0.02, pass == 0);
            lower[pass] = solve(device.name, -0.02, pass == 0);
        }
        for (bool delay : {true, false}) {
            auto slope = [&](int pass) {
                return delay ? (upper[pass].delay - lower[pass].delay) / 0.04
                             : (upper[pass].transition - lower[pass].transition) / 0.04;
            };
            moved += std::fabs(slope(0) - slope(1)) * 0.1;
            largest = std::max(largest, std::fabs(slope(1)));
        }
    }
    std::cout << "sum of sensitivity changes times 100 mV " << moved * 1e6 << " fs; largest sensitivity " << largest * 1e3
              << " ps/V\n";
    EXPECT_GT(largest, 0.01);
    EXPECT_LT(moved, 0.05e-3);
}

// the aged inverter's rise, led by its PMOS shift, against ngspice on the same netlist at the slowest slew and the
// smallest load, where the shifts take the delay from 80 ps fresh to about 147 ps
TEST(SpiceSolver, AgedInverterRiseDelayMatchesNgspice)
{
    Setting setting("SpiceSolver.AgedInverterRiseDelayMatchesNgspice");
    const Corner &corner = setting.config.corner("aged_10y_125C");
    const CellNetlist &cell = setting.kit.cell("sg13g2_inv_1");
    CellSpec spec = load_cell_spec(setting.config, cell.name);
    Runner runner(setting.config);
    DeviceFactory factory = tabulated_factory(cell_tables(runner, corner, cell, inverter_grid()));

    std::string subckt = shifted_subckt(cell, {{"XN0", 0.011}, {"XP0", 0.045}});
    const ArcSpec &arc = spec.arcs.at(0);
    const EdgeSpec &edge = arc.edges.at(1);
    ASSERT_EQ(edge.output, "rise");
    ArcPoint point{2.5074, 0.001};
    double spice = simulate_edges(runner, corner, spec, subckt, setting.kit.header, {{&arc, &edge, {point}, 0, ""}},
                                  "aged inverter rise")
                       .at(0)
                       .at(0)
                       .delay;

    DeckFrame frame = make_frame(setting.config, corner, spec, subckt, setting.kit.header);
    EdgeSolution solution = solve_edge(frame, read_thresholds(setting.kit.header), spec, arc, edge, 0, point, factory);
    std::cout << "aged sg13g2_inv_1 rise at 2.5074 ns and 0.001 pF: ngspice " << spice * 1e3 << " ps, solver "
              << solution.delay * 1e3 << " ps\n";
    EXPECT_NEAR(solution.delay, spice, std::max(0.05 * spice, 0.002));
}

// internal energy of both inverter edges, from the supply over the deck's windows, against ngspice's own decks; at
// this point the rise draws about 4.5 fJ and the fall about -1.1 fJ, so a factor of 2 or a swapped edge is far past the
// 0.1 fJ or 5% allowed
TEST(SpiceSolver, InverterEnergyMatchesNgspice)
{
    Setting setting("SpiceSolver.InverterEnergyMatchesNgspice");
    const Corner &corner = setting.config.corner("typ_1p20V_125C");
    const CellNetlist &cell = setting.kit.cell("sg13g2_inv_1");
    CellSpec spec = load_cell_spec(setting.config, cell.name);
    Runner runner(setting.config);
    DeviceFactory factory = tabulated_factory(cell_tables(runner, corner, cell, inverter_grid()));

    std::string subckt = shifted_subckt(cell, {});
    const ArcSpec &arc = spec.arcs.at(0);
    ArcPoint point{0.0966, 0.0066};
    std::vector<EdgeRequest> requests;
    for (auto &edge : arc.edges)
        requests.push_back({&arc, &edge, {point}, 0, ""});
    auto spice = simulate_edges(runner, corner, spec, subckt, setting.kit.header, requests, "inverter energy");
    auto solved = solve_edges(setting.config, corner, spec, subckt, setting.kit.header, requests, factory);
    for (size_t e = 0; e < arc.edges.size(); ++e) {
        double reference = spice.at(e).at(0).energy, energy = solved.at(e).at(0).energy;
        std::cout << "sg13g2_inv_1 " << arc.edges[e].output << " energy at 0.0966 ns and 0.0066 pF: ngspice "
                  << reference * 1e3 << " fJ, solver " << energy * 1e3 << " fJ\n";
        EXPECT_NEAR(energy, reference, std::max(0.05 * std::fabs(reference), 0.1e-3)) << arc.edges[e].output;
    }
    EXPECT_GT(std::fabs(spice.at(0).at(0).energy - spice.at(1).at(0).energy), 2e-3);
}
