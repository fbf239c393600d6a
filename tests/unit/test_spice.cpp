// ----------------------------------------------------------------------------
// test_spice.cpp : ngspice runner, templates and corners
// ----------------------------------------------------------------------------
#include <atomic>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include <sched.h>

#include <gtest/gtest.h>

#include "test_support.h"

#include "spice/ngspice.h"

using namespace peel::spice;
using peel::parse_corner;
namespace fs = std::filesystem;

namespace {

const fs::path kCases = fs::path(PEEL_ROOT) / "tests/cases/charz";

using Scratch = peel::testing::Scratch;

RunResult run_case(const Scratch& scratch, const std::string& deck) {
  return run_deck(scratch.path() / "run", read_text(kCases / deck));
}

RunResult fake_run(const std::string& log) {
  RunResult run;
  run.exit_code = 0;
  run.folder    = "/nowhere";
  run.log       = log;
  return run;
}

}  // namespace

// ----------------------------------------------------------------------------
// Runs through ngspice
// ----------------------------------------------------------------------------
TEST(SpiceRun, GoodDeckGivesItsResult) {
  Scratch scratch;
  auto run = run_case(scratch, "spice_good.sp");
  EXPECT_EQ(run.exit_code, 0);
  EXPECT_TRUE(fs::exists(scratch.path() / "run/.spiceinit"));
  auto values = parse_results(run, {"vb"});
  EXPECT_NEAR(values.at("vb"), 1.35, 1e-9);
}

TEST(SpiceRun, SyntaxErrorThrows) {
  Scratch scratch;
  EXPECT_THROW(run_case(scratch, "spice_syntax.sp"), SimError);
}

TEST(SpiceRun, UnknownModelThrows) {
  Scratch scratch;
  EXPECT_THROW(run_case(scratch, "spice_unknown_model.sp"), SimError);
}

// ngspice drops a malformed element line with a warning and exits 0; the
// runner must not take v(b) = 1 V from a circuit that has lost r2
TEST(SpiceRun, DroppedElementLineThrows) {
  Scratch scratch;
  EXPECT_THROW(parse_results(run_case(scratch, "spice_ignored_line.sp"), {"vb"}), SimError);
}

TEST(SpiceRun, FailedMeasureThrows) {
  Scratch scratch;
  EXPECT_THROW(parse_results(run_case(scratch, "spice_measure_fails.sp"), {"delay"}),
               SimError);
}

TEST(SpiceRun, MissingLogThrows) {
  Scratch scratch;
  EXPECT_THROW(run_case(scratch, "spice_no_log.sp"), SimError);
}

TEST(SpiceRun, RunFolderThatCannotBeMadeThrows) {
  Scratch scratch;
  write_text(scratch.path() / "plain", "a file, not a folder\n");
  EXPECT_ANY_THROW(run_deck(scratch.path() / "plain/run", read_text(kCases / "spice_good.sp")));
}

