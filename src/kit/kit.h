#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "core/config.h"

namespace haste {

struct Device {
    std::string name;
    std::string drain;
    std::string gate;
    std::string source;
    std::string bulk;
    std::string model;
    std::string parameters;
    bool pmos = false;
};

struct CellNetlist {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::string subckt;
    double area = 0;

    std::vector<std::string> signal_ports() const;
    std::vector<std::string> gate_nets() const;
    // every net but the supplies, ports first, then in device order
    std::vector<std::string> nets() const;
    const Device &device(const std::string &name) const;
};

struct LibertyTemplate {
    std::string kind;
    std::string name;
    std::vector<std::string> variables;
    std::vector<std::vector<double>> indices;
};

struct LibertyHeader {
    // simple library-level attributes in the kit's order, values as written
    std::vector<std::pair<std::string, std::string>> attributes;
    std::vector<LibertyTemplate> templates;

    std::string attribute(const std::string &key) const;
    double number(const std::string &key) const;
    const LibertyTemplate &find_template(const std::string &name) const;
};

struct Kit {
    std::string name;
    std::string versions;
    LibertyHeader header;
    std::map<std::string, CellNetlist> cells;

    const CellNetlist &cell(const std::string &name) const;
};

std::vector<std::string> read_cell_list(const fs::path &file);
std::map<std::string, CellNetlist> read_subckts(const fs::path &file, const std::vector<std::string> &names);
// the same from text; file names the text's origin in errors
std::map<std::string, CellNetlist> parse_subckts(const std::string &text, const fs::path &file,
                                                 const std::vector<std::string> &names);
LibertyHeader read_liberty_header(const fs::path &file);
std::map<std::string, double> read_lef_areas(const fs::path &file, const std::vector<std::string> &names);

// every configured cell must be in the cell list, the SPICE netlist and the LEF
Kit read_kit(const Config &config);

void to_json(nlohmann::json &json, const Kit &kit);
void from_json(const nlohmann::json &json, Kit &kit);

Kit load_kit(const Config &config);
fs::path kit_file(const Config &config);

}
