// ----------------------------------------------------------------------------
// test_study.cpp : per-state kit study on made-up tables
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "compare/study.h"

namespace cmp = peel::compare;
namespace lib = peel::liberty;

namespace {

const std::string cases = std::string(PEEL_ROOT) + "/tests/cases/study/";

cmp::Study run(const std::string& ours_file, const std::string& cell = "t_buf") {
  lib::Library kit = lib::Library::read_file(cases + "kit.lib");
  lib::Library ours = lib::Library::read_file(cases + ours_file);
  return cmp::study_cell(kit, ours, cell, "tt_test");
}

}  // namespace

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------
// Kit 1 2 / 4 5 against B 1.1 1.9 / 4.8 6.0 and !B 1.3 1.6 / 4.2 5.2, so
// B reads +10 -5 +20 +20 %, !B +30 -20 +5 +4 %, the slowest +30 -5 +20 +20 %.
TEST(StudyFigures, HandMedians) {
  cmp::Study study = run("ours.lib");
  ASSERT_EQ(study.groups.size(), 1u);
  const cmp::StudyGroup& group = study.groups[0];
  ASSERT_EQ(group.states.size(), 2u);
  EXPECT_EQ(study.arcs[group.states[0]].when, "B");

  cmp::ErrorSummary b = cmp::summarise(cmp::state_errors(group, 0, cmp::Quantity::all));
  cmp::ErrorSummary not_b = cmp::summarise(cmp::state_errors(group, 1, cmp::Quantity::all));
  cmp::ErrorSummary slowest = cmp::summarise(cmp::slowest_errors(group, cmp::Quantity::all));
  EXPECT_EQ(b.count, 4);
  EXPECT_NEAR(b.median_abs_pct, 15.0, 1e-9);
  EXPECT_NEAR(b.median_signed_pct, 15.0, 1e-9);
  EXPECT_NEAR(not_b.median_abs_pct, 12.5, 1e-9);
  EXPECT_NEAR(not_b.median_signed_pct, 4.5, 1e-9);
  EXPECT_NEAR(slowest.median_abs_pct, 20.0, 1e-9);
  EXPECT_NEAR(study.compare_median_pct, 20.0, 1e-9);
  EXPECT_TRUE(cmp::state_errors(group, 0, cmp::Quantity::slew).empty());
}

TEST(StudyFigures, StateOrder) {
  for (const char* file : {"ours.lib", "ours_reversed.lib"}) {
    SCOPED_TRACE(file);
    cmp::Study study = run(file);
    const cmp::StudyGroup& group = study.groups.at(0);
    auto when = [&](size_t state) { return study.arcs[group.states[state]].when; };

    ASSERT_TRUE(cmp::best_state(group));
    EXPECT_EQ(when(*cmp::best_state(group)), "!B");

    const auto& points = group.tables.at(0).points;
    ASSERT_EQ(points.size(), 4u);
    EXPECT_EQ(when(points[0].slowest), "!B");
    for (size_t i = 1; i < 4; ++i) EXPECT_EQ(when(points[i].slowest), "B");
  }
}

// ----------------------------------------------------------------------------
// Failures
// ----------------------------------------------------------------------------
TEST(StudyFailures, MissingCell) {
  EXPECT_THROW(run("ours.lib", "t_none"), std::runtime_error);
  lib::Library kit = lib::Library::read_file(cases + "kit.lib");
  lib::Library empty = lib::Library::read_text("library (\"empty\") { time_unit : \"1ns\"; }", "empty.lib");
  EXPECT_THROW(cmp::study_cell(kit, empty, "t_buf", "tt_test"), std::runtime_error);
}

TEST(StudyFailures, GarbledFile) {
  EXPECT_THROW(run("garbled.lib"), lib::LibertyError);
  EXPECT_THROW(lib::Library::read_text("library (\"cut\") { cell (\"t_buf\") {", "cut.lib"), lib::LibertyError);
  EXPECT_THROW(lib::Library::read_file(cases + "no_such.lib"), lib::LibertyError);
}
