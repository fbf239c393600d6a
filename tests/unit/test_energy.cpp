// ----------------------------------------------------------------------------
// test_energy.cpp : internal energy, its split and its bounds
// ----------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <stdexcept>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "test_support.h"

#include "charz/energy.h"
#include "charz/library.h"
#include "charz/pincap.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "logic/cell_file.h"
#include "spice/cell_deck.h"
#include "spice/ngspice.h"

using namespace peel;
using namespace peel::charz;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const fs::path kRoot = PEEL_ROOT;

using Scratch = peel::testing::Scratch;
using peel::testing::kit_like_thresholds;

logic::Cell cell_named(const std::string& name) {
  return logic::read_cell(kRoot / "arcs" / ("sky130_fd_sc_hd__" + name + ".json"));
}

const logic::Arc& arc_named(const logic::Cell& cell, const std::string& name) {
  for (const auto& arc : cell.arcs)
    if (arc.name == name) return arc;
  throw std::runtime_error("no arc " + name);
}

ArcContext context_for(const logic::Cell& cell, const std::string& arc, const std::string& corner,
                       spice::PointRunner* runner) {
  ArcContext context;
  context.cell       = cell;
  context.arc        = arc_named(cell, arc);
  context.corner     = peel::parse_corner(corner);
  context.thresholds = kit_like_thresholds();
  context.runner     = runner;
  load_templates(context, kRoot);
  return context;
}

using StubRunner = peel::testing::StubRunner;

}  // namespace

// ----------------------------------------------------------------------------
// Definition
// ----------------------------------------------------------------------------
TEST(EnergyDefinition, InternalEnergyByHand) {
  // 1.8 V x (100 fC - 1 nA x 10 ns) less 50 fF x 1.8^2
  double energy = internal_energy(1.8, 100e-15, 1e-9, 10.0, 0.05);
  EXPECT_NEAR(energy, 1.8 * (100e-15 - 1e-17) * 1e12 - 0.05 * 3.24, 1e-12);
  EXPECT_NEAR(energy, 0.017982, 1e-9);
  // a falling output takes no load energy off
  EXPECT_NEAR(internal_energy(1.8, 100e-15, 1e-9, 10.0, 0.0), 0.179982, 1e-9);
}

TEST(EnergyDefinition, UnsettledCurrentJustPastAQuarterThrows) {
  // 20 fC of charge: 5 fC of current over the window is a quarter of it
  EXPECT_NO_THROW(internal_energy(1.8, 20e-15, 0.49e-6, 10.0, 0.0));
  EXPECT_THROW(internal_energy(1.8, 20e-15, 0.51e-6, 10.0, 0.0), spice::SimError);
  EXPECT_THROW(internal_energy(1.8, 20e-15, -0.51e-6, 10.0, 0.0), spice::SimError);
}

TEST(EnergyDefinition, NearZeroChargeIsJudgedOnTheSwitchedLoad) {
  // a falling output whose supply charge nearly cancels: 0.03 aC, 4 pA over 9 ns
  EXPECT_THROW(internal_energy(1.6, 2.8e-20, 4e-12, 9.0, 0.0), spice::SimError);
  EXPECT_NO_THROW(internal_energy(1.6, 2.8e-20, 4e-12, 9.0, 0.0, 0.0005));
  // 0.5 fF at 1.6 V is 0.8 fC: a quarter of it is 0.2 fC, just past at 0.21 fC
  EXPECT_NO_THROW(internal_energy(1.6, 2.8e-20, 0.19e-15 / 9e-9, 9.0, 0.0, 0.0005));
  EXPECT_THROW(internal_energy(1.6, 2.8e-20, 0.21e-15 / 9e-9, 9.0, 0.0, 0.0005), spice::SimError);
  EXPECT_THROW(internal_energy(1.6, 1e-15, 0.0, 9.0, 0.0, -0.001), spice::SimError);
}

TEST(EnergyDefinition, GarbledInputsThrow) {
  EXPECT_THROW(internal_energy(1.8, std::nan(""), 0.0, 10.0, 0.0), spice::SimError);
  EXPECT_THROW(internal_energy(1.8, 1e-15, std::nan(""), 10.0, 0.0), spice::SimError);
  EXPECT_THROW(internal_energy(1.8, 1e-15, 0.0, 0.0, 0.0), spice::SimError);
  EXPECT_THROW(internal_energy(1.8, 1e-15, 0.0, 10.0, -0.001), spice::SimError);
  EXPECT_THROW(internal_energy(0.0, 1e-15, 0.0, 10.0, 0.0), spice::SimError);
}

