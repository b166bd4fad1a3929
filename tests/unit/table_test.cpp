#include <gtest/gtest.h>

#include "core/error.h"
#include "core/table.h"

using namespace haste;

namespace {

// corners all differ so that a swapped axis or corner shows
Table2 sample()
{
    Table2 table({1.0, 2.0, 4.0}, {10.0, 20.0});
    table.values = {{1.0, 3.0}, {2.0, 7.0}, {5.0, 11.0}};
    return table;
}

}

TEST(Table2, GridPointsAreExact)
{
    Table2 table = sample();
    EXPECT_DOUBLE_EQ(table.interpolate(1.0, 10.0), 1.0);
    EXPECT_DOUBLE_EQ(table.interpolate(4.0, 20.0), 11.0);
    EXPECT_DOUBLE_EQ(table.interpolate(2.0, 20.0), 7.0);
}

TEST(Table2, OffGridInBothAxesInLastInterval)
{
    Table2 table = sample();
    // x = 3 is halfway in the last interval, y = 15 halfway in the load axis
    double low = 2.0 + 0.5 * (7.0 - 2.0);
    double high = 5.0 + 0.5 * (11.0 - 5.0);
    EXPECT_DOUBLE_EQ(table.interpolate(3.0, 15.0), 0.5 * (low + high));
    // a quarter along x in the last interval, three quarters along y
    double low_q = 2.0 + 0.75 * 5.0;
    double high_q = 5.0 + 0.75 * 6.0;
    EXPECT_DOUBLE_EQ(table.interpolate(2.5, 17.5), low_q + 0.25 * (high_q - low_q));
}

TEST(Table2, ExtrapolatesFromEndIntervals)
{
    Table2 table = sample();
    EXPECT_DOUBLE_EQ(table.interpolate(6.0, 10.0), 8.0);
    EXPECT_DOUBLE_EQ(table.interpolate(1.0, 0.0), -1.0);
}

TEST(Table2, RaggedOrUnsortedTableFails)
{
    Table2 table = sample();
    table.values[1].pop_back();
    EXPECT_THROW(table.interpolate(1.5, 15.0), InputError);
    Table2 unsorted = sample();
    unsorted.index1 = {1.0, 4.0, 2.0};
    EXPECT_THROW(unsorted.interpolate(1.5, 15.0), InputError);
}

TEST(Table2, GarbledJsonFails)
{
    nlohmann::json json = {{"index_1", {1.0, 2.0}}, {"values", {{1.0}, {2.0}}}};
    EXPECT_THROW(json.get<Table2>(), InputError);
}
