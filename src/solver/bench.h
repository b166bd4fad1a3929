#pragma once

#include <map>
#include <string>

#include "characterise/deck.h"
#include "solver/circuit.h"

namespace haste::solver {

// the stimulus of one deck point: the deck's sources, loads and .nodeset with haste_ramp and haste_cload set
struct Bench {
    double vdd = 0;
    std::map<std::string, Pwl> inputs;
    std::map<std::string, double> loads;              // F on every output port
    std::map<std::string, double> nodeset;            // V
};

// one point of a deck that frame.fill(title, drive, loaded_output, ramp, load, points) writes; load in F
Bench bench_of(const DeckFrame &frame, const Drive &drive, const std::string &loaded_output, double ramp, double load);

// the pwl(...) of a source line, each {t+haste_ramp} taken as t + ramp
Pwl read_pwl(const std::string &text, double ramp);

// the cell with its supplies, sources, loads and nodeset
Circuit testbench(const Bench &bench, const std::string &subckt, const std::string &cell, const DeviceFactory &factory);

}
