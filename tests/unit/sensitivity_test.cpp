#include <gtest/gtest.h>

#include "aging/sensitivity.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "kit/kit.h"
#include "solver/circuit.h"
#include "verify/sensitivity_gate.h"

using namespace haste;

namespace {

CellTables base_tables()
{
    CellTables tables;
    tables.cell = "sg13g2_inv_1";
    tables.corner = "typ_1p20V_125C";
    ArcData arc;
    arc.pin = "Y";
    arc.related_pin = "A";
    arc.timing_type = "combinational";
    arc.timing_sense = "negative_unate";
    Table2 delay({0.1, 0.2, 0.4}, {0.01, 0.02, 0.04});
    delay.values = {{0.10, 0.15, 0.25}, {0.12, 0.18, 0.29}, {0.16, 0.23, 0.36}};
    arc.tables["cell_rise"] = delay;
    arc.tables["rise_transition"] = delay;
    arc.energy["rise_power"] = delay;
    tables.arcs.push_back(arc);
    return tables;
}

CellSensitivity sensitivity()
{
    CellSensitivity result;
    result.cell = "sg13g2_inv_1";
    result.base = "typ_1p20V_125C";
    EdgeSensitivity edge;
    edge.pin = "Y";
    edge.related_pin = "A";
    edge.timing_type = "combinational";
    edge.output = "rise";
    edge.index1 = {0.1, 0.2, 0.4};
    edge.index2 = {0.01, 0.02, 0.04};
    // corners all differ, ns/V
    Table2 pmos(edge.index1, edge.index2);
    pmos.values = {{1.0, 2.0, 4.0}, {1.5, 2.5, 5.0}, {-0.5, 3.0, 6.0}};
    Table2 nmos(edge.index1, edge.index2);
    nmos.values = {{0.1, 0.1, 0.1}, {0.1, 0.1, 0.1}, {0.1, 0.1, 0.1}};
    edge.devices["XP0"] = {{"delay", pmos}, {"transition", nmos}, {"energy", nmos}};
    edge.devices["XN0"] = {{"delay", nmos}, {"transition", nmos}, {"energy", nmos}};
    result.edges.push_back(edge);
    return result;
}

}

// equation (4) by hand: D = D0 + 1.5 ns/V * 0.040 V + 0.1 ns/V * 0.010 V at (0.2 ns, 0.01 pF)
TEST(Sensitivity, EquationFourByHand)
{
    CellTables aged = apply_sensitivity(base_tables(), sensitivity(), {{"XP0", 0.040}, {"XN0", 0.010}}, "aged_10y_125C");
    const Table2 &delay = aged.arcs[0].tables.at("cell_rise");
    EXPECT_NEAR(delay.at(1, 0), 0.12 + 0.060 + 0.001, 1e-12);
    EXPECT_NEAR(delay.at(2, 0), 0.16 - 0.020 + 0.001, 1e-12);
    EXPECT_NEAR(delay.at(2, 2), 0.36 + 0.240 + 0.001, 1e-12);
    EXPECT_NEAR(aged.arcs[0].tables.at("rise_transition").at(0, 0), 0.10 + 0.1 * 0.050, 1e-12);
    EXPECT_EQ(aged.corner, "aged_10y_125C");
}

// base points between sub-grid points take interpolated sensitivities, the last interval included
TEST(Sensitivity, InterpolatesOffTheSubGrid)
{
    CellTables base = base_tables();
    Table2 &delay = base.arcs[0].tables.at("cell_rise");
    delay = Table2({0.1, 0.3, 0.4}, {0.01, 0.03, 0.04});
    delay.values = {{0, 0, 0}, {0, 0, 0}, {0, 0, 0}};
    base.arcs[0].tables.at("rise_transition") = delay;
    base.arcs[0].energy.at("rise_power") = delay;
    CellTables aged = apply_sensitivity(base, sensitivity(), {{"XP0", 1.0}, {"XN0", 0.0}}, "aged_10y_125C");
    // (0.3, 0.03): halfway in slew's last interval, halfway in load's last interval
    double low = 0.5 * (2.5 + 5.0);
    double high = 0.5 * (3.0 + 6.0);
    EXPECT_NEAR(aged.arcs[0].tables.at("cell_rise").at(1, 1), 0.5 * (low + high), 1e-12);
}

