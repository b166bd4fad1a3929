#include <gtest/gtest.h>

#include "core/cell_spec.h"
#include "core/error.h"

using namespace haste;

TEST(CellSpec, ReadsTheProjectCells)
{
    auto specs = read_cell_specs(fs::path(HASTE_SOURCE_DIR) / "config/cells.toml");
    const CellSpec &latch = specs.at("sg13g2_dlhrq_1");
    ASSERT_TRUE(latch.has_latch);
    EXPECT_EQ(latch.latch.clear, "!RESET_B");
    ASSERT_EQ(latch.arcs.size(), 4u);
    const ArcSpec &release = latch.arcs[3];
    EXPECT_EQ(release.related_pin, "RESET_B");
    EXPECT_EQ(release.timing_type, "combinational_rise");
    EXPECT_EQ(release.when, "GATE&D");
    const ArcSpec &clear = latch.arcs[2];
    EXPECT_EQ(clear.related_pin, "RESET_B");
    ASSERT_EQ(clear.edges.at(0).states.size(), 3u);
    EXPECT_EQ(clear.edges[0].states[1].size(), 3u);
    EXPECT_EQ(clear.edges[0].states[1][2], (Step{{"D", 0}}));
    EXPECT_EQ(specs.at("sg13g2_inv_1").functions.at("Y"), "!A");
}

TEST(CellSpec, GarbledStepFails)
{
    EXPECT_THROW(parse_step("A=2"), InputError);
    EXPECT_THROW(parse_step("A"), InputError);
    EXPECT_THROW(parse_step(""), InputError);
    EXPECT_EQ(parse_step("A=1 B=0"), (Step{{"A", 1}, {"B", 0}}));
}
