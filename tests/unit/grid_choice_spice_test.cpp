#include <gtest/gtest.h>

#include <algorithm>
#include <iostream>

#include "characterise/arc_sim.h"
#include "characterise/deck.h"
#include "characterise/refine.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "solver/arc.h"

using namespace haste;

namespace {

// the inverter's own corner of the device tables (vgs -0.5 to 1.7 V, vbs -0.2 to 0.25 V), a sixth of their points
solver::TableGrid inverter_grid()
{
    solver::TableGrid full = solver::full_grid(), grid = full;
    grid.gate = {full.gate.at(48), full.gate.step, 89};
    grid.bulk = {full.bulk.at(20), full.bulk.step, 7};
    return grid;
}

}

// sg13g2_inv_1 on the kit's two slowest slews and two smallest loads at typ_1p20V_125C, where the slew midpoint misses
// bilinear interpolation by about 13%: the solver's probes must ask for it as ngspice's do, and every value kept must be
// ngspice's own
TEST(SpiceGridChoice, InverterSlowCornerChosenInTheSolverFilledByNgspice)
{
    Config config = load_config(fs::path(HASTE_SOURCE_DIR) / "config/haste.toml");
    config.build = config.root / "build" / "tests" / "SpiceGridChoice";
    config.jobs = 2;
    Kit kit = read_kit(config);
    const Corner &corner = config.corner("typ_1p20V_125C");
    CellSpec spec = load_cell_spec(config, "sg13g2_inv_1");
    const CellNetlist &cell = kit.cell(spec.name);
    Runner runner(config);
    solver::DeviceFactory factory = solver::tabulated_factory(solver::cell_tables(runner, corner, cell, inverter_grid()));

    std::vector<double> slews = {1.263, 2.5074}, loads = {0.001, 0.0234};
    long solved = 0;
    GridProbe probe;
    probe.method = "solver";
    probe.serves = [](const ArcSpec &, const EdgeSpec &) { return true; };
    probe.simulate = [&](const std::vector<EdgeRequest> &requests, const std::string &) {
        for (auto &request : requests)
            solved += static_cast<long>(request.points.size());
        return solver::solve_edges(config, corner, spec, cell.subckt, kit.header, requests, factory, nullptr,
                                   config.jobs);
    };
    std::vector<std::vector<EdgeRequest>> filled;
    EdgeBatch spice = [&](const std::vector<EdgeRequest> &requests, const std::string &stage) {
        filled.push_back(requests);
        return simulate_edges(runner, corner, spec, cell.subckt, kit.header, requests, stage);
    };
    long before = runner.transients_run() + runner.transients_cached();
    auto grids = edge_grids(spec, slews, loads, spice, probe);
    long spice_transients = runner.transients_run() + runner.transients_cached() - before;

    ASSERT_EQ(filled.size(), 1u);
    for (auto &entry : grids) {
        std::cout << "sg13g2_inv_1 " << entry.edge->output << ": " << entry.grid.slews.size() << " slews by "
                  << entry.grid.loads.size() << " loads chosen by " << entry.chosen_by << "\n";
        EXPECT_EQ(entry.chosen_by, "solver");
        EXPECT_TRUE(std::count(entry.grid.slews.begin(), entry.grid.slews.end(), (1.263 + 2.5074) / 2))
            << entry.edge->output;
    }

    // the kept values against one ngspice batch of their own
    std::vector<EdgeRequest> again;
    for (auto &entry : grids) {
        std::vector<ArcPoint> points;
        for (double slew : entry.grid.slews)
            for (double load : entry.grid.loads)
                points.push_back({slew, load});
        again.push_back({entry.arc, entry.edge, points, -1, ""});
    }
    auto direct = simulate_edges(runner, corner, spec, cell.subckt, kit.header, again, "again");
    for (size_t e = 0; e < grids.size(); ++e)
        for (size_t p = 0; p < again[e].points.size(); ++p) {
            const PointResult &kept = grids[e].grid.at(again[e].points[p].slew, again[e].points[p].load);
            EXPECT_EQ(kept.delay, direct[e][p].delay);
            EXPECT_EQ(kept.transition, direct[e][p].transition);
        }
    std::cout << "sg13g2_inv_1 small grid: " << solved << " solver transients, " << spice_transients
              << " ngspice transients\n";
}
