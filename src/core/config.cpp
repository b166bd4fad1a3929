#include "core/config.h"
#include "core/error.h"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <thread>

#include "core/toml_file.h"

namespace haste {

namespace {

std::string need_string(const toml::table &table, const char *key, const fs::path &file)
{
    auto value = table[key].value<std::string>();
    if (!value)
        throw InputError(file.string() + ": key '" + key + "' is missing or not a string");
    return *value;
}

double need_number(const toml::table &table, const char *key, const fs::path &file)
{
    auto value = table[key].value<double>();
    if (!value)
        throw InputError(file.string() + ": key '" + key + "' is missing or not a number");
    return *value;
}

}

std::string read_text(const fs::path &file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw InputError(file.string() + ": cannot be read");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path &file, const std::string &text)
{
    if (file.has_parent_path())
        fs::create_directories(file.parent_path());
    fs::path temporary = file;
    temporary += ".part";
    {
        std::ofstream out(temporary, std::ios::binary);
        if (!out)
            throw InputError(file.string() + ": cannot be written");
        out << text;
        if (!out)
            throw InputError(file.string() + ": write failed");
    }
    fs::rename(temporary, file);
}

Config load_config(const fs::path &file)
{
    toml::table table = read_toml(file);
    Config config;
    config.root = fs::absolute(file).parent_path().parent_path();
    config.build = config.root / "build";

    config.kit = need_string(table, "kit", file);
    const char *pdk_root = std::getenv("PDK_ROOT");
    config.pdk_root = pdk_root && *pdk_root ? fs::path(pdk_root) : fs::path("/opt/pdk");
    config.header_liberty = need_string(table, "header_liberty", file);
    config.reference_cell = need_string(table, "reference_cell", file);
    config.backend = need_string(table, "backend", file);
    if (config.backend != "ngspice" && config.backend != "solver")
        throw InputError(file.string() + ": backend '" + config.backend + "' is neither ngspice nor solver");
    config.jobs = static_cast<int>(table["jobs"].value_or(int64_t(0)));
    if (config.jobs <= 0)
        config.jobs = std::max(1u, std::thread::hardware_concurrency());
    config.launcher = table["launcher"].value_or(std::string());
    config.bti_coefficients = config.root / table["bti_coefficients"].value_or(std::string("config/bti_coefficients.toml"));
    config.stress_states = config.root / table["stress_states"].value_or(std::string("config/stress_states.toml"));
    config.cell_functions = config.root / table["cell_functions"].value_or(std::string("config/cells.toml"));

    auto *cells = table["cells"].as_array();
    if (!cells || cells->empty())
        throw InputError(file.string() + ": 'cells' must be a list of cell names");
    for (auto &cell : *cells) {
        auto name = cell.value<std::string>();
        if (!name)
            throw InputError(file.string() + ": 'cells' holds a value that is not a name");
        config.cells.push_back(*name);
    }

    if (auto *solver = table["solver"].as_table()) {
        auto names = [&](const std::string &key, const std::string &every, const std::string &one,
                         std::vector<std::string> &into) {
            auto *list = (*solver)[key].as_array();
            if (!list)
                throw InputError(file.string() + ": [solver] needs a list '" + key + "', empty when every " + every
                                 + " is served");
            for (auto &entry : *list) {
                auto name = entry.value<std::string>();
                if (!name)
                    throw InputError(file.string() + ": solver." + key + " holds a value that is not " + one);
                into.push_back(*name);
            }
        };
        names("unserved", "arc edge", "an arc edge name", config.solver_unserved);
        names("unserved_constraints", "constraint check", "a constraint check name",
              config.solver_unserved_constraints);
        names("corners", "corner", "a corner name", config.solver_corners);
    }

    // corners come from the locked limits file, roles from here
    fs::path limits = config.root / need_string(table, "limits", file);
    toml::table locked = read_toml(limits);
    auto *corners = locked["corner"].as_array();
    if (!corners || corners->empty())
        throw InputError(limits.string() + ": no [[corner]] entries");
    for (auto &entry : *corners) {
        auto *corner_table = entry.as_table();
        if (!corner_table)
            throw InputError(limits.string() + ": [[corner]] is not a table");
        Corner corner;
        corner.name = need_string(*corner_table, "name", limits);
        corner.process = need_string(*corner_table, "process", limits);
        corner.vdd = need_number(*corner_table, "vdd", limits);
        corner.temp = need_number(*corner_table, "temp", limits);
        config.corners.push_back(corner);
    }
    if (auto *aging = table["aging"].as_table()) {
        std::string aged = need_string(*aging, "corner", file);
        std::string base = need_string(*aging, "base", file);
        double years = need_number(*aging, "years", file);
        bool found = false;
        for (auto &corner : config.corners) {
            if (corner.name != aged)
                continue;
            corner.aged = true;
            corner.base = base;
            corner.years = years;
            found = true;
        }
        if (!found)
            throw InputError(file.string() + ": aged corner '" + aged + "' is not a corner of " + limits.string());
        const Corner &base_corner = config.corner(base);
        const Corner &aged_corner = config.corner(aged);
        if (base_corner.process != aged_corner.process || base_corner.vdd != aged_corner.vdd
            || base_corner.temp != aged_corner.temp)
            throw InputError(file.string() + ": base corner '" + base + "' differs from '" + aged
                             + "' in process, voltage or temperature");
    }
    for (auto &name : config.solver_corners) {
        if (std::count(config.solver_corners.begin(), config.solver_corners.end(), name) > 1)
            throw InputError(file.string() + ": solver.corners names " + name + " twice");
        const Corner &corner = config.corner(name);
        if (corner.aged && !config.solver_covers(corner.base))
            throw InputError(file.string() + ": solver.corners names the aged corner " + name
                             + " without its base " + corner.base);
    }
    return config;
}

const Corner &Config::corner(const std::string &name) const
{
    for (auto &corner : corners)
        if (corner.name == name)
            return corner;
    throw InputError("unknown corner '" + name + "'");
}

bool Config::has_cell(const std::string &name) const
{
    for (auto &cell : cells)
        if (cell == name)
            return true;
    return false;
}

bool Config::solver_covers(const std::string &name) const
{
    return std::find(solver_corners.begin(), solver_corners.end(), name) != solver_corners.end();
}

bool Config::serves_edge(const std::string &edge_name) const
{
    return std::find(solver_unserved.begin(), solver_unserved.end(), edge_name) == solver_unserved.end();
}

bool Config::serves_check(const std::string &check_name) const
{
    return std::find(solver_unserved_constraints.begin(), solver_unserved_constraints.end(), check_name)
        == solver_unserved_constraints.end();
}

fs::path Config::kit_dir() const { return pdk_root / kit; }
fs::path Config::cell_spice() const { return kit_dir() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
fs::path Config::cell_list() const { return kit_dir() / "libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist"; }
fs::path Config::cell_lef() const { return kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"; }
fs::path Config::kit_liberty() const { return kit_dir() / "libs.ref/sg13g2_stdcell/lib" / header_liberty; }
fs::path Config::spiceinit() const { return kit_dir() / "libs.tech/ngspice/.spiceinit"; }
fs::path Config::kit_versions() const { return kit_dir() / "versions.txt"; }

}
