#include "stress/enumerate.h"
#include "core/error.h"

#include <algorithm>
#include <cctype>
#include <sstream>

namespace haste {

namespace {

constexpr double step_time = 2e-9;
constexpr double edge_time = 50e-12;
constexpr double hold_time = 20e-9;

bool supply(const std::string &net) { return net == "VDD" || net == "VSS"; }

bool is_port(const CellNetlist &cell, const std::string &net)
{
    return std::find(cell.ports.begin(), cell.ports.end(), net) != cell.ports.end();
}

std::string probe(const CellNetlist &cell, const std::string &net)
{
    return is_port(cell, net) ? "v(" + net + ")" : "v(x1." + net + ")";
}

std::string measure_name(const std::string &net)
{
    std::string name = "v_";
    for (char c : net)
        name += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(static_cast<unsigned char>(c))) : '_';
    return name;
}

std::string fill(std::string text, const std::string &key, const std::string &value)
{
    std::string marker = "{{" + key + "}}";
    size_t at = text.find(marker);
    if (at == std::string::npos)
        throw InputError("the stress deck template has no " + marker);
    for (; at != std::string::npos; at = text.find(marker, at + value.size()))
        text.replace(at, marker.size(), value);
    return text;
}

std::vector<std::string> inputs_of(const CellNetlist &cell, const CellStress &stress)
{
    std::vector<std::string> inputs;
    for (auto &port : cell.signal_ports())
        if (stress.roles.count(port))
            inputs.push_back(port);
    for (auto &[pin, role] : stress.roles) {
        (void)role;
        if (!is_port(cell, pin) || supply(pin))
            throw InputError("stress states give a role to " + pin + ", which is not a signal pin of " + cell.name);
    }
    if (!stress.stored.empty() && (!is_port(cell, stress.stored) || supply(stress.stored)))
        throw InputError("stress states name " + stress.stored + " as the stored output, which is not a pin of " + cell.name);
    return inputs;
}

}

std::string Combination::describe() const
{
    std::string text = stored < 0 ? "" : "stored " + std::to_string(stored) + ",";
    for (auto &[pin, level] : pins)
        text += " " + pin + "=" + std::to_string(level);
    if (!text.empty() && text[0] == ' ')
        text.erase(0, 1);
    return text;
}

std::vector<Combination> combinations(const CellNetlist &cell, const CellStress &stress)
{
    std::vector<std::string> inputs = inputs_of(cell, stress);
    if (inputs.empty())
        throw InputError(cell.name + " has no input with a stress role");
    if (inputs.size() > 16)
        throw InputError(cell.name + " has " + std::to_string(inputs.size()) + " inputs, too many to enumerate");

    std::vector<int> stored_values = stress.has_state() ? std::vector<int>{0, 1} : std::vector<int>{-1};
    std::vector<Combination> result;
    for (int stored : stored_values)
        for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
            Combination combination;
            combination.stored = stored;
            for (size_t i = 0; i < inputs.size(); ++i)
                combination.pins.emplace_back(inputs[i], (code >> (inputs.size() - 1 - i)) & 1);
            result.push_back(combination);
        }
    return result;
}

std::vector<std::string> probed_nets(const CellNetlist &cell) { return cell.nets(); }

Deck state_deck(const std::string &deck_template, const CellNetlist &cell, const CellStress &stress,
                const Combination &combination, const Corner &corner)
{
    // the write steps and then the combination, each a phase of step_time
    std::vector<Step> phases;
    if (combination.stored >= 0)
        for (auto &text : stress.write)
            phases.push_back(write_step(text, combination.stored));
    size_t applied = phases.size();

    // a stored value meets its combination clock first, so that data moving with the clock edge is not captured
    Step clocks;
    for (auto &[pin, level] : combination.pins) {
        auto role = stress.roles.find(pin);
        if (role != stress.roles.end() && role->second == "clock")
            clocks.emplace_back(pin, level);
    }
    if (combination.stored >= 0 && !clocks.empty() && clocks.size() < combination.pins.size())
        phases.push_back(clocks);
    phases.push_back(combination.pins);
    double stop = static_cast<double>(phases.size() - 1) * step_time + hold_time;

    std::ostringstream sources;
    for (auto &[pin, final_level] : combination.pins) {
        std::vector<int> levels;
        for (auto &phase : phases) {
            int level = levels.empty() ? -1 : levels.back();
            for (auto &[name, value] : phase)
                if (name == pin)
                    level = value;
            levels.push_back(level);
        }
        // a pin that no write step sets starts at its level in the combination
        for (auto &level : levels)
            if (level < 0)
                level = final_level;

        sources << "V" << pin << " " << pin << " 0 PWL(0 " << spice_number(levels[0] * corner.vdd);
        for (size_t i = 1; i < levels.size(); ++i)
            if (levels[i] != levels[i - 1])
                sources << " " << spice_number(i * step_time) << " " << spice_number(levels[i - 1] * corner.vdd) << " "
                        << spice_number(i * step_time + edge_time) << " " << spice_number(levels[i] * corner.vdd);
        sources << ")\n";
    }

    Deck deck;
    deck.label = cell.name + " stress " + combination.describe();
    std::ostringstream measures;
    for (auto &net : probed_nets(cell)) {
        std::string name = measure_name(net);
        if (std::find(deck.required.begin(), deck.required.end(), name) != deck.required.end())
            throw InputError(cell.name + ": two nets share the probe name " + name);
        measures << "meas tran " << name << " find " << probe(cell, net) << " at=" << spice_number(stop) << "\n"
                 << "echo haste " << name << " $&" << name << "\n";
        deck.required.push_back(name);
    }
    if (combination.stored >= 0) {
        double written = applied * step_time - edge_time;
        measures << "meas tran v_written find " << probe(cell, stress.stored) << " at=" << spice_number(written) << "\n"
                 << "echo haste v_written $&v_written\n";
        deck.required.push_back("v_written");
    }

    std::string ports;
    for (auto &port : cell.ports)
        ports += (ports.empty() ? "" : " ") + port;

    std::string text = deck_template;
    text = fill(text, "cell", cell.name);
    text = fill(text, "combination", combination.describe());
    text = fill(text, "corner", corner_header(corner));
    text = fill(text, "subckt", cell.subckt);
    text = fill(text, "ports", ports);
    text = fill(text, "vdd", spice_number(corner.vdd));
    text = fill(text, "sources", sources.str());
    text = fill(text, "stop", spice_number(stop));
    text = fill(text, "measures", measures.str());
    deck.text = text;
    deck.tstep = 10e-12;
    deck.transients = 1;
    return deck;
}

