#include "verify/constraint_check.h"
#include "core/error.h"
#include "core/table.h"
#include "core/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace haste::verify {

namespace {

// the project's time step; the Runner retries at a quarter of it
const double time_step = 5e-12;

bool starts_with(const std::string &text, const std::string &prefix) { return text.rfind(prefix, 0) == 0; }

bool ends_with(const std::string &text, const std::string &suffix)
{
    return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

bool related_rises(const std::string &timing_type)
{
    if (ends_with(timing_type, "_rising"))
        return true;
    if (ends_with(timing_type, "_falling"))
        return false;
    throw InputError("timing type " + timing_type + " names no related edge");
}

CheckDefinition define(const std::string &pin, const std::string &related, const std::string &type,
                       const std::string &table, std::vector<CheckState> states)
{
    CheckDefinition check;
    check.name = {"", pin, related, type, table};
    check.output = "Q";
    check.pin_rises = table == "rise_constraint";
    check.trigger = pin;
    check.trigger_rises = check.pin_rises;
    for (auto &state : states)
        state.criterion = criterion_of(type);
    check.states = std::move(states);
    return check;
}

CheckDefinition clocked(CheckDefinition check)
{
    check.trigger = "CLK";
    check.trigger_rises = true;
    return check;
}

std::vector<CheckDefinition> latch_checks()
{
    // transparent with GATE and RESET_B high, cleared with RESET_B low, closed on the falling GATE
    auto levels = [](int reset_b, int gate, int d) -> Levels {
        return {{"RESET_B", reset_b}, {"GATE", gate}, {"D", d}};
    };
    CheckState transparent_0{{levels(1, 1, 0)}, 0};
    CheckState transparent_1{{levels(1, 1, 1)}, 1};
    CheckState cleared{{levels(0, 1, 1)}, 0};
    CheckState closed_0_d_1{{levels(1, 1, 0), {{"GATE", 0}}, {{"D", 1}}}, 0};
    CheckState closed_1_d_0{{levels(1, 1, 1), {{"GATE", 0}}, {{"D", 0}}}, 1};
    CheckState closed_1_d_1{{levels(1, 1, 1), {{"GATE", 0}}}, 1};

    return {
        define("D", "GATE", "setup_falling", "rise_constraint", {transparent_0}),
        define("D", "GATE", "setup_falling", "fall_constraint", {transparent_1}),
        define("D", "GATE", "hold_falling", "rise_constraint", {transparent_0}),
        define("D", "GATE", "hold_falling", "fall_constraint", {transparent_1}),
        define("RESET_B", "GATE", "recovery_falling", "rise_constraint", {cleared}),
        define("RESET_B", "GATE", "removal_falling", "rise_constraint", {cleared}),
        define("GATE", "GATE", "min_pulse_width", "rise_constraint", {closed_0_d_1, closed_1_d_0}),
        define("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", {closed_1_d_1, closed_1_d_0}),
    };
}

// a whole clock pulse with RESET_B high writes the value that the levels select, and the later steps follow
CheckState clocked_in(const Levels &levels, int value, const std::vector<Levels> &after = {})
{
    Levels first = {{"RESET_B", 1}, {"CLK", 0}};
    first.insert(first.end(), levels.begin(), levels.end());
    std::vector<Levels> steps = {first, {{"CLK", 1}}, {{"CLK", 0}}};
    steps.insert(steps.end(), after.begin(), after.end());
    return {steps, value};
}

// stores a value through one data pin, then takes the later steps
using Writer = std::function<CheckState(int value, const std::vector<Levels> &after)>;

// each writer is one side state of the other inputs; the hold's still states come first, then its switching states
std::vector<CheckDefinition> data_pin_checks(const std::string &pin, const std::vector<Writer> &writers)
{
    auto states = [&](int value, const std::vector<Levels> &after) {
        std::vector<CheckState> found;
        for (auto &written : writers)
            found.push_back(written(value, after));
        return found;
    };
    auto joined = [](std::vector<CheckState> first, const std::vector<CheckState> &second) {
        first.insert(first.end(), second.begin(), second.end());
        return first;
    };

    // hold keeps the stored value that equals the pin at the edge, and with the opposite value stored the edge must
    // still capture the pin in time
    CheckDefinition hold_rise = clocked(
        define(pin, "CLK", "hold_rising", "rise_constraint", joined(states(0, {}), states(1, {{{pin, 0}}}))));
    CheckDefinition hold_fall = clocked(
        define(pin, "CLK", "hold_rising", "fall_constraint", joined(states(1, {}), states(0, {{{pin, 1}}}))));
    for (size_t k = writers.size(); k < hold_rise.states.size(); ++k) {
        hold_rise.states[k].criterion = Criterion::capture;
        hold_fall.states[k].criterion = Criterion::capture;
    }

    return {
        clocked(define(pin, "CLK", "setup_rising", "rise_constraint", states(0, {}))),
        clocked(define(pin, "CLK", "setup_rising", "fall_constraint", states(1, {}))),
        hold_rise,
        hold_fall,
    };
}

// recovery, removal and the pulses of a flip-flop whose writer stores through data
std::vector<CheckDefinition> clear_and_pulse_checks(const std::string &data, const Writer &written,
                                                    const Levels &cleared_levels)
{
    CheckState cleared{{cleared_levels}, 0};
    return {
        clocked(define("RESET_B", "CLK", "recovery_rising", "rise_constraint", {cleared})),
        clocked(define("RESET_B", "CLK", "removal_rising", "rise_constraint", {cleared})),
        clocked(define("CLK", "CLK", "min_pulse_width", "rise_constraint",
                       {written(0, {{{data, 1}}}), written(1, {{{data, 0}}})})),
        // a low CLK pulse opens the master and writes on its trailing, rising edge
        clocked(define("CLK", "CLK", "min_pulse_width", "fall_constraint",
                       {written(0, {{{"CLK", 1}}, {{data, 1}}}), written(1, {{{"CLK", 1}}, {{data, 0}}})})),
        // a low RESET_B pulse with CLK high must also clear the closed master, or it writes the 1 back
        define("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint",
               {written(1, {}), written(1, {{{data, 0}}}), written(1, {{{"CLK", 1}}}),
                written(1, {{{"CLK", 1}}, {{data, 0}}})}),
    };
}

std::vector<CheckDefinition> flip_flop_checks()
{
    Writer written = [](int value, const std::vector<Levels> &after) {
        return clocked_in({{"D", value}}, value, after);
    };
    std::vector<CheckDefinition> checks = data_pin_checks("D", {written});
    for (auto &check : clear_and_pulse_checks("D", written, {{"RESET_B", 0}, {"CLK", 0}, {"D", 1}}))
        checks.push_back(check);
    return checks;
}

std::vector<CheckDefinition> scan_flip_flop_checks()
{
    // SCE selects SCD over D; the stored value is the selected pin's
    auto selected = [](int d, int scd, int sce, const std::vector<Levels> &after = {}) {
        return clocked_in({{"D", d}, {"SCD", scd}, {"SCE", sce}}, sce ? scd : d, after);
    };

    // a data check takes the other data pin at both levels, because its stack node loads the mux output and moves the
    // setup by up to 18 ps
    Writer through_d = [&](int value, const std::vector<Levels> &after) { return selected(value, value, 0, after); };
    auto side = [&](int sce, int other) -> Writer {
        return [&selected, sce, other](int value, const std::vector<Levels> &after) {
            return sce ? selected(other, value, 1, after) : selected(value, other, 0, after);
        };
    };
    std::vector<CheckDefinition> checks = data_pin_checks("D", {side(0, 0), side(0, 1)});
    for (auto &check : data_pin_checks("SCD", {side(1, 0), side(1, 1)}))
        checks.push_back(check);

    // SCE moves the captured value only where D and SCD differ, so each table takes D=0 SCD=1 and D=1 SCD=0; the
    // level of SCE before its edge selects the stored value
    auto directions = [&](int sce) { return std::vector<CheckState>{selected(0, 1, sce), selected(1, 0, sce)}; };
    auto scan_hold = [&](const std::string &table, int sce) {
        // the switching states store the opposite of the pin selected at the edge, then set D and SCD
        std::vector<CheckState> states = directions(sce);
        for (int d : {0, 1})
            states.push_back(selected(1 - d, d, sce, {{{"D", d}, {"SCD", 1 - d}}}));
        CheckDefinition hold = clocked(define("SCE", "CLK", "hold_rising", table, states));
        hold.states[2].criterion = Criterion::capture;
        hold.states[3].criterion = Criterion::capture;
        return hold;
    };
    checks.push_back(clocked(define("SCE", "CLK", "setup_rising", "rise_constraint", directions(0))));
    checks.push_back(clocked(define("SCE", "CLK", "setup_rising", "fall_constraint", directions(1))));
    checks.push_back(scan_hold("rise_constraint", 0));
    checks.push_back(scan_hold("fall_constraint", 1));

    for (auto &check : clear_and_pulse_checks("D", through_d,
                                              {{"RESET_B", 0}, {"CLK", 0}, {"D", 1}, {"SCD", 0}, {"SCE", 0}}))
        checks.push_back(check);
    return checks;
}

std::vector<std::string> subckt_ports(const std::string &subckt, const std::string &cell)
{
    std::istringstream in(subckt);
    std::string line;
    while (std::getline(in, line)) {
        std::vector<std::string> words = split_words(line);
        if (words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == cell)
            return std::vector<std::string>(words.begin() + 2, words.end());
    }
    throw InputError("no subcircuit " + cell + " in the netlist");
}

// every signal port that no source drives is an output and takes the deck's load; an input left undriven fails
std::vector<std::string> outputs_of(const CheckFrame &frame, const CheckDefinition &check,
                                    const std::set<std::string> &driven)
{
    std::vector<std::string> gates = frame.netlist.gate_nets();
    std::vector<std::string> outputs;
    for (auto &port : frame.ports) {
        if (port == "VDD" || port == "VSS" || driven.count(port))
            continue;
        if (std::find(gates.begin(), gates.end(), port) != gates.end())
            throw InputError(check.name.text() + ": port " + port + " is not driven");
        outputs.push_back(port);
    }
    if (std::find(outputs.begin(), outputs.end(), check.output) == outputs.end())
        throw InputError(check.name.text() + ": " + check.output + " is not an undriven output of the subcircuit");
    return outputs;
}

std::string pwl(const std::vector<std::pair<double, double>> &points, double vdd)
{
    std::string text;
    for (auto &[time, level] : points)
        text += (text.empty() ? "" : " ") + spice_number(time) + " " + spice_number(level * vdd);
    return "pwl(" + text + ")";
}

std::string fill(std::string text, const std::map<std::string, std::string> &values)
{
    for (auto &[key, value] : values)
        text = replace_all(text, "{{" + key + "}}", value);
    size_t left = text.find("{{");
    if (left != std::string::npos)
        throw InputError("decks/constraint_check.sp: nothing fills " + text.substr(left, text.find("}}", left) + 2 - left));
    return text;
}

double ramp_of(double slew_ns) { return slew_ns * 1e-9 / slew_share; }

std::string state_label(const std::string &cell, const CheckDefinition &check, size_t state)
{
    return cell + " " + check.name.pin + " " + check.name.timing_type + " " + check.name.table + " state "
           + std::to_string(state);
}

struct StateTrials {
    std::string label;
    std::optional<TrialWave> above;
    std::optional<TrialWave> below;
    std::optional<TrialWave> reference;
};

// the cell's checks, named for the cell; every table that the library holds for it must have one
std::vector<CheckDefinition> written_checks(const LibertyGroup &library, const std::string &cell)
{
    std::vector<CheckDefinition> checks = check_definitions(cell);
    std::set<std::string> expected;
    for (auto &check : checks) {
        check.name.cell = cell;
        expected.insert(check.name.text());
    }
    for (auto &name : constraint_tables_of(library, cell))
        if (!expected.count(name.text()))
            throw InputError(library.source + ": " + name.text() + " is written but has no check");
    return checks;
}

std::string picoseconds(double seconds)
{
    std::ostringstream out;
    out.precision(3);
    out << seconds * 1e12;
    return out.str();
}

}

Criterion criterion_of(const std::string &timing_type)
{
    if (starts_with(timing_type, "setup_") || starts_with(timing_type, "recovery_"))
        return Criterion::capture;
    if (starts_with(timing_type, "hold_") || starts_with(timing_type, "removal_"))
        return Criterion::keep;
    if (timing_type == "min_pulse_width")
        return Criterion::pulse;
    throw InputError("no pass criterion for timing type " + timing_type);
}

DeckTiming read_deck_timing(const std::string &deck_text)
{
    std::map<std::string, double> found;
    std::istringstream in(deck_text);
    std::string line;
    bool in_param = false;
    while (std::getline(in, line)) {
        std::string text = trim(line);
        std::string head = lower(text.substr(0, 6));
        if (head == ".param")
            text = text.substr(6);
        else if (in_param && starts_with(text, "+"))
            text = text.substr(1);
        else {
            in_param = false;
            continue;
        }
        in_param = true;
        for (auto &word : split_words(text)) {
            size_t equals = word.find('=');
            if (equals == std::string::npos)
                throw InputError("decks/constraint_check.sp: '" + word + "' in a .param line is not name=value");
            found[lower(word.substr(0, equals))] = spice_value(word.substr(equals + 1));
        }
    }

    DeckTiming timing;
    std::vector<std::pair<const char *, double *>> wanted = {
        {"check_quiet", &timing.quiet}, {"check_half_period", &timing.half_period}, {"check_settle", &timing.settle},
        {"check_reference", &timing.reference}, {"check_clearance", &timing.clearance},
        {"check_sample", &timing.sample}, {"check_tail", &timing.tail}, {"check_load", &timing.load},
    };
    for (auto &[name, slot] : wanted) {
        auto entry = found.find(name);
        if (entry == found.end() || !(entry->second > 0))
            throw InputError(std::string("decks/constraint_check.sp: no positive .param ") + name);
        *slot = entry->second;
    }
    if (timing.settle > timing.half_period)
        throw InputError("decks/constraint_check.sp: the settle window is longer than the half period");
    if (timing.sample >= timing.quiet)
        throw InputError("decks/constraint_check.sp: check_sample must be shorter than check_quiet, so that the "
                         "output is sampled after time zero and before the trial");
    return timing;
}

std::vector<CheckDefinition> check_definitions(const std::string &cell)
{
    if (cell == "sg13g2_inv_1")
        return {};
    if (cell == "sg13g2_dlhrq_1")
        return latch_checks();
    if (cell == "sg13g2_dfrbp_2")
        return flip_flop_checks();
    if (cell == "sg13g2_sdfrbpq_1")
        return scan_flip_flop_checks();
    throw InputError("no constraint checks are defined for cell " + cell);
}

void check_start(const TrialWave &wave, int stored, double vdd, const std::string &what)
{
    if (!std::isfinite(wave.start) || std::fabs(wave.start - stored * vdd) > rail_limit * vdd)
        throw RunError(what + ": the output is at " + std::to_string(wave.start) + " V before the trial, not at "
                       + std::to_string(stored * vdd) + " V");
}

bool passes(Criterion criterion, const TrialWave &wave, int stored, double vdd, double reference_delay)
{
    int target = criterion == Criterion::keep ? stored : 1 - stored;
    double rail = target * vdd;
    for (double level : {wave.high, wave.low, wave.final})
        if (!std::isfinite(level) || std::fabs(level - rail) > rail_limit * vdd)
            return false;
    if (criterion == Criterion::keep)
        return true;
    if (!(reference_delay > 0))
        throw InputError("a capture or pulse trial needs a positive reference delay");
    return wave.delay && *wave.delay <= delay_limit * reference_delay;
}

double reference_offset(const DeckTiming &timing, Criterion criterion, double pin_ramp, double related_ramp)
{
    if (criterion == Criterion::capture)
        return std::max(timing.reference, (pin_ramp + related_ramp) / 2 + timing.clearance);
    if (criterion == Criterion::pulse)
        return std::max(timing.reference, pin_ramp + timing.clearance);
    throw InputError("a hold or removal check has no reference trial");
}

TrialLayout lay_out_trial(const DeckTiming &timing, const CheckDefinition &check, size_t state, double pin_ramp,
                          double related_ramp, double offset)
{
    if (state >= check.states.size() || check.states[state].steps.empty())
        throw InputError(check.name.text() + ": no state " + std::to_string(state));
    if (!(pin_ramp > 0) || !(related_ramp > 0))
        throw InputError(check.name.text() + ": ramps must be positive");
    const std::vector<Levels> &steps = check.states[state].steps;
    Criterion order = criterion_of(check.name.timing_type);
    Criterion judged = check.states[state].criterion;
    if (judged != order && !(order == Criterion::keep && judged == Criterion::capture))
        throw InputError(check.name.text() + ": state " + std::to_string(state)
                         + " takes a criterion that does not fit its timing type");

    // every input at its level after the steps, from time zero
    TrialLayout layout;
    std::map<std::string, int> level;
    for (auto &[pin, value] : steps[0]) {
        layout.waves.push_back({pin, {}});
        level[pin] = value;
    }
    auto wave_of = [&](const std::string &pin) -> std::vector<std::pair<double, double>> & {
        for (auto &entry : layout.waves)
            if (entry.first == pin)
                return entry.second;
        throw InputError(check.name.text() + ": the first step does not set " + pin);
    };
    for (size_t k = 1; k < steps.size(); ++k)
        for (auto &[pin, value] : steps[k]) {
            if (!level.count(pin))
                throw InputError(check.name.text() + ": the first step does not set " + pin);
            level[pin] = value;
        }
    for (auto &[pin, wave] : layout.waves)
        wave.push_back({0.0, static_cast<double>(level[pin])});
    double start = timing.quiet;
    layout.trial_start = start;

    const std::string &pin = check.name.pin;
    double from = check.pin_rises ? 0 : 1, to = 1 - from;
    auto &pin_wave = wave_of(pin);
    if (level[pin] != from)
        throw InputError(check.name.text() + ": " + pin + " is not at " + std::to_string(int(from)) + " before its edge");

    double last = 0;
    if (order == Criterion::pulse) {
        double lead = start + pin_ramp / 2;
        double trail = lead + offset;
        if (offset <= 0) {
            // no 50% crossing at all
            last = start + pin_ramp;
        } else if (offset > pin_ramp) {
            pin_wave.insert(pin_wave.end(), {{start, from}, {start + pin_ramp, to}, {trail - pin_ramp / 2, to},
                                             {trail + pin_ramp / 2, from}});
            last = trail + pin_ramp / 2;
        } else {
            // a pulse shorter than its ramp turns back on the same slope, keeping its 50% points the width apart
            double peak = from + (to - from) * (0.5 + offset / (2 * pin_ramp));
            pin_wave.insert(pin_wave.end(), {{start, from}, {lead + offset / 2, peak}, {trail + pin_ramp / 2, from}});
            last = trail + pin_ramp / 2;
        }
        layout.window_end = last + timing.half_period;
        layout.window_start = layout.window_end - timing.settle;
    } else {
        const std::string &related = check.name.related_pin;
        bool rises = related_rises(check.name.timing_type);
        double related_from = rises ? 0 : 1;
        auto &related_wave = wave_of(related);
        if (level[related] != related_from)
            throw InputError(check.name.text() + ": " + related + " is not at " + std::to_string(int(related_from))
                             + " before its edge");

        // setup and recovery put the constrained edge first, hold and removal the related edge
        bool first = order == Criterion::capture;
        double related_mid = start + std::max(related_ramp / 2, first ? offset + pin_ramp / 2 : pin_ramp / 2 - offset);
        double pin_mid = first ? related_mid - offset : related_mid + offset;
        pin_wave.insert(pin_wave.end(), {{pin_mid - pin_ramp / 2, from}, {pin_mid + pin_ramp / 2, to}});
        related_wave.insert(related_wave.end(),
                            {{related_mid - related_ramp / 2, related_from}, {related_mid + related_ramp / 2, 1 - related_from}});
        last = std::max(pin_mid + pin_ramp / 2, related_mid + related_ramp / 2);
        layout.window_end = last + timing.half_period;
        layout.window_start = judged == Criterion::keep ? start : layout.window_end - timing.settle;
    }
    layout.stop = layout.window_end + timing.tail;

    for (auto &[name, wave] : layout.waves)
        for (size_t k = 1; k < wave.size(); ++k)
            if (!(wave[k].first > wave[k - 1].first))
                throw InputError(check.name.text() + ": the waveform of " + name + " does not move forward in time");
    return layout;
}

bool PointResult::passes_above() const
{
    return !states.empty() && std::all_of(states.begin(), states.end(), [](auto &state) { return state.above; });
}

bool PointResult::fails_below() const
{
    return std::any_of(states.begin(), states.end(), [](auto &state) { return !state.below; });
}

std::vector<PointResult> check_cell(Runner &runner, const LibertyGroup &library, const CheckRequest &request)
{
    std::vector<CheckDefinition> checks = written_checks(library, request.cell);
    if (checks.empty())
        return {};
    return check_tables(runner, library, request, checks);
}

CheckFrame check_frame(const CheckRequest &request)
{
    CheckFrame frame;
    frame.template_text = read_text(request.deck);
    frame.timing = read_deck_timing(frame.template_text);
    frame.corner = request.corner;
    frame.cell = request.cell;
    frame.subckt = request.subckt;
    frame.ports = subckt_ports(request.subckt, request.cell);
    frame.netlist = netlist_of(request.subckt, request.cell);
    if (request.dc_iterations < 0)
        throw InputError(request.cell + ": a negative count of operating-point iterations");
    frame.dc_iterations = request.dc_iterations;
    frame.nodeset_every_net = request.nodeset_every_net;
    return frame;
}

OperatingState operating_state_of(const CheckFrame &frame, const CheckDefinition &check, size_t state)
{
    if (state >= check.states.size())
        throw InputError(check.name.text() + ": no state " + std::to_string(state));
    Stimulus steps;
    std::set<std::string> driven;
    for (auto &levels : check.states[state].steps) {
        steps.push_back(Step(levels.begin(), levels.end()));
        for (auto &entry : levels)
            driven.insert(entry.first);
    }
    OperatingState operating = operating_state(frame.netlist, outputs_of(frame, check, driven), steps);
    if (frame.nodeset_every_net)
        for (auto &[net, level] : operating.expected)
            operating.nodeset[net] = level;
    return operating;
}

Deck trial_deck(const CheckFrame &frame, const CheckDefinition &check, const OperatingState &state,
                const TrialLayout &layout, const std::string &label, double offset)
{
    double vdd = frame.corner.vdd;
    std::set<std::string> driven;
    std::string sources;
    for (auto &[pin, wave] : layout.waves) {
        if (std::find(frame.ports.begin(), frame.ports.end(), pin) == frame.ports.end())
            throw InputError(check.name.text() + ": " + pin + " is not a port of the subcircuit");
        driven.insert(pin);
        sources += "V" + pin + " " + pin + " 0 " + pwl(wave, vdd) + "\n";
    }
    std::string loads;
    for (auto &output : outputs_of(frame, check, driven))
        loads += "CLOAD_" + output + " " + output + " 0 {check_load}\n";
    if (!driven.count(check.trigger))
        throw InputError(check.name.text() + ": the delay trigger '" + check.trigger + "' is not a driven input");
    std::string port_list;
    for (auto &port : frame.ports)
        port_list += (port_list.empty() ? "" : " ") + port;

    std::string corner_lines = corner_header(frame.corner);
    if (frame.dc_iterations > 0)
        corner_lines += ".option itl1=" + std::to_string(frame.dc_iterations) + "\n";

    Deck deck;
    deck.label = "check " + label;
    deck.tstep = time_step;
    deck.required = {"check_start", "check_high", "check_low", "check_final"};
    deck.optional = {"check_delay"};

    // the operating point's nets at time zero
    std::vector<std::string> names;
    std::string measures = state_measures(frame.netlist, state, 0, names);
    for (auto &name : names)
        measures += "echo \"haste " + name + " $&" + name + "\"\n";
    deck.required.insert(deck.required.end(), names.begin(), names.end());

    deck.text = fill(frame.template_text, {
        {"title", "* haste check-constraints " + label + ", offset " + spice_number(offset)},
        {"corner", corner_lines},
        {"subckt", frame.subckt},
        {"ports", port_list},
        {"cell", frame.cell},
        {"vdd", spice_number(vdd)},
        {"sources", sources},
        {"output", lower(check.output)},
        {"loads", loads},
        {"state", nodeset_line(frame.netlist, state, vdd)},
        {"stop", spice_number(layout.stop)},
        {"sample", spice_number(layout.trial_start - frame.timing.sample)},
        {"window_start", spice_number(layout.window_start)},
        {"window_end", spice_number(layout.window_end)},
        {"trigger", lower(check.trigger)},
        {"trigger_level", spice_number(0.5 * vdd)},
        {"trigger_edge", check.trigger_rises ? "rise" : "fall"},
        {"trial_start", spice_number(layout.trial_start)},
        {"output_level", spice_number(0.5 * vdd)},
        {"state_measures", measures},
    });
    return deck;
}

double reference_delay(const CheckState &state, const std::optional<TrialWave> &reference, double vdd,
                       const std::string &label)
{
    if (state.criterion == Criterion::keep) {
        if (reference)
            throw InputError(label + ": a hold or removal state has no reference trial");
        return 0;
    }
    if (!reference)
        throw InputError(label + ": a capture or pulse state needs its reference trial");
    if (!reference->delay || !(*reference->delay > 0))
        throw RunError(label + ": the output does not switch at the reference offset");
    if (!passes(state.criterion, *reference, state.stored, vdd, *reference->delay))
        throw RunError(label + ": the output does not settle at the other rail at the reference offset");
    return *reference->delay;
}

StateVerdict judge_state(const CheckState &state, const TrialWave &above, const TrialWave &below,
                         const std::optional<TrialWave> &reference, double vdd, const std::string &label)
{
    StateVerdict verdict;
    verdict.criterion = state.criterion;
    double judged_against = reference_delay(state, reference, vdd, label);
    if (state.criterion != Criterion::keep)
        verdict.reference = judged_against;
    verdict.above = passes(state.criterion, above, state.stored, vdd, judged_against);
    verdict.below = passes(state.criterion, below, state.stored, vdd, judged_against);
    verdict.delay_above = above.delay;
    verdict.delay_below = below.delay;
    return verdict;
}

std::vector<TrialWave> run_trials(Runner &runner, const CheckFrame &frame, const std::vector<CheckDefinition> &checks,
                                  const std::vector<TrialSpec> &trials, const std::string &stage)
{
    double vdd = frame.corner.vdd;
    std::map<std::pair<size_t, size_t>, OperatingState> operating;
    std::vector<Deck> decks;
    for (auto &trial : trials) {
        if (trial.check >= checks.size())
            throw InputError(frame.cell + ": a trial names check " + std::to_string(trial.check) + " of "
                             + std::to_string(checks.size()));
        const CheckDefinition &check = checks[trial.check];
        auto key = std::make_pair(trial.check, trial.state);
        if (!operating.count(key))
            operating.emplace(key, operating_state_of(frame, check, trial.state));
        TrialLayout layout = lay_out_trial(frame.timing, check, trial.state, ramp_of(trial.pin_slew),
                                           ramp_of(trial.related_slew), trial.offset);
        decks.push_back(trial_deck(frame, check, operating.at(key), layout,
                                   state_label(frame.cell, check, trial.state) + " " + trial.kind + " "
                                       + frame.corner.name,
                                   trial.offset));
    }

    std::vector<Measurement> measured = runner.run(decks, stage);
    if (measured.size() != decks.size())
        throw RunError(stage + ": " + std::to_string(measured.size()) + " measurements for "
                       + std::to_string(decks.size()) + " trials");
    std::vector<TrialWave> waves;
    for (size_t k = 0; k < measured.size(); ++k) {
        TrialWave wave;
        wave.start = measured[k].at("check_start");
        wave.high = measured[k].at("check_high");
        wave.low = measured[k].at("check_low");
        wave.final = measured[k].at("check_final");
        if (measured[k].has("check_delay"))
            wave.delay = measured[k].at("check_delay");
        const TrialSpec &trial = trials[k];
        check_state(operating.at({trial.check, trial.state}), measured[k], 0, vdd, decks[k].label);
        check_start(wave, checks[trial.check].states[trial.state].stored, vdd, decks[k].label);
        waves.push_back(wave);
    }
    return waves;
}

std::vector<PointResult> check_tables(Runner &runner, const LibertyGroup &library, const CheckRequest &request,
                                      std::vector<CheckDefinition> checks)
{
    const Corner &corner = request.corner;
    if (checks.empty())
        throw InputError(request.cell + ": no constraint tables to check");
    for (auto &check : checks)
        check.name.cell = request.cell;

    CheckFrame frame = check_frame(request);

    enum Kind { above, below, reference };
    std::vector<PointResult> points;
    std::vector<std::vector<StateTrials>> trials(checks.size());
    std::vector<TrialSpec> specs;
    std::vector<Kind> kinds;
    for (size_t c = 0; c < checks.size(); ++c) {
        const CheckDefinition &check = checks[c];
        ConstraintTableRead table = find_constraint_table(library, check.name);
        bool pulse = criterion_of(check.name.timing_type) == Criterion::pulse;
        if (pulse != table.index2.empty())
            throw InputError(library.source + ": " + check.name.text() + " has "
                             + (pulse ? "two indices" : "one index"));
        size_t column = pulse ? 0 : request.column;
        if (request.row >= table.index1.size() || (!pulse && column >= table.index2.size()))
            throw InputError(library.source + ": " + check.name.text() + " has no point "
                             + std::to_string(request.row) + "," + std::to_string(request.column));

        PointResult point;
        point.name = check.name;
        point.row = request.row;
        point.column = column;
        point.pin_slew = table.index1[request.row];
        point.related_slew = pulse ? point.pin_slew : table.index2[column];
        point.written = table.values[request.row][column];
        point.states.resize(check.states.size());
        points.push_back(point);

        double pin_ramp = ramp_of(point.pin_slew), related_ramp = ramp_of(point.related_slew);
        for (size_t s = 0; s < check.states.size(); ++s) {
            Criterion judged = check.states[s].criterion;
            trials[c].push_back({"check " + state_label(request.cell, check, s) + " " + corner.name, {}, {}, {}});
            std::vector<std::pair<Kind, double>> offsets = {
                {above, point.written * 1e-9 + check_margin},
                {below, point.written * 1e-9 - check_margin},
            };
            if (judged != Criterion::keep)
                offsets.push_back({reference, reference_offset(frame.timing, judged, pin_ramp, related_ramp)});
            for (auto &[kind, offset] : offsets) {
                const char *kind_name = kind == above ? "above" : kind == below ? "below" : "reference";
                specs.push_back({c, s, point.pin_slew, point.related_slew, offset, kind_name});
                kinds.push_back(kind);
            }
        }
    }

    std::vector<TrialWave> waves = run_trials(runner, frame, checks, specs,
                                              request.cell + " constraint check " + corner.name);
    for (size_t k = 0; k < waves.size(); ++k) {
        StateTrials &state = trials[specs[k].check][specs[k].state];
        (kinds[k] == above ? state.above : kinds[k] == below ? state.below : state.reference) = waves[k];
    }

    for (size_t c = 0; c < checks.size(); ++c)
        for (size_t s = 0; s < checks[c].states.size(); ++s) {
            const StateTrials &state = trials[c][s];
            if (!state.above || !state.below)
                throw RunError(state.label + ": a trial is missing from the run");
            points[c].states[s] = judge_state(checks[c].states[s], *state.above, *state.below, state.reference,
                                              corner.vdd, state.label);
        }
    return points;
}

std::string describe(const PointResult &point)
{
    auto ps = [](std::optional<double> seconds) {
        if (!seconds)
            return std::string("none");
        std::ostringstream out;
        out.precision(1);
        out << std::fixed << *seconds * 1e12;
        return out.str();
    };
    std::ostringstream out;
    out << point.name.cell << " " << point.name.pin << " " << point.name.timing_type << " " << point.name.table
        << " at " << point.pin_slew;
    if (point.name.timing_type != "min_pulse_width")
        out << "/" << point.related_slew;
    std::string margin = picoseconds(point.margin);
    out << " ns: written " << point.written << " ns, +" << margin << " ps "
        << (point.passes_above() ? "passes" : "FAILS") << ", -" << margin << " ps "
        << (point.fails_below() ? "fails" : "PASSES") << (point.ok() ? "" : ", WRONG");
    for (size_t s = 0; s < point.states.size(); ++s) {
        const StateVerdict &state = point.states[s];
        const char *criterion = state.criterion == Criterion::keep      ? "keep"
                                : state.criterion == Criterion::capture ? "capture"
                                                                        : "pulse";
        out << "\n    state " << s << " (" << criterion << "): +" << margin << " ps " << (state.above ? "pass" : "fail")
            << ", -" << margin << " ps " << (state.below ? "pass" : "fail");
        if (state.reference)
            out << ", delay " << ps(state.delay_above) << " / " << ps(state.delay_below) << " ps against "
                << ps(state.reference) << " ps reference";
    }
    return out.str();
}

double bound_of(const std::string &timing_type, double value)
{
    if (criterion_of(timing_type) == Criterion::pulse)
        return std::max(pulse_bound_share * std::fabs(value) * 1e-9, pulse_bound_floor);
    return constraint_bound;
}

BetweenPoint parse_between_point(const std::string &text)
{
    BetweenPoint point;
    if (text == "last") {
        point.last = true;
        return point;
    }
    auto garbled = [&]() {
        return InputError("--at must be two slews in ns such as 0.3,0.9, or last, not '" + text + "'");
    };
    size_t comma = text.find(',');
    if (comma == std::string::npos || text.find(',', comma + 1) != std::string::npos)
        throw garbled();
    auto number = [&](const std::string &part) {
        std::string word = trim(part);
        char *end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || *end != '\0' || !std::isfinite(value))
            throw garbled();
        return value;
    };
    point.constrained = number(text.substr(0, comma));
    point.related = number(text.substr(comma + 1));
    return point;
}

