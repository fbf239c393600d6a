// ----------------------------------------------------------------------------
// test_leakage.cpp : leakage per state against hand values
// ----------------------------------------------------------------------------
#include <filesystem>
#include <stdexcept>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "test_support.h"

#include "charz/library.h"
#include "charz/leakage.h"
#include "spice/cell_deck.h"

using namespace peel;
using namespace peel::charz;
using peel::logic::Role;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = PEEL_ROOT;

logic::Cell leak_cell() {
  logic::Cell cell;
  cell.cell    = "peel_leak";
  cell.netlist = "tests/cases/charz/leak_cell.spice";
  cell.ports   = {{"VGND", -1, Role::ground}, {"VNB", -1, Role::substrate_bias},
                  {"VPB", -1, Role::nwell_bias}, {"VPWR", -1, Role::power},
                  {"A", -1, Role::input},       {"B", -1, Role::input},
                  {"Y", -1, Role::output}};
  cell.inputs  = {"A", "B"};
  cell.outputs = {{"Y", "0000", "0", ""}};
  return cell;
}

std::string leakage_template() {
  return peel::spice::point_template(kRoot / "decks/point_leakage.sp");
}

}  // namespace

// ----------------------------------------------------------------------------
// Hand values
// ----------------------------------------------------------------------------
// V^2/R from VPWR and VPB: A low 1.8^2 (1/1M + 1/10M), A high adds 1.8^2/2M
TEST(Leakage, ResistorCellByHand) {
  peel::testing::Scratch scratch("peel-leakage");
  auto corner = peel::parse_corner("tt_025C_1v80");
  auto runner = cell_runner("session", leak_cell(), corner, peel::testing::kit_like_thresholds(),
                            kRoot, scratch.path(), 1);
  auto states = measure_leakage(leak_cell(), corner, *runner, leakage_template());
  ASSERT_EQ(states.size(), 4u);

  double low  = 1.8 * 1.8 * (1.0 / 1e6 + 1.0 / 10e6) * 1e9;    // nW
  double high = low + 1.8 * 1.8 / 2e6 * 1e9;
  for (const auto& state : states) {
    double hand = state.state.at("A") ? high : low;
    EXPECT_NEAR(state.power, hand, 0.001 * hand) << state.when;
  }
  EXPECT_EQ(states[0].when, "!A&!B");
  EXPECT_EQ(states[1].when, "A&!B");
  EXPECT_EQ(states[2].when, "!A&B");
  EXPECT_EQ(states[3].when, "A&B");
}

TEST(Leakage, MissingNetlistThrows) {
  peel::testing::Scratch scratch("peel-leakage");
  logic::Cell cell = leak_cell();
  cell.netlist = (scratch.path() / "no_such_cell.spice").string();
  auto corner = peel::parse_corner("tt_025C_1v80");
  EXPECT_THROW(cell_runner("session", cell, corner, peel::testing::kit_like_thresholds(), kRoot,
                           scratch.path(), 1),
               std::runtime_error);
}

TEST(Leakage, NoSupplyPortThrows) {
  peel::testing::Scratch scratch("peel-leakage");
  logic::Cell cell = leak_cell();
  cell.ports = {{"VGND", -1, Role::ground}, {"A", -1, Role::input},
                {"B", -1, Role::input},     {"Y", -1, Role::output}};
  auto corner = peel::parse_corner("tt_025C_1v80");
  auto runner = cell_runner("session", cell, corner, peel::testing::kit_like_thresholds(), kRoot,
                            scratch.path(), 1);
  EXPECT_THROW(measure_leakage(cell, corner, *runner, leakage_template()), std::runtime_error);
  EXPECT_EQ(runner->stats().model_loads, 0);
}

// ----------------------------------------------------------------------------
// Cache
// ----------------------------------------------------------------------------
TEST(Leakage, JsonRoundTrip) {
  std::vector<LeakageState> states(2);
  states[0].state = {{"A", 0}};
  states[0].when  = "!A";
  states[0].power = 1.25;
  states[1].state = {{"A", 1}};
  states[1].when  = "A";
  states[1].power = 3.5;
  auto back = leakage_from_json(to_json(states), "test");
  ASSERT_EQ(back.size(), 2u);
  EXPECT_EQ(back[1].when, "A");
  EXPECT_DOUBLE_EQ(back[1].power, 3.5);
}

TEST(Leakage, EmptyOrGarbledJsonThrows) {
  EXPECT_THROW(leakage_from_json(nlohmann::json::array(), "test"), std::runtime_error);
  EXPECT_THROW(leakage_from_json(nlohmann::json::parse(R"([{"when": "A"}])"), "test"),
               std::runtime_error);
}
