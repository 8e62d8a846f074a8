#include "liberty/table.h"

#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

using namespace ebbage::liberty;
using ebbage::testing::expect_error;

namespace {

// f(x, y) = x*x + 3*y + x*y on a 3x3 grid. Its corners all differ and the x*x term keeps
// the whole table from being bilinear, so a wrong cell or a wrong weight shows.
Table quadratic_table()
{
    Table table;
    table.variable1 = "input_net_transition";
    table.variable2 = "total_output_net_capacitance";
    table.index1 = {1.0, 2.0, 4.0};
    table.index2 = {1.0, 3.0, 4.0};
    for (double x : table.index1)
        for (double y : table.index2)
            table.values.push_back(x * x + 3.0 * y + x * y);
    return table;
}

// slopes 0.25 on the first interval and 0.4 on the last
Table line_table()
{
    Table table;
    table.variable1 = "related_pin_transition";
    table.index1 = {0.1, 0.5, 1.5};
    table.values = {0.2, 0.3, 0.7};
    return table;
}


}

TEST(Table, AtAddressesRowByRow)
{
    Table table = quadratic_table();
    EXPECT_DOUBLE_EQ(table.at(0, 0), 5.0);
    EXPECT_DOUBLE_EQ(table.at(0, 2), 17.0);
    EXPECT_DOUBLE_EQ(table.at(2, 0), 23.0);
    EXPECT_DOUBLE_EQ(table.at(1, 1), 19.0);
    EXPECT_DOUBLE_EQ(table.at(2, 2), 44.0);

    table.at(1, 2) = -1.5;
    EXPECT_DOUBLE_EQ(table.values[5], -1.5);

    Table line = line_table();
    EXPECT_DOUBLE_EQ(line.at(2), 0.7);
}

TEST(Table, AtRejectsIndicesPastTheEnd)
{
    Table table = quadratic_table();
    EXPECT_THROW(table.at(3, 0), std::out_of_range);
    EXPECT_THROW(table.at(0, 3), std::out_of_range);
    const Table& fixed = table;
    EXPECT_THROW(fixed.at(2, 3), std::out_of_range);

    Table line = line_table();
    EXPECT_THROW(line.at(0, 1), std::out_of_range);
    EXPECT_THROW(line.at(3), std::out_of_range);
}

TEST(Table, OnGridPointsAreExact)
{
    Table table = quadratic_table();
    for (std::size_t i = 0; i < table.index1.size(); ++i)
        for (std::size_t j = 0; j < table.index2.size(); ++j)
            EXPECT_EQ(interpolate(table, table.index1[i], table.index2[j]), table.at(i, j)) << i << "," << j;

    Table line = line_table();
    for (std::size_t i = 0; i < line.index1.size(); ++i)
        EXPECT_EQ(interpolate(line, line.index1[i]), line.at(i)) << i;
}

TEST(Table, BilinearInsideACell)
{
    Table table = quadratic_table();

    // cell x 2..4, y 1..3 with corners 9, 19, 23, 37: the middle is their mean, 22,
    // while f(3, 2) itself is 21
    EXPECT_DOUBLE_EQ(interpolate(table, 3.0, 2.0), 22.0);

    // a quarter into the same cell on both axes:
    // 0.5625*9 + 0.1875*23 + 0.1875*19 + 0.0625*37 = 15.25
    EXPECT_DOUBLE_EQ(interpolate(table, 2.5, 1.5), 15.25);

    // cell x 1..2, y 3..4 with corners 13, 17, 19, 24 at (1.5, 3.5): (13+17+19+24)/4
    EXPECT_DOUBLE_EQ(interpolate(table, 1.5, 3.5), 18.25);
}

TEST(Table, ExtrapolatesFromTheLastIntervalOnBothAxes)
{
    Table table = quadratic_table();

    // last cell x 2..4, y 3..4 with corners 19, 24, 37, 44.
    // along x at y=3: 19 + 1.5*18 = 46, at y=4: 24 + 1.5*20 = 54, along y: 46 + 2*8 = 62
    EXPECT_DOUBLE_EQ(interpolate(table, 5.0, 5.0), 62.0);

    // x inside, y beyond: at y=3 28, at y=4 34, so 28 + 3*6 = 46
    EXPECT_DOUBLE_EQ(interpolate(table, 3.0, 6.0), 46.0);

    // x beyond, y inside cell 1..3: at y=1 9 + 2*14 = 37, at y=3 19 + 2*18 = 55, mean 46
    EXPECT_DOUBLE_EQ(interpolate(table, 6.0, 2.0), 46.0);

    // just past the last point of both axes
    double x = 4.0 + 1e-6;
    double y = 4.0 + 1e-6;
    double along_x3 = 19.0 + (x - 2.0) / 2.0 * 18.0;
    double along_x4 = 24.0 + (x - 2.0) / 2.0 * 20.0;
    EXPECT_NEAR(interpolate(table, x, y), along_x3 + (y - 3.0) * (along_x4 - along_x3), 1e-12);
    EXPECT_GT(interpolate(table, x, y), 44.0);
}

