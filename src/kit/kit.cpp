#include "kit/kit.h"
#include "core/error.h"
#include "core/json_file.h"
#include "core/text.h"

#include <algorithm>
#include <cctype>
#include <sstream>

namespace haste {

namespace {

std::vector<double> parse_index(const std::string &text, const fs::path &file, int line)
{
    // index_1 ("0.1, 0.2, 0.3");
    size_t open = text.find('"');
    size_t close = text.rfind('"');
    if (open == std::string::npos || close == open)
        throw InputError(file.string(), line, "index has no quoted list");
    std::vector<double> values;
    std::stringstream list(text.substr(open + 1, close - open - 1));
    std::string item;
    while (std::getline(list, item, ',')) {
        try {
            size_t used = 0;
            values.push_back(std::stod(trim(item), &used));
            if (used != trim(item).size())
                throw std::invalid_argument(item);
        } catch (const std::exception &) {
            throw InputError(file.string(), line, "index value '" + trim(item) + "' is not a number");
        }
    }
    return values;
}

}

std::vector<std::string> CellNetlist::signal_ports() const
{
    std::vector<std::string> signals;
    for (auto &port : ports)
        if (port != "VDD" && port != "VSS")
            signals.push_back(port);
    return signals;
}

std::vector<std::string> CellNetlist::gate_nets() const
{
    std::vector<std::string> nets;
    for (auto &device : devices)
        if (std::find(nets.begin(), nets.end(), device.gate) == nets.end())
            nets.push_back(device.gate);
    return nets;
}

std::vector<std::string> CellNetlist::nets() const
{
    std::vector<std::string> found;
    auto add = [&](const std::string &net) {
        if (net != "VDD" && net != "VSS" && std::find(found.begin(), found.end(), net) == found.end())
            found.push_back(net);
    };
    for (auto &port : ports)
        add(port);
    for (auto &device : devices) {
        add(device.drain);
        add(device.gate);
        add(device.source);
    }
    return found;
}

const Device &CellNetlist::device(const std::string &device_name) const
{
    for (auto &device : devices)
        if (device.name == device_name)
            return device;
    throw InputError("cell " + name + " has no device " + device_name);
}

std::string LibertyHeader::attribute(const std::string &key) const
{
    for (auto &[name, value] : attributes)
        if (name == key)
            return value;
    throw InputError("the kit's Liberty header has no attribute '" + key + "'");
}

double LibertyHeader::number(const std::string &key) const
{
    std::string value = attribute(key);
    try {
        return std::stod(value);
    } catch (const std::exception &) {
        throw InputError("the kit's Liberty attribute '" + key + "' is not a number: " + value);
    }
}

const LibertyTemplate &LibertyHeader::find_template(const std::string &template_name) const
{
    for (auto &entry : templates)
        if (entry.name == template_name)
            return entry;
    throw InputError("the kit's Liberty header has no template '" + template_name + "'");
}

const CellNetlist &Kit::cell(const std::string &cell_name) const
{
    auto found = cells.find(cell_name);
    if (found == cells.end())
        throw InputError("cell " + cell_name + " is not in build/kit.json; run haste kit");
    return found->second;
}

std::vector<std::string> read_cell_list(const fs::path &file)
{
    std::istringstream in(read_text(file));
    std::vector<std::string> names;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        line = trim(line);
        if (line.empty())
            continue;
        auto words = split_words(line);
        if (words.size() != 1)
            throw InputError(file.string(), number, "expected one cell name, found '" + line + "'");
        names.push_back(words[0]);
    }
    if (names.empty())
        throw InputError(file.string() + ": the cell list is empty");
    return names;
}

std::map<std::string, CellNetlist> read_subckts(const fs::path &file, const std::vector<std::string> &names)
{
    return parse_subckts(read_text(file), file, names);
}