TEST(EnergyDefinition, BoundJustPastFivePercentBothWays) {
  double error = 0.0;
  EXPECT_TRUE(energy_pass(1.0, 1.0499, 1.0, 0.05, error));
  EXPECT_FALSE(energy_pass(1.0, 1.0501, 1.0, 0.05, error));
  EXPECT_TRUE(energy_pass(1.0, 0.9501, 1.0, 0.05, error));
  EXPECT_FALSE(energy_pass(1.0, 0.9499, 1.0, 0.05, error));
  EXPECT_NEAR(error, 0.0501, 1e-9);
  EXPECT_FALSE(energy_pass(std::nan(""), 1.0, 1.0, 0.05, error));
  EXPECT_FALSE(energy_pass(1.0, std::nan(""), 1.0, 0.05, error));
  EXPECT_FALSE(energy_pass(1.0, 1.0, 0.0, 0.05, error));
}

TEST(EnergyDefinition, ScaleTakesTheLargerInBothOrders) {
  const std::array<bool, 2> both = {true, true};
  // a falling edge near zero is judged on the mean of both edges
  EXPECT_DOUBLE_EQ(energy_scale({-0.001, 1.0}, both, 0), 0.5005);
  EXPECT_DOUBLE_EQ(energy_scale({1.0, -0.001}, both, 1), 0.5005);
  EXPECT_DOUBLE_EQ(energy_scale({-0.001, 1.0}, both, 1), 1.0);
  EXPECT_DOUBLE_EQ(energy_scale({1.0, -0.001}, both, 0), 1.0);
  // one edge: its own magnitude
  EXPECT_DOUBLE_EQ(energy_scale({-0.2, std::nan("")}, {true, false}, 0), 0.2);
}

// ----------------------------------------------------------------------------
// Split
// ----------------------------------------------------------------------------
namespace {

// cell energy that adds the two outputs' load parts, as ngspice gives it
double additive(double cout, double sum) { return 5.657 + 6.9 * cout + 6.7 * sum; }

}  // namespace

TEST(EnergySplit, GroupsSumToTheCellEnergyOnceAtTheirOwnLoads) {
  const std::vector<double> loads = {0.0005, 0.005, 0.05};
  // each output's runs hold the other at the first index
  std::vector<std::vector<double>> cout_runs(1), sum_runs(1);
  for (double load : loads) {
    cout_runs[0].push_back(additive(load, loads[0]));
    sum_runs[0].push_back(additive(loads[0], load));
  }
  auto cout_groups = split_rows(cout_runs, 2);
  auto sum_groups = split_rows(sum_runs, 2);
  EXPECT_DOUBLE_EQ(cout_groups[0][0], 0.5 * cout_runs[0][0]);

  double error = 0.0;
  for (std::size_t c = 0; c < loads.size(); ++c)
    for (std::size_t s = 0; s < loads.size(); ++s) {
      double measured = additive(loads[c], loads[s]);
      EXPECT_TRUE(split_closes({cout_groups[0][c], sum_groups[0][s]}, measured, 0.05, error))
          << c << " " << s;
      EXPECT_LT(error, 1e-12);
      // a double count: each group keeps the whole of its run
      EXPECT_FALSE(split_closes({cout_runs[0][c], sum_runs[0][s]}, measured, 0.05, error));
      EXPECT_GT(error, 0.5);
    }
}

TEST(EnergySplit, ClosureJustPastFivePercentBothWays) {
  double error = 0.0;
  EXPECT_TRUE(split_closes({0.5, 0.5499}, 1.0, 0.05, error));
  EXPECT_FALSE(split_closes({0.5, 0.5501}, 1.0, 0.05, error));
  EXPECT_TRUE(split_closes({0.4501, 0.5}, 1.0, 0.05, error));
  EXPECT_FALSE(split_closes({0.4499, 0.5}, 1.0, 0.05, error));
}

