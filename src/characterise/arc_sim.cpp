#include "characterise/arc_sim.h"
#include "characterise/deck.h"
#include "characterise/measure.h"
#include "characterise/refine.h"
#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <iostream>
#include <numeric>
#include <sstream>

namespace haste {

void check_edge(const CellSpec &spec, const ArcSpec &arc, const EdgeSpec &edge, size_t state)
{
    if (edge.input != "rise" && edge.input != "fall")
        throw InputError(spec.name + ": input edge '" + edge.input + "' is neither rise nor fall");
    if (edge.output != "rise" && edge.output != "fall")
        throw InputError(spec.name + ": output edge '" + edge.output + "' is neither rise nor fall");
    if (state >= edge.states.size())
        throw InputError(spec.name + " " + arc.related_pin + "-" + arc.pin + " " + edge.output + " has no state "
                         + std::to_string(state));
}

namespace {

const size_t points_per_deck = 16;

std::string point_name(const char *kind, size_t index) { return kind + std::to_string(index); }

std::string echo(const std::string &name) { return "echo \"haste " + name + " $&" + name + "\"\n"; }

struct Detail {
    PointResult result;
    double charge = 0;                // C drawn from the edge pin's source over the edge and settling, magnitude
};

std::string edge_word(bool rising) { return rising ? "rise" : "fall"; }

// start of a point: new ramp and load, a fresh transient
std::string point_start(double ramp, double load, double tstop)
{
    std::ostringstream out;
    out << "alterparam haste_ramp=" << spice_number(ramp) << "\n";
    out << "alterparam haste_cload=" << spice_number(load) << "\n";
    out << "reset\n";
    out << "tran {tstep} " << spice_number(tstop) << "\n";
    return out.str();
}

// supply charge, leakage windows and the edge pin's charge, named q b e c
std::string energy_measures(size_t i, const std::string &pin, double edge, double tstop,
                            std::vector<std::string> &names)
{
    std::ostringstream out;
    std::string q = point_name("q", i), b = point_name("b", i), e = point_name("e", i), c = point_name("c", i);
    out << "meas tran " << q << " integ i(vvdd) from=" << spice_number(edge) << " to=" << spice_number(tstop) << "\n";
    out << "meas tran " << b << " avg i(vvdd) from=" << spice_number(tidy(edge - Timing::window)) << " to="
        << spice_number(edge) << "\n";
    out << "meas tran " << e << " avg i(vvdd) from=" << spice_number(tidy(tstop - Timing::window)) << " to="
        << spice_number(tstop) << "\n";
    // through settling, so the charge that the switching cell draws back through its input (Miller) counts
    out << "meas tran " << c << " integ i(v" << lower(pin) << ") from=" << spice_number(edge) << " to="
        << spice_number(tstop) << "\n";
    for (auto &name : {q, b, e, c})
        names.push_back(name);
    return out.str();
}

double internal_energy(const Measurement &values, size_t i, double vdd, double edge, double tstop, double charged_load)
{
    SupplyCharge supply{values.at(point_name("q", i)), values.at(point_name("b", i)), values.at(point_name("e", i))};
    return internal_energy(supply, vdd, edge, tstop, charged_load);
}

std::string arc_label(const CellSpec &spec, const ArcSpec &arc, const EdgeSpec &edge, size_t state, const Corner &corner)
{
    return spec.name + " " + arc.related_pin + "-" + arc.pin + " " + edge.output + " state " + std::to_string(state) + " "
           + corner.name;
}

// decks for the given points of one arc edge in one side state; results land in details[point]
void plan_arc(std::vector<PlannedDeck> &planned, const DeckFrame &frame, const Thresholds &levels, const Corner &corner,
              const CellSpec &spec, const ArcSpec &arc, const EdgeSpec &edge, size_t state,
              const std::vector<ArcPoint> &points, Setup setup, double time_step, std::vector<Detail> &details)
{
    check_edge(spec, arc, edge, state);
    bool input_rises = edge.input == "rise";
    bool output_rises = edge.output == "rise";
    double vdd = frame.vdd;
    std::string in = lower(arc.related_pin), out = lower(arc.pin);
    std::string in_dir = edge_word(input_rises), out_dir = edge_word(output_rises);
    double in_level = (input_rises ? levels.input_rise : levels.input_fall) * vdd;
    double out_level = (output_rises ? levels.output_rise : levels.output_fall) * vdd;
    double first = (output_rises ? levels.lower_rise : levels.upper_fall) * vdd;
    double second = (output_rises ? levels.upper_rise : levels.lower_fall) * vdd;
    std::string label = arc_label(spec, arc, edge, state, corner);

    // decks take points of like load, so that a stepped deck holds its set-up steps no longer than its largest load
    // needs
    std::vector<size_t> order(points.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return points[a].load < points[b].load; });

