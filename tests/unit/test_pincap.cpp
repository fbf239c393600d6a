// ----------------------------------------------------------------------------
// test_pincap.cpp : pin capacitance from charge, and its summary
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "test_support.h"
#include <nlohmann/json.hpp>

#include "charz/library.h"
#include "charz/pincap.h"
#include "spice/cell_deck.h"

using namespace peel;
using namespace peel::charz;
using peel::logic::Role;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = PEEL_ROOT;

using Scratch = peel::testing::Scratch;

logic::Cell rc_cell() {
  logic::Cell cell;
  cell.cell    = "peel_rc_pin";
  cell.netlist = "tests/cases/charz/rc_pin_cell.spice";
  cell.ports   = {{"VGND", -1, Role::ground},    {"VNB", -1, Role::substrate_bias},
                  {"VPB", -1, Role::nwell_bias}, {"VPWR", -1, Role::power},
                  {"A", -1, Role::input},       {"Y", -1, Role::output}};
  cell.inputs  = {"A"};
  cell.outputs = {{"Y", "10", "!A", ""}};
  return cell;
}

using peel::testing::kit_like_thresholds;

PinJob pin_job(const logic::Cell& cell) {
  PinJob job;
  job.cell           = cell;
  job.pin            = "A";
  job.corner         = peel::parse_corner("tt_025C_1v80");
  job.thresholds     = kit_like_thresholds();
  job.point_template = peel::spice::point_template(kRoot / "decks/point_pincap.sp");
  return job;
}

StateCharge charge(bool sensitising, double rise, double fall) {
  StateCharge state;
  state.sensitising = sensitising;
  state.rise = rise;
  state.fall = fall;
  return state;
}

}  // namespace

// ----------------------------------------------------------------------------
// Charge through the real deck
// ----------------------------------------------------------------------------
// Each edge is a transient of its own, from its operating point, with its
// window from t1 to the stop, so the resistor adds to the rise charge for the
// whole held-high time and takes from the fall charge for half the ramp only.
TEST(PinCap, CapacitorAndResistorByHand) {
  const double capacitance = 5e-3;     // pF
  const double resistance  = 200e3;    // ohm
  PinCapSetup setup;
  setup.slew   = 0.6;                  // ns 20-80, so a 1 ns ramp
  setup.settle = 2.0;

  // window as the deck builds it: t1 = 0.05 ns, stop = t1 + ramp + settle
  const double ramp = setup.slew / 0.6;
  const double held = ramp + setup.settle - 0.5 * ramp;     // ns of V over the rise window
  const double rise = capacitance + held * 1e-9 / resistance * 1e12;
  const double fall = capacitance - 0.5 * ramp * 1e-9 / resistance * 1e12;
  ASSERT_NEAR(rise, 0.0175, 1e-12);
  ASSERT_NEAR(fall, 0.0025, 1e-12);

  Scratch scratch;
  PinJob job = pin_job(rc_cell());
  job.setup = setup;
  auto runner = cell_runner("session", job.cell, job.corner, job.thresholds, kRoot,
                            scratch.path(), 1);
  job.runner = runner.get();
  auto measured = measure_states(job, {{}}).front();
  std::cout << "pin A rise " << measured.rise << " pF (hand " << rise << "), fall "
            << measured.fall << " pF (hand " << fall << ")\n";
  EXPECT_NEAR(measured.rise, rise, 0.01 * rise);
  EXPECT_NEAR(measured.fall, fall, 0.01 * fall);
}

TEST(PinCap, MissingNetlistThrows) {
  Scratch scratch;
  logic::Cell cell = rc_cell();
  cell.netlist = (scratch.path() / "no_such_cell.spice").string();
  PinJob job = pin_job(cell);
  EXPECT_THROW(cell_runner("session", cell, job.corner, job.thresholds, kRoot, scratch.path(), 1),
               std::runtime_error);
}

// the open input is found while the point is filled, before any run
TEST(PinCap, OpenSideInputThrows) {
  Scratch scratch;
  logic::Cell cell = rc_cell();
  cell.inputs.push_back("B");
  PinJob job = pin_job(cell);
  auto runner = cell_runner("session", cell, job.corner, job.thresholds, kRoot, scratch.path(), 1);
  job.runner = runner.get();
  EXPECT_THROW(measure_states(job, {{}}), std::runtime_error);
  EXPECT_EQ(runner->stats().model_loads, 0);
}