TEST(EnergySplit, GarbledSplitThrows) {
  double error = 0.0;
  EXPECT_THROW(split_rows({{1.0}}, 0), std::invalid_argument);
  EXPECT_THROW(split_rows({{}}, 2), std::invalid_argument);
  EXPECT_THROW(split_closes({}, 1.0, 0.05, error), std::invalid_argument);
  EXPECT_THROW(split_closes({0.5, std::nan("")}, 1.0, 0.05, error), std::invalid_argument);
  EXPECT_THROW(split_closes({0.5, 0.5}, std::nan(""), 0.05, error), std::invalid_argument);
}

TEST(EnergySplit, SwitchingOutputsOfFullAdder) {
  auto fa = cell_named("fa_1");
  // CIN with A=1, B=0 moves COUT and SUM on both edges
  EXPECT_EQ(switching_outputs(fa, arc_named(fa, "CIN_COUT_0"), true), 2);
  EXPECT_EQ(switching_outputs(fa, arc_named(fa, "CIN_COUT_0"), false), 2);
  // CIN with A=B=0 moves SUM alone
  EXPECT_EQ(switching_outputs(fa, arc_named(fa, "CIN_SUM_0"), true), 1);
}

// ----------------------------------------------------------------------------
// Second simulation: inverter into a known capacitor
// ----------------------------------------------------------------------------
// The supply gives C·VDD of charge to a rising output beyond the internal
// part, so the internal energy hardly moves when 100 fF is added, while half
// or twice C·VDD² taken off, or the load taken off the falling edge instead,
// moves it by 50 fJ or more.
TEST(EnergySecondSimulation, InverterDrivingKnownCapacitor) {
  Scratch scratch;
  auto inv = cell_named("inv_1");
  auto corner = peel::parse_corner("tt_025C_1v80");
  auto runner = cell_runner("session", inv, corner, kit_like_thresholds(), kRoot,
                            scratch.path(), 1);
  auto context = context_for(inv, "A_Y_0", "tt_025C_1v80", runner.get());
  const double small = 0.001, large = 0.101;    // pF
  auto energies = simulate_energy(context, {{0.05, small}, {0.05, large}}, "hand");
  runner.reset();

  // edge 0: A rises, Y falls; edge 1: A falls, Y rises
  const double vdd = 1.8;
  const double added = (large - small) * vdd * vdd;   // 0.324 pJ
  std::cout << "inv_1 rising Y: " << energies[0][1] << " pJ at 1 fF, " << energies[1][1]
            << " pJ at 101 fF; falling Y: " << energies[0][0] << ", " << energies[1][0]
            << " pJ; C·VDD² added " << added << " pJ\n";
  EXPECT_GT(energies[0][1], 0.0);
  EXPECT_LT(energies[1][1], 0.05 * large * vdd * vdd);
  EXPECT_LT(std::fabs(energies[1][1] - energies[0][1]), 0.05 * added);
  EXPECT_LT(std::fabs(energies[1][0] - energies[0][0]), 0.05 * added);
  EXPECT_LT(std::fabs(energies[1][0]), 0.05 * large * vdd * vdd);
}

// ----------------------------------------------------------------------------
// fa_1: CIN moves COUT and SUM
// ----------------------------------------------------------------------------
namespace {

ArcResult stand_in_timing(const std::string& arc) {
  ArcResult timing;
  timing.arc = arc;
  timing.status = "ok";
  timing.last_load = 0.02;
  timing.slews = {0.01, 0.055, 0.3};
  timing.loads = {0.0005, 0.0031, 0.02};
  // a generous window, so that the unloaded output settles in it
  timing.slew_model.known = true;
  timing.slew_model.intercept = 0.2;
  timing.slew_model.slope = 10.0;
  timing.slew_model.delay_intercept = 0.3;
  timing.slew_model.delay_slope = 10.0;
  return timing;
}

}  // namespace

