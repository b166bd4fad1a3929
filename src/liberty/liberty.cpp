#include "liberty/liberty.h"
#include "core/error.h"
#include "constraints/constrain.h"
#include "core/text.h"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>

namespace haste {

namespace {

std::string quoted_list(const std::vector<double> &values)
{
    std::string text = "\"";
    for (size_t i = 0; i < values.size(); ++i)
        text += (i ? ", " : "") + liberty_number(values[i]);
    return text + "\"";
}

double mean(double first, double second) { return 0.5 * (first + second); }

// the process factor that Liberty's operating conditions take for a corner's process
double process_factor(const std::string &process)
{
    if (process == "tt")
        return 1.0;
    throw InputError("no Liberty process factor is defined for process '" + process + "'");
}

void require_unit(const LibertyHeader &kit, const std::string &key, const std::string &expected)
{
    std::string value = kit.attribute(key);
    if (value != expected)
        throw InputError("the kit's Liberty header has " + key + " " + value + ", but the tables are written in "
                         + expected);
}

void write_template(std::ostringstream &out, const LibertyTemplate &entry)
{
    out << "  " << entry.kind << " (" << entry.name << ") {\n";
    for (size_t i = 0; i < entry.variables.size(); ++i)
        out << "    variable_" << i + 1 << " : " << entry.variables[i] << ";\n";
    for (size_t i = 0; i < entry.indices.size(); ++i)
        out << "    index_" << i + 1 << " (" << quoted_list(entry.indices[i]) << ");\n";
    out << "  }\n";
}

double largest_index(const LibertyHeader &kit, const char *template_name, size_t axis)
{
    const LibertyTemplate &entry = kit.find_template(template_name);
    if (entry.indices.size() <= axis || entry.indices[axis].empty())
        throw InputError(std::string("the kit's template ") + template_name + " has no index_" + std::to_string(axis + 1));
    return *std::max_element(entry.indices[axis].begin(), entry.indices[axis].end());
}

bool contains(const std::vector<std::string> &names, const std::string &name)
{
    return std::find(names.begin(), names.end(), name) != names.end();
}

// one power table group per related pin and condition, gathering the energies of its arcs
struct PowerGroup {
    std::string related_pin;
    std::string when;
    std::map<std::string, const Table2 *> tables;
};

std::vector<double> parse_numbers(const std::string &list, const std::string &what)
{
    std::vector<double> numbers;
    std::stringstream in(list);
    std::string item;
    while (std::getline(in, item, ',')) {
        std::string word = trim(item);
        try {
            size_t used = 0;
            numbers.push_back(std::stod(word, &used));
            if (used != word.size())
                throw std::invalid_argument(word);
        } catch (const std::exception &) {
            throw InputError(what + " holds '" + word + "', which is not a number");
        }
    }
    return numbers;
}

// the quoted strings of the statement that starts at key, up to its closing ");"
std::vector<std::string> quoted_strings(const std::string &text, const std::string &key)
{
    size_t start = text.find(key + " (");
    if (start == std::string::npos)
        return {};
    size_t end = text.find(");", start);
    if (end == std::string::npos)
        throw InputError(key + " has no closing ');'");
    std::vector<std::string> strings;
    size_t position = start;
    while (true) {
        size_t open = text.find('"', position);
        if (open == std::string::npos || open > end)
            break;
        size_t close = text.find('"', open + 1);
        if (close == std::string::npos || close > end)
            throw InputError(key + " has an unterminated string");
        strings.push_back(text.substr(open + 1, close - open - 1));
        position = close + 1;
    }
    if (strings.empty())
        throw InputError(key + " has no quoted list");
    return strings;
}

// braces of one line outside strings and comments
int brace_balance(const std::string &line, bool &in_comment)
{
    int balance = 0;
    bool in_string = false;
    for (size_t i = 0; i < line.size(); ++i) {
        char c = line[i];
        if (in_comment) {
            if (c == '*' && i + 1 < line.size() && line[i + 1] == '/') {
                in_comment = false;
                ++i;
            }
            continue;
        }
        if (in_string) {
            if (c == '\\' && i + 1 < line.size())
                ++i;
            else if (c == '"')
                in_string = false;
            continue;
        }
        if (c == '"')
            in_string = true;
        else if (c == '/' && i + 1 < line.size() && line[i + 1] == '*') {
            in_comment = true;
            ++i;
        } else if (c == '{')
            ++balance;
        else if (c == '}')
            --balance;
    }
    return balance;
}

// the cell with scan off, for tools that tell scan cells from plain flip-flops: every pin with its direction, each
// scan pin's signal_type, and the flip-flop with the test_cell's next_state
std::string test_cell_group(const CellSpec &spec)
{
    auto signal = [&](const std::string &pin) {
        auto type = spec.test_cell.signal_type.find(pin);
        return type == spec.test_cell.signal_type.end() ? std::string()
                                                        : "        signal_type : " + type->second + ";\n";
    };
    std::ostringstream out;
    out << "    test_cell () {\n";
    for (auto &input : spec.inputs)
        out << "      pin (" << input << ") {\n        direction : input;\n" << signal(input) << "      }\n";
    const FlipFlopSpec &ff = spec.ff;
    out << "      ff (" << ff.state << ", " << ff.state_n << ") {\n";
    out << "        next_state : \"" << spec.test_cell.next_state << "\";\n";
    out << "        clocked_on : \"" << ff.clocked_on << "\";\n";
    if (!ff.clear.empty())
        out << "        clear : \"" << ff.clear << "\";\n";
    if (!ff.preset.empty())
        out << "        preset : \"" << ff.preset << "\";\n";
    out << "      }\n";
    for (auto &output : spec.outputs) {
        auto function = spec.functions.find(output);
        out << "      pin (" << output << ") {\n        direction : output;\n";
        if (function != spec.functions.end())
            out << "        function : \"" << function->second << "\";\n";
        out << signal(output) << "      }\n";
    }
    out << "    }\n";
    return out.str();
}

// the name in "keyword (name) {", or empty where the line is not such a group
std::string group_name(const std::string &line, const std::string &keyword)
{
    std::string text = trim(line);
    if (text.rfind(keyword, 0) != 0)
        return "";
    std::string rest = trim(text.substr(keyword.size()));
    if (rest.empty() || rest[0] != '(')
        return "";
    size_t close = rest.find(')');
    if (close == std::string::npos || rest.find('{', close) == std::string::npos)
        return "";
    std::string name = trim(rest.substr(1, close - 1));
    if (name.size() >= 2 && name.front() == '"' && name.back() == '"')
        name = name.substr(1, name.size() - 2);
    return name;
}

}

std::string library_name(const std::string &corner) { return "sg13g2_haste_" + corner; }

fs::path cell_liberty_file(const Config &config, const std::string &corner, const std::string &cell)
{
    return config.build / "liberty" / corner / "cells" / (cell + ".lib");
}

std::string source_commit(const Config &config)
{
    const char *given = std::getenv("HASTE_COMMIT");
    if (given && *given)
        return given;

    std::string command = "git -C '" + config.root.string() + "' rev-parse --short HEAD 2>/dev/null";
    FILE *pipe = popen(command.c_str(), "r");
    if (!pipe)
        return "unknown";
    std::string output;
    char buffer[128];
    while (fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    output = trim(output);
    if (status != 0 || output.empty())
        return "unknown";
    return output;
}

Provenance provenance(const Config &config, const std::string &command)
{
    Provenance notes;
    notes.command = command;
    notes.commit = source_commit(config);
    notes.bti_coefficients = config.bti_coefficients.lexically_relative(config.root).generic_string();
    if (notes.bti_coefficients.empty() || notes.bti_coefficients.rfind("..", 0) == 0)
        notes.bti_coefficients = config.bti_coefficients.generic_string();
    return notes;
}

std::string liberty_number(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    std::string text = buffer;
    if (text == "-0")
        return "0";
    return text;
}

std::string header_comment(const Corner &corner, const Provenance &notes)
{
    std::string text = "Written by " + notes.command + " at commit " + notes.commit + ", with BTI coefficients from "
                       + notes.bti_coefficients + ".";
    if (corner.aged) {
        text += " End of life after " + liberty_number(corner.years)
                + " years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
        if (corner.temp < -40 || corner.temp > 125)
            text += " The BTI model is extrapolated at " + liberty_number(corner.temp)
                    + " C, outside its range of -40 to 125 C.";
    }
    // a double quote would end the Liberty string early
    std::replace(text.begin(), text.end(), '"', '\'');
    return text;
}

std::string library_header(const LibertyHeader &kit, const Corner &corner, const Provenance &notes)
{
    require_unit(kit, "time_unit", "\"1ns\"");
    require_unit(kit, "capacitive_load_unit", "(1,pf)");
    require_unit(kit, "voltage_unit", "\"1V\"");
    require_unit(kit, "leakage_power_unit", "\"1pW\"");

    std::string process = liberty_number(process_factor(corner.process));
    std::string temperature = liberty_number(corner.temp);
    std::string voltage = liberty_number(corner.vdd);

    // the kit's wire load groups are dropped, so are the defaults that name them
    const std::set<std::string> dropped = {"comment", "date", "revision", "default_operating_conditions",
                                           "default_wire_load", "default_wire_load_selection"};
    const std::map<std::string, std::string> replaced = {
        {"nom_process", process}, {"nom_temperature", temperature}, {"nom_voltage", voltage}};

    std::ostringstream out;
    out << "library (" << library_name(corner.name) << ") {\n";
    out << "  comment : \"" << header_comment(corner, notes) << "\";\n";

    std::set<std::string> written;
    for (auto &[key, value] : kit.attributes) {
        if (dropped.count(key) || written.count(key))
            continue;
        written.insert(key);
        auto found = replaced.find(key);
        if (found != replaced.end())
            out << "  " << key << " : " << found->second << ";\n";
        else if (!value.empty() && value.front() == '(')
            out << "  " << key << " " << value << ";\n";
        else
            out << "  " << key << " : " << value << ";\n";
    }
    for (auto &[key, value] : replaced)
        if (!written.count(key))
            out << "  " << key << " : " << value << ";\n";

    out << "  voltage_map (VDD, " << voltage << ");\n";
    out << "  voltage_map (VSS, 0);\n";
    out << "  operating_conditions (" << corner.name << ") {\n";
    out << "    process : " << process << ";\n";
    out << "    temperature : " << temperature << ";\n";
    out << "    voltage : " << voltage << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << corner.name << ";\n";

    for (const char *name : {delay_template, power_template, input_power_template})
        write_template(out, kit.find_template(name));
    // constraint templates where the kit has them; a cell with constraints needs them
    for (const char *name : {constraint_template, pulse_template})
        for (auto &entry : kit.templates)
            if (entry.name == name)
                write_template(out, entry);
    return out.str();
}

std::string table_group(const std::string &name, const std::string &template_name, const Table2 &table,
                        const std::string &indent)
{
    try {
        table.check();
    } catch (const InputError &error) {
        throw InputError(name + ": " + error.what());
    }
    std::ostringstream out;
    out << indent << name << " (" << template_name << ") {\n";
    out << indent << "  index_1 (" << quoted_list(table.index1) << ");\n";
    out << indent << "  index_2 (" << quoted_list(table.index2) << ");\n";
    out << indent << "  values ( ";
    for (size_t i = 0; i < table.values.size(); ++i) {
        if (i)
            out << indent << "    ";
        out << quoted_list(table.values[i]);
        out << (i + 1 < table.values.size() ? ", \\\n" : " );\n");
    }
    out << indent << "}\n";
    return out.str();
}

std::string table_group(const std::string &name, const std::string &template_name, const std::vector<double> &index,
                        const std::vector<double> &values, const std::string &indent)
{
    if (index.empty())
        throw InputError(name + ": the index is empty");
    for (size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1]))
            throw InputError(name + ": index_1 is not increasing");
    if (values.size() != index.size())
        throw InputError(name + ": " + std::to_string(values.size()) + " values for " + std::to_string(index.size())
                         + " index_1 points");
    std::ostringstream out;
    out << indent << name << " (" << template_name << ") {\n";
    out << indent << "  index_1 (" << quoted_list(index) << ");\n";
    out << indent << "  values ( " << quoted_list(values) << " );\n";
    out << indent << "}\n";
    return out.str();
}

