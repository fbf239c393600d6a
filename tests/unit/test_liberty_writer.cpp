// ----------------------------------------------------------------------------
// test_liberty_writer.cpp : writer round trip, determinism and merge
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

#include "liberty/merge.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "test_support.h"

namespace lib = peel::liberty;

namespace {

lib::Header sample_header(const std::string& cell) {
  lib::Header header;
  header.corner = "tt_025C_1v80";
  header.library = lib::cell_library_name(header.corner, cell);
  header.nom_voltage = 1.8;
  header.nom_temperature = 25;
  header.nom_process = 1;
  header.operating_conditions = {"tt_025C_1v80", 1.8, 1, 25};
  header.thresholds = {50, 50, 50, 50, 20, 20, 80, 80};
  header.slew_derate = 1;
  header.default_max_transition = 1.5;
  header.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}, {"VPB", 1.8}, {"VNB", 0}};
  header.waveform_slews = {0.005, 0.06, 1.5};
  return header;
}

lib::Table grid(size_t rows, size_t columns, double base) {
  lib::Table table;
  for (size_t i = 0; i < rows; ++i) table.index_1.push_back(0.005 * (i + 1) * (i + 1));
  for (size_t j = 0; j < columns; ++j) table.index_2.push_back(0.0005 + 0.01 * j * j);
  for (size_t i = 0; i < rows; ++i) {
    table.values.emplace_back();
    for (size_t j = 0; j < columns; ++j) table.values.back().push_back(base + 0.0123456789 * i + 0.987654321 * j);
  }
  return table;
}

lib::Cell sample_cell(const std::string& name) {
  lib::Cell cell;
  cell.name = name;
  cell.area = 3.7536;
  cell.leakage_power = {{0.0012, "!A&B"}, {0.0034, "A&B"}};

  lib::Pin a{"A", "input", 0.0017, 0.00175, 0.00165, lib::CapacitanceRange{0.0012, 0.0018},
             lib::CapacitanceRange{0.0011, 0.0017}, "", "", 1.5, std::nullopt, {}, {}};
  lib::Pin b{"B", "input", 0.0018, 0.0019, 0.0017, std::nullopt, std::nullopt, "", "", 1.5,
             std::nullopt, {}, {}};
  lib::Pin y;
  y.name = "Y";
  y.direction = "output";
  y.function = "!(A&B)";
  y.max_transition = 1.5;

  lib::Timing from_a;
  from_a.related_pin = "A";
  from_a.timing_sense = "negative_unate";
  from_a.timing_type = "combinational";
  from_a.when = "B";
  from_a.sdf_cond = "B == 1'b1";
  from_a.cell_rise = grid(3, 4, 0.02);
  from_a.cell_fall = grid(3, 4, 0.015);
  from_a.rise_transition = grid(3, 4, 0.03);
  from_a.fall_transition = grid(3, 4, 0.025);

  // refined grids differ in size per arc
  lib::Timing from_b = from_a;
  from_b.related_pin = "B";
  from_b.when = "A";
  from_b.sdf_cond = "A == 1'b1";
  from_b.cell_rise = grid(5, 4, 0.021);
  from_b.cell_fall = grid(5, 4, 0.016);
  from_b.rise_transition = grid(5, 4, 0.031);
  from_b.fall_transition = grid(5, 4, 0.026);

  y.timing = {from_a, from_b};
  lib::InternalPower power;
  power.related_pin = "A";
  power.rise_power = grid(3, 4, 0.001);
  power.fall_power = grid(3, 4, 0.002);
  y.internal_power = {power};
  cell.pins = {a, b, y};
  return cell;
}

void expect_table(const std::optional<lib::Table>& read, const std::optional<lib::Table>& written) {
  ASSERT_EQ(read.has_value(), written.has_value());
  if (!written) return;
  ASSERT_EQ(read->index_1.size(), written->index_1.size());
  ASSERT_EQ(read->index_2.size(), written->index_2.size());
  for (size_t i = 0; i < written->index_1.size(); ++i) EXPECT_NEAR(read->index_1[i], written->index_1[i], 1e-12);
  for (size_t j = 0; j < written->index_2.size(); ++j) EXPECT_NEAR(read->index_2[j], written->index_2[j], 1e-12);
  for (size_t i = 0; i < written->values.size(); ++i)
    for (size_t j = 0; j < written->values[i].size(); ++j)
      EXPECT_NEAR(read->values[i][j], written->values[i][j], 1e-9 * std::abs(written->values[i][j]));
}

void write_file(const std::filesystem::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
}

}  // namespace