    for (size_t begin = 0; begin < order.size(); begin += points_per_deck) {
        size_t end = std::min(order.size(), begin + points_per_deck);
        double largest_load = 0;
        for (size_t k = begin; k < end; ++k)
            largest_load = std::max(largest_load, points[order[k]].load);
        Drive drive = frame.drive(setup, spec, edge.states[state], arc.related_pin, input_rises, largest_load);
        std::string td = spice_number(drive.edge);
        std::ostringstream block;
        Deck deck;
        for (size_t k = begin; k < end; ++k) {
            size_t i = order[k];
            double ramp = levels.ramp(points[i].slew, input_rises);
            double load = points[i].load * 1e-12;
            double tstop = stop_time(drive.edge, ramp, points[i].load);
            std::string d = point_name("d", i), t = point_name("t", i), v = point_name("v", i);
            block << point_start(ramp, load, tstop);
            block << "meas tran " << d << " trig v(" << in << ") val=" << spice_number(in_level) << " td=" << td << " "
                  << in_dir << "=1 targ v(" << out << ") val=" << spice_number(out_level) << " td=" << td << " "
                  << out_dir << "=1\n";
            block << "meas tran " << t << " trig v(" << out << ") val=" << spice_number(first) << " td=" << td << " "
                  << out_dir << "=1 targ v(" << out << ") val=" << spice_number(second) << " td=" << td << " "
                  << out_dir << "=1\n";
            block << "meas tran " << v << " find v(" << out << ") at="
                  << spice_number(tidy(tstop - Timing::window / 2)) << "\n";
            std::string p = point_name("p", i);
            block << "meas tran " << p << " find v(" << out << ") at=" << td << "\n";
            deck.required.insert(deck.required.end(), {d, t, v, p});
            block << energy_measures(i, arc.related_pin, drive.edge, tstop, deck.required);
            for (auto &name : {d, t, v, p, point_name("q", i), point_name("b", i), point_name("e", i), point_name("c", i)})
                block << echo(name);
            block << frame.state_measures(drive, i, deck);
        }
        deck.label = label + " points " + std::to_string(begin) + "-" + std::to_string(end - 1);
        deck.tstep = time_step;
        deck.transients = static_cast<int>(end - begin);
        deck.text = frame.fill(spec.name + " " + arc.related_pin + " to " + arc.pin + " " + edge.output + ", state "
                                   + std::to_string(state) + ", " + corner.name,
                               drive, arc.pin, levels.ramp(points[order[begin]].slew, input_rises),
                               points[order[begin]].load * 1e-12, block.str());

        double edge_time = drive.edge;
        std::string deck_label = deck.label;
        std::vector<size_t> chunk(order.begin() + begin, order.begin() + end);
        planned.push_back({deck, [&details, &points, &levels, chunk, vdd, edge_time, input_rises, output_rises,
                                  deck_label, state, drive](const Measurement &values) {
                               for (size_t i : chunk) {
                                   check_drive(drive, values, i, vdd, deck_label);
                                   double ramp = levels.ramp(points[i].slew, input_rises);
                                   double tstop = stop_time(edge_time, ramp, points[i].load);
                                   double before = values.at(point_name("p", i));
                                   bool ready = output_rises ? before <= 0.1 * vdd : before >= 0.9 * vdd;
                                   if (!ready)
                                       throw RunError(deck_label + ": output at " + spice_number(before)
                                                      + " V when the edge starts, at slew "
                                                      + spice_number(points[i].slew) + " ns, load "
                                                      + spice_number(points[i].load)
                                                      + " pF, not within 10% of the rail it leaves");
                                   double final_level = values.at(point_name("v", i));
                                   bool settled = output_rises ? final_level >= 0.9 * vdd : final_level <= 0.1 * vdd;
                                   if (!settled)
                                       throw RunError(deck_label + ": output at " + spice_number(final_level)
                                                      + " V by the end of the point at slew "
                                                      + spice_number(points[i].slew) + " ns, load "
                                                      + spice_number(points[i].load) + " pF, not within 10% of its rail");
                                   Detail &detail = details[i];
                                   detail.result.delay = values.at(point_name("d", i)) * 1e9;
                                   detail.result.transition = values.at(point_name("t", i)) * 1e9 / levels.derate;
                                   double charged = output_rises ? points[i].load * 1e-12 : 0.0;
                                   detail.result.energy = internal_energy(values, i, vdd, edge_time, tstop, charged);
                                   detail.result.state = static_cast<int>(state);
                                   detail.charge = std::fabs(values.at(point_name("c", i)));
                               }
                           }});
    }
}

struct EdgeRun {
    const ArcSpec *arc;
    const EdgeSpec *edge;
    std::vector<size_t> states;
    std::vector<std::vector<Detail>> details;     // per state, per point
};

using DeckBatch = std::function<void(std::vector<PlannedDeck> &planned)>;

// every requested edge in every requested state, one batch of decks handed to run
std::vector<EdgeRun> simulate_details(const Config &config, const Corner &corner, const CellSpec &spec,
                                      const std::string &subckt, const LibertyHeader &header,
                                      const std::vector<EdgeRequest> &requests, double time_step,
                                      const DeckBatch &run)
{
    std::map<std::string, DeckFrame> frames;
    auto frame_of = [&](const EdgeRequest &request) -> const DeckFrame & {
        const std::string &text = request.subckt.empty() ? subckt : request.subckt;
        auto found = frames.find(text);
        if (found == frames.end())
            found = frames.emplace(text, make_frame(config, corner, spec, text, header)).first;
        return found->second;
    };
    Thresholds levels = read_thresholds(header);
    std::vector<EdgeRun> runs(requests.size());
    for (size_t r = 0; r < requests.size(); ++r) {
        const EdgeRequest &request = requests[r];
        if (!request.arc || !request.edge)
            throw InputError(spec.name + ": an edge request names no arc or edge");
        EdgeRun &run = runs[r];
        run.arc = request.arc;
        run.edge = request.edge;
        if (request.state < 0) {
            for (size_t s = 0; s < request.edge->states.size(); ++s)
                run.states.push_back(s);
        } else {
            run.states.push_back(static_cast<size_t>(request.state));
        }
        if (run.states.empty())
            throw InputError(spec.name + " " + request.arc->related_pin + "-" + request.arc->pin + " "
                             + request.edge->output + " has no side states");
        run.details.assign(run.states.size(), std::vector<Detail>(request.points.size()));
    }

    std::vector<PlannedDeck> planned;
    for (size_t r = 0; r < requests.size(); ++r)
        for (size_t k = 0; k < runs[r].states.size(); ++k)
            if (!requests[r].points.empty())
                plan_arc(planned, frame_of(requests[r]), levels, corner, spec, *runs[r].arc, *runs[r].edge, runs[r].states[k],
                         requests[r].points, requests[r].setup, time_step, runs[r].details[k]);
    run(planned);
    return runs;
}

std::vector<EdgeRun> simulate_details(Runner &runner, const Corner &corner, const CellSpec &spec,
                                      const std::string &subckt, const LibertyHeader &header,
                                      const std::vector<EdgeRequest> &requests, const std::string &stage,
                                      double time_step = deck_time_step)
{
    return simulate_details(runner.config(), corner, spec, subckt, header, requests, time_step,
                            [&](std::vector<PlannedDeck> &planned) { run_planned(runner, planned, stage); });
}

}