PointResult read_between(const ConstraintTableRead &table, const TableName &name, const BetweenPoint &point,
                         const std::string &source)
{
    bool pulse = criterion_of(name.timing_type) == Criterion::pulse;
    if (pulse != table.index2.empty())
        throw InputError(source + ": " + name.text() + " has " + (pulse ? "two indices" : "one index"));
    if (table.index1.size() < 2 || (!pulse && table.index2.size() < 2))
        throw InputError(source + ": " + name.text() + " has no interval to read between its points");
    auto centre = [](const std::vector<double> &axis) { return (axis[axis.size() - 2] + axis.back()) / 2; };
    auto inside = [](const std::vector<double> &axis, double x) { return x >= axis.front() && x <= axis.back(); };

    PointResult result;
    result.name = name;
    result.pin_slew = point.last ? centre(table.index1) : point.constrained;
    result.related_slew = pulse ? result.pin_slew : point.last ? centre(table.index2) : point.related;
    if (!inside(table.index1, result.pin_slew) || (!pulse && !inside(table.index2, result.related_slew)))
        throw InputError(source + ": " + name.text() + " has no point at " + format("%g", result.pin_slew)
                         + (pulse ? "" : "/" + format("%g", result.related_slew)) + " ns inside its indices");

    if (pulse) {
        std::vector<double> column;
        for (auto &row : table.values)
            column.push_back(row.at(0));
        result.written = interpolate_linear(table.index1, column, result.pin_slew);
    } else {
        Table2 grid(table.index1, table.index2);
        grid.values = table.values;
        result.written = grid.interpolate(result.pin_slew, result.related_slew);
    }
    result.margin = bound_of(name.timing_type, result.written);
    return result;
}

