#include "characterise/deck.h"
#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace haste {

namespace {

std::string upper(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

bool is_input(const CellSpec &spec, const std::string &pin)
{
    return std::find(spec.inputs.begin(), spec.inputs.end(), pin) != spec.inputs.end();
}

}

double Thresholds::ramp(double slew, bool rising) const
{
    double span = rising ? upper_rise - lower_rise : upper_fall - lower_fall;
    if (!(slew > 0) || !(span > 0))
        throw InputError("a ramp needs a positive slew and slew thresholds in order");
    return tidy(slew * 1e-9 * derate / span);
}

double tidy(double seconds) { return std::round(seconds * 1e15) / 1e15; }

Thresholds read_thresholds(const LibertyHeader &header)
{
    Thresholds levels;
    levels.input_rise = header.number("input_threshold_pct_rise") / 100;
    levels.input_fall = header.number("input_threshold_pct_fall") / 100;
    levels.output_rise = header.number("output_threshold_pct_rise") / 100;
    levels.output_fall = header.number("output_threshold_pct_fall") / 100;
    levels.lower_rise = header.number("slew_lower_threshold_pct_rise") / 100;
    levels.upper_rise = header.number("slew_upper_threshold_pct_rise") / 100;
    levels.lower_fall = header.number("slew_lower_threshold_pct_fall") / 100;
    levels.upper_fall = header.number("slew_upper_threshold_pct_fall") / 100;
    levels.derate = header.number("slew_derate_from_library");
    if (!(levels.derate > 0))
        throw InputError("slew_derate_from_library must be positive");
    return levels;
}

double step_hold(double load)
{
    return tidy(std::max(Timing::step_hold, Timing::step_hold_floor + Timing::step_hold_per_pf * load));
}

Drive make_drive(const CellSpec &spec, const Stimulus &steps, const std::string &edge_pin, bool rising, double vdd,
                 double load)
{
    double hold = step_hold(load);
    if (steps.empty())
        throw InputError(spec.name + ": a stimulus needs at least one step");
    for (auto &step : steps)
        for (auto &[pin, level] : step) {
            if (!is_input(spec, pin))
                throw InputError(spec.name + ": stimulus sets '" + pin + "', which is not an input");
            if (level != 0 && level != 1)
                throw InputError(spec.name + ": stimulus sets " + pin + " to " + std::to_string(level));
        }
    Drive drive;
    for (auto &pin : spec.inputs) {
        auto found = std::find_if(steps[0].begin(), steps[0].end(), [&](auto &entry) { return entry.first == pin; });
        if (found == steps[0].end())
            throw InputError(spec.name + ": the first step of a stimulus must set every input, " + pin + " is missing");
    }
    if (!edge_pin.empty() && !is_input(spec, edge_pin))
        throw InputError(spec.name + ": edge pin '" + edge_pin + "' is not an input");

    drive.edge = tidy(Timing::first_hold + hold * static_cast<double>(steps.size() - 1));
    std::ostringstream sources;
    for (auto &pin : spec.inputs) {
        int level = 0;
        std::ostringstream points;
        for (size_t k = 0; k < steps.size(); ++k) {
            auto found = std::find_if(steps[k].begin(), steps[k].end(), [&](auto &entry) { return entry.first == pin; });
            if (found == steps[k].end())
                continue;
            if (k == 0) {
                level = found->second;
                points << "0 " << spice_number(level * vdd);
                continue;
            }
            if (found->second == level)
                continue;
            double start = tidy(Timing::first_hold + hold * static_cast<double>(k - 1));
            points << " " << spice_number(start) << " " << spice_number(level * vdd) << " "
                   << spice_number(tidy(start + Timing::step_edge)) << " " << spice_number(found->second * vdd);
            level = found->second;
        }
        if (pin == edge_pin) {
            if (level == (rising ? 1 : 0))
                throw InputError(spec.name + ": " + pin + " is already " + std::to_string(level) + " before its "
                                 + (rising ? "rise" : "fall"));
            points << " " << spice_number(drive.edge) << " " << spice_number(level * vdd) << " {"
                   << spice_number(drive.edge) << "+haste_ramp} " << spice_number((rising ? 1 : 0) * vdd);
        }
        drive.levels[pin] = level;
        sources << "V" << pin << " " << pin << " 0 pwl(" << points.str() << ")\n";
    }
    drive.sources = sources.str();
    return drive;
}

Drive settled_drive(const CellSpec &spec, const CellNetlist &cell, const Stimulus &steps, const std::string &edge_pin,
                    bool rising, double vdd)
{
    Drive drive = make_drive(spec, steps, edge_pin, rising, vdd, 0.0);
    drive.edge = Timing::quiet;
    drive.state = operating_state(cell, spec.outputs, steps);
    if (spec.nodeset_every_net)
        for (auto &[net, level] : drive.state->expected)
            drive.state->nodeset[net] = level;
    std::ostringstream sources;
    for (auto &pin : spec.inputs) {
        int level = drive.levels.at(pin);
        sources << "V" << pin << " " << pin << " 0 pwl(0 " << spice_number(level * vdd);
        if (pin == edge_pin)
            sources << " " << spice_number(drive.edge) << " " << spice_number(level * vdd) << " {"
                    << spice_number(drive.edge) << "+haste_ramp} " << spice_number((rising ? 1 : 0) * vdd);
        sources << ")\n";
    }
    drive.sources = sources.str();
    return drive;
}

DeckFrame make_frame(const Config &config, const Corner &corner, const CellSpec &spec, const std::string &subckt,
                     const LibertyHeader &header)
{
    DeckFrame frame;
    frame.template_text = read_text(config.root / "decks" / "transient.sp");
    frame.cell = spec.name;
    frame.subckt = subckt;
    frame.corner_lines = corner_header(corner);
    if (spec.dc_iterations > 0)
        frame.corner_lines += ".option itl1=" + std::to_string(spec.dc_iterations) + "\n";
    frame.vdd = corner.vdd;
    frame.other_load = header.find_template("TIMING_DELAY_7x7ds1").indices.at(1).at(0);

    std::istringstream in(subckt);
    std::string line;
    bool found = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string word, name;
        words >> word;
        if (upper(word) != ".SUBCKT")
            continue;
        words >> name;
        if (name != spec.name)
            continue;
        while (words >> word)
            frame.ports.push_back(word);
        found = true;
        break;
    }
    if (!found)
        throw InputError("netlist of " + spec.name + " has no .subckt " + spec.name);
    frame.netlist = netlist_of(subckt, spec.name);
    for (auto &port : frame.ports) {
        bool known = upper(port) == "VDD" || upper(port) == "VSS" || is_input(spec, port)
                     || std::find(spec.outputs.begin(), spec.outputs.end(), port) != spec.outputs.end();
        if (!known)
            throw InputError(spec.name + ": port " + port + " is neither a supply nor a pin of config/cells.toml");
    }
    for (auto &pin : spec.inputs)
        if (std::find(frame.ports.begin(), frame.ports.end(), pin) == frame.ports.end())
            throw InputError(spec.name + ": input " + pin + " is not a port of the netlist");
    for (auto &pin : spec.outputs)
        if (std::find(frame.ports.begin(), frame.ports.end(), pin) == frame.ports.end())
            throw InputError(spec.name + ": output " + pin + " is not a port of the netlist");
    return frame;
}

