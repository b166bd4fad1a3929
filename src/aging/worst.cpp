#include "aging/worst.h"
#include "core/error.h"

#include <algorithm>
#include <cmath>

namespace haste {

namespace {

const char *const timing_tables[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

std::string describe(const ArcData &arc)
{
    std::string text = arc.pin + " from " + arc.related_pin + " (" + arc.timing_type + ")";
    if (!arc.when.empty())
        text += " when " + arc.when;
    return text;
}

const ArcData &matching_arc(const CellTables &tables, const ArcData &arc)
{
    for (auto &candidate : tables.arcs)
        if (candidate.pin == arc.pin && candidate.related_pin == arc.related_pin
            && candidate.timing_type == arc.timing_type && candidate.when == arc.when)
            return candidate;
    throw InputError(tables.cell + " at " + tables.corner + " has no arc " + describe(arc));
}

const Table2 &matching_table(const CellTables &tables, const ArcData &arc, const std::string &name, const Table2 &shape)
{
    const ArcData &found = matching_arc(tables, arc);
    auto table = found.tables.find(name);
    if (table == found.tables.end())
        throw InputError(tables.cell + " at " + tables.corner + ": arc " + describe(arc) + " has no " + name);
    if (table->second.index1 != shape.index1 || table->second.index2 != shape.index2)
        throw InputError(tables.cell + " at " + tables.corner + ": " + name + " of arc " + describe(arc)
                         + " is on another grid");
    return table->second;
}

}

WorstValue worst_value(const std::vector<std::pair<std::string, double>> &values)
{
    if (values.empty())
        throw InputError("no states to take the worst value over");
    WorstValue worst{values.front().first, values.front().second};
    for (auto &[state, value] : values) {
        if (!std::isfinite(value))
            throw InputError("state " + state + " has no finite value");
        if (value > worst.value)
            worst = {state, value};
    }
    return worst;
}

std::vector<TableMargin> state_margins(const CellTables &base, const CellTables &envelope,
                                       const std::vector<std::pair<std::string, CellTables>> &states)
{
    if (states.empty())
        throw InputError(envelope.cell + ": no build states to compare with the envelope corner");

    std::vector<TableMargin> margins;
    for (auto &arc : envelope.arcs) {
        for (const char *name : timing_tables) {
            auto found = arc.tables.find(name);
            if (found == arc.tables.end())
                continue;
            const Table2 &aged = found->second;
            const Table2 &fresh = matching_table(base, arc, name, aged);
            std::vector<const Table2 *> per_state;
            for (auto &[state, tables] : states)
                per_state.push_back(&matching_table(tables, arc, name, aged));

            TableMargin margin;
            margin.pin = arc.pin;
            margin.related_pin = arc.related_pin;
            margin.timing_type = arc.timing_type;
            margin.when = arc.when;
            margin.table = name;
            for (auto &[state, tables] : states)
                margin.worst_entries.emplace_back(state, 0);
            margin.largest.size = -HUGE_VAL;
            margin.largest_percent.percent = -HUGE_VAL;

            for (size_t i = 0; i < aged.index1.size(); ++i)
                for (size_t j = 0; j < aged.index2.size(); ++j) {
                    double corner_value = aged.at(i, j);
                    std::vector<std::pair<std::string, double>> values;
                    for (size_t k = 0; k < states.size(); ++k)
                        values.emplace_back(states[k].first, per_state[k]->at(i, j));
                    WorstValue worst = worst_value(values);
                    for (auto &[state, count] : margin.worst_entries)
                        if (state == worst.state)
                            ++count;

                    // over the envelope corner
                    EntryFigure entry{aged.index1[i], aged.index2[j], worst.value - corner_value, 0, worst.state};
                    entry.percent = 100 * entry.size / std::fabs(corner_value);
                    entry.bound = std::max(margin_bound_fraction * std::fabs(corner_value), margin_bound_floor);
                    if (entry.size > margin.largest.size)
                        margin.largest = entry;
                    if (entry.percent > margin.largest_percent.percent)
                        margin.largest_percent = entry;
                    if (entry.size > entry.bound)
                        margin.over_bound.push_back(entry);

                    // below the fresh base
                    double fresh_value = fresh.at(i, j);
                    if (corner_value < fresh_value)
                        margin.below_fresh.push_back({aged.index1[i], aged.index2[j], corner_value - fresh_value,
                                                      100 * (corner_value - fresh_value) / std::fabs(fresh_value), "", 0});
                    ++margin.entries;
                }
            margins.push_back(margin);
        }
    }
    return margins;
}

double largest_difference(const CellTables &first, const CellTables &second)
{
    if (first.arcs.size() != second.arcs.size())
        throw InputError(first.cell + ": " + first.corner + " and " + second.corner + " have different arcs");
    double largest = 0;
    for (auto &arc : first.arcs)
        for (const char *name : timing_tables) {
            auto found = arc.tables.find(name);
            if (found == arc.tables.end())
                continue;
            const Table2 &other = matching_table(second, arc, name, found->second);
            for (size_t i = 0; i < other.index1.size(); ++i)
                for (size_t j = 0; j < other.index2.size(); ++j)
                    largest = std::max(largest, std::fabs(found->second.at(i, j) - other.at(i, j)));
        }
    return largest;
}

}