TEST(Sensitivity, MissingShiftFails)
{
    EXPECT_THROW(apply_sensitivity(base_tables(), sensitivity(), {{"XP0", 0.040}}, "aged_10y_125C"), InputError);
}

TEST(Sensitivity, ScreeningFloorBothSides)
{
    // 0.05 ps over 100 mV is 0.5 ps/V
    EXPECT_TRUE(screened_out(0.49e-3, -0.49e-3));
    EXPECT_FALSE(screened_out(0.51e-3, 0.0));
    EXPECT_FALSE(screened_out(0.0, -0.51e-3));
}

TEST(Sensitivity, GarbledFileFails)
{
    nlohmann::json json = {{"cell", "sg13g2_inv_1"}, {"edges", 3}};
    EXPECT_THROW(json.get<CellSensitivity>(), InputError);
}

// a simulator whose delay moves by 2 ns/V with XP0 on the rise, by nothing with XN0 and by 3 ns/V with XN0 on the fall
// at the slowest slew alone: no device is screened, so XN0's corner slope that the centre cannot see is measured
TEST(Sensitivity, SweepMeasuresEveryDeviceAtEveryPoint)
{
    const fs::path project = HASTE_SOURCE_DIR;
    Config config = load_config(project / "config/haste.toml");
    CellNetlist cell = read_subckts(config.cell_spice(), {"sg13g2_inv_1"}).at("sg13g2_inv_1");
    CellSpec spec = read_cell_specs(project / "config/cells.toml").at(cell.name);
    LibertyHeader header;
    header.templates.push_back({"lu_table_template", "TIMING_DELAY_7x7ds1", {}, {{0.1, 0.2, 0.4}, {0.01, 0.02, 0.04}}});
    CellTables base = base_tables();
    Table2 fall = base.arcs[0].tables.at("cell_rise");
    base.arcs[0].tables["cell_fall"] = fall;
    for (const char *output : {"rise", "fall"})
        base.arcs[0].side_state[output] = std::vector<std::vector<int>>(3, std::vector<int>(3, 0));

    std::vector<std::vector<EdgeRequest>> batches;
    auto simulate = [&](const std::vector<EdgeRequest> &requests, const std::string &) {
        batches.push_back(requests);
        std::vector<std::vector<PointResult>> results;
        for (auto &request : requests) {
            auto shifts = gate_shifts(request.subckt, cell.name);
            bool rise = request.edge->output == "rise";
            std::vector<PointResult> points;
            for (auto &point : request.points) {
                double corner = !rise && point.slew == 0.4 ? 3.0 * shifts.at("XN0") : 0.0;
                points.push_back({point.slew + (rise ? 2.0 : 0.0) * shifts.at("XP0") + corner, 0.01, 0.0, request.state});
            }
            results.push_back(points);
        }
        return results;
    };
    CellSensitivity measured = measure_sensitivity(simulate, spec, cell, base, header);

    ASSERT_EQ(batches.size(), 2u);
    EXPECT_EQ(batches[0].size(), 8u);
    for (auto &request : batches[0])
        EXPECT_EQ(request.points.size(), 1u);
    ASSERT_EQ(batches[1].size(), 8u);
    for (auto &request : batches[1])
        EXPECT_EQ(request.points.size(), 8u);
    for (auto &edge : measured.edges) {
        bool rise = edge.output == "rise";
        EXPECT_TRUE(edge.screened.empty()) << edge.output;
        ASSERT_EQ(edge.devices.count("XP0"), 1u) << edge.output;
        ASSERT_EQ(edge.devices.count("XN0"), 1u) << edge.output;
        EXPECT_NEAR(edge.devices.at("XP0").at("delay").at(2, 0), rise ? 2.0 : 0.0, 1e-9) << edge.output;
        EXPECT_NEAR(edge.devices.at("XN0").at("delay").at(1, 1), 0.0, 1e-9) << edge.output;
        EXPECT_NEAR(edge.devices.at("XN0").at("delay").at(2, 0), rise ? 0.0 : 3.0, 1e-9) << edge.output;
    }
    EXPECT_EQ(measured.base, "typ_1p20V_125C");
}

