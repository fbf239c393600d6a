// ----------------------------------------------------------------------------
// test_interpolate.cpp : bilinear lookup and extrapolation
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "liberty/interpolate.h"

using peel::liberty::Table;
using peel::liberty::interpolate;

namespace {

// every corner differs, so a swapped axis or weight shows
Table corners() {
  Table table;
  table.index_1 = {0.1, 0.3, 0.7};
  table.index_2 = {0.01, 0.05};
  table.values = {{1, 2}, {3, 5}, {4, 9}};
  return table;
}

}  // namespace

TEST(Interpolate, OnTheGrid) {
  EXPECT_DOUBLE_EQ(interpolate(corners(), 0.1, 0.01), 1);
  EXPECT_DOUBLE_EQ(interpolate(corners(), 0.3, 0.05), 5);
  EXPECT_DOUBLE_EQ(interpolate(corners(), 0.7, 0.05), 9);
}

TEST(Interpolate, OffTheGridInBothAxes) {
  // (0.2, 0.03): rows 1.5 and 4, halfway
  EXPECT_NEAR(interpolate(corners(), 0.2, 0.03), 2.75, 1e-12);
  // (0.15, 0.02): weights 0.25 and 0.25
  EXPECT_NEAR(interpolate(corners(), 0.15, 0.02), 1.25 + 0.25 * (3.5 - 1.25), 1e-12);
}

TEST(Interpolate, LastIntervalOfEachAxis) {
  // (0.5, 0.04): weights 0.5 and 0.75, rows 4.5 and 7.75
  EXPECT_NEAR(interpolate(corners(), 0.5, 0.04), 6.125, 1e-12);
}

TEST(Interpolate, BeyondTheUpperEnds) {
  // (0.9, 0.07): weights 1.5 and 1.5 on the last intervals
  EXPECT_NEAR(interpolate(corners(), 0.9, 0.07), 14.25, 1e-12);
  // beyond one axis only: (0.9, 0.03), rows 4 and 6.5
  EXPECT_NEAR(interpolate(corners(), 0.9, 0.03), 4 + 1.5 * 2.5, 1e-12);
}

TEST(Interpolate, BeyondTheLowerEnds) {
  // (0, 0): weights -0.5 and -0.25 on the first intervals
  EXPECT_NEAR(interpolate(corners(), 0.0, 0.0), -0.125, 1e-12);
}

TEST(Interpolate, SinglePointAxes) {
  Table column;
  column.index_1 = {0.1, 0.3};
  column.index_2 = {0.02};
  column.values = {{1}, {3}};
  EXPECT_NEAR(interpolate(column, 0.2, 0.5), 2, 1e-12);
  EXPECT_NEAR(interpolate(column, 0.4, 0.0), 4, 1e-12);

  Table row;
  row.index_1 = {0.1};
  row.index_2 = {0.01, 0.03};
  row.values = {{1, 5}};
  EXPECT_NEAR(interpolate(row, 7.0, 0.02), 3, 1e-12);

  Table line;
  line.index_1 = {0.1, 0.2};
  line.values = {{1}, {2}};
  EXPECT_NEAR(interpolate(line, 0.15, 123.0), 1.5, 1e-12);

  Table scalar;
  scalar.values = {{7}};
  EXPECT_DOUBLE_EQ(interpolate(scalar, 1.0, 1.0), 7);
}

TEST(Interpolate, BadTablesThrow) {
  Table table = corners();
  table.index_1 = {0.1, 0.1, 0.7};
  EXPECT_THROW(interpolate(table, 0.1, 0.01), std::runtime_error);

  table = corners();
  table.values[1].pop_back();
  EXPECT_THROW(interpolate(table, 0.2, 0.02), std::runtime_error);

  table = corners();
  table.index_2.push_back(0.09);
  EXPECT_THROW(interpolate(table, 0.2, 0.02), std::runtime_error);

  EXPECT_THROW(interpolate(Table{}, 0.2, 0.02), std::runtime_error);
}

TEST(Interpolate, InsideAxis) {
  std::vector<double> axis{0.01, 0.05};
  EXPECT_TRUE(peel::liberty::inside_axis(axis, 0.01));
  EXPECT_TRUE(peel::liberty::inside_axis(axis, 0.05 * (1 + 1e-12)));
  EXPECT_FALSE(peel::liberty::inside_axis(axis, 0.0501));
  EXPECT_FALSE(peel::liberty::inside_axis(axis, 0.0099));
}