std::map<std::string, CellNetlist> parse_subckts(const std::string &text_in, const fs::path &file,
                                                 const std::vector<std::string> &names)
{
    std::istringstream in(text_in);
    std::map<std::string, CellNetlist> found;
    std::string line;
    int number = 0;
    CellNetlist *current = nullptr;
    int start = 0;
    std::vector<std::pair<int, std::string>> logical;

    // join continuation lines first, keeping the line number of each statement
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::string stripped = trim(line);
        if (!stripped.empty() && stripped[0] == '+' && !logical.empty()) {
            logical.back().second += " " + stripped.substr(1);
            continue;
        }
        logical.emplace_back(number, line);
    }

    for (auto &[line_number, text] : logical) {
        std::string stripped = trim(text);
        if (stripped.empty() || stripped[0] == '*')
            continue;
        auto words = split_words(stripped);
        std::string keyword = lower(words[0]);
        if (keyword == ".subckt") {
            if (current)
                throw InputError(file.string(), line_number, ".subckt inside .subckt " + current->name);
            if (words.size() < 2)
                throw InputError(file.string(), line_number, ".subckt without a name");
            if (std::find(names.begin(), names.end(), words[1]) == names.end())
                continue;
            current = &found[words[1]];
            current->name = words[1];
            current->ports.assign(words.begin() + 2, words.end());
            current->subckt = text + "\n";
            start = line_number;
            continue;
        }
        if (!current) {
            continue;
        }
        current->subckt += text + "\n";
        if (keyword == ".ends") {
            if (current->devices.empty())
                throw InputError(file.string(), start, "subcircuit " + current->name + " has no devices");
            current = nullptr;
            continue;
        }
        if (std::toupper(static_cast<unsigned char>(words[0][0])) != 'X' && std::toupper(static_cast<unsigned char>(words[0][0])) != 'M')
            throw InputError(file.string(), line_number, "unexpected element '" + words[0] + "' in " + current->name);
        if (words.size() < 6)
            throw InputError(file.string(), line_number, "device '" + words[0] + "' has fewer than four terminals and a model");
        Device device;
        device.name = words[0];
        device.drain = words[1];
        device.gate = words[2];
        device.source = words[3];
        device.bulk = words[4];
        device.model = words[5];
        for (size_t i = 6; i < words.size(); ++i)
            device.parameters += (i > 6 ? " " : "") + words[i];
        std::string model = lower(device.model);
        if (model.find("pmos") != std::string::npos)
            device.pmos = true;
        else if (model.find("nmos") == std::string::npos)
            throw InputError(file.string(), line_number, "device '" + words[0] + "' has model '" + device.model + "', neither nmos nor pmos");
        current->devices.push_back(device);
    }
    if (current)
        throw InputError(file.string(), start, "subcircuit " + current->name + " has no .ends");
    return found;
}

