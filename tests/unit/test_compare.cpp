// ----------------------------------------------------------------------------
// test_compare.cpp : kit comparison figures and findings
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>

#include "base/limits.h"
#include "compare/compare.h"

namespace cmp = peel::compare;
namespace lib = peel::liberty;

namespace {

const std::string cases = std::string(PEEL_ROOT) + "/tests/cases/liberty/";

const cmp::CellResult& find(const cmp::Comparison& comparison, const std::string& cell) {
  for (const auto& result : comparison.cells)
    if (result.cell == cell) return result;
  throw std::runtime_error("no result for " + cell);
}

bool has_finding(const cmp::CellResult& result, const std::string& kind, const std::string& text) {
  return std::any_of(result.findings.begin(), result.findings.end(), [&](const cmp::Finding& finding) {
    return finding.kind == kind && finding.detail.find(text) != std::string::npos;
  });
}

lib::Table flat(double value) {
  return {{0.1, 0.2}, {0.01, 0.02}, {{value, value}, {value, value}}};
}

lib::Timing timing(const std::string& from, const std::string& sense, const std::string& when, lib::Table table) {
  lib::Timing arc;
  arc.related_pin = from;
  arc.timing_sense = sense;
  arc.timing_type = "combinational";
  arc.when = when;
  arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = table;
  return arc;
}

lib::Cell two_input(const std::string& function, std::vector<lib::Timing> arcs) {
  lib::Cell cell;
  cell.name = "t_cell";
  cell.area = 1;
  lib::Pin a;
  a.name = "A";
  a.direction = "input";
  lib::Pin b = a;
  b.name = "B";
  lib::Pin y;
  y.name = "Y";
  y.direction = "output";
  y.function = function;
  y.timing = std::move(arcs);
  cell.pins = {a, b, y};
  return cell;
}

}  // namespace

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------
TEST(CompareFigures, Median) {
  EXPECT_DOUBLE_EQ(cmp::median({3, 1, 2}), 2);
  EXPECT_DOUBLE_EQ(cmp::median({4, 1, 3, 2}), 2.5);
  EXPECT_DOUBLE_EQ(cmp::median({7}), 7);
  EXPECT_THROW(cmp::median({}), std::runtime_error);
}

TEST(CompareFigures, HistogramBins) {
  auto counts = cmp::histogram({-0.5, -0.29, 0.01, 0.024, 0.026, 0.299, 0.3, 0.9});
  ASSERT_EQ(counts.size(), 26u);
  EXPECT_EQ(counts[0], 1);   // below -30%
  EXPECT_EQ(counts[1], 1);   // -30 to -27.5
  EXPECT_EQ(counts[13], 2);  // 0 to 2.5
  EXPECT_EQ(counts[14], 1);  // 2.5 to 5
  EXPECT_EQ(counts[24], 1);  // 27.5 to 30
  EXPECT_EQ(counts[25], 2);  // 30 and above
  EXPECT_EQ(cmp::bin_label(0), "below -30.0");
  EXPECT_EQ(cmp::bin_label(13), "0.0 to 2.5");
  EXPECT_EQ(cmp::bin_label(25), "30.0 and above");
}

