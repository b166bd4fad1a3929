#pragma once

#include <optional>
#include <vector>

#include "characterise/deck.h"

namespace haste {

// a sampled signal, times ascending and linear between samples, from ngspice or the solver
struct Waveform {
    std::vector<double> time;
    std::vector<double> value;

    // held at the end values outside the samples
    double at(double when) const;
};

enum class Direction { rise, fall, cross };

// the count-th pass through level in the given direction, counted as ngspice's trig and targ count with td=after:
// from the samples at or after `after`, the time interpolated linearly between samples; none when it never passes
std::optional<double> crossing(const Waveform &wave, double level, Direction direction, double after, int count = 1);

double maximum(const Waveform &wave, double from, double to);
double minimum(const Waveform &wave, double from, double to);
// trapezoidal over the samples, the ends interpolated
double integral(const Waveform &wave, double from, double to);
double average(const Waveform &wave, double from, double to);

// an arc edge's delay and lower to upper transition in seconds, before derating, as the deck's d and t measures
struct EdgeTiming {
    std::optional<double> delay;
    std::optional<double> transition;
};

EdgeTiming edge_timing(const Waveform &input, const Waveform &output, const Thresholds &levels, double vdd,
                       bool input_rises, bool output_rises, double edge);

}
