#include "characterise/tables.h"
#include "core/error.h"
#include "core/json_file.h"

namespace haste {

const PinData &CellTables::pin(const std::string &name) const
{
    for (auto &entry : pins)
        if (entry.name == name)
            return entry;
    throw InputError("tables of " + cell + " at " + corner + " have no pin " + name);
}

const ArcData &CellTables::arc(const std::string &pin, const std::string &related_pin,
                               const std::string &timing_type) const
{
    for (auto &data : arcs)
        if (data.pin == pin && data.related_pin == related_pin && data.timing_type == timing_type)
            return data;
    throw InputError("tables of " + cell + " at " + corner + " have no arc " + related_pin + " to " + pin + " ("
                     + timing_type + ")");
}

void ConstraintTable::check() const
{
    if (index1.empty())
        throw InputError("constraint table has no index_1");
    for (auto *axis : {&index1, &index2})
        for (size_t i = 1; i < axis->size(); ++i)
            if (!((*axis)[i] > (*axis)[i - 1]))
                throw InputError("constraint table index is not increasing");
    size_t columns = pulse() ? 1 : index2.size();
    if (values.size() != index1.size() || state.size() != index1.size())
        throw InputError("constraint table has " + std::to_string(values.size()) + " rows for "
                         + std::to_string(index1.size()) + " index_1 points");
    for (size_t i = 0; i < values.size(); ++i)
        if (values[i].size() != columns || state[i].size() != columns)
            throw InputError("constraint table row has " + std::to_string(values[i].size()) + " values for "
                             + std::to_string(columns) + " columns");

    if (state_values.empty())
        throw InputError("constraint table keeps no values per stimulus state");
    for (auto &own : state_values) {
        if (own.size() != index1.size())
            throw InputError("constraint table state has " + std::to_string(own.size()) + " rows for "
                             + std::to_string(index1.size()) + " index_1 points");
        for (auto &row : own)
            if (row.size() != columns)
                throw InputError("constraint table state row has " + std::to_string(row.size()) + " values for "
                                 + std::to_string(columns) + " columns");
    }
    for (size_t i = 0; i < values.size(); ++i)
        for (size_t j = 0; j < columns; ++j) {
            int chosen = state[i][j];
            if (chosen < 0 || static_cast<size_t>(chosen) >= state_values.size())
                throw InputError("constraint table names state " + std::to_string(chosen) + " but keeps "
                                 + std::to_string(state_values.size()));
            if (state_values[chosen][i][j] != values[i][j])
                throw InputError("constraint table value " + std::to_string(values[i][j]) + " is not that of its state "
                                 + std::to_string(chosen));
        }
}

void to_json(nlohmann::json &json, const CellTables &tables)
{
    json["cell"] = tables.cell;
    json["corner"] = tables.corner;
    json["method"] = tables.method;
    json["transients"] = tables.transients;
    json["pins"] = nlohmann::json::array();
    for (auto &pin : tables.pins)
        json["pins"].push_back({{"name", pin.name}, {"direction", pin.direction},
                                {"rise_capacitance", pin.rise_capacitance},
                                {"fall_capacitance", pin.fall_capacitance}});
    json["arcs"] = nlohmann::json::array();
    for (auto &arc : tables.arcs)
        json["arcs"].push_back({{"pin", arc.pin}, {"related_pin", arc.related_pin},
                                {"timing_type", arc.timing_type}, {"timing_sense", arc.timing_sense},
                                {"when", arc.when}, {"tables", arc.tables}, {"energy", arc.energy},
                                {"side_state", arc.side_state}, {"grid_chosen_by", arc.grid_chosen_by}});
    json["input_energy"] = nlohmann::json::array();
    for (auto &entry : tables.input_energy)
        json["input_energy"].push_back({{"pin", entry.pin}, {"when", entry.when}, {"index", entry.index},
                                        {"rise_energy", entry.rise_energy}, {"fall_energy", entry.fall_energy}});
    json["leakage"] = nlohmann::json::array();
    for (auto &state : tables.leakage)
        json["leakage"].push_back({{"when", state.when}, {"power", state.power}});
    json["constraints"] = nlohmann::json::array();
    for (auto &constraint : tables.constraints) {
        nlohmann::json entry = {{"pin", constraint.pin}, {"related_pin", constraint.related_pin},
                                {"timing_type", constraint.timing_type}, {"corner", constraint.corner}};
        entry["tables"] = nlohmann::json::object();
        for (auto &[name, table] : constraint.tables)
            entry["tables"][name] = {{"index_1", table.index1}, {"index_2", table.index2},
                                     {"values", table.values}, {"state", table.state},
                                     {"state_values", table.state_values}};
        json["constraints"].push_back(entry);
    }
    json["constraint_transients"] = tables.constraint_transients;
    json["predicted_brackets"] = tables.predicted_brackets;
    json["held_brackets"] = tables.held_brackets;
}

void from_json(const nlohmann::json &json, CellTables &tables)
{
    try {
        tables.cell = json.at("cell");
        tables.corner = json.at("corner");
        tables.method = json.at("method");
        tables.transients = json.at("transients");
        for (auto &pin : json.at("pins"))
            tables.pins.push_back({pin.at("name"), pin.at("direction"), pin.at("rise_capacitance"),
                                   pin.at("fall_capacitance")});
        for (auto &arc : json.at("arcs")) {
            ArcData data;
            data.pin = arc.at("pin");
            data.related_pin = arc.at("related_pin");
            data.timing_type = arc.at("timing_type");
            data.timing_sense = arc.at("timing_sense");
            data.when = arc.at("when");
            data.tables = arc.at("tables").get<std::map<std::string, Table2>>();
            data.energy = arc.at("energy").get<std::map<std::string, Table2>>();
            data.side_state = arc.at("side_state").get<std::map<std::string, std::vector<std::vector<int>>>>();
            // files written before the solver chose grids say nothing of it
            if (arc.contains("grid_chosen_by"))
                data.grid_chosen_by = arc.at("grid_chosen_by").get<std::map<std::string, std::string>>();
            tables.arcs.push_back(data);
        }
        for (auto &entry : json.at("input_energy"))
            tables.input_energy.push_back({entry.at("pin"), entry.at("when"),
                                           entry.at("index").get<std::vector<double>>(),
                                           entry.at("rise_energy").get<std::vector<double>>(),
                                           entry.at("fall_energy").get<std::vector<double>>()});
        for (auto &state : json.at("leakage"))
            tables.leakage.push_back({state.at("when"), state.at("power")});
        // files written before the constraints were built have none
        if (json.contains("constraints")) {
            for (auto &entry : json.at("constraints")) {
                ConstraintData constraint;
                constraint.pin = entry.at("pin");
                constraint.related_pin = entry.at("related_pin");
                constraint.timing_type = entry.at("timing_type");
                constraint.corner = entry.at("corner");
                for (auto &[name, table] : entry.at("tables").items()) {
                    ConstraintTable read;
                    read.index1 = table.at("index_1").get<std::vector<double>>();
                    read.index2 = table.at("index_2").get<std::vector<double>>();
                    read.values = table.at("values").get<std::vector<std::vector<double>>>();
                    read.state = table.at("state").get<std::vector<std::vector<int>>>();
                    read.state_values = table.at("state_values").get<std::vector<std::vector<std::vector<double>>>>();
                    read.check();
                    constraint.tables[name] = read;
                }
                tables.constraints.push_back(constraint);
            }
            tables.constraint_transients = json.at("constraint_transients");
            tables.predicted_brackets = json.at("predicted_brackets");
            tables.held_brackets = json.at("held_brackets");
        }
    } catch (const nlohmann::json::exception &error) {
        throw InputError(std::string("garbled tables file: ") + error.what());
    }
}

fs::path tables_file(const Config &config, const std::string &corner, const std::string &cell)
{
    return (config.tables.empty() ? config.build / "tables" : config.tables) / corner / (cell + ".json");
}

CellTables load_tables(const Config &config, const std::string &corner, const std::string &cell)
{
    fs::path file = tables_file(config, corner, cell);
    try {
        return read_json(file).get<CellTables>();
    } catch (const InputError &error) {
        throw InputError(file.string() + ": " + error.what());
    }
}

void save_tables(const Config &config, const CellTables &tables)
{
    write_json(tables_file(config, tables.corner, tables.cell), tables);
}

}
