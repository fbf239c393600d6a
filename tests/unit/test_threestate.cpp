// ----------------------------------------------------------------------------
// test_threestate.cpp : three-state fixtures, criteria and load axis
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <filesystem>
#include <map>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "test_support.h"

#include "charz/characterise.h"
#include "charz/library.h"
#include "charz/threestate.h"
#include "liberty/writer.h"
#include "logic/cell_file.h"
#include "spice/cell_deck.h"
#include "spice/ngspice.h"
#include "spice/session.h"

using namespace peel;
using namespace peel::charz;
namespace fs = std::filesystem;

namespace {

const fs::path    kRoot = PEEL_ROOT;
const std::string kCell = "sky130_fd_sc_hd__einvn_8";

using Scratch = peel::testing::Scratch;
using peel::testing::kit_like_thresholds;

logic::Cell einvn() {
  auto cell = logic::read_cell(kRoot / "arcs" / (kCell + ".json"));
  return cell;
}

const logic::Arc& arc_named(const logic::Cell& cell, const std::string& name) {
  for (const auto& arc : cell.arcs)
    if (arc.name == name) return arc;
  throw std::runtime_error("no arc " + name);
}

using StubRunner = peel::testing::StubRunner;

ArcContext context_for(const logic::Cell& cell, const std::string& arc,
                       spice::PointRunner* runner) {
  ArcContext context;
  context.cell       = cell;
  context.arc        = arc_named(cell, arc);
  context.corner     = peel::parse_corner("ss_n40C_1v60");
  context.thresholds = kit_like_thresholds();
  context.runner     = runner;
  load_templates(context, kRoot);
  return context;
}

// pF of the load alterparam in a point's text
double deck_load(const std::string& text) {
  std::smatch match;
  if (!std::regex_search(text, match, std::regex("alterparam load_z=([-0-9.eE+]+)p")))
    throw std::runtime_error("point without a load");
  return std::stod(match[1]);
}

}  // namespace

// ----------------------------------------------------------------------------
// Criteria
// ----------------------------------------------------------------------------
TEST(ThreeStateCriteria, DisableCurrentJustPastTenPercent) {
  const double enabled = 2.0e-4;
  EXPECT_NO_THROW(check_disable_current("p", enabled, 0.0999 * enabled, "fall"));
  EXPECT_THROW(check_disable_current("p", enabled, 0.1001 * enabled, "fall"), spice::SimError);
  EXPECT_NO_THROW(check_disable_current("p", -enabled, -0.0999 * enabled, "rise"));
  EXPECT_THROW(check_disable_current("p", -enabled, -0.1001 * enabled, "rise"), spice::SimError);
  // a final current of the other sign counts by its size
  EXPECT_NO_THROW(check_disable_current("p", enabled, -0.0999 * enabled, "fall"));
  EXPECT_THROW(check_disable_current("p", enabled, -0.1001 * enabled, "fall"), spice::SimError);
}

TEST(ThreeStateCriteria, DisableCurrentOfTheWrongSignOrNoneFails) {
  EXPECT_THROW(check_disable_current("p", -2e-4, 0.0, "fall"), spice::SimError);
  EXPECT_THROW(check_disable_current("p", 2e-4, 0.0, "rise"), spice::SimError);
  EXPECT_THROW(check_disable_current("p", 0.0, 0.0, "fall"), spice::SimError);
  EXPECT_THROW(check_disable_current("p", std::nan(""), 0.0, "fall"), spice::SimError);
  EXPECT_THROW(check_disable_current("p", 2e-4, std::nan(""), "fall"), spice::SimError);
}

