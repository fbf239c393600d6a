// ----------------------------------------------------------------------------
// test_settled.cpp : written tables against runs from the operating point
// ----------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "test_support.h"

#include "charz/characterise.h"
#include "liberty/interpolate.h"
#include "liberty/reader.h"
#include "netlist/netlist.h"
#include "spice/ngspice.h"

using namespace peel;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = PEEL_ROOT;

// ----------------------------------------------------------------------------
// Direct run
// ----------------------------------------------------------------------------
// The arc's side inputs are tied to the rails of its state and the related pin
// moves once, on a linear ramp whose 20-80% time is the slew. ngspice starts
// the transient at the DC operating point of the initial vector, and nothing
// moves before the edge. This deck is written here, apart from the session
// decks of decks/.
struct Case {
  const char* name;
  const char* corner;
  const char* cell;
  const char* related;          // falls in every case
  const char* pin;
  const char* when;             // the written timing group's state
  const char* figure;           // cell_rise, cell_fall, rise_transition or fall_transition
  double      slew;             // ns
  double      load;             // pF on pin
  const char* other;            // another output, loaded with 0.5 fF, or ""
};

std::vector<std::string> subckt_ports(const std::string& cell) {
  return netlist::read_netlist((kRoot / "ext" / (cell + ".spice")).string(), cell).ports;
}

// side levels of a when string of plain literals joined by &
std::map<std::string, int> side_of(const std::string& when) {
  std::map<std::string, int> side;
  std::istringstream terms(when);
  std::string term;
  while (std::getline(terms, term, '&')) {
    if (term.empty() || term == "!") throw std::runtime_error("when '" + when + "'");
    if (term[0] == '!') side[term.substr(1)] = 0;
    else side[term] = 1;
  }
  return side;
}

// delay and transition of the output edge, ns, the transition scaled by the derate
std::map<std::string, double> direct_run(const Case& c, const Thresholds& thresholds) {
  const Corner corner = liberty::kit_corner(c.corner);
  const double vdd = corner.vdd;
  const double ramp = c.slew * thresholds.ramp_per_slew();
  const double t1 = 0.02;
  const std::string figure = c.figure;
  const bool out_falls = figure == "cell_fall" || figure == "fall_transition";
  const auto side = side_of(c.when);
  using spice::spice_number;

  std::string sources, loads, ports;
  for (const auto& port : subckt_ports(c.cell)) {
    ports += " " + port;
    if (port == c.related) {
      sources += fmt::format("v_{0} {0} 0 pwl(0 {1} {2}n {1} {3}n 0)\n", port,
                             spice_number(vdd), spice_number(t1), spice_number(t1 + ramp));
    } else if (port == c.pin || port == c.other) {
      double load = port == c.pin ? c.load : 0.0005;
      loads += fmt::format("c_{0} {0} 0 {1}p\n", port, spice_number(load));
    } else {
      double level;
      if (port == "VPWR" || port == "VPB") level = vdd;
      else if (port == "VGND" || port == "VNB") level = 0.0;
      else if (side.count(port)) level = side.at(port) ? vdd : 0.0;
      else throw std::runtime_error(std::string(c.cell) + ": port " + port + " has no level");
      sources += fmt::format("v_{0} {0} 0 {1}\n", port, spice_number(level));
    }
  }

  const auto& pct = thresholds.pct;
  const char* edge = out_falls ? "fall" : "rise";
  const double out_level = (out_falls ? pct.output_fall : pct.output_rise) / 100.0 * vdd;
  const double from = (out_falls ? pct.slew_upper_fall : pct.slew_lower_rise) / 100.0 * vdd;
  const double to = (out_falls ? pct.slew_lower_fall : pct.slew_upper_rise) / 100.0 * vdd;
  std::string deck = fmt::format(
      "* {0} {1} falls, {2} from the operating point at {3}\n"
      "{4}\n"
      ".include {5}\n"
      ".temp {6}\n"
      ".option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=7\n"
      "{7}{8}"
      "x1{9} {0}\n"
      ".control\n"
      "set num_threads=1\n"
      "tran 0.5p 5n 0 0.5p\n"
      "meas tran d trig v({1}) val={10} fall=1 targ v({2}) val={11} {12}=1\n"
      "meas tran s trig v({2}) val={13} {12}=1 targ v({2}) val={14} {12}=1\n"
      "echo RESULT delay $&d\n"
      "echo RESULT transition $&s\n"
      ".endc\n"
      ".end\n",
      c.cell, c.related, c.pin, c.corner, spice::models_line(corner),
      (kRoot / "ext" / (std::string(c.cell) + ".spice")).string(), spice_number(corner.temp),
      sources, loads, ports, spice_number(pct.input_fall / 100.0 * vdd),
      spice_number(out_level), edge, spice_number(from), spice_number(to));

  peel::testing::Scratch scratch("peel-settled");
  auto run = spice::run_deck(scratch.path(), deck, spice::init_lines(corner));
  auto values = spice::parse_results(run, {"delay", "transition"});
  return {{"delay", values.at("delay") * 1e9},
          {"transition", values.at("transition") * 1e9 / thresholds.slew_derate}};
}