TEST(SpiceRun, MissingDeckFileThrows) {
  EXPECT_THROW(read_text(kCases / "no_such_deck.sp"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Result lines
// ----------------------------------------------------------------------------
TEST(SpiceResults, ParsesExpectedKeys) {
  auto values = parse_results(fake_run("noise\nRESULT a 1.5e-12\nRESULT b -3\n"), {"a", "b"});
  EXPECT_DOUBLE_EQ(values.at("a"), 1.5e-12);
  EXPECT_DOUBLE_EQ(values.at("b"), -3.0);
}

TEST(SpiceResults, LineWithoutValueThrows) {
  EXPECT_THROW(parse_results(fake_run("RESULT a\n"), {"a"}), SimError);
  EXPECT_THROW(parse_all_results(fake_run("RESULT a\n")), SimError);
}

TEST(SpiceResults, WordInPlaceOfNumberThrows) {
  EXPECT_THROW(parse_results(fake_run("RESULT a failed\n"), {"a"}), SimError);
  EXPECT_THROW(parse_results(fake_run("RESULT a 1.5x\n"), {"a"}), SimError);
  EXPECT_THROW(parse_results(fake_run("RESULT a $&a\n"), {"a"}), SimError);
  EXPECT_THROW(parse_results(fake_run("RESULT a nan\n"), {"a"}), SimError);
  EXPECT_THROW(parse_results(fake_run("RESULT a inf\n"), {"a"}), SimError);
}

TEST(SpiceResults, ExtraWordThrows) {
  EXPECT_THROW(parse_results(fake_run("RESULT a 1 2\n"), {"a"}), SimError);
}

TEST(SpiceResults, MissingKeyThrows) {
  EXPECT_THROW(parse_results(fake_run("RESULT a 1\n"), {"a", "b"}), SimError);
  EXPECT_THROW(parse_results(fake_run(""), {"a"}), SimError);
}

TEST(SpiceResults, KeyPrintedTwiceThrows) {
  EXPECT_THROW(parse_results(fake_run("RESULT a 1\nRESULT a 1\n"), {"a"}), SimError);
  EXPECT_THROW(parse_results(fake_run("RESULT a 1\nRESULT a 2\n"), {"a"}), SimError);
  EXPECT_THROW(parse_all_results(fake_run("RESULT a 1\nRESULT b 2\nRESULT a 1\n")), SimError);
}

TEST(SpiceResults, AllResultsReadsEveryKey) {
  auto values = parse_all_results(fake_run("RESULT x 2\nother\nRESULT y 4e-3\n"));
  ASSERT_EQ(values.size(), 2u);
  EXPECT_DOUBLE_EQ(values.at("x"), 2.0);
  EXPECT_DOUBLE_EQ(values.at("y"), 4e-3);
}

TEST(SpiceResults, NumbersRoundTrip) {
  for (double value : {1.0 / 3.0, 1.5e-12, -0.0052, 123456.789}) {
    double back = std::strtod(spice_number(value).c_str(), nullptr);
    EXPECT_NEAR(back, value, std::fabs(value) * 1e-8) << spice_number(value);
  }
}

// ----------------------------------------------------------------------------
// Templates
// ----------------------------------------------------------------------------
TEST(SpiceTemplate, FillsEveryKey) {
  EXPECT_EQ(fill_template("a {{ONE}} b {{TWO_2}} {{ONE}}", {{"ONE", "1"}, {"TWO_2", "x"}}),
            "a 1 b x 1");
}

TEST(SpiceTemplate, UnknownKeyThrows) {
  EXPECT_THROW(fill_template("a {{ONE}} {{THREE}}", {{"ONE", "1"}}), std::runtime_error);
}

TEST(SpiceTemplate, UnfilledPlaceholderThrows) {
  EXPECT_THROW(fill_template("a {{one}}", {{"ONE", "1"}}), std::runtime_error);
  EXPECT_THROW(fill_template("a {{ONE", {{"ONE", "1"}}), std::runtime_error);
  EXPECT_THROW(fill_template("a {{ }}", {{"ONE", "1"}}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Corners
// ----------------------------------------------------------------------------
TEST(SpiceCorner, Typical) {
  auto corner = parse_corner("tt_025C_1v80");
  EXPECT_EQ(corner.name, "tt_025C_1v80");
  EXPECT_EQ(corner.process, "tt");
  EXPECT_DOUBLE_EQ(corner.temp, 25.0);
  EXPECT_DOUBLE_EQ(corner.vdd, 1.80);
}

TEST(SpiceCorner, SlowCold) {
  auto corner = parse_corner("ss_n40C_1v60");
  EXPECT_EQ(corner.process, "ss");
  EXPECT_DOUBLE_EQ(corner.temp, -40.0);
  EXPECT_DOUBLE_EQ(corner.vdd, 1.60);
}

TEST(SpiceCorner, GarbledNamesThrow) {
  for (const char* name : {"", "tt", "tt_025C", "xx_025C_1v80", "tt_025_1v80", "tt_025C_180",
                           "tt_025C_1v80x", "TT_025C_1v80", "tt_-40C_1v60", "tt_025C_v80"})
    EXPECT_THROW(parse_corner(name), std::runtime_error) << "'" << name << "'";
}

// ----------------------------------------------------------------------------
// Pool
// ----------------------------------------------------------------------------
// taskset -c 0,1 on an 8-core machine must give 2, not 8
TEST(SpicePool, DefaultWorkersFollowAffinity) {
  cpu_set_t saved;
  ASSERT_EQ(sched_getaffinity(0, sizeof saved, &saved), 0);
  int first = -1;
  for (int cpu = 0; cpu < CPU_SETSIZE && first < 0; ++cpu)
    if (CPU_ISSET(cpu, &saved)) first = cpu;
  ASSERT_GE(first, 0);

  cpu_set_t one;
  CPU_ZERO(&one);
  CPU_SET(first, &one);
  ASSERT_EQ(sched_setaffinity(0, sizeof one, &one), 0);
  const char* jobs = std::getenv("PEEL_JOBS");
  std::string kept = jobs ? jobs : "";
  unsetenv("PEEL_JOBS");
  int workers = peel::spice::default_workers();
  if (jobs) setenv("PEEL_JOBS", kept.c_str(), 1);
  sched_setaffinity(0, sizeof saved, &saved);
  EXPECT_EQ(workers, 1);
}
TEST(SpicePool, RethrowsAfterEveryJobEnds) {
  for (int workers : {1, 2}) {
    std::atomic<int> done{0};
    std::vector<std::function<void()>> jobs;
    for (int k = 0; k < 6; ++k)
      jobs.push_back([&done, k]() {
        ++done;
        if (k == 1) throw SimError("job one failed");
      });
    try {
      run_pool(jobs, workers);
      ADD_FAILURE() << "no exception with " << workers << " workers";
    } catch (const SimError& error) {
      EXPECT_STREQ(error.what(), "job one failed");
    }
    EXPECT_EQ(done.load(), 6) << workers << " workers";
  }
}

TEST(SpicePool, NoErrorNoThrow) {
  std::atomic<int> done{0};
  std::vector<std::function<void()>> jobs(5, [&done]() { ++done; });
  EXPECT_NO_THROW(run_pool(jobs, 2));
  EXPECT_EQ(done.load(), 5);
}

// ----------------------------------------------------------------------------
// Model sets
// ----------------------------------------------------------------------------
TEST(SpiceModels, CombinedIsTheDefault) {
  auto corner = peel::parse_corner("ss_n40C_1v60");
  std::string line = peel::spice::models_line(corner);
  EXPECT_NE(line.find("libs.tech/combined/sky130.lib.spice ss"), std::string::npos) << line;
  EXPECT_EQ(peel::spice::init_lines(corner), "");
}

TEST(SpiceModels, StudySetNeedsHspiceMode) {
  auto corner = peel::parse_corner("tt_025C_1v80");
  corner.model_set = "ngspice";
  EXPECT_NE(peel::spice::models_line(corner).find("libs.tech/ngspice/sky130.lib.spice tt"),
            std::string::npos);
  EXPECT_NE(peel::spice::init_lines(corner).find("ngbehavior=hsa"), std::string::npos);
}

TEST(SpiceModels, UnknownSetThrows) {
  auto corner = peel::parse_corner("tt_025C_1v80");
  corner.model_set = "nokit";
  EXPECT_THROW(peel::spice::models_line(corner), std::runtime_error);
}
