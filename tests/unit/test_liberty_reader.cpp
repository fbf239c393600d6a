// ----------------------------------------------------------------------------
// test_liberty_reader.cpp : Liberty parser and queries
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "liberty/reader.h"

using peel::liberty::Library;
using peel::liberty::LibertyError;

namespace {

const std::string range_case = std::string(PEEL_ROOT) + "/tests/cases/liberty/capacitance_range.lib";
const std::string fixture = std::string(PEEL_ROOT) + "/tests/fixtures/liberty/sky130_fd_sc_hd__tt_025C_1v80_einvn_8.lib";

std::string kit_path(const std::string& corner) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
}

// line of the error, or 0 when nothing was thrown
int error_line(const std::string& text) {
  try {
    Library::read_text(text, "garbled.lib");
  } catch (const LibertyError& error) {
    EXPECT_NE(std::string(error.what()).find("garbled.lib:" + std::to_string(error.line())), std::string::npos)
        << error.what();
    return error.line();
  }
  return 0;
}

}  // namespace

// ----------------------------------------------------------------------------
// Kit excerpt
// ----------------------------------------------------------------------------
TEST(LibertyReader, KitHeaderFacts) {
  Library kit = Library::read_file(fixture);
  EXPECT_EQ(kit.name(), "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(kit.time_unit(), "1ns");
  EXPECT_EQ(kit.voltage_unit(), "1V");
  EXPECT_DOUBLE_EQ(kit.time_unit_ns(), 1.0);
  EXPECT_DOUBLE_EQ(kit.capacitance_unit_pf(), 1.0);
  EXPECT_DOUBLE_EQ(kit.nom_voltage(), 1.8);
  EXPECT_DOUBLE_EQ(kit.nom_temperature(), 25.0);
  EXPECT_DOUBLE_EQ(kit.nom_process(), 1.0);
  EXPECT_DOUBLE_EQ(kit.slew_derate_from_library(), 1.0);
  EXPECT_DOUBLE_EQ(kit.default_max_transition(), 1.5);

  auto conditions = kit.operating_conditions();
  EXPECT_EQ(conditions.name, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(conditions.voltage, 1.8);
  EXPECT_DOUBLE_EQ(conditions.temperature, 25.0);

  EXPECT_DOUBLE_EQ(kit.voltage_of("VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(kit.voltage_of("VGND"), 0.0);
  EXPECT_EQ(kit.voltage_map().size(), 8u);

  auto thresholds = kit.thresholds();
  EXPECT_DOUBLE_EQ(thresholds.input_rise, 50);
  EXPECT_DOUBLE_EQ(thresholds.output_fall, 50);
  EXPECT_DOUBLE_EQ(thresholds.slew_lower_rise, 20);
  EXPECT_DOUBLE_EQ(thresholds.slew_upper_fall, 80);

  auto slews = kit.driver_waveform_slews();
  ASSERT_EQ(slews.size(), 8u);
  EXPECT_DOUBLE_EQ(slews.front(), 0.01);
  EXPECT_DOUBLE_EQ(slews.back(), 1.5);

  auto header = kit.header();
  EXPECT_TRUE(header.corner.empty());
  EXPECT_EQ(header.operating_conditions.name, "tt_025C_1v80");
}

TEST(LibertyReader, KitCellPinsAndTables) {
  Library kit = Library::read_file(fixture);
  ASSERT_NE(kit.find_cell("sky130_fd_sc_hd__einvn_8"), nullptr);
  EXPECT_EQ(kit.find_cell("sky130_fd_sc_hd__inv_1"), nullptr);
  EXPECT_THROW(kit.cell("sky130_fd_sc_hd__inv_1"), LibertyError);

  auto cell = kit.cell("sky130_fd_sc_hd__einvn_8");
  EXPECT_DOUBLE_EQ(cell.area, 22.5216);
  ASSERT_EQ(cell.pins.size(), 3u);
  ASSERT_EQ(cell.leakage_power.size(), 2u);
  EXPECT_EQ(cell.leakage_power[1].when, "!A&!TE_B");

  const auto* a = cell.find_pin("A");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(a->direction, "input");
  EXPECT_DOUBLE_EQ(*a->capacitance, 0.01662);
  EXPECT_DOUBLE_EQ(*a->rise_capacitance, 0.017495);
  EXPECT_DOUBLE_EQ(*a->fall_capacitance, 0.015744);

  const auto* z = cell.find_pin("Z");
  ASSERT_NE(z, nullptr);
  EXPECT_EQ(z->direction, "output");
  EXPECT_EQ(z->function, "(!A)");
  EXPECT_EQ(z->three_state, "(TE_B)");
  ASSERT_EQ(z->timing.size(), 2u);

  const auto& data = z->timing[0];
  EXPECT_EQ(data.related_pin, "A");
  EXPECT_EQ(data.timing_sense, "negative_unate");
  EXPECT_EQ(data.timing_type, "combinational");
  EXPECT_TRUE(data.when.empty());
  ASSERT_TRUE(data.cell_fall && data.cell_rise && data.rise_transition && data.fall_transition);
  ASSERT_EQ(data.cell_fall->index_1.size(), 7u);
  ASSERT_EQ(data.cell_fall->index_2.size(), 7u);
  EXPECT_DOUBLE_EQ(data.cell_fall->index_2[0], 0.0100477);
  EXPECT_DOUBLE_EQ(data.cell_fall->values[0][0], 0.0200785);
  EXPECT_DOUBLE_EQ(data.cell_fall->values[0][6], 0.41023);

  const auto& disable = z->timing[1];
  EXPECT_EQ(disable.timing_type, "three_state_disable");
  ASSERT_TRUE(disable.rise_transition);
  EXPECT_TRUE(disable.rise_transition->index_1.empty());
  EXPECT_DOUBLE_EQ(disable.rise_transition->values[0][0], 0.0);
}

// ----------------------------------------------------------------------------
// Whole kit files
// ----------------------------------------------------------------------------
TEST(LibertyReader, WholeKitFilesReadQuickly) {
  for (const char* corner : {"tt_025C_1v80", "ss_n40C_1v60"}) {
    auto start = std::chrono::steady_clock::now();
    Library kit = Library::read_file(kit_path(corner));
    auto cells = kit.cells();
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_LT(seconds, 5.0) << corner;
    EXPECT_GT(cells.size(), 400u) << corner;
    EXPECT_EQ(kit.operating_conditions().name, corner);
    ASSERT_NE(kit.find_cell("sky130_fd_sc_hd__fa_1"), nullptr);
  }
}

// ----------------------------------------------------------------------------
// Syntax
// ----------------------------------------------------------------------------
TEST(LibertyReader, GeneralSyntax) {
  const std::string text =
      "/* leading\n   comment */\n"
      "library (demo) {\n"
      "  define(my_attr, cell, string);\n"
      "  time_unit : \"1ns\" ;\n"
      "  capacitive_load_unit (1, ff);\n"
      "  comment : \"a \\\"quoted\\\" word\";\n"
      "  cell (c1) {\n"
      "    area : 2.5\n"
      "    pin (Y) { direction : output; function : \"A B\"; }\n"
      "    pin (A) { direction : input; capacitance : 3; }\n"
      "    pin (Y2) {\n"
      "      direction : output;\n"
      "      timing () {\n"
      "        related_pin : A;\n"
      "        cell_rise (t) {\n"
      "          index_1 (\"1, 2\");\n"
      "          values (\"10\", \\\n"
      "                  \"20\");\n"
      "        }\n"
      "      }\n"
      "    }\n"
      "  }\n"
      "}\n";
  Library library = Library::read_text(text, "demo.lib");
  EXPECT_EQ(library.name(), "demo");
  EXPECT_DOUBLE_EQ(library.capacitance_unit_pf(), 1e-3);
  ASSERT_NE(library.root().find("define"), nullptr);
  EXPECT_EQ(library.root().find("define")->values.size(), 3u);
  EXPECT_EQ(library.root().find("comment")->values[0], "a \"quoted\" word");

  auto cell = library.cell("c1");
  EXPECT_DOUBLE_EQ(cell.area, 2.5);
  EXPECT_EQ(cell.find_pin("Y")->function, "A B");
  const auto& timing = cell.find_pin("Y2")->timing.at(0);
  EXPECT_EQ(timing.timing_type, "combinational");
  ASSERT_TRUE(timing.cell_rise);
  EXPECT_EQ(timing.cell_rise->values.size(), 2u);
  EXPECT_DOUBLE_EQ(timing.cell_rise->values[1][0], 20);
}

TEST(LibertyReader, GarbledLinesThrowWithTheirLine) {
  EXPECT_EQ(error_line("library (x) {\n  time_unit : \"1ns\";\n  area 12.3;\n}\n"), 3);
  EXPECT_EQ(error_line("library (x) {\n\n  cell (c) {\n    pin (\"A\" {\n  }\n}\n"), 4);
  EXPECT_EQ(error_line("library (x) {\n  comment : \"never closed;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  cell (c) {\n    area : 1;\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  /* open\n comment\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n}\n}\n"), 3);
}

TEST(LibertyReader, BadTablesThrowWithTheirLine) {
  const std::string text =
      "library (x) {\n"
      "  cell (c) {\n"
      "    area : 1;\n"
      "    pin (Y) {\n"
      "      direction : output;\n"
      "      timing () {\n"
      "        related_pin : A;\n"
      "        cell_rise (t) {\n"
      "          index_1 (\"1, 2\");\n"
      "          index_2 (\"1, 2\");\n"
      "          values (\"1, 2\", \"3, x\");\n"
      "        }\n"
      "      }\n"
      "    }\n"
      "  }\n"
      "}\n";
  Library library = Library::read_text(text, "table.lib");
  try {
    library.cell("c");
    FAIL() << "a table with a word among its values was read";
  } catch (const LibertyError& error) {
    EXPECT_EQ(error.line(), 11);
  }

  std::string short_row = text;
  short_row.replace(short_row.find("\"3, x\""), 6, "\"3\"");
  EXPECT_THROW(Library::read_text(short_row, "table.lib").cell("c"), LibertyError);
}

TEST(LibertyReader, MissingHeaderFactThrows) {
  Library library = Library::read_text("library (bare) {\n  time_unit : \"1ns\";\n}\n", "bare.lib");
  EXPECT_DOUBLE_EQ(library.time_unit_ns(), 1.0);
  try {
    library.nom_voltage();
    FAIL() << "nom_voltage defaulted";
  } catch (const LibertyError& error) {
    EXPECT_NE(std::string(error.what()).find("nom_voltage"), std::string::npos);
    EXPECT_NE(std::string(error.what()).find("bare.lib"), std::string::npos);
  }
  EXPECT_THROW(library.thresholds(), LibertyError);
  EXPECT_THROW(library.operating_conditions(), LibertyError);
  EXPECT_THROW(library.voltage_of("VPWR"), LibertyError);
  EXPECT_THROW(library.capacitance_unit_pf(), LibertyError);
  EXPECT_THROW(library.driver_waveform_slews(), LibertyError);
  EXPECT_THROW(library.header(), LibertyError);
}

TEST(LibertyReader, MissingFileThrows) {
  EXPECT_THROW(Library::read_file(std::string(PEEL_ROOT) + "/tests/cases/liberty/none.lib"), LibertyError);
}

// ----------------------------------------------------------------------------
// Capacitance ranges
// ----------------------------------------------------------------------------
namespace {

std::string read_case() {
  std::ifstream in(range_case);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// the case with one line replaced; the line must be there
std::string with_line(const std::string& from, const std::string& to) {
  std::string text = read_case();
  auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

// line of the error that reading cell c throws, or 0 when it reads
int range_error_line(const std::string& text) {
  try {
    Library::read_text(text, "range.lib").cell("c");
  } catch (const LibertyError& error) {
    return error.line();
  }
  return 0;
}

}  // namespace

TEST(LibertyReader, ReadsCapacitanceRanges) {
  auto cell = Library::read_file(range_case).cell("c");
  const auto* a = cell.find_pin("A");
  ASSERT_TRUE(a && a->rise_capacitance_range && a->fall_capacitance_range);
  EXPECT_DOUBLE_EQ(a->rise_capacitance_range->low, 0.0012);
  EXPECT_DOUBLE_EQ(a->rise_capacitance_range->high, 0.0018);
  EXPECT_DOUBLE_EQ(a->fall_capacitance_range->low, 0.0011);
  EXPECT_DOUBLE_EQ(a->fall_capacitance_range->high, 0.0017);
  EXPECT_FALSE(cell.find_pin("B")->rise_capacitance_range);
  EXPECT_FALSE(cell.find_pin("B")->fall_capacitance_range);
}

TEST(LibertyReader, GarbledRangeThrowsWithItsLine) {
  const std::string rise = "rise_capacitance_range (0.0012, 0.0018);";
  const std::string fall = "fall_capacitance_range (0.0011, 0.0017);";
  EXPECT_EQ(range_error_line(read_case()), 0);
  EXPECT_EQ(range_error_line(with_line(rise, "rise_capacitance_range (0.0012 0.0018);")), 14);
  EXPECT_EQ(range_error_line(with_line(rise, "rise_capacitance_range (0.0012);")), 14);
  EXPECT_EQ(range_error_line(with_line(rise, "rise_capacitance_range (0.0012, 0.0018, 0.002);")), 14);
  EXPECT_EQ(range_error_line(with_line(rise, "rise_capacitance_range (0.0012, x);")), 14);
  EXPECT_EQ(range_error_line(with_line(rise, "rise_capacitance_range : 0.0012;")), 14);
  EXPECT_EQ(range_error_line(with_line(fall, "fall_capacitance_range (0.0017, 0.0011);")), 15);
  EXPECT_EQ(range_error_line(with_line(fall, "fall_capacitance_range (\"0.0011, 0.0017\");")), 0);
}
