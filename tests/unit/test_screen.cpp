// ----------------------------------------------------------------------------
// test_screen.cpp : corner screen picks and pending rows
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "compare/screen.h"

using namespace peel::compare;

namespace {

using List = std::vector<std::pair<std::string, Compared>>;

Compared with(double median, bool pass = false) {
  Compared compared;
  compared.median_pct = median;
  compared.pass = pass;
  return compared;
}

const Outcome& outcome_of(const std::vector<Outcome>& outcomes, const std::string& cell) {
  for (const auto& outcome : outcomes)
    if (outcome.cell == cell) return outcome;
  throw std::runtime_error("no outcome for " + cell);
}

}  // namespace

// ----------------------------------------------------------------------------
// Screen bound
// ----------------------------------------------------------------------------
TEST(Screen, BoundIsInclusive) {
  EXPECT_TRUE(passes_screen(12.0));
  EXPECT_TRUE(passes_screen(11.99));
  EXPECT_FALSE(passes_screen(12.01));
}

// just past 12% is screened out, at 12% goes to full, just past 10% in full
// is left out; the two cells are given in both orders
TEST(Screen, PickBetweenScreenedFullAndWritten) {
  const List full = {{"near", with(10.05, false)}, {"good", with(9.9, true)}};
  for (const List& screen :
       {List{{"over", with(12.05)}, {"near", with(12.0)}, {"good", with(11.0)}},
        List{{"good", with(11.0)}, {"near", with(12.0)}, {"over", with(12.05)}}}) {
    auto outcomes = decide(screen, full);
    ASSERT_EQ(outcomes.size(), 3u);
    EXPECT_EQ(outcome_of(outcomes, "over").state, State::screened_out);
    EXPECT_FALSE(outcome_of(outcomes, "over").full_pct);
    EXPECT_EQ(outcome_of(outcomes, "near").state, State::left_out);
    EXPECT_DOUBLE_EQ(*outcome_of(outcomes, "near").full_pct, 10.05);
    EXPECT_EQ(outcome_of(outcomes, "good").state, State::written);
  }
}

TEST(Screen, InconsistentInputsThrow) {
  // within the screen bound but never characterised
  EXPECT_THROW(decide({{"cell", with(11.0)}}, {}), std::runtime_error);
  // screened out yet characterised
  EXPECT_THROW(decide({{"cell", with(13.0)}}, {{"cell", with(9.0, true)}}), std::runtime_error);
  // characterised without a screen
  EXPECT_THROW(decide({}, {{"cell", with(9.0, true)}}), std::runtime_error);
}

TEST(Screen, NoMedianIsScreenedOut) {
  Compared none;
  auto outcomes = decide({{"cell", none}}, {});
  EXPECT_EQ(outcomes.front().state, State::screened_out);
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------
TEST(Screen, RowsPerCellWhenOneIsWritten) {
  auto outcomes = decide({{"over", with(14.25)}, {"near", with(11.5)}, {"good", with(8.0)}},
                         {{"near", with(10.5, false)}, {"good", with(7.0, true)}});
  auto rows = outcome_rows("ss_n40C_1v28", outcomes, "k.txt", "s.txt");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].rfind("peel_arcs:liberty:over/ss_n40C_1v28/present  screened kit median 14.2%", 0), 0u)
      << rows[0];
  EXPECT_EQ(rows[1].rfind("peel_arcs:liberty:near/ss_n40C_1v28/present  kit median 10.5%", 0), 0u)
      << rows[1];
}

TEST(Screen, OneCornerRowWhenNoneIsWritten) {
  auto outcomes = decide({{"over", with(31.0)}, {"near", with(11.5)}},
                         {{"near", with(10.5, false)}});
  auto rows = outcome_rows("ff_n40C_1v95", outcomes, "k.txt", "s.txt");
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].rfind("peel_arcs:liberty:ff_n40C_1v95/present  ", 0), 0u);
  EXPECT_NE(rows[0].find("over 31.0% screened"), std::string::npos) << rows[0];
  EXPECT_NE(rows[0].find("near 10.5%"), std::string::npos) << rows[0];
  EXPECT_NE(rows[0].find("(k.txt, s.txt)"), std::string::npos) << rows[0];
}

// a cell named as not run stands on the list with its screened median, in
// both orders against a written cell
TEST(Screen, NotRunCellStandsWithItsScreenedMedian) {
  const List full = {{"good", with(7.0, true)}};
  for (const List& screen : {List{{"late", with(9.5)}, {"good", with(8.0)}},
                             List{{"good", with(8.0)}, {"late", with(9.5)}}}) {
    auto outcomes = decide(screen, full, {"late"});
    EXPECT_EQ(outcome_of(outcomes, "late").state, State::not_run);
    EXPECT_EQ(outcome_of(outcomes, "good").state, State::written);
    auto rows = outcome_rows("ss_n40C_1v28", outcomes, "k.txt", "s.txt");
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].rfind("peel_arcs:liberty:late/ss_n40C_1v28/present  screened kit median "
                            "9.5% within the 12% screen bound; full characterisation not run",
                            0),
              0u)
        << rows[0];
  }
  auto alone = decide({{"late", with(9.5)}}, {}, {"late"});
  auto rows = outcome_rows("ss_n40C_1v28", alone, "", "s.txt");
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_NE(rows[0].find("late 9.5% screened, full characterisation not run"), std::string::npos)
      << rows[0];
  EXPECT_EQ(rows[0].find("passes"), std::string::npos) << rows[0];
}

// not run names a cell screened out, compared in full or never screened
TEST(Screen, NotRunThatContradictsThrows) {
  EXPECT_THROW(decide({{"cell", with(12.05)}}, {}, {"cell"}), std::runtime_error);
  EXPECT_THROW(decide({{"cell", with(9.0)}}, {{"cell", with(8.0, true)}}, {"cell"}),
               std::runtime_error);
  EXPECT_THROW(decide({{"cell", with(9.0)}}, {}, {"other"}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Reading comparisons
// ----------------------------------------------------------------------------
TEST(Screen, ReadsACompareReport) {
  nlohmann::json report = {{"corner", "tt_025C_1v80"},
                           {"cells", {{"a", {{"median_pct", 12.5}, {"pass", false}}},
                                      {"b", {{"median_pct", nullptr}, {"pass", false}}}}}};
  auto cells = read_compared(report, "tt_025C_1v80", "r.json");
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_DOUBLE_EQ(*cells[0].second.median_pct, 12.5);
  EXPECT_FALSE(cells[1].second.median_pct);
}

TEST(Screen, WrongCornerOrGarbledReportThrows) {
  nlohmann::json report = {{"corner", "tt_025C_1v80"},
                           {"cells", {{"a", {{"median_pct", 12.5}, {"pass", false}}}}}};
  EXPECT_THROW(read_compared(report, "ss_n40C_1v60", "r.json"), std::runtime_error);
  EXPECT_THROW(read_compared(nlohmann::json::array(), "tt_025C_1v80", "r.json"),
               std::runtime_error);
  nlohmann::json no_verdict = {{"corner", "tt_025C_1v80"}, {"cells", {{"a", {{"median_pct", 1.0}}}}}};
  EXPECT_THROW(read_compared(no_verdict, "tt_025C_1v80", "r.json"), std::runtime_error);
  nlohmann::json word = {{"corner", "tt_025C_1v80"},
                         {"cells", {{"a", {{"median_pct", "low"}, {"pass", true}}}}}};
  EXPECT_THROW(read_compared(word, "tt_025C_1v80", "r.json"), std::runtime_error);
}