TEST(EnergySplit, FullAdderGroupsCloseAndADoubleCountFails) {
  Scratch scratch;
  auto fa = cell_named("fa_1");
  auto corner = peel::parse_corner("tt_025C_1v80");
  auto runner = cell_runner("session", fa, corner, kit_like_thresholds(), kRoot,
                            scratch.path(), 2);
  GridPlan plan;
  plan.first_slew  = 0.01;
  plan.last_slew   = 0.3;
  plan.slew_points = 3;
  plan.load_points = 3;
  EnergyLimits limits;

  std::vector<ArcContext> contexts;
  std::vector<ArcEnergy> energies;
  for (const std::string name : {"CIN_COUT_0", "CIN_SUM_1"}) {
    contexts.push_back(context_for(fa, name, "tt_025C_1v80", runner.get()));
    auto timing = stand_in_timing(name);
    contexts.back().slew_model = timing.slew_model;
    energies.push_back(characterise_energy(contexts.back(), timing, plan, limits));
    ASSERT_NE(energies.back().status, "sim_failed") << energies.back().error;
    EXPECT_EQ(energies.back().groups[0], 2);
    EXPECT_EQ(energies.back().groups[1], 2);
  }

  for (int edge = 0; edge < 2; ++edge) {
    auto check = check_split(contexts, energies, edge, limits.relative);
    std::cout << "fa_1 CIN " << (edge == 0 ? "rise" : "fall") << ": groups " << check.groups[0]
              << " + " << check.groups[1] << " pJ against " << check.measured
              << " pJ measured, error " << check.error * 100.0 << "%\n";
    EXPECT_TRUE(check.pass);

    // each group writing the whole of its run counts the shared part twice
    auto doubled = energies;
    for (auto& energy : doubled) energy.tables[edge] = energy.cell_energy[edge];
    auto wrong = check_split(contexts, doubled, edge, limits.relative);
    EXPECT_FALSE(wrong.pass);
  }
}

// ----------------------------------------------------------------------------
// Input pins
// ----------------------------------------------------------------------------
TEST(PinEnergy, EdgesThatSwitchNothingOfAThreeStateCell) {
  auto einvn = cell_named("einvn_8");
  // TE_B rising disables Z, falling enables it
  EXPECT_FALSE(edge_switches(einvn, "TE_B", {{"A", 0}}, true));
  EXPECT_TRUE(edge_switches(einvn, "TE_B", {{"A", 0}}, false));
  // A moves nothing while Z is disabled
  EXPECT_FALSE(edge_switches(einvn, "A", {{"TE_B", 1}}, true));
  EXPECT_FALSE(edge_switches(einvn, "A", {{"TE_B", 1}}, false));
  EXPECT_TRUE(edge_switches(einvn, "A", {{"TE_B", 0}}, true));
}

// every input group's edge lies in a state where that edge moves no output,
// so no toggle is counted by an input group and an output group at once
TEST(PinEnergy, NoInputGroupOverlapsASwitchingEdge) {
  for (const std::string name : {"mux2i_2", "einvn_8", "o311ai_4", "nand2_1"}) {
    auto cell = cell_named(name);
    StubRunner runner([](const spice::PointText& point) {
      return std::map<std::string, double>{{"rise_charge", -1e-15}, {"fall_charge", 1e-15},
                                           {"charge_1", 2e-15},     {"charge_2", 1e-15},
                                           {"current_1", 1e-12},    {"current_2", 1e-12}};
    });
    for (const auto& input : cell.inputs) {
      PinJob job;
      job.cell = cell;
      job.pin = input;
      job.corner = peel::parse_corner("tt_025C_1v80");
      job.thresholds = kit_like_thresholds();
      job.runner = &runner;
      job.point_template = spice::point_template(kRoot / "decks/point_pincap.sp");
      auto cap = measure_pin(job);
      auto energy = measure_pin_energy(
          job, cap, spice::point_template(kRoot / "decks/point_pin_energy.sp"));
      for (const auto& state : energy.states) {
        if (!std::isnan(state.rise)) EXPECT_FALSE(edge_switches(cell, input, state.state, true));
        if (!std::isnan(state.fall)) EXPECT_FALSE(edge_switches(cell, input, state.state, false));
      }
      for (const auto& group : pin_power(energy)) {
        EXPECT_TRUE(group.related_pin.empty());
        EXPECT_FALSE(group.when.empty()) << name << " " << input;
      }
    }
  }
}

TEST(PinEnergy, GroupsByState) {
  PinEnergy energy;
  energy.pin = "TE_B";
  energy.states.push_back({{{"A", 0}}, 0.002, std::nan("")});
  energy.states.push_back({{{"A", 1}}, 0.003, std::nan("")});
  auto groups = pin_power(energy);
  ASSERT_EQ(groups.size(), 2u);
  EXPECT_EQ(groups[0].when, "!A");
  EXPECT_EQ(groups[1].when, "A");
  ASSERT_TRUE(groups[0].rise_power);
  EXPECT_FALSE(groups[0].fall_power);
  EXPECT_DOUBLE_EQ(groups[1].rise_power->values[0][0], 0.003);
}

