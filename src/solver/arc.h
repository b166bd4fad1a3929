#pragma once

#include <functional>
#include <string>

#include "characterise/arc_sim.h"
#include "characterise/deck.h"
#include "core/cell_spec.h"
#include "solver/circuit.h"
#include "solver/device_table.h"
#include "solver/transient.h"

namespace haste::solver {

// "sg13g2_dlhrq_1 RESET_B-Q clear fall": how config/haste.toml names an arc edge that the solver does not serve
std::string edge_name(const std::string &cell, const ArcSpec &arc, const EdgeSpec &edge);

// "sg13g2_dlhrq_1 D setup_falling rise_constraint": how config/haste.toml names a constraint check that the solver
// does not serve
std::string check_name(const std::string &cell, const ConstraintSpec &constraint, const ConstraintEdgeSpec &edge);

// an aged corner's netlist carries its shifts as VBTI_ sources on the base corner's devices, so it takes the base's
// tables
const Corner &table_corner(const Config &config, const Corner &corner);

// device tables of every geometry of a cell, swept at the corner that table_corner gives
TableSet cell_tables(Runner &runner, const Corner &corner, const CellNetlist &cell, const TableGrid &grid = full_grid());

// a TabulatedDevice for every kit instance, its VBTI_ value as its gate shift
DeviceFactory tabulated_factory(const TableSet &tables);

// the operating point at time zero shows the state that the drive expects, as the deck checks it
void check_start(const Drive &drive, const Result &result, double vdd, const std::string &label);

void add_statistics(Statistics &total, const Statistics &one);

// work(k) for every k below count, on up to jobs threads that take the next k as each finishes
void in_parallel(size_t count, int jobs, const std::function<void(size_t)> &work);

struct EdgeSolution {
    double delay = 0;                 // ns
    double transition = 0;            // ns, derated as the tables are
    double energy = 0;                // pJ, internal, as the deck's
    // the node furthest outside the rails over the whole run, and by how much (V, positive outside)
    std::string excursion_node;
    double excursion = 0;
    double excursion_level = 0;       // V, that node's extreme voltage
    Statistics statistics;
};

// one point of an arc edge in one side state, on the testbench that decks/transient.sp builds for it; without bypass
// every device is evaluated at every iteration
EdgeSolution solve_edge(const DeckFrame &frame, const Thresholds &levels, const CellSpec &spec, const ArcSpec &arc,
                        const EdgeSpec &edge, size_t state, const ArcPoint &point, const DeviceFactory &factory,
                        bool bypass = true);

// simulate_edges in the solver, for requests of one side state each, on jobs threads; a request without a subcircuit of
// its own takes subckt. With failed, a point that the solver cannot finish gets NaN values and its reason there, per
// request and point, instead of a throw.
std::vector<std::vector<PointResult>> solve_edges(const Config &config, const Corner &corner, const CellSpec &spec,
                                                  const std::string &subckt, const LibertyHeader &header,
                                                  const std::vector<EdgeRequest> &requests,
                                                  const DeviceFactory &factory, Statistics *total = nullptr,
                                                  int jobs = 1,
                                                  std::vector<std::vector<std::string>> *failed = nullptr);

}
