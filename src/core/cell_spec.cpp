#include "core/cell_spec.h"
#include "core/error.h"

#include <algorithm>
#include <sstream>

#include "core/toml_file.h"

namespace haste {

namespace {

std::string where(const fs::path &file, const toml::node &node)
{
    return file.string() + ":" + std::to_string(node.source().begin.line);
}

std::string need(const toml::table &table, const char *key, const fs::path &file)
{
    auto value = table[key].value<std::string>();
    if (!value)
        throw InputError(where(file, table) + ": '" + key + "' is missing or not a string");
    return *value;
}

std::vector<std::string> strings(const toml::node_view<const toml::node> &node, const char *key,
                                 const toml::table &table, const fs::path &file, bool required)
{
    std::vector<std::string> out;
    auto *array = node.as_array();
    if (!array) {
        if (required)
            throw InputError(where(file, table) + ": '" + key + "' must be a list of strings");
        return out;
    }
    for (auto &item : *array) {
        auto text = item.value<std::string>();
        if (!text)
            throw InputError(where(file, item) + ": '" + key + "' holds a value that is not a string");
        out.push_back(*text);
    }
    return out;
}

Stimulus stimulus(const toml::node_view<const toml::node> &node, const char *key, const toml::table &table,
                  const fs::path &file)
{
    Stimulus steps;
    for (auto &text : strings(node, key, table, file, true)) {
        try {
            steps.push_back(parse_step(text));
        } catch (const InputError &error) {
            throw InputError(where(file, table) + ": " + error.what());
        }
    }
    if (steps.empty())
        throw InputError(where(file, table) + ": '" + key + "' has no steps");
    return steps;
}

void check_stimulus(const CellSpec &cell, const Stimulus &steps, const fs::path &file)
{
    for (auto &input : cell.inputs) {
        bool set = false;
        for (auto &[pin, level] : steps.front())
            set = set || pin == input;
        if (!set)
            throw InputError(file.string() + ": a stimulus of " + cell.name + " leaves input " + input
                             + " unset in its first step");
    }
    for (auto &step : steps)
        for (auto &[pin, level] : step) {
            (void)level;
            bool known = false;
            for (auto &input : cell.inputs)
                known = known || pin == input;
            if (!known)
                throw InputError(file.string() + ": a stimulus of " + cell.name + " sets '" + pin
                                 + "', which is not an input");
        }
}

// Liberty's values of nextstate_type and of a test_cell pin's signal_type
const std::vector<std::string> nextstate_types = {"data", "preset", "clear", "load", "scan_in", "scan_enable"};
const std::vector<std::string> signal_types = {"test_scan_in", "test_scan_in_inverted", "test_scan_out",
                                               "test_scan_out_inverted", "test_scan_enable",
                                               "test_scan_enable_inverted", "test_scan_clock", "test_scan_clock_a",
                                               "test_scan_clock_b", "test_clock"};

// a table of PIN = "word", each pin one of pins and each word one of words
std::map<std::string, std::string> pin_words(const toml::table &table, const char *key,
                                             const std::vector<std::string> &words,
                                             const std::vector<std::string> &pins, const CellSpec &cell,
                                             const fs::path &file)
{
    std::map<std::string, std::string> found;
    for (auto &[pin, node] : table) {
        std::string name(pin.str());
        auto text = node.value<std::string>();
        if (!text)
            throw InputError(where(file, node) + ": " + key + " of " + name + " is not a string");
        if (std::find(pins.begin(), pins.end(), name) == pins.end())
            throw InputError(where(file, node) + ": " + key + " names " + name + ", which is not a pin of "
                             + cell.name + " that takes one");
        if (std::find(words.begin(), words.end(), *text) == words.end())
            throw InputError(where(file, node) + ": " + key + " '" + *text + "' of " + name
                             + " is not one of Liberty's values");
        found[name] = *text;
    }
    return found;
}

const char *const constraint_kinds[] = {"setup", "hold", "recovery", "removal"};

// "PIN rise" or "PIN fall", PIN the constrained or the related pin
DelayStart delay_start(const std::string &text, const ConstraintSpec &constraint, const std::string &place)
{
    std::istringstream in(text);
    DelayStart start;
    std::string extra;
    if (!(in >> start.pin >> start.edge) || (in >> extra))
        throw InputError(place + ": delay_from '" + text + "' is not 'PIN rise' or 'PIN fall'");
    if (start.pin != constraint.pin && start.pin != constraint.related_pin)
        throw InputError(place + ": delay_from names " + start.pin + ", which is neither " + constraint.pin
                         + (constraint.related_pin == constraint.pin ? "" : " nor " + constraint.related_pin));
    if (start.edge != "rise" && start.edge != "fall")
        throw InputError(place + ": delay_from edge '" + start.edge + "' is not rise or fall");
    return start;
}

}

std::string related_edge(const std::string &timing_type)
{
    if (timing_type == "min_pulse_width")
        return "";
    for (auto *kind : constraint_kinds)
        for (auto *edge : {"rising", "falling"})
            if (timing_type == std::string(kind) + "_" + edge)
                return std::string(edge) == "rising" ? "rise" : "fall";
    throw InputError("timing type '" + timing_type + "' is not a setup, hold, recovery, removal or pulse width check");
}

Step parse_step(const std::string &text)
{
    std::istringstream in(text);
    std::string word;
    Step step;
    while (in >> word) {
        size_t equals = word.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 2 != word.size()
            || (word.back() != '0' && word.back() != '1'))
            throw InputError("step '" + text + "' has '" + word + "', not PIN=0 or PIN=1");
        step.emplace_back(word.substr(0, equals), word.back() - '0');
    }
    if (step.empty())
        throw InputError("empty step");
    return step;
}

