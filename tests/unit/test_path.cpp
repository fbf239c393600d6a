// ----------------------------------------------------------------------------
// test_path.cpp : timed path gate, parsing and deck
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <functional>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>

#include "compare/path.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace peel;

namespace {

const fs::path root       = PEEL_ROOT;
const fs::path path_file  = root / "tests/cases/paths/path3.json";
const fs::path toy_lib    = root / "tests/cases/paths/toy_tt.lib";
const fs::path toy_log    = root / "tests/cases/paths/sta_toy.txt";
const fs::path range_lib  = root / "tests/cases/paths/toy_range_tt.lib";
const fs::path range_log  = root / "tests/cases/paths/sta_toy_range.txt";

std::string read(const fs::path& file) { return spice::read_text(file); }

std::map<std::string, logic::Cell> path_cells(const compare::PathSpec& spec) {
  std::map<std::string, logic::Cell> cells;
  for (const auto& stage : spec.stages)
    cells[stage.cell] = logic::read_cell(root / "tests/cases/paths/arcs" / (stage.cell + ".json"));
  return cells;
}

// the spec with its design resolved against the source root
compare::PathSpec load_spec() {
  compare::PathSpec spec = compare::read_path_spec(path_file);
  spec.design = root / spec.design;
  return spec;
}

std::map<std::string, liberty::Cell> library_cells(const fs::path& file) {
  std::map<std::string, liberty::Cell> cells;
  for (const auto& cell : liberty::Library::read_file(file.string()).cells()) cells[cell.name] = cell;
  return cells;
}

compare::PathDeckContext deck_context() {
  compare::PathDeckContext context;
  context.corner = parse_corner("ss_n40C_1v60");
  context.thresholds.pct = {50, 50, 50, 50, 20, 20, 80, 80};
  context.thresholds.slew_derate = 1.0;
  context.root = root;
  context.deck_template = root / "decks/path.sp";
  return context;
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

void expect_throw_naming(const std::function<void()>& action, const std::string& part) {
  try {
    action();
    ADD_FAILURE() << "no exception, expected one naming '" << part << "'";
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
  }
}

}  // namespace

// ----------------------------------------------------------------------------
// 10% limit
// ----------------------------------------------------------------------------
TEST(PathGate, ElevenPercentSlowFails) {
  EXPECT_FALSE(compare::compare_edge("rise", 1.11, 1.0).pass);
  EXPECT_FALSE(compare::compare_edge("fall", 0.555, 0.5).pass);
}

TEST(PathGate, ElevenPercentFastFails) {
  EXPECT_FALSE(compare::compare_edge("rise", 0.89, 1.0).pass);
  EXPECT_FALSE(compare::compare_edge("fall", 0.445, 0.5).pass);
}

TEST(PathGate, NinePercentPassesBothWays) {
  auto slow = compare::compare_edge("rise", 1.09, 1.0);
  auto fast = compare::compare_edge("rise", 0.91, 1.0);
  EXPECT_TRUE(slow.pass);
  EXPECT_TRUE(fast.pass);
  EXPECT_NEAR(slow.error, 0.09, 1e-12);
  EXPECT_NEAR(fast.error, -0.09, 1e-12);
}

TEST(PathGate, ErrorIsRelativeToNgspice) {
  // same pair of numbers, both orders: 1.11 / 1.0 misses, 1.0 / 1.11 is 9.9% fast
  EXPECT_FALSE(compare::compare_edge("rise", 1.11, 1.0).pass);
  EXPECT_TRUE(compare::compare_edge("rise", 1.0, 1.11).pass);
}

TEST(PathGate, MinJudgedAgainstItsOwnRun) {
  compare::StaEdge sta;
  sta.delay = 1.0;
  sta.min_delay = 0.8;
  auto both = compare::compare_path("rise", sta, 1.0, 0.8);
  EXPECT_TRUE(both.max.pass);
  EXPECT_TRUE(both.min.pass);
  EXPECT_DOUBLE_EQ(both.min.sta, 0.8);
  EXPECT_DOUBLE_EQ(both.min.spice, 0.8);

  // min just past 10% either way fails while max passes
  auto slow = compare::compare_path("rise", sta, 1.0, 0.8 / 1.101);
  EXPECT_TRUE(slow.max.pass);
  EXPECT_FALSE(slow.min.pass);
  EXPECT_GT(slow.min.error, 0.10);
  auto fast = compare::compare_path("fall", sta, 1.0, 0.8 / 0.899);
  EXPECT_TRUE(fast.max.pass);
  EXPECT_FALSE(fast.min.pass);
  EXPECT_LT(fast.min.error, -0.10);

  // just inside either way passes
  EXPECT_TRUE(compare::compare_path("rise", sta, 1.0, 0.8 / 1.099).min.pass);
  EXPECT_TRUE(compare::compare_path("rise", sta, 1.0, 0.8 / 0.901).min.pass);

  // the two runs swapped: each arrival meets the other run, 20% and 25% off
  auto swapped = compare::compare_path("rise", sta, 0.8, 1.0);
  EXPECT_FALSE(swapped.max.pass);
  EXPECT_FALSE(swapped.min.pass);

  // max just past the limit with min inside
  auto max_slow = compare::compare_path("rise", sta, 1.0 / 1.101, 0.8);
  EXPECT_FALSE(max_slow.max.pass);
  EXPECT_TRUE(max_slow.min.pass);
}

TEST(PathGate, MissingMinFigureThrows) {
  compare::StaEdge sta;
  sta.delay = 1.0;
  expect_throw_naming([&] { compare::compare_path("rise", sta, 1.0, 0.8); }, "STA delay 0");
  sta.min_delay = 0.8;
  expect_throw_naming([&] { compare::compare_path("rise", sta, 1.0, std::nan("")); },
                      "ngspice delay");
}

TEST(PathGate, NonPositiveFigureThrows) {
  expect_throw_naming([] { compare::compare_edge("fall", 0.3, 0.0); }, "ngspice");
  expect_throw_naming([] { compare::compare_edge("fall", -0.3, 0.3); }, "STA");
  expect_throw_naming([] { compare::compare_edge("rise", 0.3, std::nan("")); }, "ngspice");
}

// ----------------------------------------------------------------------------
// Path definition and design
// ----------------------------------------------------------------------------
TEST(PathSpec, ReadsPath3) {
  auto spec = compare::read_path_spec(path_file);
  ASSERT_EQ(spec.stages.size(), 3u);
  EXPECT_EQ(spec.stages[1].cell, "sky130_fd_sc_hd__a2bb2o_1");
  EXPECT_EQ(spec.stages[1].sides.at("B2"), 1);
  EXPECT_DOUBLE_EQ(spec.slew, 0.1);
  EXPECT_DOUBLE_EQ(spec.load, 0.01);
  EXPECT_EQ(compare::stage_input_net(spec, 0), "IN");
  EXPECT_EQ(compare::stage_output_net(spec, 0), "n1");
  EXPECT_EQ(compare::stage_input_net(spec, 2), "n2");
  EXPECT_EQ(compare::stage_output_net(spec, 2), "OUT");
}

TEST(PathSpec, DesignMatchesDefinition) {
  auto spec = compare::read_path_spec(path_file);
  EXPECT_EQ(compare::path_verilog(spec), read(root / spec.design));
}

TEST(PathSpec, BadDefinitionsThrow) {
  peel::testing::Scratch scratch("peel-path-spec");
  const fs::path& folder = scratch.path();
  // the committed path names several corners; the cases below start from one
  std::string good = std::regex_replace(read(path_file), std::regex(R"("corners": \[[^\]]*\],)"),
                                        R"("corners": ["ss_n40C_1v60"],)");
  auto write = [&](const std::string& name, const std::string& text) {
    fs::path file = folder / name;
    spice::write_text(file, text);
    return file;
  };

  fs::path no_load = write("no_load.json", replace(good, "\"load\": 0.01,", ""));
  expect_throw_naming([&] { compare::read_path_spec(no_load); }, "no_load.json: missing 'load'");

  fs::path bad_level = write("bad_level.json", replace(good, "\"B2\": 1", "\"B2\": 2"));
  expect_throw_naming([&] { compare::read_path_spec(bad_level); }, "side B2 is not 0 or 1");

  fs::path garbled = write("garbled.json", good.substr(0, good.size() / 2));
  expect_throw_naming([&] { compare::read_path_spec(garbled); }, "garbled.json: not JSON");

  std::string two = good;
  auto last = two.rfind(",\n    {\"instance\": \"u3\"");
  ASSERT_NE(last, std::string::npos);
  two = two.substr(0, last) + "\n  ]\n}\n";
  fs::path short_path = write("two.json", two);
  expect_throw_naming([&] { compare::read_path_spec(short_path); }, "at least three stages");

  expect_throw_naming([&] { compare::read_path_spec(folder / "absent.json"); }, "absent.json");

  fs::path no_corners = write("no_corners.json", replace(good, "\"corners\": [\"ss_n40C_1v60\"],", ""));
  expect_throw_naming([&] { compare::read_path_spec(no_corners); }, "missing 'corners'");
  fs::path empty = write("empty.json", replace(good, "[\"ss_n40C_1v60\"]", "[]"));
  expect_throw_naming([&] { compare::read_path_spec(empty); }, "not a list of kit corners");
  fs::path nokit = write("nokit.json", replace(good, "[\"ss_n40C_1v60\"]", "[\"nokit_025C_1v80\"]"));
  expect_throw_naming([&] { compare::read_path_spec(nokit); }, "nokit_025C_1v80");

  // a listed stage-check miss needs a stage check and one key
  std::string checked = replace(good, "\"corners\": [\"ss_n40C_1v60\"],",
                                "\"corners\": [\"ss_n40C_1v60\"], \"dcalc\": \"u1\",");
  fs::path miss = write("miss.json", replace(checked, "\"dcalc\": \"u1\",",
                                             "\"dcalc\": \"u1\", \"dcalc_miss\": \"a:b\","));
  EXPECT_EQ(compare::read_path_spec(miss).dcalc_miss, "a:b");
  fs::path unchecked = write("unchecked.json", replace(good, "\"corners\": [\"ss_n40C_1v60\"],",
      "\"corners\": [\"ss_n40C_1v60\"], \"dcalc_miss\": \"a:b\","));
  expect_throw_naming([&] { compare::read_path_spec(unchecked); }, "dcalc_miss needs");
  fs::path two_keys = write("two_keys.json", replace(checked, "\"dcalc\": \"u1\",",
                                                 "\"dcalc\": \"u1\", \"dcalc_miss\": \"a b\","));
  expect_throw_naming([&] { compare::read_path_spec(two_keys); }, "dcalc_miss needs");
}

// ----------------------------------------------------------------------------
// Corners a path serves
// ----------------------------------------------------------------------------
TEST(PathCorners, OnlyServingPathsRunAndNoneFails) {
  compare::PathSpec first = compare::read_path_spec(path_file);
  compare::PathSpec second = first;
  first.name = "first";
  first.corners = {"ss_n40C_1v60", "ss_n40C_1v28"};
  second.name = "second";
  second.corners = {"ss_n40C_1v28"};
  for (const auto& specs : {std::vector<compare::PathSpec>{first, second},
                            std::vector<compare::PathSpec>{second, first}}) {
    auto at_160 = compare::paths_for_corner(specs, "ss_n40C_1v60");
    ASSERT_EQ(at_160.size(), 1u);
    EXPECT_EQ(at_160[0].name, "first");
    EXPECT_EQ(compare::paths_for_corner(specs, "ss_n40C_1v28").size(), 2u);
    expect_throw_naming([&] { compare::paths_for_corner(specs, "tt_025C_1v80"); },
                        "no path definition serves corner tt_025C_1v80");
  }
}

// a path whose cell is not written at the corner fails naming the cell, with
// no other library taken in its place
TEST(PathCorners, UnwrittenCellFailsNamingIt) {
  compare::PathSpec spec = compare::read_path_spec(path_file);
  std::map<std::string, std::string> written = {
      {"sky130_fd_sc_hd__mux2i_2", "lib/x/mux2i_2.lib"},
      {"sky130_fd_sc_hd__a2bb2o_1", "lib/x/a2bb2o_1.lib"}};
  auto files = compare::path_libraries(spec, written, "ss_n40C_1v60");
  ASSERT_EQ(files.size(), 2u);
  EXPECT_EQ(files[0], "lib/x/mux2i_2.lib");
  written.erase("sky130_fd_sc_hd__a2bb2o_1");
  expect_throw_naming([&] { compare::path_libraries(spec, written, "ss_n40C_1v28"); },
                      "cell sky130_fd_sc_hd__a2bb2o_1 of path path3 is not among the written "
                      "libraries of ss_n40C_1v28");
}

// ----------------------------------------------------------------------------
// Arcs of the path
// ----------------------------------------------------------------------------
TEST(PathArcs, StagesPickTheSensitisedArc) {
  auto spec = compare::read_path_spec(path_file);
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  ASSERT_EQ(arcs.size(), 3u);
  EXPECT_EQ(arcs[0].when, "A1&!S");
  EXPECT_EQ(arcs[1].when, "!A2_N&!B1&B2");
  EXPECT_EQ(arcs[2].when, "A1&!S");

  // three inverting stages
  EXPECT_EQ(compare::stage_edge(arcs, 0, "rise"), "fall");
  EXPECT_EQ(compare::stage_edge(arcs, 1, "rise"), "rise");
  EXPECT_EQ(compare::stage_edge(arcs, 2, "rise"), "fall");
  EXPECT_EQ(compare::stage_edge(arcs, 2, "fall"), "rise");
}

TEST(PathArcs, OpenOrBlockingSideThrows) {
  auto spec = compare::read_path_spec(path_file);
  auto cells = path_cells(spec);

  auto open = spec;
  open.stages[1].sides.erase("B1");
  expect_throw_naming([&] { compare::path_arcs(open, cells); }, "input B1 is left open");

  // B1 = B2 = 1 holds X high, so no arc from A1_N
  auto blocked = spec;
  blocked.stages[1].sides["B1"] = 1;
  expect_throw_naming([&] { compare::path_arcs(blocked, cells); }, "no arc A1_N -> X");

  auto unknown = spec;
  unknown.stages[0].sides["C"] = 0;
  expect_throw_naming([&] { compare::path_arcs(unknown, cells); }, "side C is not an input");
}

// ----------------------------------------------------------------------------
// ngspice deck
// ----------------------------------------------------------------------------
TEST(PathDeck, ChainNodesAndSideLevels) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  auto spec = compare::read_path_spec(path_file);
  auto cells = path_cells(spec);
  auto arcs = compare::path_arcs(spec, cells);