// ----------------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------------
TEST(LibertyWriter, Deterministic) {
  std::string first = lib::write_library(sample_header("nand2_1"), {sample_cell("sky130_fd_sc_hd__nand2_1")});
  std::string second = lib::write_library(sample_header("nand2_1"), {sample_cell("sky130_fd_sc_hd__nand2_1")});
  EXPECT_EQ(first, second);
  EXPECT_NE(first.find("lu_table_template (\"del_1_3_4\")"), std::string::npos);
  EXPECT_NE(first.find("lu_table_template (\"del_1_5_4\")"), std::string::npos);
  EXPECT_NE(first.find("driver_model : \"ramp\";"), std::string::npos);
}

TEST(LibertyWriter, RoundTrip) {
  lib::Header header = sample_header("sky130_fd_sc_hd__nand2_1");
  lib::Cell cell = sample_cell("sky130_fd_sc_hd__nand2_1");
  lib::Library library = lib::Library::read_text(lib::write_library(header, {cell}), "round.lib");

  EXPECT_EQ(library.name(), "peel_arcs__tt_025C_1v80__nand2_1");
  lib::Header read = library.header();
  EXPECT_EQ(read.corner, "tt_025C_1v80");
  EXPECT_TRUE(lib::header_differences(read, header).empty());
  EXPECT_EQ(library.time_unit(), "1ns");
  EXPECT_EQ(library.capacitive_load_unit(), "1pf");

  lib::Cell back = library.cell(cell.name);
  EXPECT_DOUBLE_EQ(back.area, cell.area);
  ASSERT_EQ(back.leakage_power.size(), 2u);
  EXPECT_EQ(back.leakage_power[1].when, "A&B");
  EXPECT_DOUBLE_EQ(back.leakage_power[1].value, 0.0034);
  ASSERT_EQ(back.pins.size(), cell.pins.size());
  for (size_t p = 0; p < cell.pins.size(); ++p) {
    const lib::Pin& written = cell.pins[p];
    const lib::Pin& pin = back.pins[p];
    EXPECT_EQ(pin.name, written.name);
    EXPECT_EQ(pin.direction, written.direction);
    EXPECT_EQ(pin.capacitance, written.capacitance);
    EXPECT_EQ(pin.rise_capacitance, written.rise_capacitance);
    EXPECT_EQ(pin.fall_capacitance, written.fall_capacitance);
    ASSERT_EQ(pin.rise_capacitance_range.has_value(), written.rise_capacitance_range.has_value());
    ASSERT_EQ(pin.fall_capacitance_range.has_value(), written.fall_capacitance_range.has_value());
    if (written.rise_capacitance_range) {
      EXPECT_EQ(pin.rise_capacitance_range->low, written.rise_capacitance_range->low);
      EXPECT_EQ(pin.rise_capacitance_range->high, written.rise_capacitance_range->high);
      EXPECT_EQ(pin.fall_capacitance_range->low, written.fall_capacitance_range->low);
      EXPECT_EQ(pin.fall_capacitance_range->high, written.fall_capacitance_range->high);
    }
    EXPECT_EQ(pin.function, written.function);
    EXPECT_EQ(pin.max_transition, written.max_transition);
    ASSERT_EQ(pin.timing.size(), written.timing.size());
    for (size_t t = 0; t < written.timing.size(); ++t) {
      EXPECT_EQ(pin.timing[t].related_pin, written.timing[t].related_pin);
      EXPECT_EQ(pin.timing[t].timing_sense, written.timing[t].timing_sense);
      EXPECT_EQ(pin.timing[t].timing_type, written.timing[t].timing_type);
      EXPECT_EQ(pin.timing[t].when, written.timing[t].when);
      EXPECT_EQ(pin.timing[t].sdf_cond, written.timing[t].sdf_cond);
      expect_table(pin.timing[t].cell_rise, written.timing[t].cell_rise);
      expect_table(pin.timing[t].cell_fall, written.timing[t].cell_fall);
      expect_table(pin.timing[t].rise_transition, written.timing[t].rise_transition);
      expect_table(pin.timing[t].fall_transition, written.timing[t].fall_transition);
    }
    ASSERT_EQ(pin.internal_power.size(), written.internal_power.size());
    for (size_t i = 0; i < written.internal_power.size(); ++i) {
      expect_table(pin.internal_power[i].rise_power, written.internal_power[i].rise_power);
      expect_table(pin.internal_power[i].fall_power, written.internal_power[i].fall_power);
    }
  }

  // max_capacitance is the largest load index
  ASSERT_TRUE(back.find_pin("Y")->max_capacitance);
  EXPECT_DOUBLE_EQ(*back.find_pin("Y")->max_capacitance, 0.0005 + 0.01 * 9);
  EXPECT_FALSE(back.find_pin("A")->max_capacitance);
}

