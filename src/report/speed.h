#pragma once

#include <string>
#include <vector>

#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "solver/circuit.h"
#include "solver/transient.h"

namespace haste::solver {

// one transient of the sweep as ngspice and the solver measured it, ns
struct SpeedPoint {
    std::string edge;                 // as edge_name gives it
    std::string device;               // the device whose VBTI_ source is set
    double shift = 0;                 // V
    int state = 0;
    double slew = 0;                  // ns
    double load = 0;                  // pF
    double spice_delay = 0;
    double spice_transition = 0;
    double solver_delay = 0;
    double solver_transition = 0;
    std::string failure;              // why the solver gave no value

    double error(bool delay) const { return delay ? solver_delay - spice_delay : solver_transition - spice_transition; }
    double reference(bool delay) const { return delay ? spice_delay : spice_transition; }
    // share of the gate's bound, 5% or 2 ps
    double used(bool delay) const;
};

struct SpeedHalf {
    long transients = 0;
    double seconds = 0;               // wall time
    double load_before = -1;          // one-minute load average of the machine, -1 where unknown
    double load_after = -1;
    double processor_seconds = -1;    // user and system time of haste and its ngspice children, -1 where unknown
};

// one constraint bisection from the full bracket, reference trial included, timed in both backends
struct ConstraintSpeed {
    std::string kind;                 // setup, hold, recovery, removal or pulse width
    std::string check;                // as check_name gives it
    double constrained_slew = 0;      // ns
    double related_slew = 0;          // ns, 0 for a pulse width
    SpeedHalf spice;
    SpeedHalf solver;
    double spice_value = 0;           // ns
    double solver_value = 0;          // ns
    std::string failure;              // why either half gave no value
};

struct SpeedRun {
    std::string cell;
    std::string corner;               // the base corner, where the sweep runs
    int cpu = -1;                     // the core of the timed halves, -1 when not pinned
    int table_jobs = 0;
    long table_geometries = 0;
    long tables_swept = 0;
    double table_seconds = 0;
    SpeedHalf spice;
    SpeedHalf solver;
    Statistics statistics;            // of the solver half
    // screening in the solver backend of haste sensitivity, from its file: transients run and saved, -1 when unread.
    // Neither half runs these lists, so they stay out of the ratio.
    std::string stage_file;
    long stage_transients = -1;
    long screened_transients = -1;
    std::vector<SpeedPoint> points;
    std::vector<ConstraintSpeed> constraints;

    double ratio() const { return spice.seconds / solver.seconds; }
    // the same in processor time, which time slices taken by other work on the core leave out
    double processor_ratio() const { return spice.processor_seconds / solver.processor_seconds; }
    long failures() const;
    // the point of the largest share of the bound, for delay or transition; null when every point failed
    const SpeedPoint *worst(bool delay) const;
    long outside_bound() const;
    // ngspice's wall time over the solver's, summed over the constraint bisections that both halves finished
    double constraint_ratio() const;
};

// the delay sensitivity sweep that haste sensitivity runs for a cell at its base corner, timed in ngspice and then in
// the solver with one worker each. Tables and decks go to config.build, which must be fresh for every deck to run.
// The tables are swept with table_jobs workers before the clock starts, and a cpu of 0 or more pins both halves.
SpeedRun speed_run(const Config &config, const Corner &base, const CellSpec &spec, const CellNetlist &cell,
                   const CellTables &base_tables, const LibertyHeader &header, int table_jobs, int cpu);

// one bisection of each kind of check at the second row and column of its grid in its first stimulus state, in
// ngspice and then in the solver with one worker each; config.build must be fresh, as for speed_run
std::vector<ConstraintSpeed> constraint_speed(const Config &config, const Corner &base, const CellSpec &spec,
                                              const CellNetlist &cell, const LibertyHeader &header,
                                              const DeviceFactory &factory);

struct SpeedAbout {
    std::string command;
    std::string commit;
    std::string machine;
};

constexpr const char *speed_heading = "## Speed against ngspice";
// the goal for the ratio of ngspice's wall time to the solver's
constexpr double speed_goal = 40;

// the solver transients that a sensitivity file records as run and as saved by screening; a file without them fails
void read_screening(const fs::path &file, SpeedRun &run);

// the report section, from its heading to its last line
std::string speed_section(const SpeedRun &run, const SpeedAbout &about);

// "8 cores, AMD EPYC" from /proc/cpuinfo, or empty
std::string machine_text();

}