// ----------------------------------------------------------------------------
// Capacitance against its second run
// ----------------------------------------------------------------------------
TEST(PinCapBound, JustPastFivePercentBothWays) {
  PinCapCheck check;
  check.pin = "A";
  StateCharge state;
  state.rise = 0.002;
  state.fall = 0.004;
  check.states = {state};
  check.fall_written = 0.004;
  for (double share : {0.0499, -0.0499}) {
    check.rise_written = 0.002 * (1.0 + share);
    judge_pin_cap(check, 0.05);
    EXPECT_TRUE(check.pass) << share;
  }
  for (double share : {0.0501, -0.0501}) {
    check.rise_written = 0.002 * (1.0 + share);
    judge_pin_cap(check, 0.05);
    EXPECT_FALSE(check.pass) << share;
    EXPECT_NEAR(check.worst_error, 0.0501, 1e-9);
  }
}

TEST(PinCapBound, WorstStateDecidesInBothOrders) {
  PinCapCheck check;
  check.pin = "A";
  StateCharge near, far;
  near.rise = near.fall = 0.0020;
  far.rise = far.fall = 0.0024;
  check.rise_written = check.fall_written = 0.0020;
  check.states = {near, far};
  judge_pin_cap(check, 0.05);
  EXPECT_FALSE(check.pass);
  double first = check.worst_error;
  check.states = {far, near};
  judge_pin_cap(check, 0.05);
  EXPECT_FALSE(check.pass);
  EXPECT_DOUBLE_EQ(check.worst_error, first);
}