void check_levels(const CellNetlist &cell, const CombinationLevels &levels, double vdd)
{
    for (auto &net : cell.gate_nets()) {
        if (supply(net))
            continue;
        auto found = levels.voltages.find(net);
        if (found == levels.voltages.end())
            throw RunError(cell.name + ": no voltage for gate net " + net + " in state " + levels.combination.describe());
        double voltage = found->second;
        if (voltage > 0.1 * vdd && voltage < 0.9 * vdd)
            throw RunError(cell.name + ": gate net " + net + " settles at " + spice_number(voltage) + " V, between 10% and 90% of vdd, in state "
                           + levels.combination.describe());
    }
}

CombinationLevels read_levels(const CellNetlist &cell, const CellStress &stress, const Combination &combination,
                              const Measurement &measurement, double vdd)
{
    CombinationLevels levels;
    levels.combination = combination;
    for (auto &net : probed_nets(cell))
        levels.voltages[net] = measurement.at(measure_name(net));

    if (combination.stored >= 0) {
        double written = measurement.at("v_written");
        bool clean = written <= 0.1 * vdd || written >= 0.9 * vdd;
        if (!clean || (written > vdd / 2) != (combination.stored == 1))
            throw RunError(cell.name + ": the write steps left " + stress.stored + " at " + spice_number(written) + " V for stored "
                           + std::to_string(combination.stored));
    }
    check_levels(cell, levels, vdd);
    return levels;
}

std::vector<CombinationLevels> enumerate_states(const Config &config, Runner &runner, const CellNetlist &cell,
                                                const CellStress &stress, const Corner &corner)
{
    std::string deck_template = read_text(state_deck_file(config));
    std::vector<Combination> all = combinations(cell, stress);
    std::vector<Deck> decks;
    for (auto &combination : all)
        decks.push_back(state_deck(deck_template, cell, stress, combination, corner));

    std::vector<Measurement> measurements = runner.run(decks, "stress " + cell.name);
    if (measurements.size() != all.size())
        throw RunError("stress " + cell.name + ": " + std::to_string(measurements.size()) + " results for "
                       + std::to_string(all.size()) + " decks");
    std::vector<CombinationLevels> result;
    for (size_t i = 0; i < all.size(); ++i)
        result.push_back(read_levels(cell, stress, all[i], measurements[i], corner.vdd));
    return result;
}

double device_alpha(const Device &device, double gate_high)
{
    // nbti stresses a pmos while its gate is low, pbti an nmos while its gate is high
    return device.pmos ? 1 - gate_high : gate_high;
}

StateStress weigh(const CellNetlist &cell, const CellStress &stress, const std::vector<CombinationLevels> &levels,
                  const StressState &state, double vdd)
{
    if (levels.empty())
        throw InputError(cell.name + ": no combinations to weigh");

    StateStress result;
    result.state = state.name;
    std::vector<std::string> nets;
    for (auto &net : cell.gate_nets())
        if (!supply(net))
            nets.push_back(net);
    for (auto &net : nets)
        result.high[net] = 0;

    double total = 0;
    for (auto &entry : levels) {
        check_levels(cell, entry, vdd);
        double weight = 1;
        for (auto &[pin, level] : entry.combination.pins)
            weight *= level ? high_probability(stress.roles.at(pin), state) : 1 - high_probability(stress.roles.at(pin), state);
        if (entry.combination.stored >= 0)
            weight *= entry.combination.stored ? state.stored_one : 1 - state.stored_one;
        total += weight;
        for (auto &net : nets)
            if (entry.voltages.at(net) > vdd / 2)
                result.high[net] += weight;
    }
    // the combinations must cover every input level and stored value exactly once
    if (std::abs(total - 1) > 1e-9)
        throw InputError(cell.name + ": state weights sum to " + std::to_string(total) + ", not 1");

    for (auto &device : cell.devices) {
        double high = device.gate == "VDD" ? 1 : device.gate == "VSS" ? 0 : result.high.at(device.gate);
        result.alpha[device.name] = device_alpha(device, high);
    }
    return result;
}

fs::path stress_file(const Config &config, const std::string &cell) { return config.build / "stress" / (cell + ".json"); }

fs::path state_deck_file(const Config &config) { return config.root / "decks" / "state.sp"; }

}