LibertyHeader read_liberty_header(const fs::path &file)
{
    std::istringstream in(read_text(file));
    LibertyHeader header;
    std::string line;
    int number = 0;
    int depth = 0;
    bool in_library = false;
    LibertyTemplate *current = nullptr;
    bool in_comment = false;

    while (std::getline(in, line)) {
        ++number;
        std::string text = trim(line);
        if (in_comment) {
            if (text.find("*/") != std::string::npos)
                in_comment = false;
            continue;
        }
        if (text.rfind("/*", 0) == 0) {
            if (text.find("*/") == std::string::npos)
                in_comment = true;
            continue;
        }
        if (text.empty())
            continue;
        if (!in_library) {
            if (text.rfind("library", 0) == 0 && text.find('{') != std::string::npos) {
                in_library = true;
                depth = 1;
                continue;
            }
            throw InputError(file.string(), number, "expected 'library (...) {', found '" + text + "'");
        }
        if (depth == 1 && text.rfind("cell", 0) == 0 && text.find('(') != std::string::npos)
            break;

        size_t opens = std::count(text.begin(), text.end(), '{');
        size_t closes = std::count(text.begin(), text.end(), '}');
        if (depth == 1 && opens == 1) {
            size_t paren = text.find('(');
            size_t end = text.find(')');
            if (paren == std::string::npos || end == std::string::npos || end < paren)
                throw InputError(file.string(), number, "unreadable group '" + text + "'");
            std::string kind = trim(text.substr(0, paren));
            if (kind == "lu_table_template" || kind == "power_lut_template") {
                header.templates.push_back({kind, trim(text.substr(paren + 1, end - paren - 1)), {}, {}});
                current = &header.templates.back();
            }
        } else if (depth == 1 && opens == 0 && closes == 0) {
            size_t colon = text.find(':');
            if (colon != std::string::npos) {
                std::string key = trim(text.substr(0, colon));
                std::string value = trim(text.substr(colon + 1));
                if (value.empty() || value.back() != ';')
                    throw InputError(file.string(), number, "attribute '" + key + "' does not end with ';'");
                value = trim(value.substr(0, value.size() - 1));
                header.attributes.emplace_back(key, value);
            } else {
                // complex attribute, kept with its parentheses: capacitive_load_unit (1,pf);
                size_t paren = text.find('(');
                if (paren == std::string::npos || text.back() != ';')
                    throw InputError(file.string(), number, "unreadable line '" + text + "'");
                header.attributes.emplace_back(trim(text.substr(0, paren)), trim(text.substr(paren, text.size() - paren - 1)));
            }
        } else if (depth == 2 && current) {
            size_t colon = text.find(':');
            if (text.rfind("variable_", 0) == 0 && colon != std::string::npos) {
                std::string value = trim(text.substr(colon + 1));
                if (value.empty() || value.back() != ';')
                    throw InputError(file.string(), number, "variable does not end with ';'");
                current->variables.push_back(trim(value.substr(0, value.size() - 1)));
            } else if (text.rfind("index_", 0) == 0) {
                current->indices.push_back(parse_index(text, file, number));
            }
        }
        depth += static_cast<int>(opens) - static_cast<int>(closes);
        if (depth < 1)
            throw InputError(file.string(), number, "library group closes before any cell");
        if (depth == 1)
            current = nullptr;
    }
    if (!in_library)
        throw InputError(file.string() + ": no library group");
    for (auto &entry : header.templates)
        if (entry.variables.size() != entry.indices.size())
            throw InputError(file.string() + ": template " + entry.name + " has "
                             + std::to_string(entry.variables.size()) + " variables and "
                             + std::to_string(entry.indices.size()) + " indices");
    for (const char *key : {"time_unit", "capacitive_load_unit", "voltage_unit", "slew_lower_threshold_pct_rise",
                            "slew_upper_threshold_pct_rise", "input_threshold_pct_rise", "output_threshold_pct_rise",
                            "slew_derate_from_library"})
        header.attribute(key);
    return header;
}

std::map<std::string, double> read_lef_areas(const fs::path &file, const std::vector<std::string> &names)
{
    std::istringstream in(read_text(file));
    std::map<std::string, double> areas;
    std::string line;
    int number = 0;
    std::string macro;
    while (std::getline(in, line)) {
        ++number;
        auto words = split_words(line);
        if (words.empty())
            continue;
        if (words[0] == "MACRO" && words.size() >= 2) {
            macro = std::find(names.begin(), names.end(), words[1]) != names.end() ? words[1] : "";
            continue;
        }
        if (!macro.empty() && words[0] == "SIZE") {
            if (words.size() < 4 || words[2] != "BY")
                throw InputError(file.string(), number, "unreadable SIZE of " + macro);
            try {
                areas[macro] = std::stod(words[1]) * std::stod(words[3]);
            } catch (const std::exception &) {
                throw InputError(file.string(), number, "unreadable SIZE of " + macro);
            }
            macro.clear();
        }
    }
    return areas;
}