// ----------------------------------------------------------------------------
// Own small libraries with hand-known errors
// ----------------------------------------------------------------------------
TEST(CompareLibraries, HandKnownMedian) {
  lib::Library kit = lib::Library::read_file(cases + "kit_small.lib");
  lib::Library ours = lib::Library::read_file(cases + "ours_small.lib");
  cmp::Comparison comparison = cmp::compare_libraries(kit, {ours}, "tt", 10);

  // 16 points inside, abs errors 0 0 1 2 3 4 5 5 6 7 8 10 10 20 29 50 %
  const auto& inverter = find(comparison, "t_inv");
  EXPECT_TRUE(inverter.in_kit);
  EXPECT_EQ(inverter.points(), 16);
  EXPECT_EQ(inverter.delay_errors.size(), 8u);
  EXPECT_EQ(inverter.outside, 8);
  ASSERT_TRUE(inverter.median_pct);
  EXPECT_NEAR(*inverter.median_pct, 5.5, 1e-9);
  EXPECT_TRUE(inverter.pass);
  EXPECT_TRUE(inverter.findings.empty());

  auto slew = cmp::histogram(inverter.slew_errors);
  EXPECT_EQ(slew[1], 1);   // -29%
  EXPECT_EQ(slew[25], 1);  // +50%
  EXPECT_EQ(slew[13], 2);  // the two exact points

  // the kit has B -> Y, ours has not
  const auto& nand = find(comparison, "t_nand2");
  EXPECT_TRUE(has_finding(nand, "arc_only_kit", "B -> Y combinational"));
  EXPECT_NEAR(*nand.median_pct, 0.0, 1e-12);
  EXPECT_EQ(nand.points(), 16);

  // ours has a cell the kit lacks, the kit's own extra cell is not listed
  const auto& extra = find(comparison, "t_new");
  EXPECT_FALSE(extra.in_kit);
  EXPECT_FALSE(extra.pass);
  EXPECT_FALSE(extra.median_pct);
  EXPECT_TRUE(has_finding(extra, "not_in_kit", "t_new"));
  EXPECT_EQ(comparison.cells.size(), 3u);
}

TEST(CompareLibraries, BoundJustPast) {
  lib::Library kit = lib::Library::read_file(cases + "kit_small.lib");
  lib::Library ours = lib::Library::read_file(cases + "ours_small.lib");
  EXPECT_TRUE(find(cmp::compare_libraries(kit, {ours}, "tt", 5.51), "t_inv").pass);
  EXPECT_FALSE(find(cmp::compare_libraries(kit, {ours}, "tt", 5.49), "t_inv").pass);
}

TEST(CompareLibraries, ReportsNameTheCommand) {
  lib::Library kit = lib::Library::read_file(cases + "kit_small.lib");
  lib::Library ours = lib::Library::read_file(cases + "ours_small.lib");
  cmp::Comparison comparison = cmp::compare_libraries(kit, {ours}, "tt", 10);
  cmp::Sources sources{"peel-arcs compare --kit k --lib o", "k", {"o"}, "limits"};
  std::string text = cmp::text_report(comparison, sources);
  EXPECT_NE(text.find("peel-arcs compare --kit k --lib o"), std::string::npos);
  EXPECT_NE(text.find("outside"), std::string::npos);
  auto json = cmp::json_report(comparison, sources);
  EXPECT_NEAR(json["cells"]["t_inv"]["median_pct"].get<double>(), 5.5, 1e-9);
  EXPECT_EQ(json["cells"]["t_inv"]["points"], 16);
  EXPECT_EQ(json["cells"]["t_inv"]["outside"], 8);
  EXPECT_EQ(json["cells"]["t_inv"]["pass"], true);
  EXPECT_TRUE(json["cells"]["t_new"]["median_pct"].is_null());
  EXPECT_EQ(json["cells"]["t_nand2"]["findings"][0]["kind"], "arc_only_kit");
}