TEST(ThreeStateCriteria, EnableStartJustPastTenPercent) {
  const double vdd = 1.6;
  EXPECT_NO_THROW(check_enable_start("p", 0.0999 * vdd, vdd, "rise"));
  EXPECT_THROW(check_enable_start("p", 0.1001 * vdd, vdd, "rise"), spice::SimError);
  EXPECT_NO_THROW(check_enable_start("p", 0.9001 * vdd, vdd, "fall"));
  EXPECT_THROW(check_enable_start("p", 0.8999 * vdd, vdd, "fall"), spice::SimError);
  // the wrong rail
  EXPECT_THROW(check_enable_start("p", vdd, vdd, "rise"), spice::SimError);
  EXPECT_THROW(check_enable_start("p", 0.0, vdd, "fall"), spice::SimError);
  EXPECT_THROW(check_enable_start("p", std::nan(""), vdd, "rise"), spice::SimError);
}

TEST(ThreeStateCriteria, FiguresOfEachArcKind) {
  auto cell = einvn();
  EXPECT_EQ(arc_figures(arc_named(cell, "A_Z_0")), all_figures);
  FigureMask enable_rise = {true, false, true, false};
  FigureMask enable_fall = {false, true, false, true};
  FigureMask disable_fall = {false, true, false, false};
  FigureMask disable_rise = {true, false, false, false};
  EXPECT_EQ(arc_figures(arc_named(cell, "TE_B_Z_0")), enable_rise);
  EXPECT_EQ(arc_figures(arc_named(cell, "TE_B_Z_1")), enable_fall);
  EXPECT_EQ(arc_figures(arc_named(cell, "TE_B_Z_2")), disable_fall);
  EXPECT_EQ(arc_figures(arc_named(cell, "TE_B_Z_3")), disable_rise);
}

TEST(ThreeStateFixtures, BadOutputOrLevelThrows) {
  auto cell = einvn();
  spice::Fixture fixture;
  EXPECT_THROW(spice::fixture_alters(cell, {{"Y", fixture}}), std::runtime_error);
  fixture.source_hi = 1.5;
  EXPECT_THROW(spice::fixture_alters(cell, {{"Z", fixture}}), std::runtime_error);
  fixture.source_hi = 1.0;
  fixture.swing_ohms = 0.0;
  EXPECT_THROW(spice::fixture_alters(cell, {{"Z", fixture}}), std::runtime_error);
}

TEST(ThreeStateFixtures, EveryPointSwitchesThemOff) {
  auto cell = einvn();
  auto text = spice::input_alters(cell, {{"TE_B", 0}}, "A");
  EXPECT_NE(text.find("alterparam fix_on_z=0"), std::string::npos);
  EXPECT_NE(text.find("alterparam pull_on_z=0"), std::string::npos);
  EXPECT_NE(text.find("alterparam swing_r_z=1e+12"), std::string::npos) << text;
}

// ----------------------------------------------------------------------------
// Disable runs whose current never falls
// ----------------------------------------------------------------------------
TEST(ThreeStateDisable, CurrentThatNeverFallsFailsTheArcWithoutADelay) {
  auto cell = einvn();
  StubRunner runner([](const spice::PointText& point) {
    std::map<std::string, double> values;
    for (const auto& key : point.keys) values[key] = 1e-10;
    values["enabled_current"] = 2e-4;
    values["final_current"] = 1.9e-4;
    return values;
  });
  auto context = context_for(cell, "TE_B_Z_2", &runner);
  EXPECT_THROW(simulate_arc(context, {{0.1, 0.02}}, "t"), spice::SimError);

  context.output_cap = 0.016;
  auto result = characterise_arc(context, GridPlan{}, RefineLimits{}, UnseenLimits{},
                                 {0.0165, 0.05, 0.1});
  EXPECT_EQ(result.status, "sim_failed");
  EXPECT_TRUE(result.slews.empty());
  EXPECT_TRUE(result.tables[CELL_FALL].values.empty());
}

TEST(ThreeStateDisable, OneRunPerSlewWhateverTheLoad) {
  auto cell = einvn();
  StubRunner runner([](const spice::PointText& point) {
    std::map<std::string, double> values;
    values["enabled_current"] = 2e-4;
    values["final_current"] = 1e-6;
    values["cell_fall"] = 50e-12;
    (void)point;
    return values;
  });
  auto context = context_for(cell, "TE_B_Z_2", &runner);
  auto figures = simulate_arc(context, {{0.1, 0.02}, {0.1, 0.3}, {0.2, 0.02}}, "t");
  EXPECT_EQ(runner.texts.size(), 2u);
  EXPECT_NEAR(figures[1][CELL_FALL], 0.05, 1e-12);
  EXPECT_TRUE(std::isnan(figures[1][CELL_RISE]));
}