std::vector<double> find_boundaries(std::vector<BoundarySearch> searches, const BatchTrial &trial, double resolution)
{
    // 8 doublings reach 255 start widths from the first bracket
    const int widenings = 8;
    enum Move { up, down, middle };
    std::vector<double> step;
    std::vector<int> widened(searches.size(), 0);
    for (auto &search : searches) {
        if (!(search.high > search.low))
            throw InputError(search.name + ": a bisection bracket must be wider than nothing");
        step.push_back(search.high - search.low);
    }

    while (true) {
        std::vector<Probe> probes;
        std::vector<Move> moves;
        for (size_t i = 0; i < searches.size(); ++i) {
            BoundarySearch &search = searches[i];
            bool holds = search.low_fails && search.high_passes;
            if (holds && search.high - search.low <= resolution)
                continue;
            if (!holds && ++widened[i] > widenings)
                throw RunError(search.name + ": no boundary within " + picoseconds(search.high - search.low)
                               + " ps after " + std::to_string(widenings) + " widenings of the start bracket");
            if (!search.high_passes) {
                search.low = search.high;
                search.low_fails = true;
                search.high += step[i];
                step[i] *= 2;
                probes.push_back({i, search.high});
                moves.push_back(up);
            } else if (!search.low_fails) {
                search.high = search.low;
                search.high_passes = true;
                search.low -= step[i];
                step[i] *= 2;
                probes.push_back({i, search.low});
                moves.push_back(down);
            } else {
                probes.push_back({i, (search.low + search.high) / 2});
                moves.push_back(middle);
            }
        }
        if (probes.empty())
            break;

        std::vector<bool> passed = trial(probes);
        if (passed.size() != probes.size())
            throw RunError("a bisection step gave " + std::to_string(passed.size()) + " verdicts for "
                           + std::to_string(probes.size()) + " trials");
        for (size_t k = 0; k < probes.size(); ++k) {
            BoundarySearch &search = searches[probes[k].check];
            if (moves[k] == up)
                search.high_passes = passed[k];
            else if (moves[k] == down)
                search.low_fails = !passed[k];
            else if (passed[k])
                search.high = probes[k].offset;
            else
                search.low = probes[k].offset;
        }
    }

    std::vector<double> boundaries;
    for (auto &search : searches)
        boundaries.push_back((search.low + search.high) / 2);
    return boundaries;
}

