// ----------------------------------------------------------------------------
// test_verify.cpp : verify criteria, decks and three-state runs
// ----------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>

#include <gtest/gtest.h>

#include "test_support.h"

#include "base/corner.h"
#include "logic/arcs.h"
#include "netlist/netlist.h"
#include "spice/ngspice.h"
#include "spice/verify.h"

using namespace peel::spice;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = PEEL_ROOT;
const fs::path kEinvn = kRoot / "ext/sky130_fd_sc_hd__einvn_8.spice";
const double kNan = std::numeric_limits<double>::quiet_NaN();
const double kInf = std::numeric_limits<double>::infinity();

using Scratch = peel::testing::Scratch;

// drive currents at VDD/2 of einvn_8 at tt_025C_1v80, A
const double kDriveHigh = 325.4e-6;
const double kDriveLow  = -829.4e-6;

peel::logic::Cell einvn_cell() {
  return peel::logic::discover(peel::netlist::read_netlist(kEinvn.string()));
}

const peel::logic::Arc& arc_named(const peel::logic::Cell& cell, const std::string& name) {
  for (const auto& arc : cell.arcs)
    if (arc.name == name) return arc;
  throw std::runtime_error("no arc " + name);
}

VerifyPlan einvn_plan(const std::string& arc) {
  auto cell = einvn_cell();
  return verify_plan(cell, arc_named(cell, arc), peel::parse_corner("tt_025C_1v80"),
                     peel::testing::kit_like_thresholds(), VerifySetup{}, kEinvn,
                     kRoot / "decks/verify.sp");
}

RunResult fake_run(const std::string& log) {
  RunResult run;
  run.exit_code = 0;
  run.folder    = "/nowhere";
  run.log       = log;
  return run;
}

// result lines of a passing run of each three-state kind
const char* const kDisabledBlockLog =
    "RESULT toggle_low_1 0\nRESULT toggle_high_1 1.8\nRESULT toggle_low_2 0\n"
    "RESULT toggle_high_2 1.8\nRESULT drive_low 325.4e-6\nRESULT drive_high -829.4e-6\n"
    "RESULT block_max 6.0e-5\nRESULT block_min -1.0e-5\nRESULT block_low 1e-9\n"
    "RESULT block_high -1e-9\nRESULT block_end 3.0e-6\n";
const char* const kEnableLog =
    "RESULT start_level 0.001\nRESULT edge_low 0\nRESULT edge_high 1.8\n"
    "RESULT hold_low 1.79\nRESULT hold_high 1.8\n";
const char* const kDisableLog =
    "RESULT enabled_current 325.4e-6\nRESULT final_current 1e-10\nRESULT tail_max 3e-8\n"
    "RESULT tail_min 1e-10\nRESULT hold_low 1.79\nRESULT hold_high 1.8\n";

// the log with one result line's value replaced, or the line dropped
std::string edited(std::string log, const std::string& key, const std::string& value) {
  std::string prefix = "RESULT " + key + " ";
  auto begin = log.find(prefix);
  if (begin == std::string::npos) throw std::runtime_error("no result " + key);
  auto end = log.find('\n', begin);
  log.replace(begin, end - begin + 1, value.empty() ? "" : prefix + value + "\n");
  return log;
}

}  // namespace

// ----------------------------------------------------------------------------
// Blocking run on a disabled output
// ----------------------------------------------------------------------------
TEST(VerifyBlockingCurrent, BoundIsOnePercentOfTheWeakerDrive) {
  EXPECT_NEAR(blocking_bound(kDriveHigh, kDriveLow, 0.01), 3.254e-6, 1e-12);
  EXPECT_NEAR(blocking_bound(kDriveLow, kDriveHigh, 0.01), 3.254e-6, 1e-12);
}

TEST(VerifyBlockingCurrent, JustUnderPassesJustOverFailsInEitherOrder) {
  double weaker = std::fabs(kDriveHigh);
  for (auto [drive_a, drive_b] : {std::pair{kDriveHigh, kDriveLow}, std::pair{kDriveLow, kDriveHigh}}) {
    EXPECT_TRUE(judge_blocking_current(0.0099 * weaker, drive_a, drive_b, 0.01));
    EXPECT_FALSE(judge_blocking_current(0.0101 * weaker, drive_a, drive_b, 0.01));
  }
  // the stronger side must not set the bound
  EXPECT_FALSE(judge_blocking_current(0.0099 * std::fabs(kDriveLow), kDriveHigh, kDriveLow, 0.01));
  EXPECT_FALSE(judge_blocking_current(0.0099 * std::fabs(kDriveLow), kDriveLow, kDriveHigh, 0.01));
}

TEST(VerifyBlockingCurrent, NoDriveFails) {
  EXPECT_FALSE(judge_blocking_current(0.0, 0.0, kDriveLow, 0.01));
  EXPECT_FALSE(judge_blocking_current(1e-12, kDriveHigh, 0.0, 0.01));
}

