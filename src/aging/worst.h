#pragma once

#include <string>
#include <utility>
#include <vector>

#include "characterise/tables.h"

namespace haste {

// a single build state may exceed the envelope corner by this much before its arc is pending
constexpr double margin_bound_fraction = 0.05;
constexpr double margin_bound_floor = 2e-3; // ns

struct WorstValue {
    std::string state;
    double value = 0;
};

// the largest value and its state; ties keep the first state of the list
WorstValue worst_value(const std::vector<std::pair<std::string, double>> &values);

struct EntryFigure {
    double slew = 0;     // ns
    double load = 0;     // pF
    double size = 0;     // ns
    double percent = 0;
    std::string state;
    double bound = 0;    // ns, for margins over the envelope corner
};

// one delay or transition table of one arc, over the build states
struct TableMargin {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string when;
    std::string table;
    int entries = 0;
    // each state's count of entries at which it gives the largest value
    std::vector<std::pair<std::string, int>> worst_entries;
    // largest margin of a single state over the envelope corner, in ns, and the largest in percent
    EntryFigure largest;
    EntryFigure largest_percent;
    // entries whose margin exceeds the larger of the fraction and the floor
    std::vector<EntryFigure> over_bound;
    // entries of the envelope corner below the fresh base, as aged less fresh
    std::vector<EntryFigure> below_fresh;
};

std::vector<TableMargin> state_margins(const CellTables &base, const CellTables &envelope,
                                       const std::vector<std::pair<std::string, CellTables>> &states);

// largest difference between two sets of delay and transition tables of the same arcs and grids, ns
double largest_difference(const CellTables &first, const CellTables &second);

}