namespace {

// inv_1's arc with a base grid of four slews, one more than the header's sub-grid, and a simulator per backend
struct TwoBackends {
    CellNetlist cell;
    CellSpec spec;
    LibertyHeader header;
    CellTables base;

    TwoBackends()
    {
        const fs::path project = HASTE_SOURCE_DIR;
        Config config = load_config(project / "config/haste.toml");
        cell = read_subckts(config.cell_spice(), {"sg13g2_inv_1"}).at("sg13g2_inv_1");
        spec = read_cell_specs(project / "config/cells.toml").at(cell.name);
        header.templates.push_back(
            {"lu_table_template", "TIMING_DELAY_7x7ds1", {}, {{0.1, 0.2, 0.4}, {0.01, 0.02, 0.04}}});
        base = base_tables();
        Table2 grid({0.1, 0.15, 0.2, 0.4}, {0.01, 0.02, 0.04});
        grid.values.assign(4, std::vector<double>(3, 0.1));
        for (const char *output : {"rise", "fall"}) {
            base.arcs[0].tables["cell_" + std::string(output)] = grid;
            base.arcs[0].tables[std::string(output) + "_transition"] = grid;
            base.arcs[0].energy[std::string(output) + "_power"] = grid;
            base.arcs[0].side_state[output] = std::vector<std::vector<int>>(4, std::vector<int>(3, 0));
        }
    }

    // delay moves by slope ns/V with XP0 on both edges
    EdgeSimulator simulator(double slope) const
    {
        return [this, slope](const std::vector<EdgeRequest> &requests, const std::string &) {
            std::vector<std::vector<PointResult>> results;
            for (auto &request : requests) {
                double shift = gate_shifts(request.subckt, cell.name).at("XP0");
                std::vector<PointResult> points;
                for (auto &point : request.points)
                    points.push_back({point.slew + slope * shift, 0.01, 0.0, request.state});
                results.push_back(points);
            }
            return results;
        };
    }

    CellSensitivity measure(double spice_slope, double solver_slope, const std::string &by_spice) const
    {
        return measure_sensitivity(simulator(spice_slope), simulator(solver_slope),
                                   [&](const ArcSpec &, const EdgeSpec &edge) { return edge.output == by_spice; },
                                   spec, cell, base, header);
    }
};

const EdgeSensitivity &edge_of(const CellSensitivity &sensitivity, const std::string &output)
{
    for (auto &edge : sensitivity.edges)
        if (edge.output == output)
            return edge;
    throw InputError("no " + output + " edge");
}

}

// ngspice's 3 ns/V against the solver's 2 ns/V, then the other way round: each edge keeps its own backend's value,
// the ngspice edge on the 3 by 3 sub-grid and the solver's on the base table's four slews
TEST(Sensitivity, EachEdgeKeepsItsOwnBackendBothOrders)
{
    TwoBackends setting;
    for (auto [spice_slope, solver_slope] : {std::pair{3.0, 2.0}, std::pair{2.0, 3.0}})
        for (const char *by_spice : {"rise", "fall"}) {
            CellSensitivity measured = setting.measure(spice_slope, solver_slope, by_spice);
            ASSERT_EQ(measured.edges.size(), 2u);
            for (const char *output : {"rise", "fall"}) {
                const EdgeSensitivity &edge = edge_of(measured, output);
                bool spice = std::string(output) == by_spice;
                EXPECT_EQ(edge.backend, spice ? "ngspice" : "solver") << output;
                EXPECT_EQ(edge.index1.size(), spice ? 3u : 4u) << output;
                const Table2 &delay = edge.devices.at("XP0").at("delay");
                for (auto &row : delay.values)
                    for (double value : row)
                        EXPECT_NEAR(value, spice ? spice_slope : solver_slope, 1e-9) << output;
                // neither backend screens a device that a corner point needs
                EXPECT_EQ(edge.devices.count("XN0"), 1u) << output;
            }

            // equation (4) reads each edge on its own grid
            CellTables aged = apply_sensitivity(setting.base, measured, {{"XP0", 0.010}, {"XN0", 0.0}}, "aged");
            for (const char *output : {"rise", "fall"}) {
                double slope = std::string(output) == by_spice ? spice_slope : solver_slope;
                EXPECT_NEAR(aged.arcs[0].tables.at("cell_" + std::string(output)).at(1, 1), 0.1 + slope * 0.010,
                            1e-9);
            }
        }
}