// ----------------------------------------------------------------------------
// DR-4: the load axis moves by C_Z exactly once
// ----------------------------------------------------------------------------
TEST(ThreeStateLoadAxis, IndexLessCzIsSimulatedAndFirstIndexIsHalfFemtofaradOver) {
  auto cell = einvn();
  const double c_z = 0.0163;
  // output slew grows 5 ns per pF from 0.02 ns, delay 3 ns per pF
  StubRunner runner([&](const spice::PointText& point) {
    double load = deck_load(point.text);
    std::map<std::string, double> values;
    values["start_level"] = 0.0;
    values["cell_rise"] = (0.03 + 3.0 * load) * 1e-9;
    values["rise_transition"] = (0.02 + 5.0 * load) * 1e-9;
    return values;
  });
  auto context = context_for(cell, "TE_B_Z_0", &runner);
  context.output_cap = c_z;
  GridPlan plan = screen_plan();
  auto result = characterise_arc(context, plan, RefineLimits{}, UnseenLimits{});
  ASSERT_EQ(result.status, "ok") << result.error;

  // the first sweep ran at 0.5 fF and 80 fF of external load
  ASSERT_GE(runner.texts.size(), 2u);
  EXPECT_NEAR(deck_load(runner.texts[0]), 0.0005, 1e-12);
  EXPECT_NEAR(deck_load(runner.texts[1]), 0.08, 1e-12);

  // index = external + C_Z, once
  EXPECT_NEAR(result.loads.front(), 0.0005 + c_z, 1e-12);
  double external_last = (1.5 - 0.02) / 5.0;
  EXPECT_NEAR(result.loads.back(), external_last + c_z, 1e-9);
  for (std::size_t k = 0; k < result.loads.size(); ++k)
    EXPECT_NEAR(result.tables[CELL_RISE].values[0][k], 0.03 + 3.0 * (result.loads[k] - c_z), 1e-9);
  EXPECT_FALSE(result.present[CELL_FALL]);
}

TEST(ThreeStateLoadAxis, IndexBelowCzThrows) {
  auto cell = einvn();
  ArcContext context = context_for(cell, "A_Z_0", nullptr);
  context.output_cap = 0.0163;
  EXPECT_NEAR(external_load(context, 0.0168), 0.0005, 1e-12);
  EXPECT_THROW(external_load(context, 0.0100), std::runtime_error);
  EXPECT_THROW(shifted_plan(GridPlan{}, -0.001), std::invalid_argument);
  auto plan = shifted_plan(GridPlan{}, 0.0163);
  EXPECT_NEAR(plan.first_load, 0.0168, 1e-12);
  EXPECT_NEAR(plan.sweep_loads[1], 0.0963, 1e-12);
}

// ----------------------------------------------------------------------------
// C_Z against its small-signal second simulation
// ----------------------------------------------------------------------------
TEST(ThreeStateOutputCap, TrapezoidByHand) {
  // 10 fF to 20 fF over 0..1 V, linear: mean 15 fF
  EXPECT_NEAR(mean_capacitance({{0.0, 0.010}, {0.5, 0.015}, {1.0, 0.020}}), 0.015, 1e-12);
  // a step: 10 fF to 0.5 V, 30 fF after, trapezoid over three biases
  EXPECT_NEAR(mean_capacitance({{0.0, 0.010}, {0.5, 0.010}, {1.0, 0.030}}), 0.015, 1e-12);
  EXPECT_THROW(mean_capacitance({{0.0, 0.01}}), std::runtime_error);
  EXPECT_THROW(mean_capacitance({{0.0, 0.01}, {0.0, 0.01}}), std::runtime_error);
  EXPECT_THROW(mean_capacitance({{0.0, 0.01}, {1.0, -0.01}}), std::runtime_error);
}