double internal_energy(const SupplyCharge &supply, double vdd, double edge, double tstop, double charged_load)
{
    double supplied = -supply.charge * vdd;
    double leakage = -vdd * (supply.before + supply.after) / 2;
    return (supplied - leakage * (tstop - edge) - charged_load * vdd * vdd) * 1e12;
}

SupplyCharge supply_charge(const Waveform &current, double edge, double tstop)
{
    return {integral(current, edge, tstop), average(current, tidy(edge - Timing::window), edge),
            average(current, tidy(tstop - Timing::window), tstop)};
}

std::vector<Deck> edge_decks(const Config &config, const Corner &corner, const CellSpec &spec,
                             const std::string &subckt, const LibertyHeader &header,
                             const std::vector<EdgeRequest> &requests, double time_step)
{
    std::vector<Deck> decks;
    simulate_details(config, corner, spec, subckt, header, requests, time_step, [&](std::vector<PlannedDeck> &planned) {
        for (auto &entry : planned)
            decks.push_back(entry.deck);
    });
    return decks;
}

double stop_time(double edge, double ramp, double load)
{
    return tidy(edge + ramp + Timing::settle + Timing::settle_per_pf * load);
}

size_t slowest(const std::vector<PointResult> &candidates)
{
    if (candidates.empty())
        throw RunError("no side state to choose from");
    size_t best = 0;
    for (size_t k = 1; k < candidates.size(); ++k)
        if (candidates[k].delay > candidates[best].delay)
            best = k;
    return best;
}

