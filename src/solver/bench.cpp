#include "solver/bench.h"
#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <sstream>

namespace haste::solver {

namespace {

std::string upper(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

double pwl_number(const std::string &word, double ramp)
{
    const std::string shifted = "+haste_ramp}";
    if (word.size() > shifted.size() + 1 && word.front() == '{'
        && word.compare(word.size() - shifted.size(), shifted.size(), shifted) == 0)
        return spice_value(word.substr(1, word.size() - shifted.size() - 1)) + ramp;
    return spice_value(word);
}

}

Pwl read_pwl(const std::string &text, double ramp)
{
    std::string folded = lower(text);
    size_t open = folded.find("pwl(");
    size_t close = folded.find(')', open == std::string::npos ? 0 : open);
    if (open == std::string::npos || close == std::string::npos)
        throw InputError("'" + text + "' holds no pwl(...)");
    std::vector<std::string> words = split_words(text.substr(open + 4, close - open - 4));
    if (words.empty() || words.size() % 2 != 0)
        throw InputError("'" + text + "' needs pairs of time and value");
    Pwl wave;
    for (size_t k = 0; k < words.size(); k += 2)
        wave.points.emplace_back(pwl_number(words[k], ramp), pwl_number(words[k + 1], ramp));
    return wave;
}

Bench bench_of(const DeckFrame &frame, const Drive &drive, const std::string &loaded_output, double ramp, double load)
{
    Bench bench;
    bench.vdd = frame.vdd;

    // sources: V<pin> <pin> 0 pwl(...)
    std::istringstream in(drive.sources);
    std::string line;
    while (std::getline(in, line)) {
        std::vector<std::string> words = split_words(trim(line));
        if (words.empty())
            continue;
        if (words.size() < 4 || words[2] != "0")
            throw InputError("source line '" + line + "' is not a grounded pwl source");
        bench.inputs[words[1]] = read_pwl(line, ramp);
    }
    for (auto &[pin, level] : drive.levels)
        if (!bench.inputs.count(pin))
            throw InputError(frame.cell + ": the drive sets " + pin + " but has no source for it");

    // loads as DeckFrame::fill places them
    for (auto &port : frame.ports) {
        bool output = upper(port) != "VDD" && upper(port) != "VSS" && drive.levels.count(port) == 0;
        if (!output)
            continue;
        bench.loads[port] = loaded_output.empty() || port == loaded_output ? load : frame.other_load * 1e-12;
    }

    if (drive.state)
        for (auto &[net, level] : drive.state->nodeset)
            bench.nodeset[net] = level * frame.vdd;
    return bench;
}

Circuit testbench(const Bench &bench, const std::string &subckt, const std::string &cell, const DeviceFactory &factory)
{
    Circuit circuit;
    CellNetlist netlist = add_cell(circuit, subckt, cell, factory);
    for (auto &port : netlist.ports) {
        if (upper(port) == "VDD")
            circuit.drive(port, {{{0.0, bench.vdd}}});
        else if (upper(port) == "VSS")
            circuit.drive(port, {{{0.0, 0.0}}});
    }
    for (auto &[pin, wave] : bench.inputs) {
        if (std::find(netlist.ports.begin(), netlist.ports.end(), pin) == netlist.ports.end())
            throw InputError(cell + ": the stimulus drives " + pin + ", which is not a port");
        circuit.drive(pin, wave);
    }
    for (auto &[port, farads] : bench.loads)
        circuit.add_capacitor(port, "0", farads);
    for (auto &[net, volts] : bench.nodeset) {
        if (!circuit.index.count(net))
            throw InputError(cell + ": nodeset names " + net + ", which is not a net of the cell");
        circuit.set_nodeset(net, volts);
    }
    return circuit;
}

}
