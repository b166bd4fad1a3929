#pragma once

#include <string>
#include <vector>

#include "characterise/deck.h"
#include "characterise/measure.h"
#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste {

struct ArcPoint {
    double slew = 0;                  // ns, 20% to 80%
    double load = 0;                  // pF
};

struct PointResult {
    double delay = 0;                 // ns
    double transition = 0;            // ns
    double energy = 0;                // pJ, internal: supply energy less leakage and the load's C V^2 on a rise
    int state = 0;                    // index of the side state that gave it
};

struct EdgeRequest {
    const ArcSpec *arc = nullptr;
    const EdgeSpec *edge = nullptr;
    std::vector<ArcPoint> points;
    // -1 runs every side state and keeps the slowest per point; otherwise that state alone
    int state = -1;
    // a subcircuit of this request's own, such as one device shifted; empty takes the call's
    std::string subckt;
    Setup setup = Setup::operating_point;
};

// an edge's input and output are each rise or fall, and the state is one of its side states
void check_edge(const CellSpec &spec, const ArcSpec &arc, const EdgeSpec &edge, size_t state);

// first ngspice step of every arc and input energy deck in s; 5 ps keeps delays within 0.2 ps of a 1 ps run on
// dlhrq_1 at a fifth of the time
constexpr double deck_time_step = 5e-12;

// supply current over one point as the decks measure it, in ngspice's sign (negative while the supply delivers): the
// charge from the edge to the stop, and the averages over the windows before the edge and at the stop
struct SupplyCharge {
    double charge = 0;                // C
    double before = 0;                // A
    double after = 0;                 // A
};

// internal energy in pJ: supply energy over the point less leakage, less the load's C V^2 (F) when it charges
double internal_energy(const SupplyCharge &supply, double vdd, double edge, double tstop, double charged_load);

// the same windows on a sampled supply current; times in s
SupplyCharge supply_charge(const Waveform &current, double edge, double tstop);

// the decks that simulate_edges would run for the requests, planned and not run
std::vector<Deck> edge_decks(const Config &config, const Corner &corner, const CellSpec &spec,
                             const std::string &subckt, const LibertyHeader &header,
                             const std::vector<EdgeRequest> &requests, double time_step = deck_time_step);

// end of one point's transient in s: edge time and full ramp in s, then settling for the load in pF
double stop_time(double edge, double ramp, double load);

// simulates every point of every request on the given subcircuit text, each deck from time_step (s); results per
// request, per point
std::vector<std::vector<PointResult>> simulate_edges(Runner &runner, const Corner &corner, const CellSpec &spec,
                                                     const std::string &subckt, const LibertyHeader &header,
                                                     const std::vector<EdgeRequest> &requests,
                                                     const std::string &stage, double time_step = deck_time_step);

// pin capacitances, input toggle energies and leakage states, simulated directly on the subcircuit
void characterise_static(Runner &runner, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                         const LibertyHeader &header, CellTables &tables);

struct GridProbe;

// the whole fresh characterisation of one cell: kit grids, refinement (in probe for the edges that it serves),
// slowest side states, static data
CellTables characterise_cell(Runner &runner, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                             const LibertyHeader &header, const GridProbe &probe);

// the netlist that characterisation and sign-off both simulate
fs::path netlist_file(const Config &config, const std::string &corner, const std::string &cell);

}