std::vector<std::vector<PointResult>> simulate_edges(Runner &runner, const Corner &corner, const CellSpec &spec,
                                                     const std::string &subckt, const LibertyHeader &header,
                                                     const std::vector<EdgeRequest> &requests,
                                                     const std::string &stage, double time_step)
{
    std::vector<EdgeRun> runs = simulate_details(runner, corner, spec, subckt, header, requests, stage, time_step);
    std::vector<std::vector<PointResult>> results(requests.size());
    for (size_t r = 0; r < requests.size(); ++r)
        for (size_t p = 0; p < requests[r].points.size(); ++p) {
            std::vector<PointResult> candidates;
            for (auto &state : runs[r].details)
                candidates.push_back(state[p].result);
            results[r].push_back(candidates[slowest(candidates)]);
        }
    return results;
}

void characterise_static(Runner &runner, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                         const LibertyHeader &header, CellTables &tables)
{
    const LibertyTemplate &grid = header.find_template("TIMING_DELAY_7x7ds1");
    const LibertyTemplate &passive = header.find_template("passive_POWER_7x1ds1");
    double smallest_slew = grid.indices.at(0).at(0);
    double smallest_load = grid.indices.at(1).at(0);
    DeckFrame frame = make_frame(runner.config(), corner, spec, subckt, header);
    Thresholds levels = read_thresholds(header);
    double vdd = corner.vdd;

    // pin charge from every arc edge and state at the smallest slew and load
    std::vector<EdgeRequest> requests;
    for (auto &arc : spec.arcs)
        for (auto &edge : arc.edges)
            requests.push_back({&arc, &edge, {{smallest_slew, smallest_load}}, -1, ""});
    std::vector<EdgeRun> runs = simulate_details(runner, corner, spec, subckt, header, requests, spec.name + " pins");

    std::map<std::string, double> rise_capacitance, fall_capacitance;
    auto keep_largest = [](std::map<std::string, double> &table, const std::string &pin, double value) {
        auto found = table.find(pin);
        if (found == table.end() || value > found->second)
            table[pin] = value;
    };
    for (auto &run : runs)
        for (auto &state : run.details)
            keep_largest(run.edge->input == "rise" ? rise_capacitance : fall_capacitance, run.arc->related_pin,
                         state.at(0).charge / vdd * 1e12);

    // input toggles that leave the outputs still
    std::vector<PlannedDeck> planned;
    const std::vector<double> &energy_slews = passive.indices.at(0);
    tables.input_energy.clear();
    tables.input_energy.reserve(spec.input_energy.size());
    for (auto &entry : spec.input_energy) {
        tables.input_energy.push_back({entry.pin, entry.when, energy_slews, std::vector<double>(energy_slews.size()),
                                       std::vector<double>(energy_slews.size())});
        size_t target = tables.input_energy.size() - 1;
        for (bool rising : {true, false}) {
            Drive drive = frame.drive(Setup::operating_point, spec, rising ? entry.rise : entry.fall, entry.pin, rising,
                                      smallest_load);
            std::vector<std::string> outputs = spec.outputs;
            std::ostringstream block;
            Deck deck;
            for (size_t i = 0; i < energy_slews.size(); ++i) {
                double ramp = levels.ramp(energy_slews[i], rising);
                double tstop = stop_time(drive.edge, ramp, smallest_load);
                size_t first_name = deck.required.size();
                block << point_start(ramp, smallest_load * 1e-12, tstop);
                block << energy_measures(i, entry.pin, drive.edge, tstop, deck.required);
                for (size_t k = 0; k < outputs.size(); ++k) {
                    std::string high = "h" + std::to_string(i) + "o" + std::to_string(k);
                    std::string low = "l" + std::to_string(i) + "o" + std::to_string(k);
                    block << "meas tran " << high << " max v(" << lower(outputs[k]) << ") from="
                          << spice_number(drive.edge) << " to=" << spice_number(tstop) << "\n";
                    block << "meas tran " << low << " min v(" << lower(outputs[k]) << ") from="
                          << spice_number(drive.edge) << " to=" << spice_number(tstop) << "\n";
                    deck.required.insert(deck.required.end(), {high, low});
                }
                // a measure lives in its own transient's plot, so it is printed before the next one
                for (size_t k = first_name; k < deck.required.size(); ++k)
                    block << echo(deck.required[k]);
                block << frame.state_measures(drive, i, deck);
            }
            deck.label = spec.name + " " + entry.pin + " " + edge_word(rising) + " input energy " + corner.name;
            deck.tstep = deck_time_step;
            deck.transients = static_cast<int>(energy_slews.size());
            deck.text = frame.fill(spec.name + " " + entry.pin + " " + edge_word(rising) + " with outputs still, "
                                       + corner.name,
                                   drive, "", levels.ramp(energy_slews[0], rising), smallest_load * 1e-12, block.str());
            std::string label = deck.label;
            double edge_time = drive.edge;
            std::string pin = entry.pin;
            planned.push_back({deck, [&, target, label, edge_time, rising, pin, outputs, drive](const Measurement &values) {
                                   InputEnergy &entry_tables = tables.input_energy[target];
                                   std::vector<double> &energy = rising ? entry_tables.rise_energy : entry_tables.fall_energy;
                                   for (size_t i = 0; i < energy_slews.size(); ++i) {
                                       check_drive(drive, values, i, vdd, label);
                                       for (size_t k = 0; k < outputs.size(); ++k) {
                                           double swing = values.at("h" + std::to_string(i) + "o" + std::to_string(k))
                                                          - values.at("l" + std::to_string(i) + "o" + std::to_string(k));
                                           if (swing > 0.1 * vdd)
                                               throw RunError(label + ": output " + outputs[k] + " moved by "
                                                              + spice_number(swing) + " V at slew "
                                                              + spice_number(energy_slews[i]) + " ns");
                                       }
                                       double ramp = levels.ramp(energy_slews[i], rising);
                                       double tstop = stop_time(edge_time, ramp, smallest_load);
                                       energy[i] = internal_energy(values, i, vdd, edge_time, tstop, 0.0);
                                   }
                                   double charge = std::fabs(values.at("c0")) / vdd * 1e12;
                                   keep_largest(rising ? rise_capacitance : fall_capacitance, pin, charge);
                               }});
        }
    }

    // leakage at the operating point, which holds every stack node at its final level; the tolerances resolve
    // picoamperes
    tables.leakage.assign(spec.leakage.size(), LeakageState{});
    for (size_t s = 0; s < spec.leakage.size(); ++s) {
        const LeakageSpec &state = spec.leakage[s];
        Drive drive = frame.drive(Setup::operating_point, spec, state.steps, "", true, smallest_load);
        std::ostringstream block;
        Deck deck;
        block << "option abstol=1e-15 reltol=1e-5\n";
        block << "op\n";
        block << "let p0 = i(vvdd)\n";
        block << echo("p0");
        deck.required.push_back("p0");
        block << frame.state_measures(drive, 0, deck, false);
        deck.label = spec.name + " leakage " + state.when + " " + corner.name;
        deck.transients = 0;
        deck.text = frame.fill(spec.name + " leakage when " + state.when + ", " + corner.name, drive, "",
                               levels.ramp(smallest_slew, true), smallest_load * 1e-12, block.str());
        std::string label = deck.label;
        std::string when = state.when;
        planned.push_back({deck, [&, s, label, when, drive](const Measurement &values) {
                               check_drive(drive, values, 0, vdd, label);
                               tables.leakage[s] = {when, -values.at("p0") * vdd * 1e12};
                           }});
    }
    run_planned(runner, planned, spec.name + " static");

    tables.pins.clear();
    for (auto &pin : spec.inputs) {
        if (!rise_capacitance.count(pin) || !fall_capacitance.count(pin))
            throw InputError(spec.name + ": no stimulus in config/cells.toml drives " + pin + " both up and down, so "
                             + "its capacitance cannot be measured");
        tables.pins.push_back({pin, "input", rise_capacitance.at(pin), fall_capacitance.at(pin)});
    }
    for (auto &pin : spec.outputs)
        tables.pins.push_back({pin, "output", 0.0, 0.0});
}

