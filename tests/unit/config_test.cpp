#include <gtest/gtest.h>

#include <fstream>
#include <regex>

#include "core/config.h"
#include "core/error.h"

using namespace haste;

namespace {

// the project's configuration with its backend line replaced (or removed when line is empty), and the limits file
// named by its absolute path
fs::path configuration(const std::string &name, const std::string &line)
{
    const fs::path project = fs::absolute(HASTE_SOURCE_DIR);
    std::string text = read_text(project / "config/haste.toml");
    text = std::regex_replace(text, std::regex("\nbackend = \"[a-z]+\"\n"), "\n" + line + (line.empty() ? "" : "\n"));
    text = std::regex_replace(text, std::regex("\nlimits = \"([^\"]+)\""),
                              "\nlimits = \"" + (project / "signoff").string() + "/haste.limits.toml\"");
    fs::path file = project / "build/tests/Config" / name / "config/haste.toml";
    write_text(file, text);
    return file;
}

std::string failure(const fs::path &file)
{
    try {
        load_config(file);
    } catch (const InputError &error) {
        return error.what();
    }
    return "";
}

}

TEST(Config, BackendTakesNgspiceOrSolver)
{
    EXPECT_EQ(load_config(configuration("ngspice", "backend = \"ngspice\"")).backend, "ngspice");
    EXPECT_EQ(load_config(configuration("solver", "backend = \"solver\"")).backend, "solver");
}

TEST(Config, UnknownBackendFailsNamingIt)
{
    std::string message = failure(configuration("unknown", "backend = \"made_up_backend\""));
    EXPECT_NE(message.find("made_up_backend"), std::string::npos) << message;
}

TEST(Config, MissingBackendFails)
{
    std::string message = failure(configuration("missing", ""));
    EXPECT_NE(message.find("backend"), std::string::npos) << message;
}

TEST(Config, SolverCornersAreConfiguredCorners)
{
    Config config = load_config(configuration("solver_corners", "backend = \"solver\""));
    EXPECT_TRUE(config.solver_covers("typ_1p20V_25C"));
    EXPECT_TRUE(config.solver_covers("aged_10y_125C"));
    EXPECT_FALSE(config.solver_covers("nokit_corner"));
}

TEST(Config, UnknownSolverCornerFailsNamingIt)
{
    fs::path file = configuration("solver_corner_unknown", "backend = \"solver\"");
    std::string text = std::regex_replace(read_text(file), std::regex("corners = \\[[^\\]]*\\]"),
                                          "corners = [\"typ_1p20V_25C\", \"made_up_corner\"]");
    write_text(file, text);
    std::string message = failure(file);
    EXPECT_NE(message.find("made_up_corner"), std::string::npos) << message;
}

TEST(Config, AgedSolverCornerNeedsItsBase)
{
    fs::path file = configuration("solver_corner_base", "backend = \"solver\"");
    std::string text = std::regex_replace(read_text(file), std::regex("corners = \\[[^\\]]*\\]"),
                                          "corners = [\"typ_1p20V_25C\", \"aged_10y_125C\"]");
    write_text(file, text);
    std::string message = failure(file);
    EXPECT_NE(message.find("typ_1p20V_125C"), std::string::npos) << message;
}