  compare::PathDeckContext context;
  context.corner = parse_corner("ss_n40C_1v60");
  context.thresholds.pct = {50, 50, 50, 50, 20, 20, 80, 80};
  context.thresholds.slew_derate = 1.0;
  context.root = root;
  context.deck_template = root / "decks/path.sp";
  std::string deck = compare::path_deck(spec, cells, arcs, context);

  // subckt port order of each extracted netlist
  EXPECT_NE(deck.find("xu1 VNB VPB VPWR VGND u1_S IN u1_A1 n1 sky130_fd_sc_hd__mux2i_2\n"),
            std::string::npos);
  EXPECT_NE(deck.find("xu2 VNB VPB VGND VPWR u2_B1 n1 u2_A2_N n2 u2_B2 "
                      "sky130_fd_sc_hd__a2bb2o_1\n"),
            std::string::npos);
  EXPECT_NE(deck.find("xu3 VNB VPB VPWR VGND u3_S n2 u3_A1 OUT sky130_fd_sc_hd__mux2i_2\n"),
            std::string::npos);

  // side levels
  for (const char* line : {"v_u1_A1 u1_A1 0 {vdd}\n", "v_u1_S u1_S 0 0\n",
                           "v_u2_A2_N u2_A2_N 0 0\n", "v_u2_B1 u2_B1 0 0\n",
                           "v_u2_B2 u2_B2 0 {vdd}\n", "v_u3_A1 u3_A1 0 {vdd}\n",
                           "v_u3_S u3_S 0 0\n"})
    EXPECT_NE(deck.find(line), std::string::npos) << line;

  // supplies once each
  std::regex supply(R"(\nv_VPWR VPWR 0 \{vdd\}\n)");
  EXPECT_EQ(std::distance(std::sregex_iterator(deck.begin(), deck.end(), supply),
                          std::sregex_iterator()),
            1);