double BetweenResult::error() const
{
    if (!boundary)
        throw InputError(point.name.text() + ": no ngspice value to compare, because the point was not bisected");
    return (point.written - *boundary) * 1e3;
}

std::vector<BetweenResult> judge_between(const std::vector<PointResult> &points, const TrialRun &run)
{
    // every state of every check at the value plus and minus its bound
    std::vector<Probe> probes;
    for (size_t c = 0; c < points.size(); ++c) {
        if (points[c].states.empty())
            throw InputError(points[c].name.text() + ": a check without states");
        probes.push_back({c, points[c].written * 1e-9 + points[c].margin});
        probes.push_back({c, points[c].written * 1e-9 - points[c].margin});
    }
    auto verdicts_of = [&](const std::vector<Probe> &asked) {
        std::vector<std::vector<TrialVerdict>> verdicts = run(asked);
        if (verdicts.size() != asked.size())
            throw RunError("a batch of trials gave " + std::to_string(verdicts.size()) + " verdicts for "
                           + std::to_string(asked.size()) + " probes");
        for (size_t k = 0; k < asked.size(); ++k)
            if (verdicts[k].size() != points[asked[k].check].states.size())
                throw RunError(points[asked[k].check].name.text() + ": a trial lost a state's verdict");
        return verdicts;
    };
    std::vector<std::vector<TrialVerdict>> verdicts = verdicts_of(probes);

    std::vector<BetweenResult> results;
    for (size_t c = 0; c < points.size(); ++c) {
        BetweenResult result;
        result.point = points[c];
        for (size_t s = 0; s < result.point.states.size(); ++s) {
            StateVerdict &state = result.point.states[s];
            const TrialVerdict &above = verdicts[2 * c][s], &below = verdicts[2 * c + 1][s];
            state.above = above.pass;
            state.below = below.pass;
            state.delay_above = above.delay;
            state.delay_below = below.delay;
            state.reference = above.reference;
        }
        results.push_back(result);
    }

    // the misses, bisected together
    std::vector<size_t> missed;
    std::vector<BoundarySearch> searches;
    for (size_t c = 0; c < results.size(); ++c) {
        const PointResult &point = results[c].point;
        if (point.ok())
            continue;
        missed.push_back(c);
        searches.push_back({point.written * 1e-9 - point.margin, point.written * 1e-9 + point.margin,
                            point.fails_below(), point.passes_above(), point.name.text()});
    }
    if (missed.empty())
        return results;

    BatchTrial every_state = [&](const std::vector<Probe> &asked) {
        std::vector<Probe> mapped;
        for (auto &probe : asked)
            mapped.push_back({missed.at(probe.check), probe.offset});
        std::vector<bool> passed;
        for (auto &states : verdicts_of(mapped))
            passed.push_back(std::all_of(states.begin(), states.end(), [](auto &state) { return state.pass; }));
        return passed;
    };
    std::vector<double> boundaries = find_boundaries(searches, every_state);
    for (size_t k = 0; k < missed.size(); ++k)
        results[missed[k]].boundary = boundaries[k] * 1e9;
    return results;
}