TEST(Sensitivity, EdgeBackendMissingOrUnknownFails)
{
    TwoBackends setting;
    nlohmann::json json = setting.measure(3.0, 2.0, "rise");
    EXPECT_NO_THROW(json.get<CellSensitivity>());
    EXPECT_EQ(edge_of(json.get<CellSensitivity>(), "fall").backend, "solver");

    nlohmann::json missing = json;
    missing["edges"][0].erase("backend");
    EXPECT_THROW(missing.get<CellSensitivity>(), InputError);

    nlohmann::json unknown = json;
    unknown["edges"][1]["backend"] = "made_up_backend";
    try {
        unknown.get<CellSensitivity>();
        FAIL() << "an unknown backend was read";
    } catch (const InputError &error) {
        EXPECT_NE(std::string(error.what()).find("made_up_backend"), std::string::npos) << error.what();
    }
}

// the time step is written, read back exactly, and required
TEST(Sensitivity, TimeStepRoundTripAndMissingFails)
{
    TwoBackends setting;
    nlohmann::json json = setting.measure(3.0, 2.0, "rise");
    EXPECT_DOUBLE_EQ(json.at("time_step_s").get<double>(), deck_time_step);
    json["time_step_s"] = 0.5e-12;
    EXPECT_EQ(json.get<CellSensitivity>().time_step, 0.5e-12);
    json.erase("time_step_s");
    EXPECT_THROW(json.get<CellSensitivity>(), InputError);
}

// the deck hash of the ngspice sweep repeats for the same inputs and moves with the corner, a device parameter, the
// threshold of the slew measure or the time step
TEST(Sensitivity, DeckHashFollowsTheDecks)
{
    const fs::path project = HASTE_SOURCE_DIR;
    Config config = load_config(project / "config/haste.toml");
    Kit kit = read_kit(config);
    CellNetlist cell = kit.cell("sg13g2_inv_1");
    CellSpec spec = load_cell_spec(config, cell.name);
    const LibertyTemplate &grid = kit.header.find_template("TIMING_DELAY_7x7ds1");
    CellTables base = base_tables();
    Table2 table(grid.indices.at(0), grid.indices.at(1));
    table.values.assign(table.index1.size(), std::vector<double>(table.index2.size(), 0.1));
    for (const char *output : {"rise", "fall"}) {
        base.arcs[0].tables["cell_" + std::string(output)] = table;
        base.arcs[0].tables[std::string(output) + "_transition"] = table;
        base.arcs[0].energy[std::string(output) + "_power"] = table;
        base.arcs[0].side_state[output] = std::vector<std::vector<int>>(7, std::vector<int>(7, 0));
    }
    const Corner &corner = config.corner("typ_1p20V_125C");
    std::string first = sensitivity_deck_hash(config, corner, spec, cell, base, kit.header);
    EXPECT_EQ(first.size(), 64u);
    EXPECT_EQ(sensitivity_deck_hash(config, corner, spec, cell, base, kit.header), first);
    EXPECT_NE(sensitivity_deck_hash(config, config.corner("typ_1p20V_25C"), spec, cell, base, kit.header), first);

    CellNetlist wider = cell;
    wider.devices.at(0).parameters += " m=2";
    EXPECT_NE(sensitivity_deck_hash(config, corner, spec, wider, base, kit.header), first);

    LibertyHeader moved = kit.header;
    for (auto &[key, value] : moved.attributes)
        if (key == "slew_upper_threshold_pct_rise")
            value = "70";
    EXPECT_NE(sensitivity_deck_hash(config, corner, spec, cell, base, moved), first);

    EXPECT_EQ(sensitivity_deck_hash(config, corner, spec, cell, base, kit.header, deck_time_step), first);
    std::string finer = sensitivity_deck_hash(config, corner, spec, cell, base, kit.header, 0.5e-12);
    EXPECT_NE(finer, first);
    EXPECT_NE(sensitivity_deck_hash(config, corner, spec, cell, base, kit.header, 0.1e-12), finer);
}

