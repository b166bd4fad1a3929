#include <gtest/gtest.h>

#include <cstdlib>
#include <unistd.h>

#include "core/error.h"
#include "kit/kit.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

Config project_config()
{
    return load_config(source / "config/haste.toml");
}

std::string message_of(const std::function<void()> &action)
{
    try {
        action();
    } catch (const InputError &error) {
        return error.what();
    }
    return "";
}

}

TEST(Kit, ReadsTheConfiguredCells)
{
    Kit kit = read_kit(project_config());
    const CellNetlist &inverter = kit.cell("sg13g2_inv_1");
    ASSERT_EQ(inverter.devices.size(), 2u);
    EXPECT_TRUE(inverter.device("XP0").pmos);
    EXPECT_FALSE(inverter.device("XN0").pmos);
    EXPECT_EQ(inverter.device("XN0").gate, "A");
    EXPECT_NEAR(kit.cell("sg13g2_dlhrq_1").area, 7.2 * 3.78, 1e-9);
    EXPECT_EQ(kit.header.attribute("capacitive_load_unit"), "(1,pf)");
    EXPECT_EQ(kit.header.find_template("TIMING_DELAY_7x7ds1").indices.at(1).back(), 0.3);
}

TEST(Kit, UnknownCellStopsWithItsName)
{
    Config config = project_config();
    config.cells.push_back("sg13g2_madeup_1");
    std::string message = message_of([&] { read_kit(config); });
    EXPECT_NE(message.find("sg13g2_madeup_1"), std::string::npos) << message;
    EXPECT_NE(message.find("cell list"), std::string::npos) << message;
}

TEST(Kit, UnknownKitStops)
{
    Config config = project_config();
    config.kit = "nokit";
    std::string message = message_of([&] { read_kit(config); });
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

TEST(Kit, GarbledHeaderNamesFileAndLine)
{
    std::string message = message_of([] { read_liberty_header(source / "tests/cases/kit/garbled_header.lib"); });
    EXPECT_NE(message.find("garbled_header.lib:4:"), std::string::npos) << message;
}

TEST(Kit, GarbledNetlistNamesFileAndLine)
{
    std::string message
        = message_of([] { read_subckts(source / "tests/cases/kit/garbled_netlist.spice", {"sg13g2_inv_1"}); });
    EXPECT_NE(message.find("garbled_netlist.spice:3:"), std::string::npos) << message;
}

TEST(Kit, GarbledConfigurationNamesFileAndLine)
{
    std::string message = message_of([] { load_config(source / "tests/cases/kit/garbled_haste.toml"); });
    EXPECT_NE(message.find("garbled_haste.toml:2"), std::string::npos) << message;
}

TEST(Kit, MissingFileFails)
{
    EXPECT_THROW(read_cell_list(source / "tests/cases/kit/absent.celllist"), InputError);
}

// the unserved constraint checks are a list of names; without it, or with a value that is no name, the file fails
TEST(Kit, SolverConstraintListMustBeNames)
{
    fs::path folder = fs::temp_directory_path() / ("haste_solver_list_" + std::to_string(::getpid()));
    fs::create_directories(folder / "config");
    std::string text = read_text(source / "config/haste.toml");
    std::string limits = "limits = \"signoff/haste.limits.toml\"";
    ASSERT_NE(text.find(limits), std::string::npos);
    text.replace(text.find(limits), limits.size(),
                 "limits = \"" + fs::absolute(source / "signoff/haste.limits.toml").string() + "\"");
    std::string list = "unserved_constraints = []";
    ASSERT_NE(text.find(list), std::string::npos);
    auto load_with = [&](const std::string &line) {
        std::string changed = text;
        changed.replace(changed.find(list), list.size(), line);
        write_text(folder / "config/haste.toml", changed);
        return load_config(folder / "config/haste.toml");
    };

    Config named = load_with("unserved_constraints = [\"sg13g2_dlhrq_1 D setup_falling rise_constraint\"]");
    EXPECT_EQ(named.solver_unserved_constraints,
              std::vector<std::string>{"sg13g2_dlhrq_1 D setup_falling rise_constraint"});
    std::string missing = message_of([&] { load_with(""); });
    EXPECT_NE(missing.find("'unserved_constraints'"), std::string::npos) << missing;
    std::string number = message_of([&] { load_with("unserved_constraints = [3]"); });
    EXPECT_NE(number.find("not a constraint check name"), std::string::npos) << number;
    fs::remove_all(folder);
}