  // corner, ramp, load and the measured edges: rising input, falling output
  EXPECT_NE(deck.find("sky130.lib.spice ss\n"), std::string::npos);
  EXPECT_NE(deck.find(".temp -40\n"), std::string::npos);
  EXPECT_NE(deck.find("vdd=1.6 slew=0.1n load=0.01p"), std::string::npos);
  EXPECT_NE(deck.find("ramp={slew*1.66666667}"), std::string::npos);
  EXPECT_NE(deck.find("cload OUT 0 {load}"), std::string::npos);
  EXPECT_NE(deck.find("vin IN 0 pwl("), std::string::npos);
  EXPECT_NE(deck.find("meas tran path_rise trig v(IN) val=0.8 td=0 rise=1 "
                      "targ v(OUT) val=0.8 td=0 fall=1"),
            std::string::npos);
  EXPECT_NE(deck.find("meas tran path_fall trig v(IN) val=0.8"), std::string::npos);
  EXPECT_NE(deck.find("targ v(OUT) val=0.8 td="), std::string::npos);
  EXPECT_NE(deck.find("echo RESULT rise $&path_rise"), std::string::npos);
  EXPECT_NE(deck.find("echo RESULT fall $&path_fall"), std::string::npos);
  EXPECT_EQ(deck.find("{{"), std::string::npos);
}

// Rising IN: n1 falls and n2 rises, so the loads are A1_N's fall low end
// (0.0009 pF) and A0's rise low end (0.001 pF) of the toy range library.
TEST(PathDeck, MinRunPlacesLowEndsAndBuffers) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  auto spec = compare::read_path_spec(path_file);
  auto cells = path_cells(spec);
  auto arcs = compare::path_arcs(spec, cells);
  auto loads = compare::min_loads(spec, arcs, library_cells(range_lib), "rise");
  std::string deck = compare::path_min_deck(spec, cells, arcs, deck_context(), "rise", loads);

  // drivers on the nets, receivers on the buffered nodes
  EXPECT_NE(deck.find("xu1 VNB VPB VPWR VGND u1_S IN u1_A1 n1 sky130_fd_sc_hd__mux2i_2\n"),
            std::string::npos);
  EXPECT_NE(deck.find("xu2 VNB VPB VGND VPWR u2_B1 n1_buf u2_A2_N n2 u2_B2 "
                      "sky130_fd_sc_hd__a2bb2o_1\n"),
            std::string::npos);
  EXPECT_NE(deck.find("xu3 VNB VPB VPWR VGND u3_S n2_buf u3_A1 OUT sky130_fd_sc_hd__mux2i_2\n"),
            std::string::npos);

  // one capacitor and one unity buffer per inter-stage net
  for (const char* line : {"cmin_n1 n1 0 0.0009p\n", "ebuf_n1 n1_buf 0 n1 0 1\n",
                           "cmin_n2 n2 0 0.001p\n", "ebuf_n2 n2_buf 0 n2 0 1\n"})
    EXPECT_NE(deck.find(line), std::string::npos) << line;
  EXPECT_EQ(deck.find("cmin_OUT"), std::string::npos);
  EXPECT_NE(deck.find("cload OUT 0 {load}"), std::string::npos);

  // only the rising input is measured
  EXPECT_NE(deck.find("echo RESULT min_rise $&path_rise"), std::string::npos);
  EXPECT_EQ(deck.find("path_fall"), std::string::npos);
  EXPECT_EQ(deck.find("{{"), std::string::npos);

  // falling IN: n1 rises, n2 falls
  auto fall_loads = compare::min_loads(spec, arcs, library_cells(range_lib), "fall");
  std::string fall = compare::path_min_deck(spec, cells, arcs, deck_context(), "fall", fall_loads);
  EXPECT_NE(fall.find("cmin_n1 n1 0 0.0008p\n"), std::string::npos);
  EXPECT_NE(fall.find("cmin_n2 n2 0 0.0012p\n"), std::string::npos);
  EXPECT_NE(fall.find("echo RESULT min_fall $&path_fall"), std::string::npos);
  EXPECT_EQ(fall.find("path_rise"), std::string::npos);

  // the run on the real pins has neither
  std::string real = compare::path_deck(spec, cells, arcs, deck_context());
  EXPECT_EQ(real.find("cmin_"), std::string::npos);
  EXPECT_EQ(real.find("_buf"), std::string::npos);
}

TEST(PathDeck, MinLoadsFallBackAndThrow) {
  auto spec = compare::read_path_spec(path_file);
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  auto cells = library_cells(range_lib);
  auto loads = compare::min_loads(spec, arcs, cells, "rise");
  ASSERT_EQ(loads.size(), 2u);
  EXPECT_EQ(loads[0].net, "n1");
  EXPECT_EQ(loads[0].edge, "fall");
  EXPECT_EQ(loads[0].pin, "u2/A1_N");
  EXPECT_DOUBLE_EQ(loads[0].low, 0.0009);
  EXPECT_EQ(loads[1].edge, "rise");
  EXPECT_DOUBLE_EQ(loads[1].low, 0.001);

  // without a range the edge's capacitance, then the pin's
  auto& a1_n = cells.at("sky130_fd_sc_hd__a2bb2o_1").pins[0];
  ASSERT_EQ(a1_n.name, "A1_N");
  a1_n.fall_capacitance_range.reset();
  EXPECT_DOUBLE_EQ(compare::min_loads(spec, arcs, cells, "rise")[0].low, 0.0014);
  a1_n.fall_capacitance.reset();
  EXPECT_DOUBLE_EQ(compare::min_loads(spec, arcs, cells, "rise")[0].low, 0.0015);
  a1_n.capacitance.reset();
  expect_throw_naming([&] { compare::min_loads(spec, arcs, cells, "rise"); },
                      "pin A1_N has no capacitance for a fall edge");

  // the rising edge of the net still has its range
  EXPECT_DOUBLE_EQ(compare::min_loads(spec, arcs, cells, "fall")[0].low, 0.0008);

  // a driving pin with a capacitance of its own adds it, as OpenSTA does; the
  // toy outputs have none
  EXPECT_DOUBLE_EQ(loads[0].driver, 0.0);
  auto& y = cells.at("sky130_fd_sc_hd__mux2i_2").pins[3];
  ASSERT_EQ(y.name, "Y");
  y.capacitance = 0.0005;
  auto with_driver = compare::min_loads(spec, arcs, cells, "fall");
  EXPECT_DOUBLE_EQ(with_driver[0].driver, 0.0005);
  EXPECT_DOUBLE_EQ(with_driver[0].total(), 0.0013);
  EXPECT_DOUBLE_EQ(with_driver[1].driver, 0.0);
  y.rise_capacitance_range = liberty::CapacitanceRange{0.0003, 0.0006};
  EXPECT_DOUBLE_EQ(compare::min_loads(spec, arcs, cells, "fall")[0].driver, 0.0003);
  std::string deck = compare::path_min_deck(spec, path_cells(spec), arcs, deck_context(), "fall",
                                            compare::min_loads(spec, arcs, cells, "fall"));
  // the deck places the receiving pin alone, the driver's own is in its netlist
  EXPECT_NE(deck.find("cmin_n1 n1 0 0.0008p\n"), std::string::npos);

  // a deck with a load missing or not positive is not built
  auto path_cells_map = path_cells(spec);
  loads.pop_back();
  expect_throw_naming(
      [&] { compare::path_min_deck(spec, path_cells_map, arcs, deck_context(), "rise", loads); },
      "1 min loads for 2 inter-stage nets");
  loads = compare::min_loads(spec, arcs, library_cells(range_lib), "rise");
  loads[1].low = 0.0;
  expect_throw_naming(
      [&] { compare::path_min_deck(spec, path_cells_map, arcs, deck_context(), "rise", loads); },
      "min load 0 pF on n2 is not positive");
}

