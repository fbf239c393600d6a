// ----------------------------------------------------------------------------
// test_charz_sim.cpp : arc transients, first sweep and unseen points
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "test_support.h"
#include <nlohmann/json.hpp>

#include "logic/cell_file.h"
#include "charz/characterise.h"
#include "charz/library.h"
#include "liberty/reader.h"
#include "logic/arcs.h"
#include "netlist/netlist.h"
#include "spice/cell_deck.h"
#include "spice/ngspice.h"

using namespace peel;
using namespace peel::charz;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const fs::path kRoot = PEEL_ROOT;

using Scratch = peel::testing::Scratch;

// discovery through the logic API, read back as the lib step reads arcs/CELL.json
logic::Cell discovered_cell(const std::string& cell, const fs::path& folder) {
  auto netlist = peel::netlist::read_netlist((kRoot / "ext" / (cell + ".spice")).string());
  auto discovery = peel::logic::discover(netlist);
  fs::path file = folder / (cell + ".json");
  peel::spice::write_text(file, peel::logic::to_json(discovery, netlist).dump(1) + "\n");
  return logic::read_cell(file);
}

logic::Arc find_arc(const logic::Cell& cell, const std::string& related, const std::string& pin,
                 const std::map<std::string, int>& side) {
  for (const auto& arc : cell.arcs)
    if (arc.related_pin == related && arc.pin == pin && arc.side == side) return arc;
  throw std::runtime_error(
      fmt::format("{}: no arc {} -> {} for that side state", cell.cell, related, pin));
}

using peel::testing::kit_like_thresholds;

std::vector<Figures> sweep_of(double rise_near, double rise_far, double fall_near,
                              double fall_far) {
  std::vector<Figures> figures(2, Figures{});
  figures[0][RISE_TRANSITION] = rise_near;
  figures[1][RISE_TRANSITION] = rise_far;
  figures[0][FALL_TRANSITION] = fall_near;
  figures[1][FALL_TRANSITION] = fall_far;
  return figures;
}

// 3 x 3 table per figure, figure f offset by 10 f
ArcResult small_result() {
  ArcResult result;
  result.cell   = "sky130_fd_sc_hd__fa_1";
  result.arc    = "CIN_COUT_0";
  result.corner = "tt_025C_1v80";
  result.status = "ok";
  result.last_load = 0.09;
  result.slews = {0.1, 0.3, 0.7};
  result.loads = {0.01, 0.05, 0.09};
  const double base[3][3] = {{1, 2, 4}, {3, 5, 6}, {7, 8, 11}};
  for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
    auto& table = result.tables[figure];
    table.index_1 = result.slews;
    table.index_2 = result.loads;
    table.values.assign(3, std::vector<double>(3));
    for (int i = 0; i < 3; ++i)
      for (int j = 0; j < 3; ++j) table.values[i][j] = base[i][j] + 10.0 * figure;
  }
  UnseenPoint check;
  check.point = {0.5, 0.07};
  for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
    check.simulated[figure] = 7.1 + figure;
    check.table[figure] = 7.0 + figure;
  }
  check.worst_error = 0.014;
  check.pass = true;
  result.unseen.push_back(check);
  return result;
}

}  // namespace