TEST(ThreeStateOutputCap, BoundJustPastAndFactorOfTwo) {
  OutputCapCheck check;
  check.curve = {{0.0, 0.010}, {1.0, 0.010}};
  check.charge = 0.010 * 1.2499;
  EXPECT_TRUE(judge_output_cap(check).pass);
  check.charge = 0.010 * 1.2501;
  EXPECT_FALSE(judge_output_cap(check).pass);
  check.charge = 0.010 * 0.7501;
  EXPECT_TRUE(judge_output_cap(check).pass);
  check.charge = 0.010 * 0.7499;
  EXPECT_FALSE(judge_output_cap(check).pass);
  check.charge = 0.020;
  EXPECT_FALSE(judge_output_cap(check).pass);
  check.charge = 0.005;
  EXPECT_FALSE(judge_output_cap(check).pass);
  check.charge = 0.0;
  EXPECT_THROW(judge_output_cap(check), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Disable cross-check
// ----------------------------------------------------------------------------
TEST(ThreeStateDisableCheck, RcTimeByHandAndBracketBothWays) {
  DisableCheck check;
  check.arc = "TE_B_Z_2";
  check.ohms = 20e3;
  check.output_cap = 0.016;            // tau = 0.32 ns
  check.current_delay = 0.060;
  double rc = 0.32 * std::log(1.0 / 0.9);
  check.swing_delay = 0.060 + rc;
  auto judged = judge_disable(check);
  EXPECT_NEAR(judged.rc_delay, rc, 1e-12);
  EXPECT_NEAR(judged.bound, 2.0 * rc, 1e-12);
  EXPECT_TRUE(judged.pass);

  // just inside and past each end of the bracket
  check.swing_delay = 0.060 + 0.9999 * 2.0 * rc;
  EXPECT_TRUE(judge_disable(check).pass);
  check.swing_delay = 0.060 + 1.0001 * 2.0 * rc;
  EXPECT_FALSE(judge_disable(check).pass);
  check.swing_delay = 0.060;
  EXPECT_TRUE(judge_disable(check).pass);
  check.swing_delay = 0.0599;
  EXPECT_FALSE(judge_disable(check).pass);

  // twice the current delay, or the other state's, falls outside
  check.swing_delay = 0.120 + 2.0 * rc;
  EXPECT_FALSE(judge_disable(check).pass);
  check.swing_delay = 0.030;
  EXPECT_FALSE(judge_disable(check).pass);

  check.output_cap = 0.0;
  EXPECT_THROW(judge_disable(check), std::runtime_error);
  check.output_cap = 0.016;
  check.swing_delay = std::nan("");
  EXPECT_THROW(judge_disable(check), std::runtime_error);
}

// ----------------------------------------------------------------------------
// ngspice runs of einvn_8 at ss_n40C_1v60
// ----------------------------------------------------------------------------
namespace {

spice::SessionSetup session_in(const Scratch& scratch, const logic::Cell& cell) {
  spice::SessionSetup setup;
  setup.circuit = spice::session_circuit(cell, peel::parse_corner("ss_n40C_1v60"),
                                         kit_like_thresholds(), kRoot / cell.netlist,
                                         spice::read_text(kRoot / "decks/session.sp"));
  setup.folder  = scratch.path() / "session";
  setup.workers = 1;
  return setup;
}

}  // namespace

// An enable run whose output is held at its final rail, not the opposite
// one, must fail on its start level.
TEST(ThreeStateSpice, EnableFromTheWrongRailFails) {
  Scratch scratch;
  auto cell = einvn();
  spice::SessionPool pool(session_in(scratch, cell));
  auto context = context_for(cell, "TE_B_Z_0", &pool);
  context.output_cap = 0.016;
  context.slew_model = {0.02, 5.0, 0.03, 3.0, true};
  auto right = arc_point(context, {0.1, 0.02});
  auto wrong = right;
  const std::string held = "alterparam pull_level_z=0\n";
  // the last setting is the point's own; the first switches every fixture off
  ASSERT_NE(wrong.text.rfind(held), std::string::npos);
  wrong.text.replace(wrong.text.rfind(held), held.size(), "alterparam pull_level_z=1\n");
  // the same run with the pull released 14 ps earlier
  auto earlier = right;
  const std::string release = "alterparam release_z=0.015n\n";
  ASSERT_NE(earlier.text.rfind(release), std::string::npos) << earlier.text;
  earlier.text.replace(earlier.text.rfind(release), release.size(), "alterparam release_z=0.001n\n");
  auto results = pool.run({right, earlier}, "enable");
  EXPECT_NO_THROW(check_enable_start(right.label, results[0].values.at("start_level"), 1.6, "rise"));
  EXPECT_GT(results[0].values.at("cell_rise"), 0.0);
  EXPECT_NEAR(results[1].values.at("cell_rise"), results[0].values.at("cell_rise"),
              0.001 * results[0].values.at("cell_rise"));

  // from the wrong rail the output never crosses its 50% level rising, or
  // the start check catches it
  auto run_wrong = [&]() {
    auto result = pool.run({wrong}, "wrong");
    check_enable_start(wrong.label, result[0].values.at("start_level"), 1.6, "rise");
  };
  EXPECT_THROW(run_wrong(), spice::SimError);
}

// A disable run on a pin that never disables the output: the data input A
// with TE_B low. Its driver current never falls, so the point fails.
TEST(ThreeStateSpice, DisableRunOnAnInputThatDoesNotDisableFails) {
  Scratch scratch;
  auto cell = einvn();
  spice::SessionPool pool(session_in(scratch, cell));
  auto context = context_for(cell, "TE_B_Z_2", &pool);
  logic::Arc fake = context.arc;
  fake.related_pin = "A";
  fake.side = {{"TE_B", 0}};
  fake.output_on_rise = "fall";
  context.arc = fake;
  EXPECT_THROW(simulate_arc(context, {{0.1, 0.02}}, "never"), spice::SimError);
}

// C_Z by charge over the swing against the small-signal integral, and the
// disable delay against the resistive pull, on the real cell.
TEST(ThreeStateSpice, OutputCapAndDisableAgreeWithSecondSimulations) {
  Scratch scratch;
  auto cell = einvn();
  spice::SessionPool pool(session_in(scratch, cell));
  PinJob job;
  job.cell           = cell;
  job.pin            = "Z";
  job.corner         = peel::parse_corner("ss_n40C_1v60");
  job.thresholds     = kit_like_thresholds();
  job.runner         = &pool;
  job.point_template = spice::point_template(kRoot / "decks/point_pincap.sp");
  job.output         = true;
  auto cap = measure_output(job);
  EXPECT_EQ(cap.states.size(), 2u);
  auto check = check_output_cap(job, cap, spice::point_template(kRoot / "decks/point_outcap_ac.sp"));
  EXPECT_TRUE(check.pass) << check.charge << " pF by charge, " << check.ac << " pF by ac";

  // both states set the resistor; each arc lands in its bracket
  auto high = context_for(cell, "TE_B_Z_2", &pool);
  auto low = context_for(cell, "TE_B_Z_3", &pool);
  high.output_cap = low.output_cap = cap.capacitance;
  double weakest = std::min(std::fabs(enabled_current(high, 0.005)),
                            std::fabs(enabled_current(low, 0.005)));
  auto swing = spice::point_template(kRoot / "decks/point_swing.sp");
  for (const auto* context : {&high, &low}) {
    auto disable = check_disable(*context, 0.005, weakest, swing);
    EXPECT_TRUE(disable.pass) << disable.arc << ": " << disable.current_delay
                              << " ns by current, " << disable.swing_delay << " ns by swing, "
                              << disable.ohms << " ohm";
  }
}

// ----------------------------------------------------------------------------
// OpenSTA: the edges each three-state group launches
// ----------------------------------------------------------------------------
namespace {

// every arc of einvn_8 with flat tables of the figures it has
std::vector<ArcResult> flat_results(const logic::Cell& cell) {
  std::vector<ArcResult> results;
  for (const auto& arc : cell.arcs) {
    ArcResult result;
    result.cell = cell.cell;
    result.arc = arc.name;
    result.status = "ok";
    result.present = arc_figures(arc);
    result.slews = {0.01, 0.1, 1.0};
    result.loads = {0.017, 0.05, 0.2};
    for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
      result.tables[figure].index_1 = result.slews;
      result.tables[figure].index_2 = result.loads;
      result.tables[figure].values.assign(3, std::vector<double>(3, 0.05 + 0.01 * figure));
    }
    results.push_back(result);
  }
  return results;
}

liberty::Header einvn_header() {
  liberty::Header header;
  header.corner = "ss_n40C_1v60";
  header.library = liberty::cell_library_name(header.corner, kCell);
  header.nom_voltage = 1.6;
  header.nom_temperature = -40;
  header.nom_process = 1;
  header.operating_conditions = {"ss_n40C_1v60", 1.6, 1, -40};
  header.thresholds = {50, 50, 50, 50, 20, 20, 80, 80};
  header.slew_derate = 1;
  header.default_max_transition = 1.5;
  header.voltage_map = {{"VPWR", 1.6}, {"VGND", 0}, {"VPB", 1.6}, {"VNB", 0}};
  header.waveform_slews = {0.005, 0.06, 1.5};
  return header;
}

std::string run_sta(const fs::path& folder, const std::string& script) {
  spice::write_text(folder / "edges.tcl", script);
  std::string command = "cd " + folder.string() + " && sta -no_init -no_splash -exit edges.tcl > sta.log 2>&1";
  if (std::system(command.c_str()) != 0)
    throw std::runtime_error("sta failed: " + spice::read_text(folder / "sta.log"));
  return spice::read_text(folder / "sta.log");
}

}  // namespace

// Enable groups launch on the enabling edge of TE_B (falling) and disable
// groups on the other, in both data states; the read gives no warning, so
// disable groups carry their scalar transitions.
TEST(ThreeStateLiberty, OpenStaLaunchesEachGroupOnTheRightEdge) {
  Scratch scratch;
  auto cell = einvn();
  PinCap c_z;
  c_z.pin = "Z";
  c_z.capacitance = 0.0165;
  std::vector<PinCap> inputs(2);
  inputs[0].pin = "A";
  inputs[1].pin = "TE_B";
  for (auto& input : inputs)
    input.capacitance = input.rise = input.fall = input.rise_low = input.rise_high =
        input.fall_low = input.fall_high = 0.01;
  auto model = assemble_cell(cell, 22.52, flat_results(cell), inputs, {}, {c_z});
  spice::write_text(scratch.path() / "einvn.lib", liberty::write_library(einvn_header(), {model}));
  spice::write_text(scratch.path() / "top.v",
                    "module top (A, TE_B, Z); input A, TE_B; output Z;\n"
                    "  " + kCell + " u1 (.A(A), .TE_B(TE_B), .Z(Z));\nendmodule\n");
  auto log = run_sta(scratch.path(),
                     "read_liberty einvn.lib\nread_verilog top.v\nlink_design top\n"
                     "report_edges -from u1/TE_B -to u1/Z\n");
  EXPECT_EQ(log.find("Warning"), std::string::npos) << log;
  EXPECT_EQ(log.find("Error"), std::string::npos) << log;
  for (const char* edge : {"v -> Z1", "v -> Z0", "^ -> 1Z", "^ -> 0Z"})
    EXPECT_NE(log.find(edge), std::string::npos) << edge << "\n" << log;
  for (const char* edge : {"^ -> Z1", "^ -> Z0", "v -> 1Z", "v -> 0Z"})
    EXPECT_EQ(log.find(edge), std::string::npos) << edge << "\n" << log;
}
