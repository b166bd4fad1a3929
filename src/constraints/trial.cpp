#include "constraints/trial.h"
#include "characterise/deck.h"
#include "constraints/bisect.h"
#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <map>
#include <sstream>

namespace haste {

namespace {

// 5 ps as for the arcs, with the Runner's retry at a quarter of it
const double first_tstep = 5e-12;
const size_t trials_per_deck = 16;

std::string echo(const std::string &name) { return "echo \"haste " + name + " $&" + name + "\"\n"; }

std::string name_of(const char *kind, size_t index) { return kind + std::to_string(index); }

std::string param_name(char side, size_t point, char part)
{
    return std::string("haste_") + side + std::to_string(point) + part;
}

// the pwl of one pin gains the trial's points, each pair of words as given
void append_points(std::string &sources, const std::string &pin, const std::string &added)
{
    std::string head = "V" + pin + " " + pin + " 0 pwl(";
    size_t line = sources.find(head);
    if (line == std::string::npos || (line > 0 && sources[line - 1] != '\n'))
        throw InputError("no source line for pin " + pin);
    size_t close = sources.find(")\n", line);
    if (close == std::string::npos)
        throw InputError("the source of pin " + pin + " does not close");
    sources.insert(close, added);
}

std::string point_params(char side, size_t count)
{
    std::string added;
    for (size_t k = 0; k < count; ++k)
        added += " {" + param_name(side, k, 't') + "} {" + param_name(side, k, 'v') + "}";
    return added;
}

std::string point_numbers(const std::vector<std::pair<double, double>> &points, double vdd)
{
    std::string added;
    for (auto &[time, level] : points)
        added += " " + spice_number(time) + " " + spice_number(level * vdd);
    return added;
}

}

Layout lay_out(Check check, bool constrained_rises, bool related_rises, double constrained_ramp, double related_ramp,
               double offset, double start)
{
    if (!(constrained_ramp > 0) || !(related_ramp > 0))
        throw InputError("a trial needs positive ramps");
    double from = constrained_rises ? 0 : 1, to = 1 - from;
    double related_from = related_rises ? 0 : 1, related_to = 1 - related_from;
    Layout layout;
    double end = 0;

    if (check == Check::pulse) {
        if (offset < 0)
            throw InputError("a pulse width cannot be negative");
        double lead = start + constrained_ramp / 2;
        double trail = lead + offset;
        layout.constrained.push_back({start, from});
        if (offset > constrained_ramp) {
            layout.constrained.push_back({start + constrained_ramp, to});
            layout.constrained.push_back({trail - constrained_ramp / 2, to});
        } else {
            // a pulse shorter than its ramp turns back before the rail, so its 50% points stay the width apart
            double peak = 0.5 + offset / (2 * constrained_ramp);
            layout.constrained.push_back({lead + offset / 2, from + (to - from) * peak});
        }
        layout.constrained.push_back({trail + constrained_ramp / 2, from});
        end = trail + constrained_ramp / 2 + TrialTiming::half_period;
        layout.window_start = end - TrialTiming::settled;
    } else {
        bool before = check == Check::capture;
        double related_mid = start + std::max(related_ramp / 2, before ? offset + constrained_ramp / 2
                                                                         : constrained_ramp / 2 - offset);
        double constrained_mid = before ? related_mid - offset : related_mid + offset;
        layout.constrained = {{constrained_mid - constrained_ramp / 2, from}, {constrained_mid + constrained_ramp / 2, to}};
        layout.related = {{related_mid - related_ramp / 2, related_from}, {related_mid + related_ramp / 2, related_to}};
        end = std::max(related_mid + related_ramp / 2, constrained_mid + constrained_ramp / 2) + TrialTiming::half_period;
        layout.window_start = check == Check::keep ? start : end - TrialTiming::settled;
    }
    for (auto *points : {&layout.constrained, &layout.related})
        for (auto &point : *points)
            point.first = tidy(point.first);
    layout.window_start = tidy(layout.window_start);
    layout.window_end = tidy(end);
    layout.stop = tidy(end + TrialTiming::tail);
    return layout;
}

double reference_offset(Check check, double constrained_ramp, double related_ramp)
{
    switch (check) {
    case Check::capture:
    case Check::switching:
        return tidy(std::max(TrialTiming::reference, (constrained_ramp + related_ramp) / 2 + TrialTiming::clearance));
    case Check::pulse:
        return tidy(std::max(TrialTiming::reference, constrained_ramp + TrialTiming::clearance));
    case Check::keep:
        break;
    }
    throw InputError("a hold or removal check has no reference trial");
}

std::pair<double, double> start_offsets(Check check)
{
    if (check == Check::pulse)
        return {0.0, bisection_span};
    return {-bisection_span / 2, bisection_span / 2};
}

std::string trial_label(const CellSpec &spec, const TrialRequest &request)
{
    const ConstraintSpec &constraint = *request.constraint;
    std::string label = spec.name + " " + constraint.pin + " " + constraint.timing_type + " "
                        + constraint.edges.at(request.edge).edge + " state " + std::to_string(request.state)
                        + " slew " + spice_number(request.constrained_slew);
    if (constraint.timing_type != "min_pulse_width")
        label += "/" + spice_number(request.related_slew);
    return label;
}

double trial_load(const LibertyHeader &header)
{
    return header.find_template("TIMING_DELAY_7x7ds1").indices.at(1).at(0) * 1e-12;
}

Thresholds trial_thresholds(const LibertyHeader &header)
{
    Thresholds levels = read_thresholds(header);
    if (levels.output_rise != levels.output_fall)
        throw InputError("constraint trials need one output threshold for both edges");
    return levels;
}

TrialPlan plan_trial(const DeckFrame &frame, const CellSpec &spec, const TrialRequest &request,
                     const Thresholds &levels, double load, const std::string &what)
{
    if (!request.constraint)
        throw InputError(spec.name + ": a trial names no constraint");
    const ConstraintSpec &constraint = *request.constraint;
    if (request.edge >= constraint.edges.size() || request.state >= constraint.edges[request.edge].states.size())
        throw InputError(constraint.pin + " " + constraint.timing_type + " has no edge " + std::to_string(request.edge)
                         + " state " + std::to_string(request.state));
    const ConstraintEdgeSpec &edge = constraint.edges[request.edge];
    TrialPlan plan;
    plan.check = check_of(constraint, request.edge, request.state);
    plan.constrained_rises = edge.edge == "rise";
    plan.related_rises = related_edge(constraint.timing_type) == "rise";
    plan.drive = frame.drive(request.setup, spec, edge.states[request.state], "", true, load * 1e12);

    double constrained_ramp = levels.ramp(request.constrained_slew, plan.constrained_rises);
    double related_ramp = plan.check == Check::pulse ? constrained_ramp
                                                     : levels.ramp(request.related_slew, plan.related_rises);
    plan.layout = lay_out(plan.check, plan.constrained_rises, plan.related_rises, constrained_ramp, related_ramp,
                          request.offset, plan.drive.edge);
    plan.trigger.pin = constraint.delay_from ? constraint.delay_from->pin : constraint.pin;
    plan.trigger.rises = constraint.delay_from ? constraint.delay_from->edge == "rise" : plan.constrained_rises;
    plan.trigger.level = (plan.trigger.rises ? levels.input_rise : levels.input_fall) * frame.vdd;
    plan.out_level = levels.output_rise * frame.vdd;
    plan.before = tidy(plan.drive.edge - TrialTiming::before);

    if (plan.drive.levels.at(constraint.pin) != (plan.constrained_rises ? 0 : 1))
        throw InputError(what + ": " + constraint.pin + " does not end its steps at the level its edge leaves");
    if (plan.check != Check::pulse && plan.drive.levels.at(constraint.related_pin) != (plan.related_rises ? 0 : 1))
        throw InputError(what + ": " + constraint.related_pin + " does not end its steps at the level its edge leaves");
    return plan;
}

std::string trial_sources(const TrialPlan &plan, const ConstraintSpec &constraint, double vdd)
{
    std::string sources = plan.drive.sources;
    append_points(sources, constraint.pin, point_numbers(plan.layout.constrained, vdd));
    if (plan.check != Check::pulse)
        append_points(sources, constraint.related_pin, point_numbers(plan.layout.related, vdd));
    return sources;
}

std::vector<PlannedDeck> trial_decks(const Config &config, const Corner &corner, const CellSpec &spec,
                                     const std::string &subckt, const LibertyHeader &header,
                                     const std::vector<TrialRequest> &requests, std::vector<TrialValues> &results)
{
    Thresholds levels = trial_thresholds(header);
    double vdd = corner.vdd;
    double load = trial_load(header);
    std::string template_text = read_text(config.root / "decks" / "constraint.sp");

    std::map<std::string, DeckFrame> frames;
    auto frame_of = [&](const std::string &text) -> const DeckFrame & {
        auto found = frames.find(text);
        if (found == frames.end()) {
            found = frames.emplace(text, make_frame(config, corner, spec, text, header)).first;
            found->second.template_text = template_text;
        }
        return found->second;
    };

    // trials that share a stimulus, a set-up and a point count go into the same decks
    std::map<std::string, std::vector<size_t>> groups;
    std::vector<TrialPlan> plans;
    for (size_t r = 0; r < requests.size(); ++r) {
        const TrialRequest &request = requests[r];
        const DeckFrame &frame = frame_of(request.subckt.empty() ? subckt : request.subckt);
        plans.push_back(plan_trial(frame, spec, request, levels, load, trial_label(spec, request) + " " + corner.name));
        std::ostringstream key;
        key << request.subckt << '\0' << request.constraint << ' ' << request.edge << ' ' << request.state << ' '
            << static_cast<int>(request.setup) << ' ' << plans.back().layout.constrained.size() << ' '
            << plans.back().layout.related.size();
        groups[key.str()].push_back(r);
    }

    results.assign(requests.size(), TrialValues());
    std::vector<PlannedDeck> planned;
    for (auto &[key, members] : groups) {
        (void)key;
        for (size_t begin = 0; begin < members.size(); begin += trials_per_deck) {
            size_t end = std::min(members.size(), begin + trials_per_deck);
            const TrialRequest &first = requests[members[begin]];
            const ConstraintSpec &constraint = *first.constraint;
            const TrialPlan &plan = plans[members[begin]];
            Drive drive = plan.drive;
            std::string what = trial_label(spec, first) + " " + corner.name;

            append_points(drive.sources, constraint.pin, point_params('c', plan.layout.constrained.size()));
            if (plan.check != Check::pulse)
                append_points(drive.sources, constraint.related_pin, point_params('r', plan.layout.related.size()));

            std::string out = lower(constraint.output), in = lower(plan.trigger.pin);
            std::ostringstream block, params;
            Deck deck;
            for (size_t m = begin; m < end; ++m) {
                size_t i = m - begin;
                const Layout &layout = plans[members[m]].layout;
                std::ostringstream assign;
                auto set = [&](char side, const std::vector<std::pair<double, double>> &points) {
                    for (size_t k = 0; k < points.size(); ++k) {
                        assign << param_name(side, k, 't') << "=" << spice_number(points[k].first) << " ";
                        assign << param_name(side, k, 'v') << "=" << spice_number(points[k].second * vdd) << " ";
                    }
                };
                set('c', layout.constrained);
                set('r', layout.related);
                if (m == begin)
                    params << assign.str();
                std::istringstream each(assign.str());
                std::string item;
                while (each >> item)
                    block << "alterparam " << item << "\n";
                block << "reset\n";
                block << "tran {tstep} " << spice_number(layout.stop) << "\n";

                std::string b = name_of("b", i), h = name_of("h", i), l = name_of("l", i), e = name_of("e", i);
                std::string from = spice_number(layout.window_start), to = spice_number(layout.window_end);
                block << "meas tran " << b << " find v(" << out << ") at=" << spice_number(plan.before) << "\n";
                block << "meas tran " << h << " max v(" << out << ") from=" << from << " to=" << to << "\n";
                block << "meas tran " << l << " min v(" << out << ") from=" << from << " to=" << to << "\n";
                block << "meas tran " << e << " find v(" << out << ") at=" << to << "\n";
                deck.required.insert(deck.required.end(), {b, h, l, e});
                std::vector<std::string> printed = {b, h, l, e};
                if (plan.check != Check::keep) {
                    std::string d = name_of("d", i);
                    std::string td = spice_number(drive.edge);
                    block << "meas tran " << d << " trig v(" << in << ") val=" << spice_number(plan.trigger.level)
                          << " td=" << td
                          << " " << (plan.trigger.rises ? "rise" : "fall") << "=1 targ v(" << out
                          << ") val=" << spice_number(plan.out_level) << " td=" << td << " cross=1\n";
                    deck.optional.push_back(d);
                    printed.push_back(d);
                }
                for (auto &name : printed)
                    block << echo(name);
                block << frame_of(first.subckt.empty() ? subckt : first.subckt).state_measures(drive, i, deck);
            }
            deck.label = what + " trials " + std::to_string(begin) + "-" + std::to_string(end - 1);
            deck.tstep = first_tstep;
            deck.transients = static_cast<int>(end - begin);
            const DeckFrame &frame = frame_of(first.subckt.empty() ? subckt : first.subckt);
            deck.text = replace_all(frame.fill(spec.name + " " + constraint.pin + " " + constraint.timing_type + " "
                                                   + constraint.edges[first.edge].edge + ", state "
                                                   + std::to_string(first.state) + ", " + corner.name,
                                               drive, constraint.output, 0.0, load, block.str()),
                                    "{{params}}", params.str());

            std::vector<size_t> slots(members.begin() + static_cast<long>(begin), members.begin() + static_cast<long>(end));
            bool timed = plan.check != Check::keep;
            std::string deck_label = deck.label;
            planned.push_back({deck, [&results, slots, timed, drive, vdd, deck_label](const Measurement &values) {
                                   for (size_t i = 0; i < slots.size(); ++i) {
                                       check_drive(drive, values, i, vdd, deck_label);
                                       TrialValues &trial = results[slots[i]];
                                       trial.before = values.at(name_of("b", i));
                                       trial.high = values.at(name_of("h", i));
                                       trial.low = values.at(name_of("l", i));
                                       trial.end = values.at(name_of("e", i));
                                       if (timed && values.has(name_of("d", i)))
                                           trial.delay = values.at(name_of("d", i));
                                   }
                               }});
        }
    }
    return planned;
}

std::vector<TrialValues> run_trials(Runner &runner, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                                    const LibertyHeader &header, const std::vector<TrialRequest> &requests,
                                    const std::string &stage)
{
    std::vector<TrialValues> results;
    std::vector<PlannedDeck> planned = trial_decks(runner.config(), corner, spec, subckt, header, requests, results);
    run_planned(runner, planned, stage);
    return results;
}

TrialSimulator spice_trials(Runner &runner, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                            const LibertyHeader &header)
{
    return [&runner, &corner, &spec, subckt, &header](const std::vector<TrialRequest> &requests,
                                                      const std::string &stage) {
        return run_trials(runner, corner, spec, subckt, header, requests, stage);
    };
}

}
