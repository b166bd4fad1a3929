#include <gtest/gtest.h>

#include <cmath>

#include "aging/worst.h"
#include "core/error.h"

using namespace haste;

namespace {

// one combinational arc with a 1 by 2 cell_rise table, values in ns
CellTables one_arc(const std::string &corner, double first, double second)
{
    Table2 table({0.1}, {0.01, 0.02});
    table.values = {{first, second}};
    ArcData arc;
    arc.pin = "Y";
    arc.related_pin = "A";
    arc.timing_type = "combinational";
    arc.tables["cell_rise"] = table;
    CellTables tables;
    tables.cell = "test_cell";
    tables.corner = corner;
    tables.arcs = {arc};
    return tables;
}

}

TEST(Worst, LargestValueInEitherOrder)
{
    WorstValue forward = worst_value({{"stored_0p1", 0.120}, {"stored_0p9", 0.125}});
    EXPECT_EQ(forward.state, "stored_0p9");
    EXPECT_DOUBLE_EQ(forward.value, 0.125);

    WorstValue reverse = worst_value({{"stored_0p9", 0.125}, {"stored_0p1", 0.120}});
    EXPECT_EQ(reverse.state, "stored_0p9");
    EXPECT_DOUBLE_EQ(reverse.value, 0.125);
}

TEST(Worst, TieKeepsTheFirstState)
{
    WorstValue worst = worst_value({{"stored_0p5", 0.2}, {"stored_0p1", 0.2}, {"stored_0p9", 0.1}});
    EXPECT_EQ(worst.state, "stored_0p5");
}

TEST(Worst, EmptyOrNonFiniteFails)
{
    EXPECT_THROW(worst_value({}), InputError);
    EXPECT_THROW(worst_value({{"stored_0p1", std::nan("")}, {"stored_0p9", 0.1}}), InputError);
    EXPECT_THROW(worst_value({{"stored_0p1", 0.1}, {"stored_0p9", HUGE_VAL}}), InputError);
}

// the bound is 2 ps on a 10 ps entry and 5% (5 ps) on a 100 ps entry
TEST(Worst, MarginJustPastTheBoundIsOver)
{
    CellTables base = one_arc("fresh", 0.010, 0.100);
    CellTables envelope = one_arc("aged", 0.010, 0.100);
    auto margins = state_margins(base, envelope, {{"a", one_arc("aged", 0.011999, 0.104999)},
                                                  {"b", one_arc("aged", 0.009, 0.090)}});
    ASSERT_EQ(margins.size(), 1u);
    EXPECT_TRUE(margins[0].over_bound.empty());
    EXPECT_EQ(margins[0].largest.state, "a");
    EXPECT_NEAR(margins[0].largest.size, 0.004999, 1e-12);

    margins = state_margins(base, envelope, {{"a", one_arc("aged", 0.009, 0.090)},
                                             {"b", one_arc("aged", 0.012001, 0.105001)}});
    ASSERT_EQ(margins[0].over_bound.size(), 2u);
    EXPECT_EQ(margins[0].over_bound[0].state, "b");
    EXPECT_NEAR(margins[0].over_bound[0].bound, 0.002, 1e-12);
    EXPECT_NEAR(margins[0].over_bound[1].bound, 0.005, 1e-12);
}

TEST(Worst, AgedBelowFreshIsCounted)
{
    auto margins = state_margins(one_arc("fresh", 0.010, 0.100), one_arc("aged", 0.0099, 0.101),
                                 {{"a", one_arc("aged", 0.0099, 0.101)}});
    ASSERT_EQ(margins[0].below_fresh.size(), 1u);
    EXPECT_NEAR(margins[0].below_fresh[0].size, -0.0001, 1e-12);
    EXPECT_NEAR(margins[0].below_fresh[0].percent, -1.0, 1e-9);
}

TEST(Worst, StateOnAnotherGridFails)
{
    CellTables shifted = one_arc("aged", 0.010, 0.100);
    shifted.arcs[0].tables["cell_rise"].index2 = {0.01, 0.03};
    EXPECT_THROW(state_margins(one_arc("fresh", 0.01, 0.1), one_arc("aged", 0.01, 0.1), {{"a", shifted}}), InputError);
    EXPECT_THROW(state_margins(one_arc("fresh", 0.01, 0.1), one_arc("aged", 0.01, 0.1), {}), InputError);
}