TEST(LibertyWriter, RampWaveformFromSlews) {
  lib::Header header = sample_header("inv_1");
  lib::Library library = lib::Library::read_text(lib::write_library(header, {}), "ramp.lib");
  const lib::Group* waveform = library.root().child("normalized_driver_waveform", "driver_waveform_template");
  ASSERT_NE(waveform, nullptr);
  auto values = lib::parse_number_list(waveform->find("values")->values, "ramp.lib", 0);
  ASSERT_EQ(values.size(), 9u);
  // 0.06 ns from 20% to 80% is a 0.1 ns full ramp
  EXPECT_NEAR(values[3], 0, 1e-15);
  EXPECT_NEAR(values[4], 0.05, 1e-12);
  EXPECT_NEAR(values[5], 0.1, 1e-12);
  EXPECT_NEAR(values[8], 2.5, 1e-12);

  header.slew_derate = 0.5;
  EXPECT_NEAR(lib::ramp_time(header, 0.06), 0.05, 1e-12);
  header.thresholds.slew_lower_rise = 10;
  header.thresholds.slew_upper_rise = 90;
  EXPECT_NEAR(lib::ramp_time(header, 0.08), 0.05, 1e-12);
}

TEST(LibertyWriter, BadInputThrows) {
  lib::Header header = sample_header("nand2_1");
  header.voltage_map.erase("VPB");
  EXPECT_THROW(lib::write_library(header, {}), std::runtime_error);

  header = sample_header("nand2_1");
  header.waveform_slews.clear();
  EXPECT_THROW(lib::write_library(header, {}), std::runtime_error);

  lib::Cell cell = sample_cell("c");
  cell.pins[2].timing[0].cell_rise->values[1].pop_back();
  try {
    lib::write_library(sample_header("c"), {cell});
    FAIL() << "a short row was written";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("c/Y from A"), std::string::npos) << error.what();
  }

  cell = sample_cell("c");
  cell.pins[2].timing.clear();
  EXPECT_THROW(lib::write_library(sample_header("c"), {cell}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Capacitance ranges
// ----------------------------------------------------------------------------
namespace {

// message of the writer's refusal, empty when the cell is written
std::string refusal(const lib::Cell& cell) {
  try {
    lib::write_library(sample_header("c"), {cell});
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(LibertyWriter, RangesWrittenAfterTheirCapacitance) {
  std::string text = lib::write_library(sample_header("c"), {sample_cell("c")});
  auto fall = text.find("      fall_capacitance : 0.00165;\n");
  auto rise_range = text.find("      rise_capacitance_range (0.0012, 0.0018);\n");
  auto fall_range = text.find("      fall_capacitance_range (0.0011, 0.0017);\n");
  ASSERT_NE(fall, std::string::npos);
  ASSERT_NE(rise_range, std::string::npos);
  ASSERT_NE(fall_range, std::string::npos);
  EXPECT_LT(fall, rise_range);
  EXPECT_LT(rise_range, fall_range);

  // pin B has none
  EXPECT_EQ(text.find("capacitance_range", text.find('\n', fall_range)), std::string::npos);
}

TEST(LibertyWriter, RangeEndsInEitherOrder) {
  lib::Cell cell = sample_cell("c");
  EXPECT_EQ(refusal(cell), "");
  cell.pins[0].rise_capacitance_range = lib::CapacitanceRange{0.0018, 0.0012};
  EXPECT_NE(refusal(cell).find("c/A: rise_capacitance_range low end 0.0018 exceeds its high end "
                               "0.0012"), std::string::npos) << refusal(cell);

  cell = sample_cell("c");
  cell.pins[0].fall_capacitance_range = lib::CapacitanceRange{0.0017, 0.0011};
  EXPECT_NE(refusal(cell).find("fall_capacitance_range low end"), std::string::npos);

  // a range of one point is the capacitance itself
  cell = sample_cell("c");
  cell.pins[0].rise_capacitance_range = lib::CapacitanceRange{0.00175, 0.00175};
  EXPECT_EQ(refusal(cell), "");
}

TEST(LibertyWriter, RangeMustHoldItsCapacitance) {
  const double step = 1e-12;
  lib::Cell cell = sample_cell("c");
  cell.pins[0].rise_capacitance_range = lib::CapacitanceRange{0.00175 + step, 0.0018};
  EXPECT_NE(refusal(cell).find("rise_capacitance 0.00175 lies outside rise_capacitance_range"),
            std::string::npos) << refusal(cell);
  cell.pins[0].rise_capacitance_range = lib::CapacitanceRange{0.0012, 0.00175 - step};
  EXPECT_NE(refusal(cell).find("lies outside rise_capacitance_range"), std::string::npos);

  cell = sample_cell("c");
  cell.pins[0].fall_capacitance_range = lib::CapacitanceRange{0.00165 + step, 0.0017};
  EXPECT_NE(refusal(cell).find("fall_capacitance 0.00165 lies outside"), std::string::npos);
  cell.pins[0].fall_capacitance_range = lib::CapacitanceRange{0.0011, 0.00165 - step};
  EXPECT_NE(refusal(cell).find("fall_capacitance 0.00165 lies outside"), std::string::npos);

  // ends on the capacitance itself pass
  cell.pins[0].fall_capacitance_range = lib::CapacitanceRange{0.00165, 0.00165};
  EXPECT_EQ(refusal(cell), "");
}

TEST(LibertyWriter, RangeWithoutItsCapacitanceOrNumbersThrows) {
  lib::Cell cell = sample_cell("c");
  cell.pins[0].rise_capacitance.reset();
  EXPECT_NE(refusal(cell).find("rise_capacitance_range without rise_capacitance"),
            std::string::npos) << refusal(cell);

  cell = sample_cell("c");
  cell.pins[0].fall_capacitance_range = lib::CapacitanceRange{std::nan(""), 0.0017};
  EXPECT_NE(refusal(cell).find("is not a pair of capacitances"), std::string::npos);
  cell.pins[0].fall_capacitance_range = lib::CapacitanceRange{-0.0011, 0.0017};
  EXPECT_NE(refusal(cell).find("is not a pair of capacitances"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Merge
// ----------------------------------------------------------------------------
TEST(LibertyMerge, TwoCellsOneHeader) {
  peel::testing::Scratch scratch("peel-liberty-merge");
  const auto& folder = scratch.path();
  write_file(folder / "a.lib", lib::write_library(sample_header("nand2_1"), {sample_cell("sky130_fd_sc_hd__nand2_1")}));
  write_file(folder / "b.lib", lib::write_library(sample_header("nand2_2"), {sample_cell("sky130_fd_sc_hd__nand2_2")}));

  std::string merged = lib::merge_libraries({(folder / "a.lib").string(), (folder / "b.lib").string()});
  lib::Library library = lib::Library::read_text(merged, "merged.lib");
  EXPECT_EQ(library.name(), "peel_arcs__tt_025C_1v80");
  EXPECT_EQ(library.cell_names(), (std::vector<std::string>{"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_2"}));
  EXPECT_EQ(merged, lib::merge_libraries({(folder / "a.lib").string(), (folder / "b.lib").string()}));
}

TEST(LibertyMerge, DifferingHeadersThrow) {
  peel::testing::Scratch scratch("peel-liberty-merge-differ");
  const auto& folder = scratch.path();
  lib::Header other = sample_header("nand2_2");
  other.thresholds.slew_upper_fall = 70;
  write_file(folder / "a.lib", lib::write_library(sample_header("nand2_1"), {sample_cell("sky130_fd_sc_hd__nand2_1")}));
  write_file(folder / "b.lib", lib::write_library(other, {sample_cell("sky130_fd_sc_hd__nand2_2")}));
  try {
    lib::merge_libraries({(folder / "a.lib").string(), (folder / "b.lib").string()});
    FAIL() << "differing headers merged";
  } catch (const std::runtime_error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("b.lib"), std::string::npos) << message;
    EXPECT_NE(message.find("slew_upper_threshold_pct_fall"), std::string::npos) << message;
  }
}

TEST(LibertyMerge, RepeatedCellAndForeignNameThrow) {
  peel::testing::Scratch scratch("peel-liberty-merge-repeat");
  const auto& folder = scratch.path();
  write_file(folder / "a.lib", lib::write_library(sample_header("nand2_1"), {sample_cell("sky130_fd_sc_hd__nand2_1")}));
  EXPECT_THROW(lib::merge_libraries({(folder / "a.lib").string(), (folder / "a.lib").string()}), std::runtime_error);

  lib::Header foreign = sample_header("nand2_1");
  foreign.library = "nokit_library";
  write_file(folder / "c.lib", lib::write_library(foreign, {sample_cell("sky130_fd_sc_hd__nand2_1")}));
  EXPECT_THROW(lib::merge_libraries({(folder / "c.lib").string()}), std::runtime_error);
  EXPECT_THROW(lib::merge_libraries({}), std::runtime_error);
}