// a finer step changes only the decks' first step, and the characterisation decks keep their 5 ps
TEST(Sensitivity, TimeStepLeavesTheDeckTextAlone)
{
    const fs::path project = HASTE_SOURCE_DIR;
    Config config = load_config(project / "config/haste.toml");
    Kit kit = read_kit(config);
    CellSpec spec = load_cell_spec(config, "sg13g2_inv_1");
    const Corner &corner = config.corner("typ_1p20V_125C");
    std::vector<EdgeRequest> requests;
    for (auto &arc : spec.arcs)
        for (auto &edge : arc.edges)
            requests.push_back({&arc, &edge, {{0.0624, 0.01}, {1.9, 0.04}}, 0, ""});
    const std::string &subckt = kit.cell("sg13g2_inv_1").subckt;
    std::vector<Deck> coarse = edge_decks(config, corner, spec, subckt, kit.header, requests);
    std::vector<Deck> fine = edge_decks(config, corner, spec, subckt, kit.header, requests, 0.5e-12);
    ASSERT_EQ(coarse.size(), fine.size());
    ASSERT_FALSE(coarse.empty());
    for (size_t k = 0; k < coarse.size(); ++k) {
        EXPECT_EQ(coarse[k].tstep, 5e-12);
        EXPECT_EQ(fine[k].tstep, 0.5e-12);
        EXPECT_EQ(coarse[k].text, fine[k].text);
        EXPECT_NE(coarse[k].text.find("tran {tstep} "), std::string::npos);
    }
}

// 0.01 ps over a largest shift of 50 mV is 0.2 ps/V, for either sign of either value
TEST(Sensitivity, SolverScreeningJustUnderAndOverTheFloor)
{
    EXPECT_TRUE(screened_by_shift({0.198e-3, -0.198e-3, 0.0}, 0.050));
    EXPECT_TRUE(screened_by_shift({-0.198e-3}, -0.050));
    EXPECT_FALSE(screened_by_shift({0.0, 0.202e-3, 0.0}, 0.050));
    EXPECT_FALSE(screened_by_shift({-0.202e-3}, -0.050));
    EXPECT_FALSE(screened_by_shift({0.0, NAN}, 0.050));
}

// 0.198 ps/V keeps a device under a 50 mV shift and screens it under 49 mV, whichever of the build and a held-out state
// gives the larger
TEST(Sensitivity, SolverScreeningTakesTheLargestShiftBothOrders)
{
    for (auto [build, held_out] : {std::pair{0.049, -0.051}, std::pair{-0.051, 0.049}}) {
        auto largest = solver::largest_shifts({{"XN0", build}}, {{"a", {{"XN0", held_out}}}});
        EXPECT_FALSE(screened_by_shift({0.198e-3}, largest.at("XN0"))) << build;
    }
    for (auto [build, held_out] : {std::pair{0.049, -0.045}, std::pair{-0.045, 0.049}}) {
        auto largest = solver::largest_shifts({{"XN0", build}}, {{"a", {{"XN0", held_out}}}});
        EXPECT_TRUE(screened_by_shift({0.198e-3}, largest.at("XN0"))) << build;
    }
}