// ----------------------------------------------------------------------------
// OpenSTA output
// ----------------------------------------------------------------------------
TEST(PathSta, ParsesToyRun) {
  auto edges = compare::parse_sta_output(read(toy_log), "sta_toy.txt");
  EXPECT_DOUBLE_EQ(edges.at("rise").delay, 0.306);
  EXPECT_DOUBLE_EQ(edges.at("fall").delay, 0.4286);
  EXPECT_DOUBLE_EQ(edges.at("fall").min_delay, 0.4286);
  ASSERT_EQ(edges.at("rise").rows.size(), 5u);
  const auto& row = edges.at("rise").rows[1];
  EXPECT_EQ(row.pin, "u1/Y");
  EXPECT_EQ(row.edge, "fall");
  EXPECT_DOUBLE_EQ(row.cap, 0.0015);
  EXPECT_DOUBLE_EQ(row.slew, 0.026);
  EXPECT_DOUBLE_EQ(row.delay, 0.0775);

  // without ranges the min report is the max one
  ASSERT_EQ(edges.at("rise").min_rows.size(), 5u);
  EXPECT_DOUBLE_EQ(edges.at("rise").min_rows[1].cap, 0.0015);
  EXPECT_DOUBLE_EQ(edges.at("rise").min_rows[1].delay, 0.0775);
}

TEST(PathSta, ParsesMinDifferingFromMax) {
  auto edges = compare::parse_sta_output(read(range_log), "sta_toy_range.txt");
  EXPECT_DOUBLE_EQ(edges.at("rise").delay, 0.3079);
  EXPECT_DOUBLE_EQ(edges.at("rise").min_delay, 0.2954);
  EXPECT_DOUBLE_EQ(edges.at("fall").delay, 0.4305);
  EXPECT_DOUBLE_EQ(edges.at("fall").min_delay, 0.41824);
  ASSERT_EQ(edges.at("rise").min_rows.size(), 5u);
  EXPECT_EQ(edges.at("rise").min_rows[1].pin, "u1/Y");
  EXPECT_DOUBLE_EQ(edges.at("rise").min_rows[1].cap, 0.0009);
  EXPECT_DOUBLE_EQ(edges.at("rise").rows[1].cap, 0.0017);
  EXPECT_DOUBLE_EQ(edges.at("fall").min_rows[2].cap, 0.0012);
  EXPECT_DOUBLE_EQ(edges.at("fall").rows[2].cap, 0.0022);

  auto min = compare::min_path(edges.at("fall"));
  EXPECT_DOUBLE_EQ(min.delay, 0.41824);
  EXPECT_DOUBLE_EQ(min.rows[1].delay, 0.1164);
}

TEST(PathSta, GarbledOrMissingMinSectionThrows) {
  std::string log = read(range_log);
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "PATH_MIN rise 0.295400", "PATH_MIN rise 0.29x"),
                                      "sta.log"); },
      "sta.log:11: garbled line");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "PATH_MIN fall 0.418240", "PATH_MIN fall"),
                                      "sta.log"); },
      "garbled line 'PATH_MIN fall'");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "PATH_MIN fall 0.418240\n", ""), "sta.log"); },
      "no PATH_MIN fall line");

  // min report removed, left open, closed as a max report, or with a garbled row
  auto begin = log.find("BEGIN_REPORT_MIN rise\n");
  auto end = log.find("END_REPORT_MIN rise\n");
  ASSERT_NE(begin, std::string::npos);
  ASSERT_NE(end, std::string::npos);
  std::string removed = log;
  removed.erase(begin, end + std::string("END_REPORT_MIN rise\n").size() - begin);
  expect_throw_naming([&] { compare::parse_sta_output(removed, "sta.log"); },
                      "no min report rows for rise");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "END_REPORT_MIN fall\n", ""), "sta.log"); },
      "min report of fall is not closed");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "END_REPORT_MIN rise", "END_REPORT rise"),
                                      "sta.log"); },
      "unexpected 'END_REPORT rise'");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "0.074500    0.074500 v u1/Y",
                                              "0.07x500    0.074500 v u1/Y"),
                                      "sta.log"); },
      "garbled report row");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "BEGIN_REPORT_MIN rise",
                                              "BEGIN_REPORT_MIN rise\nBEGIN_REPORT_MIN rise"),
                                      "sta.log"); },
      "unexpected 'BEGIN_REPORT_MIN rise'");
}

TEST(PathSta, GarbledPathLineThrows) {
  std::string log = read(toy_log);
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "PATH rise 0.306000", "PATH rise 0.30x6"),
                                      "sta.log"); },
      "sta.log:10: garbled line");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "PATH fall 0.428600", "PATH fall"),
                                      "sta.log"); },
      "garbled line 'PATH fall'");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "PATH fall 0.428600", "PATH fall inf"),
                                      "sta.log"); },
      "garbled line");
}

TEST(PathSta, MissingPathLineThrows) {
  std::string log = read(toy_log);
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "PATH fall 0.428600\n", ""), "sta.log"); },
      "sta.log: no PATH fall line");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "PATH_MIN rise 0.306000\n", ""), "sta.log"); },
      "no PATH_MIN rise line");
  expect_throw_naming([&] { compare::parse_sta_output("", "empty.log"); }, "empty.log");
}

TEST(PathSta, WarningOrGarbledRowThrows) {
  std::string log = read(toy_log);
  expect_throw_naming(
      [&] {
        compare::parse_sta_output(replace(log, "PATH rise", "Warning 1: odd\nPATH rise"),
                                  "sta.log");
      },
      "sta.log:10: OpenSTA reported");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "0.077500    0.077500 v u1/Y",
                                              "0.07x500    0.077500 v u1/Y"),
                                      "sta.log"); },
      "garbled report row");
  expect_throw_naming(
      [&] { compare::parse_sta_output(replace(log, "PATH rise 0.306000", "PATH rise 0.306000\n"
                                                                          "PATH rise 0.306000"),
                                      "sta.log"); },
      "second PATH rise line");
}

TEST(PathSta, SwappedEdgeThrows) {
  auto spec = compare::read_path_spec(path_file);
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  auto edges = compare::parse_sta_output(read(toy_log), "sta_toy.txt");
  EXPECT_EQ(compare::stage_points(spec, arcs, edges.at("rise"), "rise").size(), 3u);
  expect_throw_naming([&] { compare::stage_points(spec, arcs, edges.at("rise"), "fall"); },
                      "input IN is reported as rise");

  // a stage that switches the wrong way
  auto swapped = edges.at("rise");
  swapped.rows[2].edge = "fall";
  expect_throw_naming([&] { compare::stage_points(spec, arcs, swapped, "rise"); },
                      "u2/X falls, the arc A1_N_X_2 gives rise");
}

// ----------------------------------------------------------------------------
// Hand-check of one figure
// ----------------------------------------------------------------------------
// The toy library has linear tables, so bilinear lookup is exact. Rising IN:
//   u1 A0->Y fall  0.05 + 0.2*0.1   + 5*0.0015  = 0.0775, slew 0.02 + 4*0.0015 = 0.026
//   u2 A1_N->X rise 0.1 + 0.25*0.026 + 6*0.002 = 0.1185, slew 0.04 + 5*0.002  = 0.05
//   u3 A0->Y fall  0.05 + 0.2*0.05  + 5*0.01    = 0.11
// sum 0.306 ns. Falling IN gives 0.122 + 0.1358 + 0.1708 = 0.4286 ns. The arcs of
// the other when state are three times as large, so a wrong arc shows.
TEST(PathHandCheck, ToyPathMatchesHandSumAndTables) {
  auto spec = load_spec();
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  peel::testing::Scratch scratch("peel-path-sta");
  const fs::path& folder = scratch.path();
  std::string log = compare::run_sta(spec, {toy_lib.string()}, folder, root / "sta/timed_path.tcl");
  auto edges = compare::parse_sta_output(log, (folder / "sta.log").string());
  EXPECT_NEAR(edges.at("rise").delay, 0.306, 2e-6);
  EXPECT_NEAR(edges.at("fall").delay, 0.4286, 2e-6);
  EXPECT_NEAR(edges.at("rise").min_delay, edges.at("rise").delay, 2e-6);

  auto library = liberty::Library::read_file(toy_lib.string());
  std::map<std::string, liberty::Cell> cells;
  for (const auto& cell : library.cells()) cells[cell.name] = cell;

  for (const char* edge : {"rise", "fall"}) {
    auto points = compare::stage_points(spec, arcs, edges.at(edge), edge);
    compare::look_up_tables(spec, arcs, cells, points);
    double sum = 0.0;
    for (const auto& point : points) {
      EXPECT_NEAR(point.table, point.delay, 2e-6) << edge << " " << point.instance;
      EXPECT_NEAR(point.table_slew, point.out_slew, 2e-6) << edge << " " << point.instance;
      sum += point.table;
    }
    EXPECT_NEAR(sum, edges.at(edge).delay, 1e-5) << edge;
    EXPECT_TRUE(compare::stage_sum_agrees(edges.at(edge).delay, points)) << edge;
    EXPECT_TRUE(compare::stage_slews_agree(points)) << edge;

    // the slew of the other when arc, three times as large, must not agree
    auto merged = points;
    merged[0].out_slew *= 3.0;
    EXPECT_FALSE(compare::stage_slews_agree(merged)) << edge;

    // twice the figure, or the other edge's tables, must not agree
    EXPECT_FALSE(compare::stage_sum_agrees(2.0 * edges.at(edge).delay, points)) << edge;
    std::string other = std::string(edge) == "rise" ? "fall" : "rise";
    EXPECT_FALSE(compare::stage_sum_agrees(edges.at(other).delay, points)) << edge;
  }
  EXPECT_NEAR(compare::stage_points(spec, arcs, edges.at("rise"), "rise")[1].slew, 0.026, 1e-9);
}