std::map<std::string, CellSpec> read_cell_specs(const fs::path &file)
{
    toml::table root = read_toml(file);

    std::map<std::string, CellSpec> specs;
    for (auto &[key, node] : root) {
        auto *table = node.as_table();
        if (!table)
            throw InputError(where(file, node) + ": '" + std::string(key.str()) + "' is not a cell table");
        CellSpec cell;
        cell.name = std::string(key.str());
        const toml::table &t = *table;
        cell.inputs = strings(t["inputs"], "inputs", t, file, true);
        cell.outputs = strings(t["outputs"], "outputs", t, file, true);
        cell.clock_pins = strings(t["clock_pins"], "clock_pins", t, file, false);
        if (auto node = t["dc_iterations"]) {
            auto count = node.value<int64_t>();
            if (!count || *count < 1 || *count > 100000 || !node.is_integer())
                throw InputError(where(file, t) + ": dc_iterations of " + cell.name + " is not a count of 1 to 100000");
            cell.dc_iterations = static_cast<int>(*count);
        }
        if (auto node = t["nodeset_every_net"]) {
            if (!node.is_boolean())
                throw InputError(where(file, t) + ": nodeset_every_net of " + cell.name + " is not true or false");
            cell.nodeset_every_net = *node.value<bool>();
        }
        auto *functions = t["functions"].as_table();
        if (!functions)
            throw InputError(where(file, t) + ": cell " + cell.name + " has no 'functions' table");
        for (auto &[pin, function] : *functions) {
            auto text = function.value<std::string>();
            if (!text)
                throw InputError(where(file, function) + ": function of " + std::string(pin.str()) + " is not a string");
            cell.functions[std::string(pin.str())] = *text;
        }
        if (auto *latch = t["latch"].as_table()) {
            cell.has_latch = true;
            auto state = strings((*latch)["state"], "state", *latch, file, true);
            if (state.size() != 2)
                throw InputError(where(file, *latch) + ": latch state must name two variables");
            cell.latch.state = state[0];
            cell.latch.state_n = state[1];
            cell.latch.enable = need(*latch, "enable", file);
            cell.latch.data_in = need(*latch, "data_in", file);
            cell.latch.clear = (*latch)["clear"].value_or(std::string());
            cell.latch.preset = (*latch)["preset"].value_or(std::string());
        }
        if (auto *ff = t["ff"].as_table()) {
            if (cell.has_latch)
                throw InputError(where(file, *ff) + ": cell " + cell.name + " has both a latch and a flip-flop");
            cell.has_ff = true;
            auto state = strings((*ff)["state"], "state", *ff, file, true);
            if (state.size() != 2)
                throw InputError(where(file, *ff) + ": flip-flop state must name two variables");
            cell.ff.state = state[0];
            cell.ff.state_n = state[1];
            cell.ff.next_state = need(*ff, "next_state", file);
            cell.ff.clocked_on = need(*ff, "clocked_on", file);
            cell.ff.clear = (*ff)["clear"].value_or(std::string());
            cell.ff.preset = (*ff)["preset"].value_or(std::string());
        }
        if (auto *types = t["nextstate_type"].as_table())
            cell.nextstate_type = pin_words(*types, "nextstate_type", nextstate_types, cell.inputs, cell, file);
        if (auto *test = t["test_cell"].as_table()) {
            if (!cell.has_ff)
                throw InputError(where(file, *test) + ": cell " + cell.name + " has a test_cell but no flip-flop");
            cell.has_test_cell = true;
            cell.test_cell.next_state = need(*test, "next_state", file);
            auto *types = (*test)["signal_type"].as_table();
            if (!types || types->empty())
                throw InputError(where(file, *test) + ": test_cell of " + cell.name + " names no signal_type");
            std::vector<std::string> pins = cell.inputs;
            pins.insert(pins.end(), cell.outputs.begin(), cell.outputs.end());
            cell.test_cell.signal_type = pin_words(*types, "signal_type", signal_types, pins, cell, file);
        }
        if (auto *arcs = t["arc"].as_array()) {
            for (auto &item : *arcs) {
                auto *arc_table = item.as_table();
                if (!arc_table)
                    throw InputError(where(file, item) + ": [[arc]] is not a table");
                ArcSpec arc;
                arc.pin = need(*arc_table, "pin", file);
                arc.related_pin = need(*arc_table, "related_pin", file);
                arc.timing_type = need(*arc_table, "timing_type", file);
                arc.timing_sense = need(*arc_table, "timing_sense", file);
                arc.when = (*arc_table)["when"].value_or(std::string());
                auto *edges = (*arc_table)["edges"].as_array();
                if (!edges || edges->empty())
                    throw InputError(where(file, *arc_table) + ": arc has no edges");
                for (auto &edge_node : *edges) {
                    auto *edge_table = edge_node.as_table();
                    if (!edge_table)
                        throw InputError(where(file, edge_node) + ": edge is not a table");
                    EdgeSpec edge;
                    edge.output = need(*edge_table, "output", file);
                    edge.input = need(*edge_table, "input", file);
                    for (auto *value : {&edge.output, &edge.input})
                        if (*value != "rise" && *value != "fall")
                            throw InputError(where(file, *edge_table) + ": edge '" + *value + "' is not rise or fall");
                    auto *states = (*edge_table)["states"].as_array();
                    if (!states || states->empty())
                        throw InputError(where(file, *edge_table) + ": edge has no states");
                    for (auto &state : *states) {
                        toml::table holder;
                        holder.insert("s", *state.as_array());
                        edge.states.push_back(stimulus(toml::node_view<const toml::node>(holder["s"].node()), "states", *edge_table, file));
                    }
                    arc.edges.push_back(edge);
                }
                cell.arcs.push_back(arc);
            }
        }
        if (auto *energies = t["input_energy"].as_array()) {
            for (auto &item : *energies) {
                auto *energy_table = item.as_table();
                if (!energy_table)
                    throw InputError(where(file, item) + ": [[input_energy]] is not a table");
                InputEnergySpec energy;
                energy.pin = need(*energy_table, "pin", file);
                energy.when = need(*energy_table, "when", file);
                energy.rise = stimulus((*energy_table)["rise"], "rise", *energy_table, file);
                energy.fall = stimulus((*energy_table)["fall"], "fall", *energy_table, file);
                cell.input_energy.push_back(energy);
            }
        }
        if (auto *leakages = t["leakage"].as_array()) {
            for (auto &item : *leakages) {
                auto *leakage_table = item.as_table();
                if (!leakage_table)
                    throw InputError(where(file, item) + ": [[leakage]] is not a table");
                cell.leakage.push_back({need(*leakage_table, "when", file),
                                        stimulus((*leakage_table)["steps"], "steps", *leakage_table, file)});
            }
        }
        if (auto *constraints = t["constraint"].as_array()) {
            for (auto &item : *constraints) {
                auto *constraint_table = item.as_table();
                if (!constraint_table)
                    throw InputError(where(file, item) + ": [[constraint]] is not a table");
                ConstraintSpec constraint;
                constraint.pin = need(*constraint_table, "pin", file);
                constraint.related_pin = need(*constraint_table, "related_pin", file);
                constraint.timing_type = need(*constraint_table, "timing_type", file);
                constraint.output = need(*constraint_table, "output", file);
                try {
                    related_edge(constraint.timing_type);
                } catch (const InputError &error) {
                    throw InputError(where(file, *constraint_table) + ": " + error.what());
                }
                if (constraint.timing_type == "min_pulse_width" && constraint.related_pin != constraint.pin)
                    throw InputError(where(file, *constraint_table) + ": a pulse width is related to its own pin");
                if (constraint.timing_type != "min_pulse_width" && constraint.related_pin == constraint.pin)
                    throw InputError(where(file, *constraint_table) + ": " + constraint.timing_type
                                     + " needs a related pin other than " + constraint.pin);
                for (auto *pin : {&constraint.pin, &constraint.related_pin})
                    if (std::find(cell.inputs.begin(), cell.inputs.end(), *pin) == cell.inputs.end())
                        throw InputError(where(file, *constraint_table) + ": '" + *pin + "' is not an input");
                if (std::find(cell.outputs.begin(), cell.outputs.end(), constraint.output) == cell.outputs.end())
                    throw InputError(where(file, *constraint_table) + ": '" + constraint.output + "' is not an output");
                if (auto node = (*constraint_table)["delay_from"]) {
                    auto text = node.value<std::string>();
                    if (!text)
                        throw InputError(where(file, *node.node()) + ": 'delay_from' is not a string");
                    constraint.delay_from = delay_start(*text, constraint, where(file, *node.node()));
                }
                auto *edges = (*constraint_table)["edges"].as_array();
                if (!edges || edges->empty())
                    throw InputError(where(file, *constraint_table) + ": constraint has no edges");
                for (auto &edge_node : *edges) {
                    auto *edge_table = edge_node.as_table();
                    if (!edge_table)
                        throw InputError(where(file, edge_node) + ": edge is not a table");
                    ConstraintEdgeSpec edge;
                    edge.edge = need(*edge_table, "edge", file);
                    if (edge.edge != "rise" && edge.edge != "fall")
                        throw InputError(where(file, *edge_table) + ": edge '" + edge.edge + "' is not rise or fall");
                    for (auto &other : constraint.edges)
                        if (other.edge == edge.edge)
                            throw InputError(where(file, *edge_table) + ": edge " + edge.edge + " is given twice");
                    auto *states = (*edge_table)["states"].as_array();
                    if (!states || states->empty())
                        throw InputError(where(file, *edge_table) + ": edge has no states");
                    auto read_states = [&](const toml::array &list, const char *key) {
                        for (auto &state : list) {
                            if (!state.as_array())
                                throw InputError(where(file, state) + ": a state is not a list of steps");
                            toml::table holder;
                            holder.insert("s", *state.as_array());
                            edge.states.push_back(
                                stimulus(toml::node_view<const toml::node>(holder["s"].node()), key, *edge_table, file));
                        }
                    };
                    read_states(*states, "states");

                    // switching states follow the still ones, so a still state keeps its index
                    if (auto node = (*edge_table)["switching"]) {
                        auto *switching = node.as_array();
                        if (!switching || switching->empty())
                            throw InputError(where(file, *edge_table) + ": 'switching' must be a list of states");
                        if (constraint.timing_type.rfind("hold_", 0) != 0)
                            throw InputError(where(file, *edge_table) + ": switching states belong to a hold check, not "
                                             + constraint.timing_type);
                        if (!constraint.delay_from)
                            throw InputError(where(file, *edge_table)
                                             + ": switching states need the constraint's 'delay_from'");
                        read_states(*switching, "switching");
                        edge.switching = switching->size();
                    }
                    constraint.edges.push_back(edge);
                }
                cell.constraints.push_back(constraint);
            }
        }

        for (auto &arc : cell.arcs)
            for (auto &edge : arc.edges)
                for (auto &state : edge.states)
                    check_stimulus(cell, state, file);
        for (auto &energy : cell.input_energy) {
            check_stimulus(cell, energy.rise, file);
            check_stimulus(cell, energy.fall, file);
        }
        for (auto &leakage : cell.leakage)
            check_stimulus(cell, leakage.steps, file);
        for (auto &constraint : cell.constraints)
            for (auto &edge : constraint.edges)
                for (auto &state : edge.states)
                    check_stimulus(cell, state, file);
        specs[cell.name] = cell;
    }
    return specs;
}

CellSpec load_cell_spec(const Config &config, const std::string &cell)
{
    auto specs = read_cell_specs(config.cell_functions);
    auto found = specs.find(cell);
    if (found == specs.end())
        throw InputError(config.cell_functions.string() + ": no entry for cell " + cell);
    return found->second;
}

}
