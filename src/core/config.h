#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace haste {

namespace fs = std::filesystem;

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
    // aged corners are built on the fresh tables of their base corner
    bool aged = false;
    std::string base;
    double years = 0;
};

struct Config {
    fs::path root;
    fs::path build;
    // characterised tables, CORNER/CELL.json, where they are not under build
    fs::path tables;
    fs::path pdk_root;
    std::string kit;
    std::vector<std::string> cells;
    std::string reference_cell;
    std::vector<Corner> corners;
    std::string header_liberty;
    // sensitivity backend, ngspice or solver
    std::string backend;
    // arc edges that the transient solver does not serve, as "CELL RELATED-PIN TIMING_TYPE EDGE"
    std::vector<std::string> solver_unserved;
    // constraint checks that it does not serve, as "CELL PIN TIMING_TYPE TABLE"
    std::vector<std::string> solver_unserved_constraints;
    // corners where the solver chooses grids and brackets bisections, each covered by check-solver
    std::vector<std::string> solver_corners;
    fs::path bti_coefficients;
    fs::path stress_states;
    fs::path cell_functions;
    int jobs = 0;
    std::string launcher;

    const Corner &corner(const std::string &name) const;
    bool has_cell(const std::string &name) const;
    // the solver chooses grids and brackets at this corner
    bool solver_covers(const std::string &corner) const;
    bool serves_edge(const std::string &edge_name) const;
    bool serves_check(const std::string &check_name) const;

    fs::path kit_dir() const;
    fs::path cell_spice() const;
    fs::path cell_list() const;
    fs::path cell_lef() const;
    fs::path kit_liberty() const;
    fs::path spiceinit() const;
    fs::path kit_versions() const;
};

// reads config/haste.toml and the corners of the locked limits file that it names
Config load_config(const fs::path &file);

std::string read_text(const fs::path &file);
void write_text(const fs::path &file, const std::string &text);

}