// The toy range library gives A1_N (n1) and A0 (n2) ranges, so OpenSTA loads
// each net with the low end for min and the high end for max. Rising IN, min:
//   u1 fall  0.05 + 0.2*0.1    + 5*0.0009 = 0.0745, slew 0.02 + 4*0.0009 = 0.0236
//   u2 rise  0.1  + 0.25*0.0236 + 6*0.001 = 0.1119, slew 0.04 + 5*0.001  = 0.045
//   u3 fall  0.05 + 0.2*0.045  + 5*0.01   = 0.109
// sum 0.2954 ns. Max, with 0.0017 and 0.0021 pF: 0.0785 + 0.1193 + 0.1101 = 0.3079 ns.
TEST(PathHandCheck, ToyRangeMinAtLowEndsMaxAtHighEnds) {
  auto spec = load_spec();
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  peel::testing::Scratch scratch("peel-path-sta-range");
  const fs::path& folder = scratch.path();
  std::string log = compare::run_sta(spec, {range_lib.string()}, folder,
                                     root / "sta/timed_path.tcl");
  auto edges = compare::parse_sta_output(log, (folder / "sta.log").string());
  EXPECT_NEAR(edges.at("rise").min_delay, 0.2954, 2e-6);
  EXPECT_NEAR(edges.at("rise").delay, 0.3079, 2e-6);
  EXPECT_LT(edges.at("fall").min_delay, edges.at("fall").delay - 0.01);

  auto cells = library_cells(range_lib);
  for (const char* edge : {"rise", "fall"}) {
    for (const auto& path : {edges.at(edge), compare::min_path(edges.at(edge))}) {
      auto points = compare::stage_points(spec, arcs, path, edge);
      compare::look_up_tables(spec, arcs, cells, points);
      EXPECT_TRUE(compare::stage_sum_agrees(path.delay, points)) << edge;
      EXPECT_TRUE(compare::stage_slews_agree(points)) << edge;
    }

    // the min run's loads are the ones OpenSTA's min report gives
    auto loads = compare::min_loads(spec, arcs, cells, edge);
    compare::check_min_loads(spec, loads, edges.at(edge).min_rows, edge);
    expect_throw_naming(
        [&] { compare::check_min_loads(spec, loads, edges.at(edge).rows, edge); },
        "OpenSTA loads n1 with");
    auto off = loads;
    off[1].low += 2e-6;
    expect_throw_naming([&] { compare::check_min_loads(spec, off, edges.at(edge).min_rows, edge); },
                        "OpenSTA loads n2 with");
    off = loads;
    off[0].edge = off[0].edge == "rise" ? "fall" : "rise";
    expect_throw_naming([&] { compare::check_min_loads(spec, off, edges.at(edge).min_rows, edge); },
                        "the min run loads n1");
  }
  auto loads = compare::min_loads(spec, arcs, cells, "rise");
  loads.pop_back();
  expect_throw_naming(
      [&] { compare::check_min_loads(spec, loads, edges.at("rise").min_rows, "rise"); },
      "1 loads for 2 inter-stage nets");
}

TEST(PathHandCheck, StageSumLimit) {
  compare::StagePoint point;
  point.table = 1.0;
  EXPECT_TRUE(compare::stage_sum_agrees(1.004, {point}));
  EXPECT_FALSE(compare::stage_sum_agrees(1.006, {point}));
  EXPECT_FALSE(compare::stage_sum_agrees(0.994, {point}));
  // below 0.2 ns the 1 ps floor rules
  point.table = 0.1;
  EXPECT_TRUE(compare::stage_sum_agrees(0.1009, {point}));
  EXPECT_FALSE(compare::stage_sum_agrees(0.1011, {point}));
}

TEST(PathHandCheck, MissingWhenGroupThrows) {
  auto spec = compare::read_path_spec(path_file);
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  auto library = liberty::Library::read_file(toy_lib.string());
  std::map<std::string, liberty::Cell> cells;
  for (const auto& cell : library.cells()) cells[cell.name] = cell;
  auto edges = compare::parse_sta_output(read(toy_log), "sta_toy.txt");
  auto points = compare::stage_points(spec, arcs, edges.at("rise"), "rise");

  arcs[1].when = "!A2_N&B1&!B2";
  expect_throw_naming([&] { compare::look_up_tables(spec, arcs, cells, points); },
                      "no timing group A1_N -> X when !A2_N&B1&!B2");
  cells.erase("sky130_fd_sc_hd__mux2i_2");
  expect_throw_naming([&] { compare::look_up_tables(spec, arcs, cells, points); },
                      "sky130_fd_sc_hd__mux2i_2 is not among the written libraries");
}