TEST(VerifyBlockingCurrent, GarbledValuesThrow) {
  EXPECT_THROW(judge_blocking_current(kNan, kDriveHigh, kDriveLow, 0.01), std::invalid_argument);
  EXPECT_THROW(judge_blocking_current(1e-9, kNan, kDriveLow, 0.01), std::invalid_argument);
  EXPECT_THROW(judge_blocking_current(1e-9, kDriveHigh, kInf, 0.01), std::invalid_argument);
  EXPECT_THROW(judge_blocking_current(-1e-9, kDriveHigh, kDriveLow, 0.01), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Disable edge
// ----------------------------------------------------------------------------
TEST(VerifyDisableCurrent, JustUnderPassesJustOverFails) {
  for (double enabled : {kDriveHigh, kDriveLow}) {
    bool high = enabled > 0.0;
    double size = std::fabs(enabled);
    EXPECT_TRUE(judge_disable_current(enabled, 0.0, 0.099 * size, high, 0.10));
    EXPECT_FALSE(judge_disable_current(enabled, 0.0, 0.101 * size, high, 0.10));
    EXPECT_TRUE(judge_disable_current(enabled, 0.099 * enabled, 0.099 * size, high, 0.10));
    EXPECT_FALSE(judge_disable_current(enabled, 0.101 * enabled, 0.0, high, 0.10));
    EXPECT_FALSE(judge_disable_current(enabled, -0.101 * enabled, 0.0, high, 0.10));
  }
}

TEST(VerifyDisableCurrent, CurrentThatNeverFallsFails) {
  EXPECT_FALSE(judge_disable_current(kDriveHigh, kDriveHigh, kDriveHigh, true, 0.10));
  EXPECT_FALSE(judge_disable_current(kDriveLow, kDriveLow, -kDriveLow, false, 0.10));
}

TEST(VerifyDisableCurrent, SignMustMatchTheDrivenLevel) {
  EXPECT_FALSE(judge_disable_current(kDriveHigh, 0.0, 0.0, false, 0.10));
  EXPECT_FALSE(judge_disable_current(kDriveLow, 0.0, 0.0, true, 0.10));
  EXPECT_FALSE(judge_disable_current(0.0, 0.0, 0.0, true, 0.10));
  EXPECT_FALSE(judge_disable_current(0.0, 0.0, 0.0, false, 0.10));
}

TEST(VerifyDisableCurrent, GarbledValuesThrow) {
  EXPECT_THROW(judge_disable_current(kNan, 0.0, 0.0, true, 0.10), std::invalid_argument);
  EXPECT_THROW(judge_disable_current(kDriveHigh, kNan, 0.0, true, 0.10), std::invalid_argument);
  EXPECT_THROW(judge_disable_current(kDriveHigh, 0.0, kInf, true, 0.10), std::invalid_argument);
  EXPECT_THROW(judge_disable_current(kDriveHigh, 0.0, -1e-9, true, 0.10), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Enable edge
// ----------------------------------------------------------------------------
TEST(VerifyEnableStart, WithinTenPercentOfTheRail) {
  EXPECT_TRUE(starts_at_rail(0.179, 0.0, 1.8, 0.10));
  EXPECT_FALSE(starts_at_rail(0.181, 0.0, 1.8, 0.10));
  EXPECT_TRUE(starts_at_rail(1.621, 1.8, 1.8, 0.10));
  EXPECT_FALSE(starts_at_rail(1.619, 1.8, 1.8, 0.10));
}

TEST(VerifyEnableStart, WrongRailFails) {
  EXPECT_FALSE(starts_at_rail(1.8, 0.0, 1.8, 0.10));
  EXPECT_FALSE(starts_at_rail(0.0, 1.8, 1.8, 0.10));
  EXPECT_THROW(starts_at_rail(kNan, 0.0, 1.8, 0.10), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Plans and judged runs of einvn_8
// ----------------------------------------------------------------------------
TEST(VerifyPlan, KindsAndRailsOfEinvn) {
  auto a_z = einvn_plan("A_Z_0");
  EXPECT_EQ(a_z.kind, VerifyKind::disabled_block);
  auto enable_high = einvn_plan("TE_B_Z_0");
  EXPECT_EQ(enable_high.kind, VerifyKind::enable);
  EXPECT_DOUBLE_EQ(enable_high.start, 0.0);
  EXPECT_DOUBLE_EQ(enable_high.rail, 1.8);
  auto enable_low = einvn_plan("TE_B_Z_1");
  EXPECT_DOUBLE_EQ(enable_low.start, 1.8);
  EXPECT_DOUBLE_EQ(enable_low.rail, 0.0);
  auto disable_high = einvn_plan("TE_B_Z_2");
  EXPECT_EQ(disable_high.kind, VerifyKind::disable);
  EXPECT_TRUE(disable_high.driven_high);
  EXPECT_FALSE(einvn_plan("TE_B_Z_3").driven_high);
}

// the sensitising run of A_Z_0 runs with the source and the pull open
TEST(VerifyPlan, SensitisingRunLeavesTheOutputFree) {
  auto deck = einvn_plan("A_Z_0").deck;
  auto first = deck.find("* sensitising state");
  auto second = deck.find("* enabled drive");
  ASSERT_NE(first, std::string::npos);
  ASSERT_NE(second, std::string::npos);
  std::string run = deck.substr(first, second - first);
  EXPECT_NE(run.find("alterparam hold_ohms=1e12\n"), std::string::npos) << run;
  EXPECT_NE(run.find("alterparam pull_on=0\n"), std::string::npos) << run;
}

TEST(VerifyJudgeRun, PassingLogsPass) {
  VerifySetup setup;
  EXPECT_TRUE(judge_run(einvn_plan("A_Z_0"), fake_run(kDisabledBlockLog), setup).pass());
  EXPECT_TRUE(judge_run(einvn_plan("TE_B_Z_0"), fake_run(kEnableLog), setup).pass());
  EXPECT_TRUE(judge_run(einvn_plan("TE_B_Z_2"), fake_run(kDisableLog), setup).pass());
}

TEST(VerifyJudgeRun, NoteGivesCurrentsAndBound) {
  auto verdict = judge_run(einvn_plan("A_Z_0"), fake_run(kDisabledBlockLog), VerifySetup{});
  EXPECT_NE(verdict.note.find("325.4 uA"), std::string::npos) << verdict.note;
  EXPECT_NE(verdict.note.find("-829.4 uA"), std::string::npos) << verdict.note;
  EXPECT_NE(verdict.note.find("3 uA against 3.254 uA"), std::string::npos) << verdict.note;
  EXPECT_NE(verdict.note.find("peak 60 uA"), std::string::npos) << verdict.note;
}

// the settled currents are judged, each of them, of either sign; the peak
// inside the ramps is coupling through the gate overlap and is reported only
TEST(VerifyJudgeRun, EachSettledCurrentCountsAndThePeakDoesNot) {
  for (const char* key : {"block_low", "block_high", "block_end"}) {
    for (const char* value : {"-3.3e-6", "3.3e-6"}) {
      auto log = edited(kDisabledBlockLog, key, value);
      EXPECT_FALSE(judge_run(einvn_plan("A_Z_0"), fake_run(log), VerifySetup{}).holds)
          << key << " " << value;
    }
    auto log = edited(kDisabledBlockLog, key, "-3.2e-6");
    EXPECT_TRUE(judge_run(einvn_plan("A_Z_0"), fake_run(log), VerifySetup{}).holds) << key;
  }
  auto log = edited(kDisabledBlockLog, "block_max", "1e-3");
  EXPECT_TRUE(judge_run(einvn_plan("A_Z_0"), fake_run(log), VerifySetup{}).holds);
}

TEST(VerifyJudgeRun, EnableFromTheWrongLevelFails) {
  auto verdict = judge_run(einvn_plan("TE_B_Z_0"),
                           fake_run(edited(kEnableLog, "start_level", "0.9")), VerifySetup{});
  EXPECT_FALSE(verdict.toggles);
  EXPECT_TRUE(verdict.holds);
}

TEST(VerifyJudgeRun, MissingOrGarbledResultThrows) {
  struct Case {
    const char* arc;
    const char* log;
    const char* key;
  };
  for (const Case& item : {Case{"A_Z_0", kDisabledBlockLog, "drive_high"},
                           Case{"A_Z_0", kDisabledBlockLog, "block_min"},
                           Case{"A_Z_0", kDisabledBlockLog, "block_end"},
                           Case{"TE_B_Z_0", kEnableLog, "start_level"},
                           Case{"TE_B_Z_2", kDisableLog, "enabled_current"},
                           Case{"TE_B_Z_2", kDisableLog, "final_current"}}) {
    auto plan = einvn_plan(item.arc);
    EXPECT_THROW(judge_run(plan, fake_run(edited(item.log, item.key, "")), VerifySetup{}),
                 SimError)
        << item.arc << " without " << item.key;
    EXPECT_THROW(judge_run(plan, fake_run(edited(item.log, item.key, "failed")), VerifySetup{}),
                 SimError)
        << item.arc << " " << item.key << " garbled";
  }
}

// ----------------------------------------------------------------------------
// ngspice: enable run pulled to the wrong rail
// ----------------------------------------------------------------------------
TEST(VerifyRun, EnablePulledToTheWrongRailFails) {
  Scratch scratch;
  auto plan = einvn_plan("TE_B_Z_0");
  const std::string right = "alterparam pull_level=0\nreset";
  auto at = plan.deck.find("alterparam pull_on=1\n" + right);
  ASSERT_NE(at, std::string::npos) << "no pulled run in the deck";
  plan.deck.replace(plan.deck.find(right, at), right.size(), "alterparam pull_level=1\nreset");

  auto run = run_deck(scratch.path() / "run", plan.deck);
  EXPECT_GT(parse_results(run, {"start_level"}).at("start_level"), 1.6);
  auto verdict = judge_run(plan, run, VerifySetup{});
  EXPECT_FALSE(verdict.toggles) << verdict.note;
  EXPECT_FALSE(verdict.pass());
}