Kit read_kit(const Config &config)
{
    if (!fs::is_directory(config.kit_dir()))
        throw InputError("kit '" + config.kit + "' not found under " + config.pdk_root.string());

    std::vector<std::string> wanted = config.cells;
    if (std::find(wanted.begin(), wanted.end(), config.reference_cell) == wanted.end())
        wanted.push_back(config.reference_cell);

    std::vector<std::string> listed = read_cell_list(config.cell_list());
    for (auto &name : wanted)
        if (std::find(listed.begin(), listed.end(), name) == listed.end())
            throw InputError("cell " + name + " is not in the kit's cell list " + config.cell_list().string());

    Kit kit;
    kit.name = config.kit;
    kit.versions = read_text(config.kit_versions());
    kit.cells = read_subckts(config.cell_spice(), wanted);
    for (auto &name : wanted)
        if (!kit.cells.count(name))
            throw InputError("cell " + name + " is not in the kit's SPICE netlist " + config.cell_spice().string());
    auto areas = read_lef_areas(config.cell_lef(), wanted);
    for (auto &name : wanted) {
        if (!areas.count(name))
            throw InputError("cell " + name + " has no SIZE in the kit's LEF " + config.cell_lef().string());
        kit.cells[name].area = areas[name];
    }
    kit.header = read_liberty_header(config.kit_liberty());
    return kit;
}

void to_json(nlohmann::json &json, const Kit &kit)
{
    json["kit"] = kit.name;
    json["versions"] = kit.versions;
    for (auto &[key, value] : kit.header.attributes)
        json["header"]["attributes"].push_back({key, value});
    for (auto &entry : kit.header.templates)
        json["header"]["templates"].push_back(
            {{"kind", entry.kind}, {"name", entry.name}, {"variables", entry.variables}, {"indices", entry.indices}});
    for (auto &[name, cell] : kit.cells) {
        auto &out = json["cells"][name];
        out["ports"] = cell.ports;
        out["area"] = cell.area;
        out["subckt"] = cell.subckt;
        for (auto &device : cell.devices)
            out["devices"].push_back({{"name", device.name}, {"drain", device.drain}, {"gate", device.gate},
                                      {"source", device.source}, {"bulk", device.bulk}, {"model", device.model},
                                      {"parameters", device.parameters}, {"pmos", device.pmos}});
    }
}

void from_json(const nlohmann::json &json, Kit &kit)
{
    try {
        kit.name = json.at("kit").get<std::string>();
        kit.versions = json.at("versions").get<std::string>();
        for (auto &pair : json.at("header").at("attributes"))
            kit.header.attributes.emplace_back(pair.at(0).get<std::string>(), pair.at(1).get<std::string>());
        for (auto &entry : json.at("header").at("templates"))
            kit.header.templates.push_back({entry.at("kind"), entry.at("name"),
                                            entry.at("variables").get<std::vector<std::string>>(),
                                            entry.at("indices").get<std::vector<std::vector<double>>>()});
        for (auto &[name, cell] : json.at("cells").items()) {
            CellNetlist netlist;
            netlist.name = name;
            netlist.ports = cell.at("ports").get<std::vector<std::string>>();
            netlist.area = cell.at("area").get<double>();
            netlist.subckt = cell.at("subckt").get<std::string>();
            for (auto &device : cell.at("devices"))
                netlist.devices.push_back({device.at("name"), device.at("drain"), device.at("gate"),
                                           device.at("source"), device.at("bulk"), device.at("model"),
                                           device.at("parameters"), device.at("pmos")});
            kit.cells[name] = netlist;
        }
    } catch (const nlohmann::json::exception &error) {
        throw InputError(std::string("garbled kit file: ") + error.what());
    }
}

fs::path kit_file(const Config &config) { return config.build / "kit.json"; }

Kit load_kit(const Config &config)
{
    return read_json(kit_file(config)).get<Kit>();
}

}
