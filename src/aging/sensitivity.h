#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/arc_sim.h"
#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste {

// central difference step on each device's series source, volts
constexpr double sensitivity_step = 0.020;
// a device is measured beyond the centre only if its sensitivity times this shift reaches the floor
constexpr double screening_shift = 0.100;
constexpr double screening_floor = 0.05e-3;
// ns: the solver backend screens a device out of an edge where every sub-grid sensitivity times its largest shift
// stays below this
constexpr double solver_screening_floor = 0.01e-3;

// sensitivities of one output edge of one arc, on a sub-grid, per device, in ns/V and pJ/V
struct EdgeSensitivity {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string output;
    // "ngspice" on the 3 by 3 sub-grid with screening, "solver" at every point of the base table's own grid, screened
    // on the sub-grid
    std::string backend;
    std::vector<double> index1;
    std::vector<double> index2;
    std::vector<std::vector<int>> state;
    // device -> "delay", "transition", "energy"
    std::map<std::string, std::map<std::string, Table2>> devices;
    // device -> delay sensitivity at the sub-grid centre, for every device including screened ones; empty for an
    // unscreened solver edge
    std::map<std::string, double> centre;
    std::vector<std::string> screened;
};

struct CellSensitivity {
    std::string cell;
    std::string corner;
    std::string base;
    std::string command;
    double step = sensitivity_step;
    // first ngspice step of its decks, s
    double time_step = deck_time_step;
    std::vector<EdgeSensitivity> edges;
    long transients = 0;
    long solver_transients = 0;
    // solver transients that screening saved, which neither the solver nor ngspice ran
    long screened_transients = 0;
    // SHA-256 of every deck that the ngspice sweep can run for the cell at its time step, with no device screened out
    std::string deck_hash;
};

const std::vector<std::string> &sensitivity_backends();

bool screened_out(double delay_sensitivity, double transition_sensitivity);

// true when every |sensitivity| (ns/V) times |largest_shift| (V) stays below solver_screening_floor
bool screened_by_shift(const std::vector<double> &sensitivities, double largest_shift);

// first, middle and last entries of an axis
std::vector<double> sub_grid(const std::vector<double> &axis);

// position of a value on a table axis; throws when the axis lacks it
size_t find_index(const std::vector<double> &axis, double value);

// the side state that the tables chose at each sub-grid point of one output edge
std::vector<std::vector<int>> sub_grid_states(const ArcData &data, const std::string &output,
                                              const std::vector<double> &slews, const std::vector<double> &loads);

// one batch of requests, each on its own shifted subcircuit, with results per request and per point
using EdgeSimulator = std::function<std::vector<std::vector<PointResult>>(const std::vector<EdgeRequest> &requests,
                                                                          const std::string &stage)>;

using EdgeFilter = std::function<bool(const ArcSpec &arc, const EdgeSpec &edge)>;

// screening at the sub-grid's centre, then the other eight points for every kept device, in two batches; only the
// edges that wanted takes, every edge without it
CellSensitivity measure_sensitivity(const EdgeSimulator &simulate, const CellSpec &spec, const CellNetlist &cell,
                                    const CellTables &base_tables, const LibertyHeader &header,
                                    const EdgeFilter &wanted = {});

// edges of the wanted arcs on the base tables' own grids and side states, with no sensitivities yet
std::vector<EdgeSensitivity> table_grid_edges(const CellSpec &spec, const CellTables &base_tables,
                                              const EdgeFilter &wanted);

// the same on the 3 by 3 sub-grid of the kit's delay grid, in the side states that the base tables chose there
std::vector<EdgeSensitivity> sub_grid_edges(const CellSpec &spec, const CellTables &base_tables,
                                            const LibertyHeader &header, const EdgeFilter &wanted);

// every device plus and minus one step at every point of each edge's grid, in one batch, with no screening
void measure_every_point(const EdgeSimulator &simulate, const CellSpec &spec, const CellNetlist &cell,
                         std::vector<EdgeSensitivity> &edges, const std::string &stage);

// every device plus and minus one step at the 3 by 3 sub-grid of each edge, then at the edge's other points for the
// devices that screened_by_shift keeps on its delay and transition sensitivities there; a screened device is named in
// the edge's screened list and carries no tables. Returns the transients saved.
long measure_screened(const EdgeSimulator &simulate, const CellSpec &spec, const CellNetlist &cell,
                      const LibertyHeader &header, const std::map<std::string, double> &largest_shift,
                      std::vector<EdgeSensitivity> &edges, const std::string &stage);

// the solver's edges at every table point, screened when largest_shift is given, and the edges that by_spice takes on
// the sub-grid in ngspice
CellSensitivity measure_sensitivity(const EdgeSimulator &spice, const EdgeSimulator &solver, const EdgeFilter &by_spice,
                                    const CellSpec &spec, const CellNetlist &cell, const CellTables &base_tables,
                                    const LibertyHeader &header,
                                    const std::map<std::string, double> *largest_shift = nullptr);

std::string sensitivity_deck_hash(const Config &config, const Corner &base, const CellSpec &spec,
                                  const CellNetlist &cell, const CellTables &base_tables, const LibertyHeader &header,
                                  double time_step = deck_time_step);

// the same in ngspice decks at the base corner
CellSensitivity measure_sensitivity(Runner &runner, const Corner &base, const CellSpec &spec, const CellNetlist &cell,
                                    const CellTables &base_tables, const LibertyHeader &header);

// equation (4): every delay, transition and energy entry of the base tables plus the sum of sensitivity times shift
CellTables apply_sensitivity(const CellTables &base_tables, const CellSensitivity &sensitivity,
                             const std::map<std::string, double> &shifts, const std::string &corner);

void to_json(nlohmann::json &json, const CellSensitivity &sensitivity);
void from_json(const nlohmann::json &json, CellSensitivity &sensitivity);

}
