#pragma once

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/state.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste {

// threshold fractions of vdd from the kit's Liberty header
struct Thresholds {
    double input_rise = 0.5, input_fall = 0.5;
    double output_rise = 0.5, output_fall = 0.5;
    double lower_rise = 0.2, upper_rise = 0.8;
    double lower_fall = 0.2, upper_fall = 0.8;
    double derate = 1;

    // the full 0 to vdd ramp whose lower to upper time is the slew (ns in, s out)
    double ramp(double slew, bool rising) const;
};

Thresholds read_thresholds(const LibertyHeader &header);

// a time rounded to the femtosecond, so that decks print it briefly
double tidy(double seconds);

// how a deck sets the cell's stored value and side state before the measured edges
enum class Setup {
    operating_point,                  // inputs at their last levels from time zero, storage loops by .nodeset
    stepped,                          // each step written through the pins and held
};

// stimulus timing in seconds
struct Timing {
    // an operating point needs no settling, only room for the leakage window before the edge
    static constexpr double quiet = 0.25e-9;
    static constexpr double first_hold = 1e-9;
    // a set-up step is held until the latch's inner nodes and the output in its load have settled;
    // 0.6 ns moved the latch's GATE pulse width by 0.7 ps against a 3 ns hold
    static constexpr double step_hold = 3e-9;
    static constexpr double step_hold_floor = 0.6e-9;
    static constexpr double step_hold_per_pf = 10e-9;
    static constexpr double step_edge = 20e-12;
    static constexpr double settle = 1.5e-9;
    static constexpr double settle_per_pf = 20e-9;
    static constexpr double window = 0.2e-9;
};

// input waveforms for a stimulus; the edge pin, if any, ramps from the edge time over haste_ramp
struct Drive {
    std::string sources;
    double edge = 0;
    std::map<std::string, int> levels;    // every input's level after the steps
    std::optional<OperatingState> state;  // what the operating point must show; none for stepped set-up
};

// each set-up step held for step_hold, or longer where the largest load (pF) needs it
Drive make_drive(const CellSpec &spec, const Stimulus &steps, const std::string &edge_pin, bool rising, double vdd,
                 double load);
double step_hold(double load);

// every input at its level after the steps from time zero, the edge after Timing::quiet
Drive settled_drive(const CellSpec &spec, const CellNetlist &cell, const Stimulus &steps, const std::string &edge_pin,
                    bool rising, double vdd);

// a deck and the code that reads its values
struct PlannedDeck {
    Deck deck;
    std::function<void(const Measurement &)> collect;
};

// the fixed parts of every deck of one cell and corner
struct DeckFrame {
    std::string template_text;
    std::string cell;
    std::string subckt;
    std::vector<std::string> ports;
    std::string corner_lines;
    double vdd = 0;
    double other_load = 0;                // pF, on outputs that are not measured
    CellNetlist netlist;                  // the subcircuit as its devices see it

    Drive drive(Setup setup, const CellSpec &spec, const Stimulus &steps, const std::string &edge_pin, bool rising,
                double load) const;
    std::string fill(const std::string &title, const Drive &drive, const std::string &loaded_output, double ramp,
                     double load, const std::string &points) const;
    // the operating point's levels at time zero for point i of a transient, or after an op; required names
    std::string state_measures(const Drive &drive, size_t point, Deck &deck, bool transient = true) const;
};

// the operating point of point i shows the state that its drive expects
void check_drive(const Drive &drive, const Measurement &values, size_t point, double vdd, const std::string &label);

DeckFrame make_frame(const Config &config, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                     const LibertyHeader &header);

// runs planned decks in one batch and hands each its values
void run_planned(Runner &runner, std::vector<PlannedDeck> &planned, const std::string &stage);

}
