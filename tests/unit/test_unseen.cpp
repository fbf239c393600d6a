// ----------------------------------------------------------------------------
// test_unseen.cpp : window model and arc match of written tables
// ----------------------------------------------------------------------------
#include <stdexcept>

#include <gtest/gtest.h>

#include "charz/unseen.h"

using namespace peel;
using namespace peel::charz;

namespace {

// two loads, two slews; only the last row (largest slew) feeds the model
peel::liberty::Table table(double at_first_load, double at_last_load) {
  peel::liberty::Table result;
  result.index_1 = {0.01, 1.0};
  result.index_2 = {0.001, 0.101};
  result.values  = {{0.0, 0.0}, {at_first_load, at_last_load}};
  return result;
}

peel::liberty::Timing timing_with(double rise_low, double rise_high, double fall_low,
                                  double fall_high) {
  peel::liberty::Timing timing;
  timing.related_pin     = "A";
  timing.timing_type     = "combinational";
  timing.when            = "!B";
  timing.rise_transition = table(rise_low, rise_high);
  timing.fall_transition = table(fall_low, fall_high);
  timing.cell_rise       = table(rise_low / 2, rise_high / 2);
  timing.cell_fall       = table(fall_low / 2, fall_high / 2);
  return timing;
}

logic::Cell two_arc_cell() {
  logic::Cell cell;
  cell.cell   = "peel_test";
  cell.inputs = {"A", "B"};
  logic::Arc first;
  first.name        = "A_Y_0";
  first.related_pin = "A";
  first.pin         = "Y";
  first.timing_type = "combinational";
  first.when        = "!B";
  logic::Arc second = first;
  second.name = "A_Y_1";
  second.when = "B";
  cell.arcs = {first, second};
  return cell;
}

}  // namespace

// ----------------------------------------------------------------------------
// Window model: the larger slope and intercept of the two edges
// ----------------------------------------------------------------------------
TEST(UnseenModel, LargerEdgeInBothOrders) {
  // edge a: 0.2 + 10 * load; edge b: 0.1 + 20 * load
  for (int order = 0; order < 2; ++order) {
    double a_low = 0.2 + 10 * 0.001, a_high = 0.2 + 10 * 0.101;
    double b_low = 0.1 + 20 * 0.001, b_high = 0.1 + 20 * 0.101;
    auto timing = order ? timing_with(a_low, a_high, b_low, b_high)
                        : timing_with(b_low, b_high, a_low, a_high);
    SlewModel model = model_from_timing(timing);
    EXPECT_TRUE(model.known);
    EXPECT_NEAR(model.slope, 20.0, 1e-9) << "order " << order;
    EXPECT_NEAR(model.intercept, 0.2, 1e-9) << "order " << order;
    EXPECT_NEAR(model.delay_slope, 10.0, 1e-9) << "order " << order;
    EXPECT_NEAR(model.delay_intercept, 0.1, 1e-9) << "order " << order;
  }
}

TEST(UnseenModel, MissingOrShortTableThrows) {
  auto timing = timing_with(0.1, 0.2, 0.1, 0.2);
  timing.fall_transition.reset();
  EXPECT_THROW(model_from_timing(timing), std::runtime_error);

  // an enable group has one edge; with none it throws too
  timing.timing_type = "three_state_enable";
  timing.cell_fall.reset();
  EXPECT_NO_THROW(model_from_timing(timing));
  timing.rise_transition.reset();
  EXPECT_THROW(model_from_timing(timing), std::runtime_error);

  timing = timing_with(0.1, 0.2, 0.1, 0.2);
  timing.rise_transition->index_2 = {0.001};
  timing.rise_transition->values  = {{0.0}, {0.1}};
  EXPECT_THROW(model_from_timing(timing), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Arc match by pins, type and when
// ----------------------------------------------------------------------------
TEST(UnseenArc, MatchesByWhen) {
  logic::Cell cell = two_arc_cell();
  auto timing = timing_with(0.1, 0.2, 0.1, 0.2);
  EXPECT_EQ(arc_for_timing(cell, "Y", timing).name, "A_Y_0");
  timing.when = "B";
  EXPECT_EQ(arc_for_timing(cell, "Y", timing).name, "A_Y_1");
}

TEST(UnseenArc, NoneOrTwoThrow) {
  logic::Cell cell = two_arc_cell();
  auto timing = timing_with(0.1, 0.2, 0.1, 0.2);
  timing.when = "!A";
  EXPECT_THROW(arc_for_timing(cell, "Y", timing), std::runtime_error);
  timing.when = "!B";
  EXPECT_THROW(arc_for_timing(cell, "Z", timing), std::runtime_error);
  cell.arcs[1].when = "!B";
  EXPECT_THROW(arc_for_timing(cell, "Y", timing), std::runtime_error);
}