TEST(Table, ExtrapolatesBelowTheFirstPoint)
{
    Table table = quadratic_table();

    // first cell x 1..2, y 1..3: at y=1 5 - 4 = 1, at y=3 13 - 6 = 7, then 1 - 0.5*6 = -2
    EXPECT_DOUBLE_EQ(interpolate(table, 0.0, 0.0), -2.0);
}

TEST(Table, OneAxisInterpolatesAndExtrapolates)
{
    Table line = line_table();
    EXPECT_NEAR(interpolate(line, 0.3), 0.25, 1e-14);
    EXPECT_NEAR(interpolate(line, 1.0), 0.5, 1e-14);

    // past the last point the last slope 0.4 holds, not the first 0.25
    EXPECT_NEAR(interpolate(line, 2.0), 0.9, 1e-14);
    EXPECT_NEAR(interpolate(line, 1.5 + 1e-6), 0.7 + 0.4e-6, 1e-14);

    // before the first point the first slope holds
    EXPECT_NEAR(interpolate(line, 0.0), 0.175, 1e-14);

    // the second argument plays no part
    EXPECT_NEAR(interpolate(line, 1.0, 123.0), 0.5, 1e-14);
}

TEST(Table, SinglePointAxisIsConstantAlongIt)
{
    Table table;
    table.index1 = {0.5};
    table.index2 = {1.0, 2.0};
    table.values = {3.0, 5.0};
    EXPECT_DOUBLE_EQ(interpolate(table, 9.0, 1.5), 4.0);
    EXPECT_DOUBLE_EQ(interpolate(table, -9.0, 3.0), 7.0);

    Table point;
    point.index1 = {0.5};
    point.values = {2.5};
    EXPECT_DOUBLE_EQ(interpolate(point, 7.0), 2.5);
}

TEST(Table, CheckAcceptsWellFormedTables)
{
    EXPECT_NO_THROW(check(quadratic_table()));
    EXPECT_NO_THROW(check(line_table()));
}

TEST(Table, GarbledTablesThrow)
{
    Table unsorted = quadratic_table();
    unsorted.index1 = {1.0, 4.0, 2.0};
    expect_error<std::invalid_argument>([&] { check(unsorted); }, {"index_1 is not strictly increasing at entry 2", "(2 after 4)"});
    expect_error<std::invalid_argument>([&] { interpolate(unsorted, 1.5, 1.5); }, {"index_1", "entry 2"});

    Table descending = quadratic_table();
    descending.index2 = {4.0, 3.0, 1.0};
    expect_error<std::invalid_argument>([&] { interpolate(descending, 1.5, 1.5); }, {"index_2 is not strictly increasing at entry 1"});

    Table repeated = line_table();
    repeated.index1 = {0.1, 0.5, 0.5};
    expect_error<std::invalid_argument>([&] { interpolate(repeated, 0.3); },
                   {"index_1 is not strictly increasing at entry 2", "(0.5 after 0.5)"});

    Table short_values = quadratic_table();
    short_values.values.pop_back();
    expect_error<std::invalid_argument>([&] { interpolate(short_values, 1.5, 1.5); }, {"3x3", "holds 8 values, expected 9"});

    Table long_values = quadratic_table();
    long_values.values.push_back(1.0);
    expect_error<std::invalid_argument>([&] { interpolate(long_values, 1.5, 1.5); }, {"3x3", "holds 10 values, expected 9"});

    // a one-axis table holds one value per point
    Table line_mismatch = line_table();
    line_mismatch.values = {0.2, 0.3};
    expect_error<std::invalid_argument>([&] { interpolate(line_mismatch, 0.3); }, {"holds 2 values, expected 3"});

    Table empty;
    expect_error<std::invalid_argument>([&] { check(empty); }, {"empty index_1"});
    expect_error<std::invalid_argument>([&] { interpolate(empty, 0.0); }, {"empty index_1"});

    Table empty_first = quadratic_table();
    empty_first.index1.clear();
    expect_error<std::invalid_argument>([&] { check(empty_first); }, {"empty index_1"});

    Table not_a_number = line_table();
    not_a_number.values[1] = std::numeric_limits<double>::quiet_NaN();
    expect_error<std::invalid_argument>([&] { check(not_a_number); }, {"table value 1 is not a finite number"});

    Table infinite_axis = line_table();
    infinite_axis.index1[2] = std::numeric_limits<double>::infinity();
    expect_error<std::invalid_argument>([&] { check(infinite_axis); }, {"index_1 entry 2 is not a finite number"});
}
