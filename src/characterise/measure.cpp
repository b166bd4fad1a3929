#include "characterise/measure.h"
#include "core/error.h"

#include <algorithm>
#include <cmath>

namespace haste {

namespace {

void check(const Waveform &wave)
{
    if (wave.time.empty() || wave.time.size() != wave.value.size())
        throw InputError("a waveform needs as many values as times, and at least one");
}

double between(double t0, double v0, double t1, double v1, double when)
{
    if (t1 == t0)
        return v1;
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0);
}

// the samples inside [from, to] with the interpolated ends added
Waveform window(const Waveform &wave, double from, double to)
{
    check(wave);
    if (!(to >= from))
        throw InputError("a measurement window must not end before it starts");
    Waveform part;
    part.time.push_back(from);
    part.value.push_back(wave.at(from));
    for (size_t k = 0; k < wave.time.size(); ++k)
        if (wave.time[k] > from && wave.time[k] < to) {
            part.time.push_back(wave.time[k]);
            part.value.push_back(wave.value[k]);
        }
    part.time.push_back(to);
    part.value.push_back(wave.at(to));
    return part;
}

}

double Waveform::at(double when) const
{
    check(*this);
    if (when <= time.front())
        return value.front();
    if (when >= time.back())
        return value.back();
    size_t k = static_cast<size_t>(std::upper_bound(time.begin(), time.end(), when) - time.begin());
    return between(time[k - 1], value[k - 1], time[k], value[k], when);
}

std::optional<double> crossing(const Waveform &wave, double level, Direction direction, double after, int count)
{
    check(wave);
    if (count < 1)
        throw InputError("a crossing is counted from 1");

    // samples before `after` are skipped, and the first one after it only sets which side the signal is on
    int seen = 0;
    bool started = false, above = false;
    for (size_t k = 0; k < wave.time.size(); ++k) {
        if (wave.time[k] < after)
            continue;
        double now = wave.value[k];
        if (!started) {
            started = true;
            above = !(now < level);
            continue;
        }
        bool rises = !above && now >= level;
        bool falls = above && now <= level;
        if (!rises && !falls)
            continue;
        above = rises;
        if (direction == Direction::rise ? !rises : direction == Direction::fall ? !falls : false)
            continue;
        if (++seen == count) {
            double before = wave.value[k - 1];
            return wave.time[k - 1] + (level - before) * (wave.time[k] - wave.time[k - 1]) / (now - before);
        }
    }
    return std::nullopt;
}

double maximum(const Waveform &wave, double from, double to)
{
    Waveform part = window(wave, from, to);
    return *std::max_element(part.value.begin(), part.value.end());
}

double minimum(const Waveform &wave, double from, double to)
{
    Waveform part = window(wave, from, to);
    return *std::min_element(part.value.begin(), part.value.end());
}

double integral(const Waveform &wave, double from, double to)
{
    Waveform part = window(wave, from, to);
    double sum = 0;
    for (size_t k = 1; k < part.time.size(); ++k)
        sum += (part.value[k] + part.value[k - 1]) * (part.time[k] - part.time[k - 1]) / 2;
    return sum;
}

double average(const Waveform &wave, double from, double to)
{
    if (!(to > from))
        throw InputError("an average needs a window of positive length");
    return integral(wave, from, to) / (to - from);
}

EdgeTiming edge_timing(const Waveform &input, const Waveform &output, const Thresholds &levels, double vdd,
                       bool input_rises, bool output_rises, double edge)
{
    Direction in = input_rises ? Direction::rise : Direction::fall;
    Direction out = output_rises ? Direction::rise : Direction::fall;
    double in_level = (input_rises ? levels.input_rise : levels.input_fall) * vdd;
    double out_level = (output_rises ? levels.output_rise : levels.output_fall) * vdd;
    double first = (output_rises ? levels.lower_rise : levels.upper_fall) * vdd;
    double second = (output_rises ? levels.upper_rise : levels.lower_fall) * vdd;

    EdgeTiming timing;
    auto trigger = crossing(input, in_level, in, edge);
    auto target = crossing(output, out_level, out, edge);
    if (trigger && target)
        timing.delay = *target - *trigger;
    auto start = crossing(output, first, out, edge);
    auto end = crossing(output, second, out, edge);
    if (start && end)
        timing.transition = *end - *start;
    return timing;
}

}