Table2 parse_table_group(const std::string &text)
{
    Table2 table;
    auto first = quoted_strings(text, "index_1");
    if (first.size() != 1)
        throw InputError("table group has no single index_1 list");
    table.index1 = parse_numbers(first[0], "index_1");
    auto second = quoted_strings(text, "index_2");
    if (second.size() > 1)
        throw InputError("table group has more than one index_2 list");
    if (!second.empty())
        table.index2 = parse_numbers(second[0], "index_2");
    auto rows = quoted_strings(text, "values");
    if (rows.empty())
        throw InputError("table group has no values");
    for (auto &row : rows)
        table.values.push_back(parse_numbers(row, "values"));
    return table;
}

std::string cell_group(const LibertyHeader &kit, const CellSpec &spec, const CellTables &tables, double area)
{
    if (tables.cell != spec.name)
        throw InputError("tables of " + tables.cell + " were given for cell " + spec.name);
    const std::string where = spec.name + " at " + tables.corner;
    if (tables.leakage.empty())
        throw InputError(where + ": the tables hold no leakage states");
    if (!(area > 0))
        throw InputError(where + ": the cell area is " + liberty_number(area));
    for (const char *name : {delay_template, power_template})
        if (kit.find_template(name).variables.size() != 2)
            throw InputError(std::string("the kit's template ") + name + " is not two-dimensional");
    if (kit.find_template(input_power_template).variables.size() != 1)
        throw InputError(std::string("the kit's template ") + input_power_template + " is not one-dimensional");

    // tables against the spec
    const std::set<std::string> timing_names = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    const std::set<std::string> energy_names = {"rise_power", "fall_power"};
    for (auto &arc : tables.arcs) {
        std::string name = where + " arc " + arc.related_pin + " to " + arc.pin;
        if (!contains(spec.outputs, arc.pin))
            throw InputError(name + ": " + arc.pin + " is not an output of the cell");
        if (!contains(spec.inputs, arc.related_pin))
            throw InputError(name + ": " + arc.related_pin + " is not an input of the cell");
        if (arc.tables.empty())
            throw InputError(name + ": no timing tables");
        for (auto &[key, table] : arc.tables)
            if (!timing_names.count(key))
                throw InputError(name + ": unknown timing table '" + key + "'");
        for (auto &[key, table] : arc.energy)
            if (!energy_names.count(key))
                throw InputError(name + ": unknown energy table '" + key + "'");
    }
    for (auto &entry : tables.input_energy)
        if (!contains(spec.inputs, entry.pin))
            throw InputError(where + ": input energy of " + entry.pin + ", which is not an input of the cell");
    for (auto &constraint : tables.constraints) {
        std::string name = where + " " + constraint.timing_type + " of " + constraint.pin;
        if (!contains(spec.inputs, constraint.pin) || !contains(spec.inputs, constraint.related_pin))
            throw InputError(name + ": " + constraint.pin + " or " + constraint.related_pin + " is not an input");
        if (constraint.corner != tables.corner)
            throw InputError(name + ": bisected at " + constraint.corner + ", not at " + tables.corner
                             + "; run haste constrain at this corner");
        bool pulse = constraint.timing_type == "min_pulse_width";
        const char *template_name = pulse ? pulse_template : constraint_template;
        const LibertyTemplate &grid = kit.find_template(template_name);
        if (grid.variables.size() != (pulse ? 1u : 2u))
            throw InputError(std::string("the kit's template ") + template_name + " has "
                             + std::to_string(grid.variables.size()) + " variables");
        if (constraint.tables.empty())
            throw InputError(name + ": no tables");
        for (auto &[key, table] : constraint.tables) {
            if (key != "rise_constraint" && key != "fall_constraint")
                throw InputError(name + ": unknown constraint table '" + key + "'");
            if (table.pulse() != pulse)
                throw InputError(name + ": " + key + " has " + (pulse ? "two indices" : "one index"));
            try {
                table.check();
            } catch (const InputError &error) {
                throw InputError(name + ": " + key + ": " + error.what());
            }
        }
    }

    std::ostringstream out;
    out << "  cell (" << spec.name << ") {\n";
    out << "    area : " << liberty_number(area) << ";\n";
    out << "    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n";
    out << "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n";

    // leakage
    double total = 0;
    for (auto &state : tables.leakage)
        total += state.power;
    out << "    cell_leakage_power : " << liberty_number(total / static_cast<double>(tables.leakage.size())) << ";\n";
    for (auto &state : tables.leakage) {
        out << "    leakage_power () {\n";
        if (!state.when.empty())
            out << "      when : \"" << state.when << "\";\n";
        out << "      value : " << liberty_number(state.power) << ";\n";
        out << "    }\n";
    }

    if (spec.has_latch) {
        const LatchSpec &latch = spec.latch;
        out << "    latch (" << latch.state << ", " << latch.state_n << ") {\n";
        out << "      enable : \"" << latch.enable << "\";\n";
        out << "      data_in : \"" << latch.data_in << "\";\n";
        if (!latch.clear.empty())
            out << "      clear : \"" << latch.clear << "\";\n";
        if (!latch.preset.empty())
            out << "      preset : \"" << latch.preset << "\";\n";
        out << "    }\n";
    }

    if (spec.has_ff) {
        const FlipFlopSpec &ff = spec.ff;
        out << "    ff (" << ff.state << ", " << ff.state_n << ") {\n";
        out << "      next_state : \"" << ff.next_state << "\";\n";
        out << "      clocked_on : \"" << ff.clocked_on << "\";\n";
        if (!ff.clear.empty())
            out << "      clear : \"" << ff.clear << "\";\n";
        if (!ff.preset.empty())
            out << "      preset : \"" << ff.preset << "\";\n";
        out << "    }\n";
    }
    if (spec.has_test_cell)
        out << test_cell_group(spec);

    // input pins
    std::string max_transition = liberty_number(largest_index(kit, delay_template, 0));
    for (auto &input : spec.inputs) {
        const PinData &pin = tables.pin(input);
        if (!(pin.rise_capacitance > 0) || !(pin.fall_capacitance > 0))
            throw InputError(where + ": pin " + input + " has no positive rise and fall capacitance");
        out << "    pin (" << input << ") {\n";
        out << "      direction : input;\n";
        out << "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n";
        out << "      capacitance : " << liberty_number(mean(pin.rise_capacitance, pin.fall_capacitance)) << ";\n";
        out << "      rise_capacitance : " << liberty_number(pin.rise_capacitance) << ";\n";
        out << "      fall_capacitance : " << liberty_number(pin.fall_capacitance) << ";\n";
        if (contains(spec.clock_pins, input))
            out << "      clock : true;\n";
        auto type = spec.nextstate_type.find(input);
        if (type != spec.nextstate_type.end())
            out << "      nextstate_type : " << type->second << ";\n";
        out << "      max_transition : " << max_transition << ";\n";
        for (auto &entry : tables.input_energy) {
            if (entry.pin != input)
                continue;
            std::string name = where + " input energy of " + input;
            out << "      internal_power () {\n";
            if (!entry.when.empty())
                out << "        when : \"" << entry.when << "\";\n";
            try {
                out << table_group("rise_power", input_power_template, entry.index, entry.rise_energy, "        ");
                out << table_group("fall_power", input_power_template, entry.index, entry.fall_energy, "        ");
            } catch (const InputError &error) {
                throw InputError(name + ": " + error.what());
            }
            out << "      }\n";
        }
        for (auto &constraint : tables.constraints) {
            if (constraint.pin != input)
                continue;
            bool pulse = constraint.timing_type == "min_pulse_width";
            out << "      timing () {\n";
            out << "        related_pin : \"" << constraint.related_pin << "\";\n";
            out << "        timing_type : " << constraint.timing_type << ";\n";
            for (const char *key : {"rise_constraint", "fall_constraint"}) {
                auto found = constraint.tables.find(key);
                if (found == constraint.tables.end())
                    continue;
                const ConstraintTable &table = found->second;
                if (pulse) {
                    std::vector<double> values;
                    for (auto &row : table.values)
                        values.push_back(row.at(0));
                    out << table_group(key, pulse_template, table.index1, values, "        ");
                } else {
                    Table2 written(table.index1, table.index2);
                    written.values = table.values;
                    out << table_group(key, constraint_template, written, "        ");
                }
            }
            out << "      }\n";
        }
        out << "    }\n";
    }

    // output pins
    std::string max_capacitance = liberty_number(largest_index(kit, delay_template, 1));
    for (auto &output : spec.outputs) {
        auto function = spec.functions.find(output);
        if (function == spec.functions.end() || function->second.empty())
            throw InputError(where + ": output " + output + " has no function");
        out << "    pin (" << output << ") {\n";
        out << "      direction : output;\n";
        out << "      function : \"" << function->second << "\";\n";
        out << "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n";
        out << "      max_capacitance : " << max_capacitance << ";\n";

        std::vector<PowerGroup> power;
        for (auto &arc : tables.arcs) {
            if (arc.pin != output)
                continue;
            std::string name = where + " arc " + arc.related_pin + " to " + arc.pin;
            out << "      timing () {\n";
            out << "        related_pin : \"" << arc.related_pin << "\";\n";
            out << "        timing_sense : " << arc.timing_sense << ";\n";
            out << "        timing_type : " << arc.timing_type << ";\n";
            if (!arc.when.empty())
                out << "        when : \"" << arc.when << "\";\n";
            try {
                for (const char *key : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
                    auto table = arc.tables.find(key);
                    if (table != arc.tables.end())
                        out << table_group(key, delay_template, table->second, "        ");
                }
            } catch (const InputError &error) {
                throw InputError(name + ": " + error.what());
            }
            out << "      }\n";

            if (arc.energy.empty())
                continue;
            auto group = std::find_if(power.begin(), power.end(), [&](const PowerGroup &entry) {
                return entry.related_pin == arc.related_pin && entry.when == arc.when;
            });
            if (group == power.end()) {
                power.push_back({arc.related_pin, arc.when, {}});
                group = power.end() - 1;
            }
            for (auto &[key, table] : arc.energy)
                if (!group->tables.emplace(key, &table).second)
                    throw InputError(name + ": " + key + " is given by two arcs of the same related pin");
        }

        for (auto &group : power) {
            out << "      internal_power () {\n";
            out << "        related_pin : \"" << group.related_pin << "\";\n";
            if (!group.when.empty())
                out << "        when : \"" << group.when << "\";\n";
            try {
                for (const char *key : {"rise_power", "fall_power"}) {
                    auto table = group.tables.find(key);
                    if (table != group.tables.end())
                        out << table_group(key, power_template, *table->second, "        ");
                }
            } catch (const InputError &error) {
                throw InputError(where + " energy of " + group.related_pin + " to " + output + ": " + error.what());
            }
            out << "      }\n";
        }
        out << "    }\n";
    }
    out << "  }\n";
    return out.str();
}