CellTables characterise_cell(Runner &runner, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                             const LibertyHeader &header, const GridProbe &probe)
{
    long transients_before = runner.transients_run() + runner.transients_cached();
    CellTables tables;
    tables.cell = spec.name;
    tables.corner = corner.name;
    tables.method = "ngspice";

    const LibertyTemplate &grid = header.find_template("TIMING_DELAY_7x7ds1");
    EdgeBatch spice = [&](const std::vector<EdgeRequest> &requests, const std::string &stage) {
        return simulate_edges(runner, corner, spec, subckt, header, requests, stage);
    };
    std::vector<EdgeGrid> grids = edge_grids(spec, grid.indices.at(0), grid.indices.at(1), spice, probe);

    for (auto &arc : spec.arcs) {
        ArcData data;
        data.pin = arc.pin;
        data.related_pin = arc.related_pin;
        data.timing_type = arc.timing_type;
        data.timing_sense = arc.timing_sense;
        data.when = arc.when;
        for (auto &entry : grids) {
            if (entry.arc != &arc)
                continue;
            const EdgeSpec &edge = *entry.edge;
            const RefinedGrid &refined = entry.grid;
            Table2 delay(refined.slews, refined.loads), transition(refined.slews, refined.loads),
                energy(refined.slews, refined.loads);
            std::vector<std::vector<int>> states(refined.slews.size(), std::vector<int>(refined.loads.size()));
            for (size_t i = 0; i < refined.slews.size(); ++i)
                for (size_t j = 0; j < refined.loads.size(); ++j) {
                    const PointResult &point = refined.at(refined.slews[i], refined.loads[j]);
                    delay.at(i, j) = point.delay;
                    transition.at(i, j) = point.transition;
                    energy.at(i, j) = point.energy;
                    states[i][j] = point.state;
                }
            data.tables["cell_" + edge.output] = delay;
            data.tables[edge.output + "_transition"] = transition;
            data.energy[edge.output + "_power"] = energy;
            data.side_state[edge.output] = states;
            data.grid_chosen_by[edge.output] = entry.chosen_by;
        }
        tables.arcs.push_back(data);
    }

    characterise_static(runner, corner, spec, subckt, header, tables);
    tables.transients = runner.transients_run() + runner.transients_cached() - transients_before;
    return tables;
}

fs::path netlist_file(const Config &config, const std::string &corner, const std::string &cell)
{
    return config.build / "netlists" / corner / (cell + ".sp");
}

}