std::vector<BetweenResult> check_between(Runner &runner, const LibertyGroup &library, const CheckRequest &request,
                                         const BetweenPoint &point)
{
    std::vector<CheckDefinition> checks = written_checks(library, request.cell);
    if (checks.empty())
        return {};
    return check_between_tables(runner, library, request, point, checks);
}

std::vector<BetweenResult> check_between_tables(Runner &runner, const LibertyGroup &library,
                                                const CheckRequest &request, const BetweenPoint &point,
                                                std::vector<CheckDefinition> checks)
{
    if (checks.empty())
        throw InputError(request.cell + ": no constraint tables to check");
    std::vector<PointResult> points;
    for (auto &check : checks) {
        check.name.cell = request.cell;
        PointResult read = read_between(find_constraint_table(library, check.name), check.name, point, library.source);
        for (auto &state : check.states) {
            StateVerdict verdict;
            verdict.criterion = state.criterion;
            read.states.push_back(verdict);
        }
        points.push_back(read);
    }
    CheckFrame frame = check_frame(request);
    const Corner &corner = request.corner;

    // each capture and pulse state's reference runs with its first trials
    std::map<std::pair<size_t, size_t>, double> references;
    int batch = 0;
    TrialRun run = [&](const std::vector<Probe> &probes) {
        std::vector<TrialSpec> specs;
        std::set<std::pair<size_t, size_t>> wanted;
        for (auto &probe : probes) {
            const PointResult &read = points.at(probe.check);
            const CheckDefinition &check = checks[probe.check];
            for (size_t s = 0; s < check.states.size(); ++s) {
                Criterion judged = check.states[s].criterion;
                if (judged == Criterion::keep || references.count({probe.check, s})
                    || !wanted.insert({probe.check, s}).second)
                    continue;
                double offset = reference_offset(frame.timing, judged, ramp_of(read.pin_slew),
                                                 ramp_of(read.related_slew));
                specs.push_back({probe.check, s, read.pin_slew, read.related_slew, offset, "reference"});
            }
        }
        size_t first_trial = specs.size();
        std::string kind = "between " + std::to_string(batch++);
        for (auto &probe : probes)
            for (size_t s = 0; s < checks[probe.check].states.size(); ++s)
                specs.push_back({probe.check, s, points[probe.check].pin_slew, points[probe.check].related_slew,
                                 probe.offset, kind});

        std::vector<TrialWave> waves = run_trials(runner, frame, checks, specs,
                                                  request.cell + " constraint check between " + corner.name);
        for (size_t k = 0; k < first_trial; ++k) {
            const CheckState &state = checks[specs[k].check].states[specs[k].state];
            references[{specs[k].check, specs[k].state}]
                = reference_delay(state, waves[k], corner.vdd,
                                  state_label(request.cell, checks[specs[k].check], specs[k].state));
        }

        std::vector<std::vector<TrialVerdict>> verdicts;
        size_t k = first_trial;
        for (auto &probe : probes) {
            std::vector<TrialVerdict> states;
            for (const CheckState &state : checks[probe.check].states) {
                TrialVerdict verdict;
                double against = 0;
                if (state.criterion != Criterion::keep) {
                    against = references.at({probe.check, specs[k].state});
                    verdict.reference = against;
                }
                verdict.pass = passes(state.criterion, waves[k], state.stored, corner.vdd, against);
                verdict.delay = waves[k].delay;
                states.push_back(verdict);
                ++k;
            }
            verdicts.push_back(states);
        }
        return verdicts;
    };
    return judge_between(points, run);
}

std::string describe(const BetweenResult &result)
{
    std::string text = describe(result.point);
    if (!result.boundary)
        return text;
    size_t line_end = std::min(text.find('\n'), text.size());
    std::ostringstream numbers;
    numbers << ", ngspice " << *result.boundary << " ns, error " << format("%+.2f", result.error()) << " ps";
    return text.insert(line_end, numbers.str());
}

}