TEST(PathHandCheck, NoArcHoldingStopsOpenSta) {
  auto spec = load_spec();
  spec.stages[0].sides["S"] = 1;
  peel::testing::Scratch scratch("peel-path-sta-blocked");
  const fs::path& folder = scratch.path();
  expect_throw_naming(
      [&] { compare::run_sta(spec, {toy_lib.string()}, folder, root / "sta/timed_path.tcl"); },
      "OpenSTA exited with 1");
  EXPECT_NE(read(folder / "sta.log").find("u1 A0 -> Y: 0 arcs hold"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Stage check: limits and judge
// ----------------------------------------------------------------------------
namespace {

const fs::path dcalc_log = root / "tests/cases/paths/sta_toy_dcalc.txt";
const fs::path path9_file = root / "tests/cases/paths/path9.json";

charz::UnseenLimits locked_limits() {
  return charz::unseen_limits_from(root / "signoff/peel_arcs.limits.toml");
}

// text with the n-th occurrence of from replaced, counting from 1
std::string replace_nth(std::string text, const std::string& from, const std::string& to,
                        int n) {
  std::size_t at = std::string::npos;
  for (int i = 0; i < n; ++i) {
    at = text.find(from, at == std::string::npos ? 0 : at + 1);
    if (at == std::string::npos) break;
  }
  EXPECT_NE(at, std::string::npos) << from << " #" << n;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

compare::DcalcReport toy_report(const std::string& log) {
  return compare::parse_dcalc_output(log, "sta.log");
}

}  // namespace

TEST(StageGate, LimitsComeFromTheLockedFile) {
  auto limits = locked_limits();
  EXPECT_DOUBLE_EQ(limits.relative, 0.05);
  EXPECT_DOUBLE_EQ(limits.absolute, 0.002);
}

// 1 ns: 5% is 50 ps, far above the 2 ps floor
TEST(StageGate, JustPastFivePercentFailsBothWays) {
  auto limits = locked_limits();
  double spice = 1.0;
  double bound = limits.relative * spice;
  EXPECT_FALSE(compare::judge_stage("rise", spice + 1.01 * bound, spice, limits).pass);
  EXPECT_FALSE(compare::judge_stage("rise", spice - 1.01 * bound, spice, limits).pass);
  EXPECT_TRUE(compare::judge_stage("rise", spice + 0.99 * bound, spice, limits).pass);
  EXPECT_TRUE(compare::judge_stage("rise", spice - 0.99 * bound, spice, limits).pass);
  auto check = compare::judge_stage("fall", 1.0501, 1.0, limits);
  EXPECT_FALSE(check.pass);
  EXPECT_NEAR(check.bound, 0.05, 1e-12);
  EXPECT_NEAR(check.difference, 0.0501, 1e-12);
  EXPECT_FALSE(compare::judge_stage("fall", 0.9499, 1.0, limits).pass);
  EXPECT_TRUE(compare::judge_stage("fall", 1.0499, 1.0, limits).pass);
  EXPECT_TRUE(compare::judge_stage("fall", 0.9501, 1.0, limits).pass);
}

// 20 ps: 5% is 1 ps, so the 2 ps floor rules
TEST(StageGate, JustPastTwoPicosecondsFailsBothWays) {
  auto limits = locked_limits();
  double spice = 0.020;
  EXPECT_NEAR(compare::judge_stage("rise", spice, spice, limits).bound, limits.absolute, 1e-15);
  EXPECT_FALSE(compare::judge_stage("rise", 0.02201, spice, limits).pass);
  EXPECT_FALSE(compare::judge_stage("rise", 0.01799, spice, limits).pass);
  EXPECT_TRUE(compare::judge_stage("rise", 0.02199, spice, limits).pass);
  EXPECT_TRUE(compare::judge_stage("rise", 0.01801, spice, limits).pass);
  // 1.5 ps off is 7.5%, which the floor lets through
  EXPECT_TRUE(compare::judge_stage("fall", 0.0215, spice, limits).pass);
}

// a stage delay can be negative at large input slews; the bound takes its size
TEST(StageGate, NegativeDelayAndBadFigures) {
  auto limits = locked_limits();
  EXPECT_TRUE(compare::judge_stage("fall", -0.0515, -0.050, limits).pass);
  EXPECT_FALSE(compare::judge_stage("fall", -0.0527, -0.050, limits).pass);
  expect_throw_naming([&] { compare::judge_stage("rise", std::nan(""), 0.1, limits); }, "STA");
  expect_throw_naming([&] { compare::judge_stage("rise", 0.1, INFINITY, limits); }, "ngspice");
  expect_throw_naming([] { compare::judge_stage("rise", 0.1, 0.1, charz::UnseenLimits{0.0, 0.0}); },
                      "must be positive");
}

// ----------------------------------------------------------------------------
// Stage check: report_dcalc
// ----------------------------------------------------------------------------
// The toy log checks u2 of path3. Its held edge is listed second, and the
// disabled edge's tables are three times as large, so the wrong edge shows.
TEST(StageDcalc, ParsesToyReport) {
  std::string log = read(dcalc_log);
  auto report = toy_report(log);
  EXPECT_EQ(report.instance, "u2");
  EXPECT_EQ(report.from, "A1_N");
  EXPECT_EQ(report.to, "X");
  EXPECT_EQ(report.net, "n2");
  ASSERT_EQ(report.groups.size(), 2u);
  EXPECT_FALSE(report.groups[0].held);
  EXPECT_TRUE(report.groups[1].held);
  EXPECT_EQ(report.groups[1].condition, "(!A2_N*!B1)*B2");
  EXPECT_EQ(report.groups[1].cell, "sky130_fd_sc_hd__a2bb2o_1");
  ASSERT_EQ(report.groups[1].arcs.size(), 2u);
  EXPECT_DOUBLE_EQ(report.groups[0].arcs[0].delay, 0.4074);
  EXPECT_DOUBLE_EQ(report.total_max, 0.002);
  EXPECT_DOUBLE_EQ(report.loads_max, 0.002);
  EXPECT_DOUBLE_EQ(report.wire_max, 0.0);

  // the same log still parses as a timed path
  auto edges = compare::parse_sta_output(log, "sta.log");
  EXPECT_DOUBLE_EQ(edges.at("rise").delay, 0.306);
}

TEST(StageDcalc, PicksHeldEdgeAndRightOutputEdge) {
  auto spec = compare::read_path_spec(path_file);
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  auto points = compare::dcalc_points(toy_report(read(dcalc_log)), arcs[1]);
  ASSERT_EQ(points.size(), 2u);
  // A1_N rises, X falls: the hand sums of the toy path
  EXPECT_EQ(points.at("fall").input_edge, "rise");
  EXPECT_DOUBLE_EQ(points.at("fall").delay, 0.1358);
  EXPECT_DOUBLE_EQ(points.at("fall").out_slew, 0.036);
  EXPECT_DOUBLE_EQ(points.at("fall").slew, 0.039);
  EXPECT_EQ(points.at("rise").input_edge, "fall");
  EXPECT_DOUBLE_EQ(points.at("rise").delay, 0.1185);
  EXPECT_DOUBLE_EQ(points.at("rise").slew, 0.026);
  EXPECT_DOUBLE_EQ(points.at("rise").load, 0.002);
}

TEST(StageDcalc, SwappedEdgeThrows) {
  auto spec = compare::read_path_spec(path_file);
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  std::string log = read(dcalc_log);

  // held edge's rising input reported to a rising output
  std::string output_swapped = replace_nth(log, "A1_N ^ -> X v", "A1_N ^ -> X ^", 2);
  expect_throw_naming([&] { compare::dcalc_points(toy_report(output_swapped), arcs[1]); },
                      "OpenSTA times A1_N rise -> X rise");
  std::string input_swapped = replace_nth(log, "A1_N ^ -> X v", "A1_N v -> X v", 2);
  expect_throw_naming([&] { compare::dcalc_points(toy_report(input_swapped), arcs[1]); },
                      "OpenSTA times A1_N fall -> X fall");

  // a discovered arc of the other sense
  auto positive = arcs[1];
  std::swap(positive.output_on_rise, positive.output_on_fall);
  expect_throw_naming([&] { compare::dcalc_points(toy_report(log), positive); },
                      "the arc A1_N_X_2 gives A1_N rise -> X rise");

  // the other stage's arc
  expect_throw_naming([&] { compare::dcalc_points(toy_report(log), arcs[0]); }, "is A0 -> Y");
}

TEST(StageDcalc, HeldMarksMustNameOneEdge) {
  auto spec = compare::read_path_spec(path_file);
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  std::string log = read(dcalc_log);
  std::string none = replace(log, "DCALC_EDGE held", "DCALC_EDGE disabled");
  expect_throw_naming([&] { compare::dcalc_points(toy_report(none), arcs[1]); }, "no edge held");
  std::string both = replace(log, "DCALC_EDGE disabled", "DCALC_EDGE held");
  expect_throw_naming([&] { compare::dcalc_points(toy_report(both), arcs[1]); },
                      "more than one edge held");
  std::string short_list = replace(log, "DCALC_EDGE disabled (!A2_N*!B1)*!B2\n", "");
  expect_throw_naming([&] { toy_report(short_list); }, "more timing edges than the 1 listed");
}

TEST(StageDcalc, MissingOrGarbledSectionThrows) {
  std::string log = read(dcalc_log);
  auto begin = log.find("BEGIN_DCALC");
  auto end = log.find("END_DCALC\n");
  ASSERT_NE(begin, std::string::npos);
  ASSERT_NE(end, std::string::npos);

  std::string no_section = log.substr(0, begin) + log.substr(end + 10);
  expect_throw_naming([&] { toy_report(no_section); }, "sta.log: no report_dcalc section");
  expect_throw_naming([&] { toy_report(read(toy_log)); }, "no report_dcalc section");
  expect_throw_naming([&] { toy_report(replace(log, "END_DCALC\n", "")); },
                      "unexpected 'BEGIN_NET n2'");
  expect_throw_naming([&] { toy_report(replace(log, "END_NET\n", "")); }, "not closed");

  auto net = log.find("BEGIN_NET");
  expect_throw_naming([&] { toy_report(log.substr(0, net)); }, "no report_net section");
  expect_throw_naming([&] { toy_report(replace(log, " Total capacitance: 0.002000\n", "")); },
                      "no Total capacitance");

  expect_throw_naming([&] { toy_report(replace(log, "Delay = 0.135800", "Delay = 0.13x5800")); },
                      "unparsed line 'Delay = 0.13x5800'");
  expect_throw_naming([&] { toy_report(replace(log, "Delay = 0.135800", "Delay = 0.135800 ns")); },
                      "unparsed line");
  expect_throw_naming([&] { toy_report(replace(log, "Delay = 0.135800\n", "")); },
                      "before the last one's delay and slew");
  expect_throw_naming([&] { toy_report(replace(log, "Arc type: combinational",
                                               "Arc type: combinational\nSomething else")); },
                      "unparsed line 'Something else'");
  std::string no_index = replace_nth(log, "------- input_net_transition = 0.039000\n", "", 3);
  no_index = replace_nth(no_index, "------- input_net_transition = 0.039000\n", "", 3);
  expect_throw_naming([&] { toy_report(no_index); }, "has no table indices");
  expect_throw_naming([&] { toy_report(replace(log, "Cell: sky130", "Warning 12: odd\nCell: sky130")); },
                      "OpenSTA reported 'Warning 12: odd'");
  expect_throw_naming([&] { toy_report(replace(log, "Library: peel", "Error 3: odd\nLibrary: peel")); },
                      "OpenSTA reported");
}

// the load of the arc must lie in the net's total from report_net
TEST(StageDcalc, LoadOutsideNetThrows) {
  auto spec = compare::read_path_spec(path_file);
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  std::string log = replace(read(dcalc_log), " Total capacitance: 0.002000",
                            " Total capacitance: 0.003000");
  expect_throw_naming([&] { compare::dcalc_points(toy_report(log), arcs[1]); },
                      "outside report_net's");
}

// ----------------------------------------------------------------------------
// Stage check: definition, deck and OpenSTA
// ----------------------------------------------------------------------------
TEST(StageSpec, CheckNamesAnInstance) {
  peel::testing::Scratch scratch("peel-path-dcalc-spec");
  fs::path file = scratch.path() / "checked.json";
  auto write = [&](const std::string& value) {
    spice::write_text(file, replace(read(path_file), "\"stages\":",
                                    "\"dcalc\": " + value + ",\n  \"stages\":"));
  };

  write("\"u2\"");
  auto spec = compare::read_path_spec(file);
  EXPECT_EQ(spec.dcalc, "u2");
  EXPECT_EQ(compare::dcalc_stage(spec), 1u);
  EXPECT_EQ(compare::dcalc_list(spec), "u2 A1_N X n2");
  spec.dcalc = "u3";
  EXPECT_EQ(compare::dcalc_list(spec), "u3 A0 Y OUT");

  write("\"u7\"");
  expect_throw_naming([&] { compare::read_path_spec(file); },
                      "dcalc names u7, which is no instance of the path");
  write("1");
  expect_throw_naming([&] { compare::read_path_spec(file); }, "'dcalc' has the wrong type");

  auto plain = compare::read_path_spec(path_file);
  EXPECT_EQ(compare::dcalc_list(plain), "");
  expect_throw_naming([&] { compare::dcalc_stage(plain); }, "path3 has no stage check");
}

TEST(StageSpec, Path9ChecksTheThreeStateDriver) {
  auto spec = compare::read_path_spec(path9_file);
  EXPECT_EQ(spec.dcalc, "u1");
  EXPECT_EQ(compare::dcalc_list(spec), "u1 A Z n1");
  EXPECT_EQ(spec.stages[0].cell, "sky130_fd_sc_hd__einvn_8");
  EXPECT_EQ(spec.stages[0].sides.at("TE_B"), 0);
  EXPECT_EQ(compare::path_verilog(spec), read(root / spec.design));

  auto arcs = compare::path_arcs(spec, path_cells(spec));
  EXPECT_EQ(arcs[0].when, "!TE_B");
  EXPECT_EQ(compare::stage_edge(arcs, 0, "rise"), "fall");
}

TEST(StageDeck, MeasuresTheCheckedStageInBothEdgeRuns) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  compare::PathDeckContext context;
  context.corner = parse_corner("ss_n40C_1v60");
  context.thresholds.pct = {50, 50, 50, 50, 20, 20, 80, 80};
  context.thresholds.slew_derate = 1.0;
  context.root = root;
  context.deck_template = root / "decks/path.sp";

  // u2 of path3: n1 falls and n2 rises while IN rises
  auto spec = compare::read_path_spec(path_file);
  auto cells = path_cells(spec);
  auto arcs = compare::path_arcs(spec, cells);
  EXPECT_EQ(compare::path_deck(spec, cells, arcs, context).find("stage_"), std::string::npos);
  spec.dcalc = "u2";
  std::string deck = compare::path_deck(spec, cells, arcs, context);
  EXPECT_NE(deck.find("meas tran stage_rise trig v(n1) val=0.8 td=0 fall=1 "
                      "targ v(n2) val=0.8 td=0 rise=1\n"),
            std::string::npos);
  // each input edge runs from its own operating point: the fall after the rise
  const std::string fall_run = "alterparam vlo=1.6\nalterparam vhi=0\nreset\ntran ";
  const std::string stage_fall = "meas tran stage_fall trig v(n1) val=0.8 td=0 rise=1 "
                                 "targ v(n2) val=0.8 td=0 fall=1\n";
  ASSERT_NE(deck.find(fall_run), std::string::npos);
  ASSERT_NE(deck.find(stage_fall), std::string::npos);
  EXPECT_LT(deck.find("stage_rise trig"), deck.find(fall_run));
  EXPECT_LT(deck.find(fall_run), deck.find(stage_fall));
  EXPECT_NE(deck.find("alterparam vlo=0\nalterparam vhi=1.6\nreset\ntran "), std::string::npos);
  EXPECT_NE(deck.find("echo RESULT stage_rise $&stage_rise\n"), std::string::npos);
  EXPECT_NE(deck.find("echo RESULT stage_fall $&stage_fall\n"), std::string::npos);

  // path9: the driver from the path input to its own net
  auto path9 = compare::read_path_spec(path9_file);
  auto cells9 = path_cells(path9);
  std::string deck9 = compare::path_deck(path9, cells9, compare::path_arcs(path9, cells9), context);
  EXPECT_NE(deck9.find("xu1 VGND VPWR VPB VNB IN n1 u1_TE_B sky130_fd_sc_hd__einvn_8\n"),
            std::string::npos);
  EXPECT_NE(deck9.find("v_u1_TE_B u1_TE_B 0 0\n"), std::string::npos);
  EXPECT_NE(deck9.find("meas tran stage_fall trig v(IN) val=0.8 td=0 rise=1 "
                       "targ v(n1) val=0.8 td=0 fall=1\n"),
            std::string::npos);
}

// OpenSTA on the toy library: the stage check of u2 gives the hand figures
TEST(StageHandCheck, ToyStageMatchesHandFigures) {
  auto spec = load_spec();
  spec.dcalc = "u2";
  auto arcs = compare::path_arcs(spec, path_cells(spec));
  peel::testing::Scratch scratch("peel-path-dcalc-sta");
  const fs::path& folder = scratch.path();
  std::string log = compare::run_sta(spec, {toy_lib.string()}, folder, root / "sta/timed_path.tcl");
  auto report = compare::parse_dcalc_output(log, (folder / "sta.log").string());
  auto points = compare::dcalc_points(report, arcs[1]);
  EXPECT_NEAR(points.at("fall").delay, 0.1358, 2e-6);
  EXPECT_NEAR(points.at("rise").delay, 0.1185, 2e-6);
  EXPECT_NEAR(points.at("fall").load, 0.002, 1e-9);
  EXPECT_EQ(report.net, "n2");

  // the report rows of the path agree with the stage check
  auto edges = compare::parse_sta_output(log, "sta.log");
  auto rows = compare::stage_points(spec, arcs, edges.at("rise"), "rise");
  EXPECT_NEAR(rows[1].delay, points.at(rows[1].edge).delay, 2e-6);

  // without a stage check the script writes no section
  auto plain = load_spec();
  peel::testing::Scratch other("peel-path-dcalc-plain");
  std::string plain_log =
      compare::run_sta(plain, {toy_lib.string()}, other.path(), root / "sta/timed_path.tcl");
  EXPECT_EQ(plain_log.find("BEGIN_DCALC"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Path through a mapped design
// ----------------------------------------------------------------------------
namespace {

const fs::path path12_file = root / "tests/cases/paths/path12.json";

// the toy netlist as a mapped design, every side at the level its cases give
const std::string toy_mapped_json = R"({
  "name": "toy", "top": "toy_mapped", "design": "tests/cases/paths/toy_mapped.v",
  "input": "in", "output": "out", "slew": 0.1, "load": 0.01, "corners": ["tt_025C_1v80"],
  "cases": {"p": 1, "q": 1, "r": 0, "a1": 1, "z": 0},
  "stages": [
    {"instance": "u1", "cell": "sky130_fd_sc_hd__mux2i_2",  "from": "A0",   "to": "Y",
     "sides": {"A1": 1, "S": 0}},
    {"instance": "u2", "cell": "sky130_fd_sc_hd__a2bb2o_1", "from": "A1_N", "to": "X",
     "sides": {"A2_N": 0, "B1": 0, "B2": 1}},
    {"instance": "u3", "cell": "sky130_fd_sc_hd__mux2i_2",  "from": "A0",   "to": "Y",
     "sides": {"A1": 1, "S": 0}}
  ]
})";

compare::PathSpec mapped_spec(const fs::path& folder, const std::string& text,
                              const std::string& name = "toy.json") {
  fs::path file = folder / name;
  spice::write_text(file, text);
  auto spec = compare::read_path_spec(file);
  spec.design = root / spec.design;
  return spec;
}

}  // namespace

TEST(MappedPath, ReadsPath12) {
  auto spec = compare::read_path_spec(path12_file);
  EXPECT_TRUE(spec.mapped);
  EXPECT_EQ(spec.top, "map_path");
  EXPECT_EQ(spec.cases, (std::map<std::string, int>{{"b", 1}, {"c", 1}, {"d", 0}, {"s", 0}}));
  EXPECT_EQ(compare::case_list(spec), "b 1 c 1 d 0 s 0");
  ASSERT_EQ(spec.stages.size(), 4u);
  EXPECT_TRUE(spec.stages[3].sides.empty());

  auto generated = compare::read_path_spec(path_file);
  EXPECT_FALSE(generated.mapped);
  EXPECT_EQ(generated.top, generated.name);
}

TEST(MappedPath, BadDefinitionsThrow) {
  peel::testing::Scratch scratch("peel-mapped-spec");
  const fs::path& folder = scratch.path();
  auto bad = [&](const std::string& text) {
    return [&folder, text] { mapped_spec(folder, text); };
  };
  expect_throw_naming(bad(replace(toy_mapped_json, "\"p\": 1", "\"p\": 2")), "case p is not 0 or 1");
  expect_throw_naming(bad(replace(toy_mapped_json, "\"p\": 1", "\"in\": 1")), "case in is on the path");
  expect_throw_naming(bad(replace(toy_mapped_json, "\"top\": \"toy_mapped\", ", "")), "missing 'top'");
  expect_throw_naming(bad(replace(toy_mapped_json, "\"load\": 0.01,", "\"load\": 0.01, \"dcalc\": \"u1\",")),
                      "stage check needs a generated design");
  std::string generated = read(path_file);
  expect_throw_naming(bad(replace(generated, "\"name\": \"path3\",", "\"name\": \"path3\", \"top\": \"x\",")),
                      "which needs 'cases'");
}

TEST(MappedPath, StagesFollowTheNetlist) {
  auto spec = compare::read_path_spec(path12_file);
  spec.design = root / spec.design;
  auto module = netlist::read_gate_netlist(spec.design);
  EXPECT_NO_THROW(compare::check_mapped_path(spec, module));
  EXPECT_EQ(compare::design_cells(module),
            (std::vector<std::string>{"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__mux2i_2",
                                      "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1",
                                      "sky130_fd_sc_hd__inv_1"}));

  auto top = spec;
  top.top = "other";
  expect_throw_naming([&] { compare::check_mapped_path(top, module); }, "module map_path");
  auto cell = spec;
  cell.stages[1].cell = "sky130_fd_sc_hd__nor2_1";
  expect_throw_naming([&] { compare::check_mapped_path(cell, module); },
                      "u2 is a sky130_fd_sc_hd__nand2_1");
  auto chain = spec;
  chain.stages[2].from = "A";
  expect_throw_naming([&] { compare::check_mapped_path(chain, module); },
                      "u3/A is on net 'd', not on x");
  auto uncased = spec;
  uncased.cases.erase("b");
  expect_throw_naming([&] { compare::check_mapped_path(uncased, module); },
                      "input port b has no case");
  auto output_case = spec;
  output_case.cases["m"] = 0;
  expect_throw_naming([&] { compare::check_mapped_path(output_case, module); },
                      "case m is no input port");
  auto short_of = spec;
  short_of.stages.pop_back();
  expect_throw_naming([&] { compare::check_mapped_path(short_of, module); },
                      "drives 'y', not out");
  auto missing = spec;
  missing.stages[0].instance = "u9";
  expect_throw_naming([&] { compare::check_mapped_path(missing, module); }, "no instance u9");
}

TEST(MappedPath, DeckHoldsEveryInstanceAndCase) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  auto spec = compare::read_path_spec(path12_file);
  spec.design = root / spec.design;
  auto module = netlist::read_gate_netlist(spec.design);
  std::map<std::string, logic::Cell> cells;
  for (const auto& cell : compare::design_cells(module))
    cells[cell] = logic::read_cell(root / "tests/cases/paths/arcs" / (cell + ".json"));
  auto arcs = compare::path_arcs(spec, cells);

  compare::PathDeckContext context;
  context.corner = parse_corner("ss_n40C_1v60");
  context.thresholds.pct = {50, 50, 50, 50, 20, 20, 80, 80};
  context.thresholds.slew_derate = 1.0;
  context.root = root;
  context.deck_template = root / "decks/path.sp";
  std::string deck = compare::path_deck(spec, cells, arcs, context, &module);

  for (const char* line : {"xu0 VGND VPWR copy d VPB VNB sky130_fd_sc_hd__buf_1\n",
                           "xu1 VNB VPB VPWR VGND s in b m sky130_fd_sc_hd__mux2i_2\n",
                           "xu2 VPB VNB VGND VPWR c x m sky130_fd_sc_hd__nand2_1\n",
                           "xu3 VPB VNB VGND VPWR d x y sky130_fd_sc_hd__nor2_1\n",
                           "xu4 VPB VNB VGND VPWR y out sky130_fd_sc_hd__inv_1\n",
                           "v_b b 0 {vdd}\n", "v_c c 0 {vdd}\n", "v_d d 0 0\n", "v_s s 0 0\n",
                           "sky130_fd_sc_hd__buf_1.spice\n"})
    EXPECT_NE(deck.find(line), std::string::npos) << line;
  EXPECT_EQ(deck.find("v_u1_"), std::string::npos);

  expect_throw_naming([&] { compare::path_deck(spec, cells, arcs, context); },
                      "needs its netlist");
  auto missing = cells;
  missing.erase("sky130_fd_sc_hd__buf_1");
  expect_throw_naming([&] { compare::path_deck(spec, missing, arcs, context, &module); },
                      "no arcs of cell sky130_fd_sc_hd__buf_1");
}

TEST(MappedPath, OpenStaChecksGateDrivenSides) {
  peel::testing::Scratch scratch("peel-mapped-sta");
  const fs::path& folder = scratch.path();
  auto spec = mapped_spec(folder, toy_mapped_json);
  auto module = netlist::read_gate_netlist(spec.design);
  ASSERT_NO_THROW(compare::check_mapped_path(spec, module));

  std::string log = compare::run_sta(spec, {toy_lib.string()}, folder / "sta",
                                     root / "sta/timed_path.tcl");
  auto edges = compare::parse_sta_output(log, "sta.log");
  EXPECT_GT(edges.at("rise").delay, 0.0);
  EXPECT_GT(edges.at("fall").delay, 0.0);

  // u1/S comes from u0, which the cases hold low
  auto off = spec;
  off.stages[0].sides["S"] = 1;
  expect_throw_naming(
      [&] { compare::run_sta(off, {toy_lib.string()}, folder / "off", root / "sta/timed_path.tcl"); },
      "OpenSTA exited with 1");
  EXPECT_NE(read(folder / "off/sta.log").find("u1/S settles at 0 under the cases"),
            std::string::npos);
}

// ----------------------------------------------------------------------------
// Failing rows of a report, for a cell left out on the gate
// ----------------------------------------------------------------------------
TEST(PathReport, FailingRowsNamed) {
  EXPECT_EQ(compare::failing_path_rows(root / "tests/cases/paths/report_min_miss.txt"),
            "path6 rise min -11.31%");
}

TEST(PathReport, NoFailingRowOrNoReportThrows) {
  EXPECT_THROW(compare::failing_path_rows(root / "tests/cases/paths/report_all_pass.txt"),
               std::runtime_error);
  EXPECT_THROW(compare::failing_path_rows(root / "tests/cases/paths/no_such_report.txt"),
               std::runtime_error);
  EXPECT_THROW(compare::failing_path_rows(root / "tests/cases/paths/path6.json"),
               std::runtime_error);
}