// ----------------------------------------------------------------------------
// Summary over states
// ----------------------------------------------------------------------------
TEST(PinCap, SummaryMeansSensitisingStatesOnly) {
  // the non-sensitising state holds the lowest rise and the highest fall
  std::vector<StateCharge> states = {charge(false, 0.001, 0.005), charge(true, 0.002, 0.003),
                                     charge(true, 0.004, 0.001)};
  for (int order = 0; order < 2; ++order) {
    PinCap cap;
    cap.pin = "A";
    cap.states = states;
    if (order) std::reverse(cap.states.begin(), cap.states.end());
    summarise(cap);
    EXPECT_DOUBLE_EQ(cap.rise, 0.003) << "order " << order;
    EXPECT_DOUBLE_EQ(cap.fall, 0.002) << "order " << order;
    EXPECT_DOUBLE_EQ(cap.capacitance, 0.0025) << "order " << order;
    EXPECT_DOUBLE_EQ(cap.rise_low, 0.001) << "order " << order;
    EXPECT_DOUBLE_EQ(cap.rise_high, 0.004) << "order " << order;
    EXPECT_DOUBLE_EQ(cap.fall_low, 0.001) << "order " << order;
    EXPECT_DOUBLE_EQ(cap.fall_high, 0.005) << "order " << order;
  }
}

TEST(PinCap, SummaryWithoutSensitisingStateThrows) {
  PinCap cap;
  cap.pin = "A";
  cap.states = {charge(false, 0.001, 0.002), charge(false, 0.003, 0.004)};
  EXPECT_THROW(summarise(cap), std::runtime_error);
  cap.states.clear();
  EXPECT_THROW(summarise(cap), std::runtime_error);
}

TEST(PinCap, RangeEndsOverEveryState) {
  std::vector<StateCharge> states = {charge(false, 0.001, 0.005), charge(true, 0.002, 0.003),
                                     charge(true, 0.004, 0.001)};
  for (int order = 0; order < 2; ++order) {
    PinCap cap;
    cap.pin = "A";
    cap.states = states;
    if (order) std::reverse(cap.states.begin(), cap.states.end());
    summarise(cap);
    auto rise = capacitance_range(cap, "rise");
    auto fall = capacitance_range(cap, "fall");
    EXPECT_DOUBLE_EQ(rise.low, 0.001) << "order " << order;
    EXPECT_DOUBLE_EQ(rise.high, 0.004) << "order " << order;
    EXPECT_DOUBLE_EQ(fall.low, 0.001) << "order " << order;
    EXPECT_DOUBLE_EQ(fall.high, 0.005) << "order " << order;
  }
}

TEST(PinCap, RangeTakesInTheMeanByARoundingStep) {
  PinCap cap;
  cap.pin = "A";
  cap.states = {charge(true, 0.002, 0.003)};
  summarise(cap);

  // one rounding step past each end is taken in
  cap.rise = std::nextafter(cap.rise_high, 1.0);
  EXPECT_EQ(capacitance_range(cap, "rise").high, cap.rise);
  cap.fall = std::nextafter(cap.fall_low, 0.0);
  EXPECT_EQ(capacitance_range(cap, "fall").low, cap.fall);

  // further out is a summary that does not belong to its states
  cap.rise = 0.002 * (1 + 1e-6);
  EXPECT_THROW(capacitance_range(cap, "rise"), std::runtime_error);
  cap.fall = 0.003 * (1 - 1e-6);
  EXPECT_THROW(capacitance_range(cap, "fall"), std::runtime_error);
  EXPECT_THROW(capacitance_range(cap, "high"), std::runtime_error);
}

TEST(PinCap, JsonRoundTrip) {
  PinCap cap;
  cap.pin = "A";
  cap.states = {charge(true, 0.002, 0.003), charge(false, 0.001, 0.004)};
  cap.states[0].state = {{"B", 1}};
  cap.states[1].state = {{"B", 0}};
  summarise(cap);
  auto back = pin_cap_from_json(to_json(cap), "test");
  EXPECT_EQ(back.pin, "A");
  ASSERT_EQ(back.states.size(), 2u);
  EXPECT_EQ(back.states[1].state.at("B"), 0);
  EXPECT_FALSE(back.states[1].sensitising);
  EXPECT_DOUBLE_EQ(back.rise, cap.rise);
  EXPECT_DOUBLE_EQ(back.fall_high, cap.fall_high);
}

TEST(PinCap, MalformedJsonThrows) {
  PinCap cap;
  cap.pin = "A";
  cap.states = {charge(true, 0.002, 0.003)};
  summarise(cap);
  auto good = to_json(cap);

  auto no_states = good;
  no_states.erase("states");
  EXPECT_THROW(pin_cap_from_json(no_states, "test"), std::runtime_error);

  auto word = good;
  word["states"][0]["rise"] = "small";
  EXPECT_THROW(pin_cap_from_json(word, "test"), std::runtime_error);

  auto none_sensitising = good;
  none_sensitising["states"][0]["sensitising"] = false;
  EXPECT_THROW(pin_cap_from_json(none_sensitising, "test"), std::runtime_error);
}