TEST(PinCapBound, MissingValuesThrow) {
  PinCapCheck check;
  check.pin = "A";
  EXPECT_THROW(judge_pin_cap(check, 0.05), std::runtime_error);
  StateCharge state;
  check.states = {state};
  EXPECT_THROW(judge_pin_cap(check, 0.05), std::runtime_error);
  EXPECT_THROW(pin_cap_check_from_json(json{{"pin", "A"}}, "case"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Cache and Liberty
// ----------------------------------------------------------------------------
TEST(EnergyCache, RoundTripAndMalformed) {
  ArcEnergy energy;
  energy.cell = "cell";
  energy.arc = "A_Y_0";
  energy.corner = "tt_025C_1v80";
  energy.status = "ok";
  energy.slews = {0.01, 0.1};
  energy.loads = {0.001, 0.01};
  energy.present = {true, false};
  energy.output_edge = {"fall", ""};
  energy.groups = {1, 1};
  liberty::Table table;
  table.index_1 = energy.slews;
  table.index_2 = energy.loads;
  table.values = {{0.001, 0.002}, {0.003, 0.004}};
  energy.cell_energy[0] = table;
  energy.tables[0] = table;
  EnergyUnseen unseen;
  unseen.point = {0.05, 0.005};
  unseen.simulated = {0.0025, std::nan("")};
  unseen.table = {0.0026, std::nan("")};
  unseen.worst_error = 0.04;
  unseen.pass = true;
  energy.unseen = {unseen};

  auto back = arc_energy_from_json(to_json(energy), "round trip");
  EXPECT_TRUE(back.present[0]);
  EXPECT_FALSE(back.present[1]);
  EXPECT_EQ(back.output_edge[0], "fall");
  EXPECT_DOUBLE_EQ(back.tables[0].values[1][1], 0.004);
  EXPECT_TRUE(std::isnan(back.unseen[0].simulated[1]));

  auto node = to_json(energy);
  node["edges"] = json::array({node["edges"][0]});
  EXPECT_THROW(arc_energy_from_json(node, "one edge"), std::runtime_error);
  EXPECT_THROW(arc_energy_from_json(json{{"cell", "x"}}, "bare"), std::runtime_error);
  EXPECT_THROW(pin_energy_from_json(
                   json{{"pin", "A"}, {"states", {{{"state", json::object()},
                                                   {"rise", nullptr}, {"fall", nullptr}}}}},
                   "no edge"),
               std::runtime_error);
}

TEST(EnergyLiberty, ScalarPowerNeedsNoTemplateAndReadsBack) {
  liberty::Header header;
  header.library = "peel_energy_case";
  header.corner = "tt_025C_1v80";
  header.operating_conditions.name = "tt_025C_1v80";
  header.thresholds = kit_like_thresholds().pct;
  header.slew_derate = 1.0;
  header.voltage_map = {{"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};
  header.waveform_slews = {0.01, 0.1};
  liberty::Cell cell;
  cell.name = "peel_case";
  cell.area = 1.0;
  liberty::Pin pin;
  pin.name = "A";
  pin.direction = "input";
  pin.capacitance = 0.002;
  liberty::InternalPower power;
  power.when = "!B";
  liberty::Table scalar;
  scalar.values = {{0.0015}};
  power.rise_power = scalar;
  pin.internal_power.push_back(power);
  cell.pins.push_back(pin);

  auto text = liberty::write_library(header, {cell});
  EXPECT_EQ(text.find("pwr_1_0"), std::string::npos);
  EXPECT_NE(text.find("rise_power (\"scalar\")"), std::string::npos);
  auto library = liberty::Library::read_text(text, "case");
  auto read_cell = library.cell("peel_case");
  const auto* read = read_cell.find_pin("A");
  ASSERT_NE(read, nullptr);
  ASSERT_EQ(read->internal_power.size(), 1u);
  EXPECT_EQ(read->internal_power[0].when, "!B");
  ASSERT_TRUE(read->internal_power[0].rise_power);
  EXPECT_DOUBLE_EQ(read->internal_power[0].rise_power->values[0][0], 0.0015);
}

// ----------------------------------------------------------------------------
// First sweep: a window that ends before the output crosses
// ----------------------------------------------------------------------------
namespace {

// settle of the unknown-drive window in a point's text: t2 less t1 less the ramp
double settle_of(const std::string& text, double ramp) {
  auto t1 = text.find("alterparam t1=");
  auto tran = text.find("\ntran ");
  if (t1 == std::string::npos || tran == std::string::npos)
    throw std::runtime_error("no t1 or tran in the point");
  std::istringstream words(text.substr(tran + 6));
  std::string step, stop;
  words >> step >> stop;
  return std::stod(stop) - std::stod(text.substr(t1 + 14)) - ramp;
}

}  // namespace

TEST(FirstSweep, OutOfIntervalRunsOnceMoreWithFourTimesTheSettle) {
  auto nor2 = cell_named("nor2_1");
  int calls = 0;
  StubRunner runner([&](const spice::PointText& point) -> std::map<std::string, double> {
    ++calls;
    if (calls <= 1)
      throw spice::SimError("ngspice reported 'Error: measure d2 trig(TARG) : out of interval'");
    bool large = point.text.find("0.08p") != std::string::npos;
    double slew = large ? 1.2e-9 : 0.05e-9;
    return {{"cell_rise", slew}, {"cell_fall", slew}, {"rise_transition", slew},
            {"fall_transition", slew}};
  });
  auto context = context_for(nor2, "A_Y_0", "ss_n40C_1v28", &runner);
  GridPlan plan;
  double last_load = 0.0;
  int points = 0;
  auto model = first_sweep(context, plan, last_load, points);
  EXPECT_TRUE(model.known);
  EXPECT_EQ(points, 4);
  // the first point fails, then both run again
  ASSERT_EQ(runner.texts.size(), 3u);
  const double ramp = plan.first_slew * kit_like_thresholds().ramp_per_slew();
  EXPECT_NEAR(settle_of(runner.texts[0], ramp), 10.0, 1e-6);
  EXPECT_NEAR(settle_of(runner.texts[1], ramp), 40.0, 1e-6);
  EXPECT_NEAR(settle_of(runner.texts[2], ramp), 40.0, 1e-6);
}

TEST(FirstSweep, OtherErrorsAreNotRetried) {
  auto nor2 = cell_named("nor2_1");
  StubRunner runner([](const spice::PointText&) -> std::map<std::string, double> {
    throw spice::SimError("ngspice reported 'Error: unknown model'");
  });
  auto context = context_for(nor2, "A_Y_0", "ss_n40C_1v28", &runner);
  GridPlan plan;
  double last_load = 0.0;
  int points = 0;
  EXPECT_THROW(first_sweep(context, plan, last_load, points), spice::SimError);
  EXPECT_EQ(runner.texts.size(), 1u);
}