Drive DeckFrame::drive(Setup setup, const CellSpec &spec, const Stimulus &steps, const std::string &edge_pin,
                       bool rising, double load) const
{
    if (setup == Setup::stepped)
        return make_drive(spec, steps, edge_pin, rising, vdd, load);
    return settled_drive(spec, netlist, steps, edge_pin, rising, vdd);
}

std::string DeckFrame::state_measures(const Drive &drive, size_t point, Deck &deck, bool transient) const
{
    if (!drive.state)
        return "";
    std::vector<std::string> names;
    std::string text = haste::state_measures(netlist, *drive.state, point, names, transient);
    for (auto &name : names)
        text += "echo \"haste " + name + " $&" + name + "\"\n";
    deck.required.insert(deck.required.end(), names.begin(), names.end());
    return text;
}

void check_drive(const Drive &drive, const Measurement &values, size_t point, double vdd, const std::string &label)
{
    if (drive.state)
        check_state(*drive.state, values, point, vdd, label);
}

std::string DeckFrame::fill(const std::string &title, const Drive &drive, const std::string &loaded_output, double ramp,
                            double load, const std::string &points) const
{
    std::ostringstream loads;
    for (auto &port : ports) {
        bool output = upper(port) != "VDD" && upper(port) != "VSS" && drive.levels.count(port) == 0;
        if (!output)
            continue;
        if (loaded_output.empty() || port == loaded_output)
            loads << "CLOAD_" << port << " " << port << " 0 {haste_cload}\n";
        else
            loads << "CLOAD_" << port << " " << port << " 0 " << spice_number(other_load * 1e-12) << "\n";
    }
    std::string ordered;
    for (auto &port : ports)
        ordered += (ordered.empty() ? "" : " ") + port;

    std::string text = template_text;
    text = replace_all(text, "{{title}}", title);
    text = replace_all(text, "{{corner}}", corner_lines);
    text = replace_all(text, "{{ramp}}", spice_number(ramp));
    text = replace_all(text, "{{cload}}", spice_number(load));
    text = replace_all(text, "{{subckt}}", subckt);
    text = replace_all(text, "{{ports}}", ordered);
    text = replace_all(text, "{{cell}}", cell);
    text = replace_all(text, "{{vdd}}", spice_number(vdd));
    text = replace_all(text, "{{sources}}", drive.sources);
    text = replace_all(text, "{{loads}}", loads.str());
    text = replace_all(text, "{{state}}", drive.state ? nodeset_line(netlist, *drive.state, vdd) : "");
    text = replace_all(text, "{{points}}", points);
    return text;
}

void run_planned(Runner &runner, std::vector<PlannedDeck> &planned, const std::string &stage)
{
    std::vector<Deck> decks;
    for (auto &entry : planned)
        decks.push_back(entry.deck);
    std::vector<Measurement> results = runner.run(decks, stage);
    for (size_t i = 0; i < planned.size(); ++i)
        planned[i].collect(results[i]);
}

}