// ----------------------------------------------------------------------------
// DR-9: the project's step against a 1 ps step, fa_1 CIN -> COUT
// ----------------------------------------------------------------------------
namespace {

struct StepRuns {
  Figures project{};
  Figures reference{};
  Window  window;
};

StepRuns simulate_step_runs() {
  Scratch scratch;
  ArcContext context;
  context.cell   = discovered_cell("sky130_fd_sc_hd__fa_1", scratch.path());
  context.cell.netlist = "ext/sky130_fd_sc_hd__fa_1.spice";
  context.arc    = find_arc(context.cell, "CIN", "COUT", {{"A", 1}, {"B", 0}});
  context.corner = peel::parse_corner("tt_025C_1v80");
  auto kit = peel::liberty::Library::read_file(peel::kit_liberty(context.corner.name).string());
  context.thresholds     = liberty::kit_thresholds(kit);
  context.point_template = peel::spice::point_template(kRoot / "decks/point_arc.sp");
  auto runner = cell_runner("session", context.cell, context.corner, context.thresholds, kRoot,
                            scratch.path(), 2);
  context.runner = runner.get();

  // slew model from the first sweep, as characterise_arc does
  GridPlan plan;
  double last_load = 0.0;
  int points = 0;
  context.slew_model = first_sweep(context, plan, last_load, points);
  if (!context.slew_model.known || !(last_load > plan.first_load))
    throw std::runtime_error("first sweep gave no slew model");

  const Point point{0.005, 0.0005};
  ArcContext fine = context;
  fine.max_step_cap = 0.001;
  std::vector<Figures> project, reference;
  peel::spice::run_pool(
      {[&]() { project = simulate_arc(context, {point}, "project"); },
       [&]() { reference = simulate_arc(fine, {point}, "fine"); }},
      2);
  if (project.size() != 1 || reference.size() != 1)
    throw std::runtime_error("a step run returned no point");

  StepRuns runs;
  runs.project   = project[0];
  runs.reference = reference[0];
  runs.window    = window_for(point, context.slew_model, context.thresholds);
  std::cout << fmt::format("project step {:.4f} ps, stop {:.4f} ns\n", runs.window.step * 1e3,
                           runs.window.stop);
  for (int figure = 0; figure < FIGURE_COUNT; ++figure)
    std::cout << fmt::format("{:<16} project {:9.4f} ps  1 ps step {:9.4f} ps  {:+.3f}%\n",
                             figure_name(figure), runs.project[figure] * 1e3,
                             runs.reference[figure] * 1e3,
                             100.0 * (runs.project[figure] / runs.reference[figure] - 1.0));
  return runs;
}

// both runs are made once, whichever test asks first
const StepRuns& step_runs() {
  static const StepRuns runs = simulate_step_runs();
  return runs;
}

void expect_within_half_percent(const StepRuns& runs, int figure) {
  double reference = runs.reference[figure];
  EXPECT_GT(reference, 0.0) << figure_name(figure);
  EXPECT_NEAR(runs.project[figure], reference, 0.005 * std::fabs(reference))
      << figure_name(figure);
}

}  // namespace

TEST(CharzSim, ProjectStepDelaysMatchPicosecondStep) {
  const auto& runs = step_runs();
  expect_within_half_percent(runs, CELL_RISE);
  expect_within_half_percent(runs, CELL_FALL);
}

TEST(CharzSim, ProjectStepSlewsMatchPicosecondStep) {
  const auto& runs = step_runs();
  expect_within_half_percent(runs, RISE_TRANSITION);
  expect_within_half_percent(runs, FALL_TRANSITION);
}

TEST(CharzSim, StepCapReachesThePoint) {
  Scratch scratch;
  ArcContext context;
  context.cell   = discovered_cell("sky130_fd_sc_hd__fa_1", scratch.path());
  context.arc    = find_arc(context.cell, "CIN", "COUT", {{"A", 1}, {"B", 0}});
  context.corner = peel::parse_corner("tt_025C_1v80");
  context.thresholds     = kit_like_thresholds();
  context.point_template = peel::spice::point_template(kRoot / "decks/point_arc.sp");
  context.slew_model.intercept = 0.2;
  context.slew_model.slope     = 10.0;
  context.slew_model.known     = true;

  // output slew 0.205 ns gives a 5.1 ps step, which the cap lowers to 1 ps
  EXPECT_EQ(arc_point(context, {0.005, 0.0005}).text.find("tran 0.001n"), std::string::npos);
  context.max_step_cap = 0.001;
  EXPECT_NE(arc_point(context, {0.005, 0.0005}).text.find("tran 0.001n"), std::string::npos);
}