std::string library_text(const std::string &header, const std::vector<std::string> &cells)
{
    std::string text = header;
    for (auto &cell : cells)
        text += cell;
    return text + "}\n";
}

std::string read_library_name(const std::string &text, const fs::path &file)
{
    // comments are blanked first, keeping their newlines so that line numbers hold
    std::string plain = text;
    for (size_t open = plain.find("/*"); open != std::string::npos; open = plain.find("/*", open)) {
        size_t close = plain.find("*/", open + 2);
        if (close == std::string::npos)
            throw InputError(file.string() + ": a comment does not close");
        for (size_t i = open; i < close + 2; ++i)
            if (plain[i] != '\n')
                plain[i] = ' ';
    }

    std::istringstream in(plain);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (trim(line).empty())
            continue;
        std::string name = group_name(line, "library");
        if (name.empty())
            throw InputError(file.string(), number, "expected 'library (name) {', found '" + trim(line) + "'");
        return name;
    }
    throw InputError(file.string() + ": no library group");
}

std::vector<std::pair<std::string, std::string>> read_cell_groups(const std::string &text, const fs::path &file)
{
    std::vector<std::pair<std::string, std::string>> cells;
    std::istringstream in(text);
    std::string line;
    int depth = 0;
    int number = 0;
    int start = 0;
    bool in_comment = false;
    bool opened = false;
    bool closed = false;
    std::string *current = nullptr;
    while (std::getline(in, line)) {
        ++number;
        if (closed && !trim(line).empty())
            throw InputError(file.string(), number, "text after the library group closes");
        if (depth == 1 && !in_comment) {
            std::string name = group_name(line, "cell");
            if (!name.empty()) {
                cells.emplace_back(name, "");
                current = &cells.back().second;
                start = number;
            }
        }
        if (current)
            *current += line + "\n";
        depth += brace_balance(line, in_comment);
        if (depth < 0)
            throw InputError(file.string(), number, "unbalanced '}'");
        if (depth == 1)
            current = nullptr;
        if (depth > 0)
            opened = true;
        else if (opened)
            closed = true;
    }
    if (current)
        throw InputError(file.string(), start, "cell group " + cells.back().first + " does not close");
    if (!opened)
        throw InputError(file.string() + ": no library group");
    if (depth != 0)
        throw InputError(file.string() + ": the library group does not close");
    return cells;
}

std::string cell_library(const Config &config, const Kit &kit, const std::string &cell, const std::string &corner,
                         const std::string &command)
{
    const Corner &found = config.corner(corner);
    CellSpec spec = load_cell_spec(config, cell);
    CellTables tables = load_tables(config, corner, cell);
    fs::path file = tables_file(config, corner, cell);
    if (tables.cell != cell || tables.corner != corner)
        throw InputError(file.string() + ": holds " + tables.cell + " at " + tables.corner + ", not " + cell + " at "
                         + corner);
    std::string group;
    try {
        group = cell_group(kit.header, spec, tables, kit.cell(cell).area);
    } catch (const InputError &error) {
        throw InputError(file.string() + ": " + error.what());
    }
    return library_text(library_header(kit.header, found, provenance(config, command)), {group});
}

}