// the written table of the case, read where it lies
double written_value(const liberty::Library& library, const Case& c) {
  const std::string figure = c.figure;
  for (const auto& pin : library.cell(c.cell).pins) {
    if (pin.name != c.pin) continue;
    for (const auto& timing : pin.timing) {
      if (timing.related_pin != c.related || timing.when != c.when) continue;
      const std::optional<liberty::Table>* table =
          figure == "cell_rise"         ? &timing.cell_rise
          : figure == "cell_fall"       ? &timing.cell_fall
          : figure == "rise_transition" ? &timing.rise_transition
          : figure == "fall_transition" ? &timing.fall_transition
                                        : nullptr;
      if (!table || !*table) throw std::runtime_error(library.file() + ": no " + figure);
      return liberty::interpolate(**table, c.slew, c.load);
    }
  }
  throw std::runtime_error(fmt::format("{}: no {} -> {} timing group when {}", library.file(),
                                       c.related, c.pin, c.when));
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------
// Each falling-input edge that read fast when it followed the opposite edge by
// about 1 ns. The off-grid points are mid-interval points of the first slew
// and load intervals of the tables they were found on.
const Case kCases[] = {
    {"fa_1_cin_sum_1v76_mid",   "ss_n40C_1v76", "sky130_fd_sc_hd__fa_1",    "CIN", "SUM",
     "A&B",            "cell_fall",       0.0090, 0.00084, "COUT"},
    {"fa_1_cin_sum_1v76_grid",  "ss_n40C_1v76", "sky130_fd_sc_hd__fa_1",    "CIN", "SUM",
     "A&B",            "cell_fall",       0.0050, 0.00050, "COUT"},
    {"mux2i_2_a0_1v76",         "ss_n40C_1v76", "sky130_fd_sc_hd__mux2i_2", "A0",  "Y",
     "!A1&!S",         "rise_transition", 0.0090, 0.00082, ""},
    {"mux2i_2_a1_1v76",         "ss_n40C_1v76", "sky130_fd_sc_hd__mux2i_2", "A1",  "Y",
     "!A0&S",          "rise_transition", 0.0090, 0.00082, ""},
    {"o311ai_4_a1_1v60_mid",    "ss_n40C_1v60", "sky130_fd_sc_hd__o311ai_4", "A1", "Y",
     "!A2&!A3&B1&C1",  "cell_rise",       0.0090, 0.00081, ""},
    {"o311ai_4_a1_1v60_grid",   "ss_n40C_1v60", "sky130_fd_sc_hd__o311ai_4", "A1", "Y",
     "!A2&!A3&B1&C1",  "cell_rise",       0.0335, 0.00561, ""},
    {"o311ai_4_a1_1v76_mid",    "ss_n40C_1v76", "sky130_fd_sc_hd__o311ai_4", "A1", "Y",
     "!A2&!A3&B1&C1",  "cell_rise",       0.0090, 0.00085, ""},
    {"fa_1_b_cout_1v76_mid",    "ss_n40C_1v76", "sky130_fd_sc_hd__fa_1",    "B",   "COUT",
     "A&!CIN",         "cell_fall",       0.0090, 0.00084, "SUM"},
};

void PrintTo(const Case& c, std::ostream* out) { *out << c.name; }

class SettledStart : public ::testing::TestWithParam<Case> {};

}  // namespace

// ----------------------------------------------------------------------------
// Written tables against runs from the operating point
// ----------------------------------------------------------------------------
// The written figure must lie within the unseen-point bound, 5% or 2 ps, of a
// run from the operating point of the edge's initial vector.
TEST_P(SettledStart, WrittenTableMatchesRunFromOperatingPoint) {
  const Case& c = GetParam();
  const std::string file =
      (kRoot / "lib" / c.corner / (std::string(c.cell) + ".lib")).string();
  auto library = liberty::Library::read_file(file);
  const Thresholds thresholds = liberty::kit_thresholds(library);
  const std::string figure = c.figure;
  auto direct = direct_run(c, thresholds);
  const double simulated = direct.at(figure.rfind("cell_", 0) == 0 ? "delay" : "transition");
  const double written = written_value(library, c);

  double error = 0.0;
  const bool pass = charz::unseen_pass(
      simulated, written, charz::unseen_limits_from(kRoot / "signoff/peel_arcs.limits.toml"),
      error);
  std::cout << fmt::format("{} {} {}->{} {} at {:.1f} ps, {:.2f} fF: direct {:.1f} ps, written {:.1f} ps, "
                           "{:+.2f}%\n",
                           c.corner, c.cell, c.related, c.pin, figure, c.slew * 1e3, c.load * 1e3,
                           simulated * 1e3, written * 1e3, 100.0 * (written / simulated - 1.0));
  EXPECT_TRUE(pass) << fmt::format("written {:.4f} ns against {:.4f} ns from the operating point",
                                   written, simulated);
}

INSTANTIATE_TEST_SUITE_P(FallingInputs, SettledStart, ::testing::ValuesIn(kCases),
                         [](const ::testing::TestParamInfo<Case>& info) {
                           return std::string(info.param.name);
                         });