TEST(CompareLibraries, SameCellTwiceThrows) {
  lib::Library kit = lib::Library::read_file(cases + "kit_small.lib");
  lib::Library ours = lib::Library::read_file(cases + "ours_small.lib");
  EXPECT_THROW(cmp::compare_libraries(kit, {ours, ours}, "tt", 10), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Cells built in place
// ----------------------------------------------------------------------------
TEST(CompareCell, WorstOfOurArcsInBothOrders) {
  lib::Cell kit = two_input("!(A&B)", {timing("A", "negative_unate", "", flat(1.0))});
  lib::Table first{{0.1, 0.2}, {0.01, 0.02}, {{1.1, 0.9}, {0.9, 1.1}}};
  lib::Table second{{0.1, 0.2}, {0.01, 0.02}, {{0.9, 1.1}, {1.1, 0.9}}};
  lib::Cell ours = two_input("!(A&B)", {timing("A", "negative_unate", "B", first), timing("A", "negative_unate", "!B", second)});
  for (int order = 0; order < 2; ++order) {
    cmp::CellResult result = cmp::compare_cell(kit, ours);
    ASSERT_EQ(result.points(), 16);
    for (double error : result.delay_errors) EXPECT_NEAR(error, 0.1, 1e-12);
    EXPECT_NEAR(*result.median_pct, 10.0, 1e-9);
    std::swap(ours.pins[2].timing[0], ours.pins[2].timing[1]);
  }
}

TEST(CompareCell, KitWhenPicksTheArcsThatSatisfyIt) {
  lib::Cell kit = two_input("!(A&B)", {timing("A", "negative_unate", "B", flat(1.0))});
  lib::Cell ours = two_input("!(A&B)", {timing("A", "negative_unate", "B", flat(1.05)), timing("A", "negative_unate", "!B", flat(2.0))});
  cmp::CellResult result = cmp::compare_cell(kit, ours);
  EXPECT_NEAR(*result.median_pct, 5.0, 1e-9);
  EXPECT_TRUE(has_finding(result, "when_not_in_kit", "!B"));
}

TEST(CompareCell, KitNonUnateCoversBothSenses) {
  lib::Cell kit = two_input("A^B", {timing("A", "non_unate", "", flat(1.0))});
  lib::Cell ours = two_input("A^B", {timing("A", "positive_unate", "!B", flat(1.0)), timing("A", "negative_unate", "B", flat(1.0))});
  cmp::CellResult result = cmp::compare_cell(kit, ours);
  EXPECT_FALSE(has_finding(result, "sense", ""));

  lib::Cell positive = two_input("A^B", {timing("A", "positive_unate", "", flat(1.0))});
  EXPECT_TRUE(has_finding(cmp::compare_cell(positive, ours), "sense", "A -> Y"));
  EXPECT_TRUE(has_finding(cmp::compare_cell(kit, positive), "sense", "A -> Y"));
}

TEST(CompareCell, FunctionAndArcDifferences) {
  lib::Cell kit = two_input("!(A&B)", {timing("A", "negative_unate", "", flat(1.0))});
  lib::Cell ours = two_input("!A+!B", {timing("A", "negative_unate", "", flat(1.0))});
  EXPECT_FALSE(has_finding(cmp::compare_cell(kit, ours), "function", ""));

  ours.pins[2].function = "!(A|B)";
  ours.pins[2].timing.push_back(timing("B", "negative_unate", "", flat(1.0)));
  cmp::CellResult result = cmp::compare_cell(kit, ours);
  EXPECT_TRUE(has_finding(result, "function", "Y"));
  EXPECT_TRUE(has_finding(result, "arc_only_ours", "B -> Y combinational"));

  ours.pins[2].function = "!(A&";
  EXPECT_THROW(cmp::compare_cell(kit, ours), std::runtime_error);
}

TEST(CompareCell, ZeroKitValuesAndScalarTablesCountedApart) {
  lib::Timing kit_arc = timing("A", "negative_unate", "", flat(1.0));
  kit_arc.cell_rise->values[0][0] = 0;
  kit_arc.fall_transition = lib::Table{{}, {}, {{0.0}}};
  lib::Cell kit = two_input("!A", {kit_arc});
  lib::Cell ours = two_input("!A", {timing("A", "negative_unate", "", flat(1.0))});
  cmp::CellResult result = cmp::compare_cell(kit, ours);
  EXPECT_EQ(result.kit_zero, 1);
  EXPECT_EQ(result.scalar_tables, 1);
  EXPECT_EQ(result.points(), 11);
}

TEST(CompareCell, NoComparablePointIsNoPass) {
  lib::Cell kit = two_input("!A", {timing("B", "negative_unate", "", flat(1.0))});
  lib::Cell ours = two_input("!A", {timing("A", "negative_unate", "", flat(1.0))});
  cmp::CellResult result = cmp::compare_cell(kit, ours);
  EXPECT_FALSE(result.median_pct);
  EXPECT_TRUE(has_finding(result, "no_points", ""));
}

// ----------------------------------------------------------------------------
// Three-state outputs
// ----------------------------------------------------------------------------
namespace {

// Z = !A, high impedance when TE_B is high; delay rises 2 ns per pF of
// external load from 0.05 ns, indexed by the total with the given C_Z
lib::Cell three_state_cell(double c_z, const std::string& three_state) {
  lib::Cell cell = two_input("!A", {});
  cell.pins[1].name = "TE_B";
  lib::Pin& z = cell.pins[2];
  z.name = "Z";
  z.three_state = three_state;
  z.capacitance = c_z;
  std::vector<double> index = {0.0005 + c_z, 0.0105 + c_z, 0.0505 + c_z};
  lib::Table table{{0.1, 0.2, 0.4}, index, {}};
  for (double slew : table.index_1) {
    std::vector<double> row;
    for (double total : index) row.push_back(0.05 + slew + 2.0 * (total - c_z));
    table.values.push_back(row);
  }
  lib::Timing enable = timing("TE_B", "negative_unate", "", table);
  enable.timing_type = "three_state_enable";
  z.timing = {timing("A", "negative_unate", "", table), enable};
  return cell;
}

}  // namespace

TEST(CompareThreeState, DifferingThreeStateFunctionIsFound) {
  lib::Cell kit = three_state_cell(0.009, "TE_B");
  lib::Cell ours = three_state_cell(0.009, "TE_B");
  EXPECT_FALSE(has_finding(cmp::compare_cell(kit, ours), "three_state", ""));
  ours.pins[2].three_state = "!TE_B";
  EXPECT_TRUE(has_finding(cmp::compare_cell(kit, ours), "three_state", "Z"));
  ours.pins[2].three_state = "";
  EXPECT_TRUE(has_finding(cmp::compare_cell(kit, ours), "three_state", "Z"));
}

// Both tables give the same delay at the same external load, each indexed by
// its own total; read at equal external load they agree exactly.
TEST(CompareThreeState, KitPointsReadAtTheSameExternalLoad) {
  lib::Cell kit = three_state_cell(0.009, "TE_B");
  lib::Cell ours = three_state_cell(0.017, "TE_B");
  cmp::CellResult result = cmp::compare_cell(kit, ours);
  ASSERT_GT(result.points(), 0);
  for (double error : result.delay_errors) EXPECT_NEAR(error, 0.0, 1e-12);
  EXPECT_TRUE(has_finding(result, "output_capacitance", "+0.00800 pF"));
  // the shifted kit points land on our grid
  EXPECT_EQ(result.outside, 0);

  // the same C_Z on both sides moves nothing
  cmp::CellResult same = cmp::compare_cell(kit, three_state_cell(0.009, "TE_B"));
  for (double error : same.delay_errors) EXPECT_NEAR(error, 0.0, 1e-12);

  lib::Cell missing = ours;
  missing.pins[2].capacitance.reset();
  EXPECT_TRUE(has_finding(cmp::compare_cell(kit, missing), "output_capacitance", "missing"));
}

// ----------------------------------------------------------------------------
// Limits file
// ----------------------------------------------------------------------------
TEST(CompareLimits, ReadsTheKeyUnderLimits) {
  EXPECT_DOUBLE_EQ(peel::read_limit(cases + "limits_ok.toml", "reference_extracted_pct"), 10);
  EXPECT_DOUBLE_EQ(peel::read_limit(std::string(PEEL_ROOT) + "/signoff/peel_arcs.limits.toml", "reference_extracted_pct"), 10);
}

TEST(CompareLimits, MissingKeyOrFileThrows) {
  try {
    peel::read_limit(cases + "limits_no_key.toml", "reference_extracted_pct");
    FAIL() << "a missing key was read";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("reference_extracted_pct"), std::string::npos);
    EXPECT_NE(std::string(error.what()).find("limits_no_key.toml"), std::string::npos);
  }
  EXPECT_THROW(peel::read_limit(cases + "none.toml", "reference_extracted_pct"), std::runtime_error);
}
