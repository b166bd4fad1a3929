#include "characterise/state.h"
#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <functional>
#include <set>
#include <sstream>

namespace haste {

namespace {

bool supply(const std::string &net) { return net == "VDD" || net == "VSS"; }

bool contains(const std::vector<std::string> &list, const std::string &item)
{
    return std::find(list.begin(), list.end(), item) != list.end();
}

std::string describe(const Stimulus &steps)
{
    std::string text;
    for (auto &step : steps) {
        std::string words;
        for (auto &[pin, level] : step)
            words += (words.empty() ? "" : " ") + pin + "=" + std::to_string(level);
        text += (text.empty() ? "" : ", then ") + words;
    }
    return text;
}

// a device conducts for sure (1), may conduct (-1) or is off (0)
int conducts(const Device &device, int gate)
{
    if (gate < 0)
        return -1;
    return device.pmos ? gate == 0 : gate == 1;
}

int level_of(const std::map<std::string, int> &levels, const std::string &net)
{
    if (net == "VDD")
        return 1;
    if (net == "VSS")
        return 0;
    auto found = levels.find(net);
    return found == levels.end() ? -1 : found->second;
}

// next level of a net from the rails and driven inputs that it reaches through the channels
int evaluate(const CellNetlist &cell, const std::map<std::string, int> &levels, const std::set<std::string> &fixed,
             const std::string &net)
{
    std::set<int> possible;
    bool driven = false;
    for (bool sure : {true, false}) {
        std::set<std::string> seen = {net};
        std::vector<std::string> open = {net};
        while (!open.empty()) {
            std::string at = open.back();
            open.pop_back();
            for (auto &device : cell.devices) {
                int on = conducts(device, level_of(levels, device.gate));
                if (on == 0 || (sure && on != 1))
                    continue;
                std::string other;
                if (device.drain == at)
                    other = device.source;
                else if (device.source == at)
                    other = device.drain;
                else
                    continue;
                if (!seen.insert(other).second)
                    continue;
                if (supply(other) || fixed.count(other)) {
                    int value = level_of(levels, other);
                    if (sure)
                        driven = true;
                    else
                        possible.insert(value);
                    continue;
                }
                open.push_back(other);
            }
        }
    }
    // an undriven net keeps its charge
    if (!driven)
        possible.insert(level_of(levels, net));
    if (possible.size() == 1 && *possible.begin() >= 0)
        return *possible.begin();
    return -1;
}

}

std::vector<std::string> stack_nets(const CellNetlist &cell)
{
    std::vector<std::string> gates = cell.gate_nets();
    std::vector<std::string> stack;
    for (auto &net : cell.nets())
        if (!contains(cell.ports, net) && !contains(gates, net))
            stack.push_back(net);
    return stack;
}

std::map<std::string, std::vector<std::string>> stage_outputs(const CellNetlist &cell)
{
    std::vector<std::string> stack = stack_nets(cell);
    std::map<std::string, std::vector<std::string>> outputs;
    for (auto &gate : cell.gate_nets()) {
        if (supply(gate))
            continue;
        std::vector<std::string> &found = outputs[gate];
        for (auto &device : cell.devices) {
            if (device.gate != gate)
                continue;
            std::set<std::string> seen;
            std::vector<std::string> open = {device.drain, device.source};
            while (!open.empty()) {
                std::string net = open.back();
                open.pop_back();
                if (supply(net) || !seen.insert(net).second)
                    continue;
                if (!contains(stack, net)) {
                    if (!contains(found, net))
                        found.push_back(net);
                    continue;
                }
                for (auto &other : cell.devices) {
                    if (other.drain == net)
                        open.push_back(other.source);
                    else if (other.source == net)
                        open.push_back(other.drain);
                }
            }
        }
    }
    return outputs;
}

std::vector<StorageLoop> storage_loops(const CellNetlist &cell)
{
    std::map<std::string, std::vector<std::string>> edges = stage_outputs(cell);
    std::vector<std::string> order = cell.nets();

    // strongly connected components (Tarjan)
    std::map<std::string, int> index, low;
    std::set<std::string> on_stack;
    std::vector<std::string> stack;
    std::vector<std::vector<std::string>> components;
    int counter = 0;
    std::function<void(const std::string &)> visit = [&](const std::string &net) {
        index[net] = low[net] = counter++;
        stack.push_back(net);
        on_stack.insert(net);
        auto found = edges.find(net);
        if (found != edges.end())
            for (auto &next : found->second) {
                if (!index.count(next)) {
                    visit(next);
                    low[net] = std::min(low[net], low[next]);
                } else if (on_stack.count(next)) {
                    low[net] = std::min(low[net], index[next]);
                }
            }
        if (low[net] != index[net])
            return;
        std::vector<std::string> component;
        std::string member;
        do {
            member = stack.back();
            stack.pop_back();
            on_stack.erase(member);
            component.push_back(member);
        } while (member != net);
        components.push_back(component);
    };
    for (auto &net : order)
        if (!index.count(net))
            visit(net);

    std::vector<StorageLoop> loops;
    for (auto &component : components) {
        if (component.size() < 2)
            continue;
        StorageLoop loop;
        for (auto &net : order)
            if (contains(component, net))
                loop.nets.push_back(net);
        loop.node = loop.nets.front();
        for (auto &next : edges.at(loop.node))
            if (contains(loop.nets, next)) {
                loop.driven = next;
                break;
            }
        loops.push_back(loop);
    }
    std::sort(loops.begin(), loops.end(), [&](const StorageLoop &a, const StorageLoop &b) {
        return std::find(order.begin(), order.end(), a.node) < std::find(order.begin(), order.end(), b.node);
    });
    return loops;
}

std::map<std::string, int> switch_levels(const CellNetlist &cell, const Stimulus &steps)
{
    std::vector<std::string> nets = cell.nets();
    std::set<std::string> fixed;
    std::map<std::string, int> levels;
    for (auto &net : nets)
        levels[net] = -1;

    std::set<std::string> looped;
    for (auto &loop : storage_loops(cell))
        looped.insert(loop.nets.begin(), loop.nets.end());
    std::vector<std::string> open_nets, loop_nets;
    for (auto &net : nets)
        (looped.count(net) ? loop_nets : open_nets).push_back(net);

    // one synchronous round over the given nets; true when a level changed
    auto round = [&](const std::vector<std::string> &which) {
        std::map<std::string, int> next;
        for (auto &net : which)
            if (!fixed.count(net))
                next[net] = evaluate(cell, levels, fixed, net);
        bool changed = false;
        for (auto &[net, level] : next)
            if (levels[net] != level) {
                levels[net] = level;
                changed = true;
            }
        return changed;
    };

    const int limit = 4 * static_cast<int>(nets.size()) + 8;
    for (size_t k = 0; k < steps.size(); ++k) {
        for (auto &[pin, level] : steps[k]) {
            if (!contains(cell.ports, pin) || supply(pin))
                throw InputError(cell.name + ": a step sets " + pin + ", which is not a signal port");
            fixed.insert(pin);
            levels[pin] = level;
        }
        // the nets outside the loops settle first, so that a clock's true and inverted phases never overlap
        bool settled = false;
        for (int outer = 0; outer < limit && !settled; ++outer) {
            bool changed = false;
            for (int inner = 0; inner < limit && round(open_nets); ++inner)
                changed = true;
            if (round(loop_nets))
                changed = true;
            settled = !changed;
        }
        if (!settled)
            throw InputError(cell.name + ": the levels do not settle after step " + std::to_string(k + 1) + " of "
                             + describe(steps));
    }
    return levels;
}

OperatingState operating_state(const CellNetlist &cell, const std::vector<std::string> &outputs, const Stimulus &steps)
{
    std::map<std::string, int> levels = switch_levels(cell, steps);
    OperatingState state;
    state.text = describe(steps);
    for (auto &step : steps)
        for (auto &[pin, level] : step)
            state.inputs[pin] = level;

    auto need = [&](const std::string &net) {
        int level = level_of(levels, net);
        if (level < 0)
            throw InputError(cell.name + ": the steps " + state.text + " leave " + net + " unknown");
        return level;
    };
    for (auto &net : cell.gate_nets())
        if (!supply(net) && !state.inputs.count(net))
            state.expected[net] = need(net);
    for (auto &net : outputs)
        state.expected[net] = need(net);
    for (auto &loop : storage_loops(cell))
        for (auto &net : loop.nets)
            state.nodeset[net] = need(net);
    return state;
}

CellNetlist netlist_of(const std::string &subckt, const std::string &cell, std::map<std::string, double> *shifts)
{
    // VBTI_<device> a b: the device's gate is whichever end is not the cell's own net
    std::vector<std::vector<std::string>> sources;
    std::ostringstream devices;
    std::istringstream in(subckt);
    std::string line;
    while (std::getline(in, line)) {
        std::vector<std::string> words = split_words(trim(line));
        if (!words.empty() && words[0].rfind("VBTI_", 0) == 0) {
            if (words.size() < 3)
                throw InputError("subcircuit " + cell + ": source line '" + line + "' has no nets");
            sources.push_back(words);
            continue;
        }
        devices << line << "\n";
    }
    std::map<std::string, CellNetlist> found = parse_subckts(devices.str(), "subcircuit of " + cell, {cell});
    auto entry = found.find(cell);
    if (entry == found.end())
        throw InputError("the subcircuit text holds no .subckt " + cell);
    CellNetlist netlist = entry->second;
    netlist.subckt = subckt;
    for (auto &words : sources) {
        std::string name = words[0].substr(5);
        bool folded = false;
        for (auto &device : netlist.devices) {
            if (device.name != name)
                continue;
            // the inner end is the device's own gate, and the channel sees the inner voltage
            double inner_above_outer = 1;
            if (device.gate == words[1]) {
                device.gate = words[2];
            } else if (device.gate == words[2]) {
                device.gate = words[1];
                inner_above_outer = -1;
            } else {
                break;
            }
            folded = true;
            if (shifts) {
                size_t at = words.size() > 4 && lower(words[3]) == "dc" ? 4 : 3;
                if (words.size() <= at)
                    throw InputError("subcircuit " + cell + ": " + words[0] + " has no value");
                inner_above_outer *= spice_value(words[at]);
                (*shifts)[name] = device.pmos ? inner_above_outer : -inner_above_outer;
            }
        }
        if (!folded)
            throw InputError("subcircuit " + cell + ": " + words[0] + " is not in series with the gate of " + name);
    }
    return netlist;
}

std::map<std::string, double> gate_shifts(const std::string &subckt, const std::string &cell)
{
    std::map<std::string, double> shifts;
    netlist_of(subckt, cell, &shifts);
    return shifts;
}

std::string probe_of(const CellNetlist &cell, const std::string &net)
{
    return contains(cell.ports, net) ? "v(" + lower(net) + ")" : "v(x1." + lower(net) + ")";
}

std::string nodeset_line(const CellNetlist &cell, const OperatingState &state, double vdd)
{
    if (state.nodeset.empty())
        return "";
    std::string line = ".nodeset";
    for (auto &[net, level] : state.nodeset)
        line += " " + probe_of(cell, net) + "=" + spice_number(level * vdd);
    return line + "\n";
}

std::string state_measures(const CellNetlist &cell, const OperatingState &state, size_t point,
                           std::vector<std::string> &names, bool transient)
{
    std::ostringstream out;
    size_t k = 0;
    for (auto &entry : state.expected) {
        std::string name = "s" + std::to_string(point) + "n" + std::to_string(k++);
        if (transient)
            out << "meas tran " << name << " find " << probe_of(cell, entry.first) << " at=0\n";
        else
            out << "let " << name << " = " << probe_of(cell, entry.first) << "\n";
        names.push_back(name);
    }
    return out.str();
}

void check_state(const OperatingState &state, const Measurement &values, size_t point, double vdd,
                 const std::string &label)
{
    std::string missed;
    size_t k = 0;
    for (auto &[net, level] : state.expected) {
        double voltage = values.at("s" + std::to_string(point) + "n" + std::to_string(k++));
        double distance = level ? vdd - voltage : voltage;
        if (!(distance <= 0.1 * vdd))
            missed += (missed.empty() ? "" : ", ") + net + " at " + spice_number(voltage) + " V for "
                      + (level ? "1" : "0");
    }
    if (!missed.empty())
        throw RunError(label + ": " + missed + " at the operating point, not within 10% of the rail, with "
                       + state.text);
}

}