namespace {

// delay moves by 2 ns/V with XP0 everywhere, and with XN0 by xn0 ns/V at the sub-grid's last slew and load alone
EdgeSimulator two_devices(const CellNetlist &cell, double xn0, std::vector<std::vector<EdgeRequest>> &batches)
{
    return [&cell, xn0, &batches](const std::vector<EdgeRequest> &requests, const std::string &) {
        batches.push_back(requests);
        std::vector<std::vector<PointResult>> results;
        for (auto &request : requests) {
            auto shifts = gate_shifts(request.subckt, cell.name);
            std::vector<PointResult> points;
            for (auto &point : request.points) {
                bool corner = point.slew == 0.4 && point.load == 0.04;
                double delay = point.slew + 2.0 * shifts.at("XP0") + (corner ? xn0 : 0.0) * shifts.at("XN0");
                points.push_back({delay, 0.01, 0.0, request.state});
            }
            results.push_back(points);
        }
        return results;
    };
}

}

// XN0 at 0.19 ps/V at one sub-grid point under a 50 mV shift is screened out of both edges, named in the file with no
// tables, and left out at the three points off the sub-grid; at 0.21 ps/V it is kept and measured there
TEST(Sensitivity, SolverScreenedDeviceIsNamedAndCarriesNoSensitivity)
{
    TwoBackends setting;
    std::map<std::string, double> largest = {{"XP0", 0.030}, {"XN0", 0.050}};
    for (double xn0 : {0.19e-3, 0.21e-3}) {
        bool screened = xn0 < 0.2e-3;
        std::vector<std::vector<EdgeRequest>> batches;
        CellSensitivity measured = measure_sensitivity({}, two_devices(setting.cell, xn0, batches), {}, setting.spec,
                                                       setting.cell, setting.base, setting.header, &largest);
        EXPECT_EQ(measured.screened_transients, screened ? 2 * 2 * 3 : 0) << xn0;

        // the sub-grid for both devices, then the row of the second slew, off the sub-grid, for the kept ones
        ASSERT_EQ(batches.size(), 2u);
        EXPECT_EQ(batches[0].size(), 2u * 2 * 2);
        for (auto &request : batches[0])
            EXPECT_EQ(request.points.size(), 9u);
        ASSERT_EQ(batches[1].size(), screened ? 4u : 8u);
        for (auto &request : batches[1]) {
            EXPECT_EQ(request.points.size(), 3u);
            if (screened)
                EXPECT_EQ(gate_shifts(request.subckt, setting.cell.name).at("XN0"), 0.0);
        }

        nlohmann::json file = measured;
        CellSensitivity read = file.get<CellSensitivity>();
        EXPECT_EQ(read.screened_transients, measured.screened_transients);
        for (const char *output : {"rise", "fall"}) {
            const EdgeSensitivity &edge = edge_of(read, output);
            EXPECT_EQ(edge.backend, "solver");
            EXPECT_EQ(edge.screened, screened ? std::vector<std::string>{"XN0"} : std::vector<std::string>{})
                << output;
            EXPECT_EQ(edge.devices.count("XN0"), screened ? 0u : 1u) << output;
            EXPECT_NEAR(edge.centre.at("XN0"), 0.0, 1e-9) << output;
            const Table2 &delay = edge.devices.at("XP0").at("delay");
            for (auto &row : delay.values)
                for (double value : row)
                    EXPECT_NEAR(value, 2.0, 1e-9) << output;
            if (!screened)
                EXPECT_NEAR(edge.devices.at("XN0").at("delay").at(3, 2), xn0, 1e-9) << output;
        }
    }
}

TEST(Sensitivity, SolverScreeningWithoutADeviceShiftFailsNamingIt)
{
    TwoBackends setting;
    std::vector<std::vector<EdgeRequest>> batches;
    std::map<std::string, double> largest = {{"XP0", 0.030}};
    try {
        measure_sensitivity({}, two_devices(setting.cell, 0.0, batches), {}, setting.spec, setting.cell, setting.base,
                            setting.header, &largest);
        FAIL() << "no shift for XN0, and screening went on";
    } catch (const InputError &error) {
        EXPECT_NE(std::string(error.what()).find("XN0"), std::string::npos) << error.what();
    }
    EXPECT_TRUE(batches.empty());
}