// ngspice runs a zero slew or a negative load with a warning at most, so
// neither may reach it
TEST(CharzSim, ZeroSlewOrNegativeLoadRefusedBeforeSending) {
  Scratch scratch;
  ArcContext context;
  context.cell   = discovered_cell("sky130_fd_sc_hd__mux2i_2", scratch.path());
  context.arc    = context.cell.arcs.front();
  context.corner = peel::parse_corner("ss_n40C_1v60");
  context.thresholds     = kit_like_thresholds();
  context.point_template = peel::spice::point_template(kRoot / "decks/point_arc.sp");
  EXPECT_NO_THROW(arc_point(context, {0.005, 0.0005}));
  EXPECT_THROW(arc_point(context, {0.0, 0.0005}), std::runtime_error);
  EXPECT_THROW(arc_point(context, {-0.005, 0.0005}), std::runtime_error);
  EXPECT_THROW(arc_point(context, {0.005, -1e-6}), std::runtime_error);
  EXPECT_THROW(arc_point(context, {std::nan(""), 0.0005}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Window
// ----------------------------------------------------------------------------
TEST(CharzWindow, StepFollowsOutputEdge) {
  Thresholds thresholds = kit_like_thresholds();
  SlewModel model;
  model.intercept = 0.1;
  model.known     = true;

  // a 1 ns ramp does not widen the step: its corners are breakpoints
  Window window = window_for({0.6, 0.01}, model, thresholds);
  EXPECT_NEAR(window.step, 0.1 / 40.0, 1e-12);

  // output slew 1 ns, ramp 0.1 ns, no delay model
  model.intercept = 1.0;
  window = window_for({0.06, 0.01}, model, thresholds);
  EXPECT_NEAR(window.step, 1.0 / 40.0, 1e-12);
  EXPECT_NEAR(window.stop, 0.02 + 0.1 + 0.1 + 4.0, 1e-12);
  EXPECT_NEAR(window.t2, window.stop + 0.1 + 1.0, 1e-12);

  // delay widens the settle, not the step
  model.delay_intercept = 0.5;
  window = window_for({0.06, 0.01}, model, thresholds);
  EXPECT_NEAR(window.step, 1.0 / 40.0, 1e-12);
  EXPECT_NEAR(window.stop, 0.02 + 0.1 + 0.1 + 1.0 + 4.0, 1e-12);
}

TEST(CharzWindow, StepFloorAndNegativeModel) {
  Thresholds thresholds = kit_like_thresholds();
  SlewModel model;
  model.intercept = -0.5;
  model.slope     = 1.0;
  model.known     = true;
  Window window = window_for({0.0006, 0.01}, model, thresholds);
  EXPECT_NEAR(window.step, 1e-4, 1e-15);
  EXPECT_NEAR(window.stop, 0.02 + 0.001 + 0.1, 1e-12);
}

TEST(CharzWindow, UnknownModelSettlesLong) {
  Window window = window_for({0.005, 0.0005}, SlewModel{}, kit_like_thresholds());
  EXPECT_NEAR(window.step, 0.002, 1e-12);
  EXPECT_NEAR(window.stop, 0.02 + 0.005 / 0.6 + 10.0, 1e-12);
  EXPECT_GT(window.t2, window.stop);
}

// ----------------------------------------------------------------------------
// First sweep fit
// ----------------------------------------------------------------------------
TEST(CharzSweep, WeakerEdgeSetsLastLoad) {
  GridPlan plan;
  plan.sweep_loads[0] = 0.02;
  plan.sweep_loads[1] = 0.08;
  // edge a: slope 5 ns/pF, intercept 0.2 ns, reaches 1.5 ns at 0.26 pF
  // edge b: slope 10 ns/pF, intercept 0.15 ns, reaches 1.5 ns at 0.135 pF
  for (int order = 0; order < 2; ++order) {
    auto figures = order ? sweep_of(0.35, 0.95, 0.3, 0.6) : sweep_of(0.3, 0.6, 0.35, 0.95);
    double last_load = 0.0;
    SlewModel model = fit_sweep(figures, plan, "cell arc", last_load);
    EXPECT_TRUE(model.known);
    EXPECT_NEAR(last_load, 0.135, 1e-12) << "order " << order;
    EXPECT_NEAR(model.slope, 10.0, 1e-9) << "order " << order;
    EXPECT_NEAR(model.intercept, 0.2, 1e-12) << "order " << order;
  }
}

TEST(CharzSweep, DelayModelTakesLargerSlopeAndIntercept) {
  GridPlan plan;
  plan.sweep_loads[0] = 0.02;
  plan.sweep_loads[1] = 0.08;
  // delay a: slope 5 ns/pF, intercept 0.15 ns; delay b: slope 10 ns/pF, intercept 0.1 ns
  for (int order = 0; order < 2; ++order) {
    auto figures = sweep_of(0.3, 0.6, 0.35, 0.95);
    int a = order ? CELL_FALL : CELL_RISE;
    int b = order ? CELL_RISE : CELL_FALL;
    figures[0][a] = 0.25;
    figures[1][a] = 0.55;
    figures[0][b] = 0.3;
    figures[1][b] = 0.9;
    double last_load = 0.0;
    SlewModel model = fit_sweep(figures, plan, "cell arc", last_load);
    EXPECT_NEAR(model.delay_slope, 10.0, 1e-9) << "order " << order;
    EXPECT_NEAR(model.delay_intercept, 0.15, 1e-12) << "order " << order;
  }
}

TEST(CharzSweep, SlewThatDoesNotGrowThrows) {
  GridPlan plan;
  double last_load = 0.0;
  EXPECT_THROW(fit_sweep(sweep_of(0.3, 0.6, 0.4, 0.4), plan, "cell arc", last_load),
               std::runtime_error);
  EXPECT_THROW(fit_sweep(sweep_of(0.6, 0.3, 0.3, 0.9), plan, "cell arc", last_load),
               std::runtime_error);
}

TEST(CharzSweep, LastLoadTooSmallThrows) {
  GridPlan plan;
  plan.sweep_loads[0] = 0.02;
  plan.sweep_loads[1] = 0.08;
  double last_load = 0.0;
  // reaches 1.5 ns at 0.0019 pF, under four times the first load
  double slope = 100.0;
  double intercept = 1.5 - slope * 0.0019;
  EXPECT_THROW(fit_sweep(sweep_of(intercept + slope * 0.02, intercept + slope * 0.08, 0.3, 0.9),
                         plan, "cell arc", last_load),
               std::runtime_error);
  intercept = 1.5 - slope * 0.0021;
  EXPECT_NO_THROW(fit_sweep(sweep_of(intercept + slope * 0.02, intercept + slope * 0.08, 0.3, 0.9),
                            plan, "cell arc", last_load));
  EXPECT_NEAR(last_load, 0.0021, 1e-12);
}

// ----------------------------------------------------------------------------
// Unseen points
// ----------------------------------------------------------------------------
TEST(CharzUnseen, PointsOnOddAxes) {
  // inner intervals 4..8 and 40..50, last intervals 8..16 and 60..70
  std::vector<double> slews = {1, 2, 4, 8, 16};
  std::vector<double> loads = {10, 20, 30, 40, 50, 60, 70};
  auto points = unseen_points(slews, loads);
  ASSERT_EQ(points.size(), 3u);
  EXPECT_DOUBLE_EQ(points[0].slew, 6.0);
  EXPECT_DOUBLE_EQ(points[0].load, 45.0);
  EXPECT_DOUBLE_EQ(points[1].slew, 12.0);
  EXPECT_DOUBLE_EQ(points[1].load, 45.0);
  EXPECT_DOUBLE_EQ(points[2].slew, 6.0);
  EXPECT_DOUBLE_EQ(points[2].load, 65.0);
}

TEST(CharzUnseen, PointsOnEvenAxes) {
  // inner intervals 2..4 and 20..40, last intervals 4..8 and 40..80
  auto points = unseen_points({1, 2, 4, 8}, {10, 20, 40, 80});
  ASSERT_EQ(points.size(), 3u);
  EXPECT_DOUBLE_EQ(points[0].slew, 3.0);
  EXPECT_DOUBLE_EQ(points[0].load, 30.0);
  EXPECT_DOUBLE_EQ(points[1].slew, 6.0);
  EXPECT_DOUBLE_EQ(points[1].load, 30.0);
  EXPECT_DOUBLE_EQ(points[2].slew, 3.0);
  EXPECT_DOUBLE_EQ(points[2].load, 60.0);
}

TEST(CharzUnseen, TooFewLinesThrow) {
  EXPECT_THROW(unseen_points({1, 2}, {10, 20, 30}), std::invalid_argument);
  EXPECT_THROW(unseen_points({1, 2, 3}, {10, 20}), std::invalid_argument);
}

TEST(CharzUnseen, PassJustInsideRelative) {
  UnseenLimits limits;
  double error = -1.0;
  for (double sign : {1.0, -1.0}) {
    EXPECT_TRUE(unseen_pass(1.0, 1.0 + sign * 0.0499, limits, error));
    EXPECT_NEAR(error, 0.0499, 1e-12);
    EXPECT_FALSE(unseen_pass(1.0, 1.0 + sign * 0.0501, limits, error));
    EXPECT_NEAR(error, 0.0501, 1e-12);
  }
}

TEST(CharzUnseen, PassJustInsideAbsolute) {
  UnseenLimits limits;
  double error = -1.0;
  // 5% of 10 ps is 0.5 ps, so the 2 ps bound rules and the error is in ns
  for (double sign : {1.0, -1.0}) {
    EXPECT_TRUE(unseen_pass(0.010, 0.010 + sign * 0.00199, limits, error));
    EXPECT_NEAR(error, 0.00199, 1e-12);
    EXPECT_FALSE(unseen_pass(0.010, 0.010 + sign * 0.00201, limits, error));
    EXPECT_NEAR(error, 0.00201, 1e-12);
  }
}

TEST(CharzUnseen, TableValueOffGrid) {
  ArcResult result = small_result();
  // slew 0.5 is half-way in 0.3..0.7, load 0.06 a quarter into 0.05..0.09:
  // 5 + 0.25 (6 - 5) = 5.25, 8 + 0.25 (11 - 8) = 8.75, half-way 7.0
  for (int figure = 0; figure < FIGURE_COUNT; ++figure)
    EXPECT_NEAR(table_value(result, figure, {0.5, 0.06}), 7.0 + 10.0 * figure, 1e-12)
        << figure_name(figure);
  EXPECT_NEAR(table_value(result, CELL_RISE, {0.3, 0.05}), 5.0, 1e-12);
  // half-way on both axes of the first cell: 1.5 and 4, so 2.75, plus 10
  EXPECT_NEAR(table_value(result, CELL_FALL, {0.2, 0.03}), 12.75, 1e-12);
}

// ----------------------------------------------------------------------------
// Arc result file
// ----------------------------------------------------------------------------
TEST(CharzResult, JsonRoundTrip) {
  ArcResult result = small_result();
  auto back = arc_result_from_json(json::parse(to_json(result).dump()), "test");
  EXPECT_EQ(back.cell, result.cell);
  EXPECT_EQ(back.arc, result.arc);
  EXPECT_EQ(back.corner, result.corner);
  EXPECT_EQ(back.status, "ok");
  EXPECT_DOUBLE_EQ(back.last_load, 0.09);
  EXPECT_EQ(back.slews, result.slews);
  EXPECT_EQ(back.loads, result.loads);
  for (int figure = 0; figure < FIGURE_COUNT; ++figure)
    EXPECT_EQ(back.tables[figure].values, result.tables[figure].values) << figure_name(figure);
  ASSERT_EQ(back.unseen.size(), 1u);
  EXPECT_DOUBLE_EQ(back.unseen[0].point.load, 0.07);
  EXPECT_DOUBLE_EQ(back.unseen[0].simulated[FALL_TRANSITION], 10.1);
  EXPECT_DOUBLE_EQ(back.unseen[0].table[CELL_FALL], 8.0);
  EXPECT_TRUE(back.unseen[0].pass);
}

TEST(CharzResult, FailedArcRoundTripsWithoutTables) {
  ArcResult result;
  result.cell = "sky130_fd_sc_hd__fa_1";
  result.arc = "A_SUM_0";
  result.corner = "tt_025C_1v80";
  result.status = "refine_failed";
  result.error = "interval slew still misses";
  auto back = arc_result_from_json(to_json(result), "test");
  EXPECT_EQ(back.status, "refine_failed");
  EXPECT_EQ(back.error, result.error);
  EXPECT_TRUE(back.slews.empty());
}

TEST(CharzResult, MalformedNodeThrows) {
  json good = to_json(small_result());

  std::vector<std::function<void(json&)>> breaks = {
      [](json& node) { node.erase("cell"); },
      [](json& node) { node.erase("tables"); },
      [](json& node) { node["tables"].erase("fall_transition"); },
      [](json& node) { node["tables"]["cell_rise"]["values"].erase(2); },
      [](json& node) { node["tables"]["cell_fall"]["values"][1].erase(0); },
      [](json& node) { node["tables"]["cell_rise"]["index_1"] = "slews"; },
      [](json& node) { node["last_load"] = "big"; },
      [](json& node) { node["unseen"][0]["simulated"].erase("cell_rise"); },
      [](json& node) { node["unseen"][0]["pass"] = "yes"; },
      [](json& node) { node.erase("unseen"); },
  };
  for (std::size_t k = 0; k < breaks.size(); ++k) {
    json node = good;
    breaks[k](node);
    EXPECT_THROW(arc_result_from_json(node, "test"), std::runtime_error) << "break " << k;
  }
}

TEST(CharzResult, MalformedFileThrows) {
  fs::path path = kRoot / "tests/cases/charz/arc_result_bad_rows.json";
  std::ifstream in(path);
  ASSERT_TRUE(in) << path;
  json node = json::parse(in);
  EXPECT_THROW(arc_result_from_json(node, path.string()), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Session points
// ----------------------------------------------------------------------------
// A point sets every parameter and its options after reset, so what ran on
// the worker before it cannot change its figures.
TEST(CharzSession, PointAfterAnotherEqualsFresh) {
  Scratch scratch;
  logic::Cell cell = discovered_cell("sky130_fd_sc_hd__mux2i_2", scratch.path());
  cell.netlist = "ext/sky130_fd_sc_hd__mux2i_2.spice";
  Corner corner = peel::parse_corner("ss_n40C_1v60");
  Thresholds thresholds = kit_like_thresholds();

  auto setup_in = [&](const std::string& name) {
    peel::spice::SessionSetup setup;
    setup.circuit = peel::spice::session_circuit(
        cell, corner, thresholds, kRoot / cell.netlist,
        peel::spice::read_text(kRoot / "decks/session.sp"));
    setup.folder  = scratch.path() / name;
    setup.workers = 1;
    return setup;
  };
  auto context_of = [&](const std::string& related, const std::map<std::string, int>& side,
                        peel::spice::PointRunner& runner) {
    ArcContext context;
    context.cell   = cell;
    context.arc    = find_arc(cell, related, "Y", side);
    context.corner = corner;
    context.thresholds     = thresholds;
    context.runner         = &runner;
    context.point_template = peel::spice::point_template(kRoot / "decks/point_arc.sp");
    context.slew_model     = {0.05, 8.0, 0.05, 4.0, true};
    return context;
  };

  peel::spice::SessionPool fresh(setup_in("fresh"));
  auto alone = simulate_arc(context_of("A0", {{"A1", 0}, {"S", 0}}, fresh), {{0.1, 0.01}}, "P");

  peel::spice::SessionPool used(setup_in("used"));
  simulate_arc(context_of("S", {{"A0", 1}, {"A1", 0}}, used), {{1.5, 0.05}}, "Q");
  auto after = simulate_arc(context_of("A0", {{"A1", 0}, {"S", 0}}, used), {{0.1, 0.01}}, "P");
  for (int figure = 0; figure < FIGURE_COUNT; ++figure)
    EXPECT_EQ(alone[0][figure], after[0][figure]) << figure_name(figure);
  EXPECT_EQ(used.stats().model_loads, 1);
}
