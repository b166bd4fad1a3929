#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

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

// stimulus timing in seconds
struct Timing {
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
    static constexpr double leakage_hold = 3e-6;
    static constexpr double leakage_window = 200e-9;
    static constexpr double leakage_step = 1e-9;
};

// input waveforms for a stimulus; the edge pin, if any, ramps from the edge time over haste_ramp
struct Drive {
    std::string sources;
    double edge = 0;
    std::map<std::string, int> levels;    // every input's level after the steps
};

// each set-up step held for step_hold, or longer where the largest load (pF) needs it
Drive make_drive(const CellSpec &spec, const Stimulus &steps, const std::string &edge_pin, bool rising, double vdd,
                 double load);
double step_hold(double load);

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

    std::string fill(const std::string &title, const Drive &drive, const std::string &loaded_output, double ramp,
                     double load, const std::string &points) const;
};

DeckFrame make_frame(const Config &config, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                     const LibertyHeader &header);

// runs planned decks in one batch and hands each its values
void run_planned(Runner &runner, std::vector<PlannedDeck> &planned, const std::string &stage);

}
