// ----------------------------------------------------------------------------
// test_logic_arcs.cpp : functions, arcs and the arc file
// ----------------------------------------------------------------------------
#include <chrono>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "logic/arcs.h"
#include "logic/sop.h"
#include "netlist/netlist.h"

using namespace peel::logic;
using peel::netlist::Netlist;
using peel::netlist::read_netlist;

namespace {

const std::string kRoot = PEEL_ROOT;
const std::vector<std::string> kCells{"a2bb2o_1", "mux2i_2",  "fa_1",
                                      "o311ai_4", "einvn_8", "xnor3_1"};

std::string cell_path(const std::string& name) {
  return kRoot + "/ext/sky130_fd_sc_hd__" + name + ".spice";
}

struct ExpectedArc {
  std::string related_pin;
  std::string pin;
  std::string when;
  std::string sense;
  std::string type = "combinational";
};

constexpr const char* kPos = "positive_unate";
constexpr const char* kNeg = "negative_unate";

void expect_arcs(const std::string& name, const std::vector<ExpectedArc>& expected) {
  const Netlist netlist = read_netlist(cell_path(name));
  const Discovery discovery = discover(netlist);
  ASSERT_EQ(discovery.arcs.size(), expected.size()) << name;
  for (size_t i = 0; i < expected.size(); ++i) {
    const Arc& arc = discovery.arcs[i];
    const ExpectedArc& want = expected[i];
    EXPECT_EQ(arc.related_pin, want.related_pin) << name << " arc " << i;
    EXPECT_EQ(arc.pin, want.pin) << name << " arc " << i;
    EXPECT_EQ(arc.when, want.when) << name << " arc " << i;
    EXPECT_EQ(arc.timing_sense, want.sense) << name << " arc " << i;
    EXPECT_EQ(arc.timing_type, want.type) << name << " arc " << i;
  }
}

}  // namespace

// ----------------------------------------------------------------------------
// Minimisation
// ----------------------------------------------------------------------------
TEST(LogicSop, CyclicCoreNeedsThreeProducts) {
  // on-set 0 1 2 5 6 7 of three variables has six primes and a cover of three
  const std::string table = "11100111";
  EXPECT_EQ(prime_implicants(3, table).size(), 6u);
  EXPECT_EQ(minimum_cover(3, table).size(), 3u);
}

TEST(LogicSop, ExpressionText) {
  const std::vector<std::string> names{"A", "B", "C"};
  EXPECT_EQ(sop_text(names, "00000000"), "0");
  EXPECT_EQ(sop_text(names, "11111111"), "1");
  EXPECT_EQ(sop_text(names, "10101010"), "!A");
  EXPECT_EQ(sop_text(names, "00010111"), "(A&B) | (A&C) | (B&C)");

  // don't cares widen the product
  EXPECT_EQ(sop_text({"A", "TE_B"}, "10--"), "!A");
  EXPECT_EQ(sop_text({"A", "TE_B"}, "----"), "0");
}

TEST(LogicSop, ProductOrder) {
  // fewer literals first, in both orders
  EXPECT_TRUE(product_before("B", "A&C"));
  EXPECT_FALSE(product_before("A&C", "B"));

  // same size goes by text, in both orders
  EXPECT_TRUE(product_before("!A&B", "A&B"));
  EXPECT_FALSE(product_before("A&B", "!A&B"));
}

TEST(LogicSop, TableSizeChecked) {
  EXPECT_THROW(prime_implicants(3, "0101"), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Functions
// ----------------------------------------------------------------------------
TEST(LogicFunctions, SixCells) {
  const std::map<std::string, std::vector<std::vector<std::string>>> expected{
      {"a2bb2o_1", {{"X", "(!A1_N&!A2_N) | (B1&B2)", ""}}},
      {"mux2i_2", {{"Y", "(!A0&!S) | (!A1&S)", ""}}},
      {"fa_1",
       {{"COUT", "(A&B) | (A&CIN) | (B&CIN)", ""},
        {"SUM", "(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)", ""}}},
      {"o311ai_4", {{"Y", "!B1 | !C1 | (!A1&!A2&!A3)", ""}}},
      {"einvn_8", {{"Z", "!A", "TE_B"}}},
      {"xnor3_1", {{"X", "(!A&!B&!C) | (!A&B&C) | (A&!B&C) | (A&B&!C)", ""}}},
  };
  for (const auto& [name, outputs] : expected) {
    const Discovery discovery = discover(read_netlist(cell_path(name)));
    ASSERT_EQ(discovery.outputs.size(), outputs.size()) << name;
    for (size_t k = 0; k < outputs.size(); ++k) {
      EXPECT_EQ(discovery.outputs[k].name, outputs[k][0]) << name;
      EXPECT_EQ(discovery.outputs[k].function, outputs[k][1]) << name;
      EXPECT_EQ(discovery.outputs[k].three_state, outputs[k][2]) << name;
    }
  }
}

// ----------------------------------------------------------------------------
// Arcs
// ----------------------------------------------------------------------------
TEST(LogicArcs, Counts) {
  const std::map<std::string, size_t> expected{{"a2bb2o_1", 12}, {"mux2i_2", 6},
                                               {"fa_1", 18},      {"o311ai_4", 17},
                                               {"einvn_8", 5},    {"xnor3_1", 12}};
  size_t total = 0;
  for (const auto& [name, count] : expected) {
    const Discovery discovery = discover(read_netlist(cell_path(name)));
    EXPECT_EQ(discovery.arcs.size(), count) << name;
    total += discovery.arcs.size();
  }
  EXPECT_EQ(total, 70u);
}

TEST(LogicArcs, A2bb2o) {
  expect_arcs("a2bb2o_1", {{"A1_N", "X", "!A2_N&!B1&!B2", kNeg},
                           {"A1_N", "X", "!A2_N&B1&!B2", kNeg},
                           {"A1_N", "X", "!A2_N&!B1&B2", kNeg},
                           {"A2_N", "X", "!A1_N&!B1&!B2", kNeg},
                           {"A2_N", "X", "!A1_N&B1&!B2", kNeg},
                           {"A2_N", "X", "!A1_N&!B1&B2", kNeg},
                           {"B1", "X", "A1_N&!A2_N&B2", kPos},
                           {"B1", "X", "!A1_N&A2_N&B2", kPos},
                           {"B1", "X", "A1_N&A2_N&B2", kPos},
                           {"B2", "X", "A1_N&!A2_N&B1", kPos},
                           {"B2", "X", "!A1_N&A2_N&B1", kPos},
                           {"B2", "X", "A1_N&A2_N&B1", kPos}});
}

TEST(LogicArcs, Mux2i) {
  expect_arcs("mux2i_2", {{"A0", "Y", "!A1&!S", kNeg},
                          {"A0", "Y", "A1&!S", kNeg},
                          {"A1", "Y", "!A0&S", kNeg},
                          {"A1", "Y", "A0&S", kNeg},
                          {"S", "Y", "A0&!A1", kPos},
                          {"S", "Y", "!A0&A1", kNeg}});
}

TEST(LogicArcs, FullAdder) {
  expect_arcs("fa_1", {{"A", "COUT", "B&!CIN", kPos},    {"A", "COUT", "!B&CIN", kPos},
                       {"B", "COUT", "A&!CIN", kPos},    {"B", "COUT", "!A&CIN", kPos},
                       {"CIN", "COUT", "A&!B", kPos},    {"CIN", "COUT", "!A&B", kPos},
                       {"A", "SUM", "!B&!CIN", kPos},    {"A", "SUM", "B&!CIN", kNeg},
                       {"A", "SUM", "!B&CIN", kNeg},     {"A", "SUM", "B&CIN", kPos},
                       {"B", "SUM", "!A&!CIN", kPos},    {"B", "SUM", "A&!CIN", kNeg},
                       {"B", "SUM", "!A&CIN", kNeg},     {"B", "SUM", "A&CIN", kPos},
                       {"CIN", "SUM", "!A&!B", kPos},    {"CIN", "SUM", "A&!B", kNeg},
                       {"CIN", "SUM", "!A&B", kNeg},     {"CIN", "SUM", "A&B", kPos}});
}

TEST(LogicArcs, O311ai) {
  expect_arcs("o311ai_4", {{"A1", "Y", "!A2&!A3&B1&C1", kNeg},
                           {"A2", "Y", "!A1&!A3&B1&C1", kNeg},
                           {"A3", "Y", "!A1&!A2&B1&C1", kNeg},
                           {"B1", "Y", "A1&!A2&!A3&C1", kNeg},
                           {"B1", "Y", "!A1&A2&!A3&C1", kNeg},
                           {"B1", "Y", "A1&A2&!A3&C1", kNeg},
                           {"B1", "Y", "!A1&!A2&A3&C1", kNeg},
                           {"B1", "Y", "A1&!A2&A3&C1", kNeg},
                           {"B1", "Y", "!A1&A2&A3&C1", kNeg},
                           {"B1", "Y", "A1&A2&A3&C1", kNeg},
                           {"C1", "Y", "A1&!A2&!A3&B1", kNeg},
                           {"C1", "Y", "!A1&A2&!A3&B1", kNeg},
                           {"C1", "Y", "A1&A2&!A3&B1", kNeg},
                           {"C1", "Y", "!A1&!A2&A3&B1", kNeg},
                           {"C1", "Y", "A1&!A2&A3&B1", kNeg},
                           {"C1", "Y", "!A1&A2&A3&B1", kNeg},
                           {"C1", "Y", "A1&A2&A3&B1", kNeg}});
}

TEST(LogicArcs, Einvn) {
  expect_arcs("einvn_8", {{"A", "Z", "!TE_B", kNeg},
                          {"TE_B", "Z", "!A", kNeg, "three_state_enable"},
                          {"TE_B", "Z", "A", kNeg, "three_state_enable"},
                          {"TE_B", "Z", "!A", kPos, "three_state_disable"},
                          {"TE_B", "Z", "A", kPos, "three_state_disable"}});
}

TEST(LogicArcs, Xnor3) {
  expect_arcs("xnor3_1", {{"A", "X", "!B&!C", kNeg}, {"A", "X", "B&!C", kPos},
                          {"A", "X", "!B&C", kPos},  {"A", "X", "B&C", kNeg},
                          {"B", "X", "!A&!C", kNeg}, {"B", "X", "A&!C", kPos},
                          {"B", "X", "!A&C", kPos},  {"B", "X", "A&C", kNeg},
                          {"C", "X", "!A&!B", kNeg}, {"C", "X", "A&!B", kPos},
                          {"C", "X", "!A&B", kPos},  {"C", "X", "A&B", kNeg}});
}

// basis cells for Yosys mapping: one arc a pin, the other input sensitising
TEST(LogicArcs, BasisCells) {
  expect_arcs("inv_1", {{"A", "Y", "", kNeg}});
  expect_arcs("buf_1", {{"A", "X", "", kPos}});
  expect_arcs("nand2_1", {{"A", "Y", "B", kNeg}, {"B", "Y", "A", kNeg}});
  expect_arcs("nor2_1", {{"A", "Y", "!B", kNeg}, {"B", "Y", "!A", kNeg}});
}

TEST(LogicFunctions, BasisCells) {
  const std::map<std::string, std::pair<std::string, std::string>> expected{
      {"inv_1", {"Y", "!A"}},
      {"buf_1", {"X", "A"}},
      {"nand2_1", {"Y", "!A | !B"}},
      {"nor2_1", {"Y", "(!A&!B)"}}};
  for (const auto& [name, output] : expected) {
    const Discovery discovery = discover(read_netlist(cell_path(name)));
    ASSERT_EQ(discovery.outputs.size(), 1u) << name;
    EXPECT_EQ(discovery.outputs[0].name, output.first) << name;
    EXPECT_EQ(discovery.outputs[0].function, output.second) << name;
    EXPECT_TRUE(discovery.outputs[0].three_state.empty()) << name;
  }
}

TEST(LogicArcs, ConditionText) {
  const Assignment side{{"A1", 0}, {"S", 1}};
  EXPECT_EQ(when_text(side), "!A1&S");
  EXPECT_EQ(sdf_text(side), "A1 == 1'b0 && S == 1'b1");
  EXPECT_EQ(when_text({}), "");
}

// ----------------------------------------------------------------------------
// Blocking state
// ----------------------------------------------------------------------------
TEST(LogicBlocking, LowestDrivenVector) {
  // lower vector wins, in both orders
  EXPECT_EQ(pick_blocking({{5, true}, {3, true}})->vector, 3u);
  EXPECT_EQ(pick_blocking({{3, true}, {5, true}})->vector, 3u);

  // a driven state beats a lower high-impedance one, in both orders
  EXPECT_EQ(pick_blocking({{2, false}, {6, true}})->vector, 6u);
  EXPECT_EQ(pick_blocking({{6, true}, {2, false}})->vector, 6u);

  // high impedance only: lowest of them
  const auto disabling = pick_blocking({{4, false}, {1, false}});
  ASSERT_TRUE(disabling);
  EXPECT_EQ(disabling->vector, 1u);
  EXPECT_FALSE(disabling->driven);
  EXPECT_EQ(pick_blocking({{1, false}, {4, false}})->vector, 1u);

  EXPECT_FALSE(pick_blocking({}));
}

TEST(LogicBlocking, CellStates) {
  const Discovery mux = discover(read_netlist(cell_path("mux2i_2")));
  // A0 is blocked by S=1 at A1=0, the lowest vector that holds Y
  EXPECT_EQ(*mux.arcs[0].blocking, (Assignment{{"A1", 0}, {"S", 1}}));
  EXPECT_FALSE(mux.arcs[0].blocking_disables);
  EXPECT_EQ(*mux.arcs[4].blocking, (Assignment{{"A0", 0}, {"A1", 0}}));

  const Discovery einvn = discover(read_netlist(cell_path("einvn_8")));
  EXPECT_EQ(*einvn.arcs[0].blocking, (Assignment{{"TE_B", 1}}));
  EXPECT_TRUE(einvn.arcs[0].blocking_disables);
  EXPECT_FALSE(einvn.arcs[0].hold_input);
  for (size_t i = 1; i < einvn.arcs.size(); ++i) {
    EXPECT_FALSE(einvn.arcs[i].blocking) << i;
    EXPECT_TRUE(einvn.arcs[i].hold_input) << i;
  }

  const Discovery inverter = discover(read_netlist(kRoot + "/tests/cases/netlists/inverter.spice"));
  ASSERT_EQ(inverter.arcs.size(), 1u);
  EXPECT_FALSE(inverter.arcs[0].blocking);
  EXPECT_TRUE(inverter.arcs[0].hold_input);
  EXPECT_EQ(inverter.arcs[0].when, "");
  EXPECT_EQ(inverter.outputs[0].function, "!A");
}

TEST(LogicBlocking, StateReallyBlocks) {
  for (const std::string& name : kCells) {
    const Discovery discovery = discover(read_netlist(cell_path(name)));
    std::map<std::string, size_t> input_bit;
    for (size_t i = 0; i < discovery.inputs.size(); ++i) input_bit[discovery.inputs[i]] = i;
    std::map<std::string, std::string> truth;
    for (const auto& output : discovery.outputs) truth[output.name] = output.truth;

    for (const Arc& arc : discovery.arcs) {
      if (!arc.blocking) continue;
      unsigned vector = 0;
      for (const auto& [input, value] : *arc.blocking)
        if (value) vector |= 1u << input_bit[input];
      const unsigned toggle = 1u << input_bit[arc.related_pin];
      const char low = truth[arc.pin][vector];
      const char high = truth[arc.pin][vector | toggle];
      EXPECT_EQ(low, high) << name << " " << arc.name;
      EXPECT_EQ(low == 'Z', arc.blocking_disables) << name << " " << arc.name;
    }
  }
}

// ----------------------------------------------------------------------------
// Arc file
// ----------------------------------------------------------------------------
TEST(LogicJson, Schema) {
  const Netlist netlist = read_netlist(cell_path("einvn_8"));
  const nlohmann::json json = to_json(discover(netlist), netlist);
  EXPECT_EQ(json["cell"], "sky130_fd_sc_hd__einvn_8");
  EXPECT_EQ(json["netlist"], cell_path("einvn_8"));
  EXPECT_EQ(json["inputs"], nlohmann::json({"A", "TE_B"}));
  EXPECT_EQ(json["ports"][0], nlohmann::json({{"name", "VGND"}, {"role", "ground"}}));
  EXPECT_EQ(json["outputs"][0]["truth"], "10ZZ");
  EXPECT_EQ(json["outputs"][0]["three_state"], "TE_B");
  EXPECT_EQ(json["cccs"].size(), 2u);

  const auto& a = json["arcs"][0];
  EXPECT_EQ(a["name"], "A_Z_0");
  EXPECT_EQ(a["sdf_cond"], "TE_B == 1'b0");
  EXPECT_EQ(a["side"], nlohmann::json({{"TE_B", 0}}));
  EXPECT_EQ(a["blocking"], nlohmann::json({{"TE_B", 1}}));
  EXPECT_EQ(a["blocking_disables"], true);
  EXPECT_EQ(a["output_edge"], nlohmann::json({{"rise", "fall"}, {"fall", "rise"}}));

  // enabling at A=0 drives Z high, disabling at A=0 leaves the high level
  const auto& enable = json["arcs"][1];
  EXPECT_EQ(enable["name"], "TE_B_Z_0");
  EXPECT_EQ(enable["timing_type"], "three_state_enable");
  EXPECT_TRUE(enable["blocking"].is_null());
  EXPECT_EQ(enable["hold_input"], true);
  EXPECT_EQ(enable["output_edge"], nlohmann::json({{"fall", "rise"}}));
  const auto& disable = json["arcs"][3];
  EXPECT_EQ(disable["timing_type"], "three_state_disable");
  EXPECT_EQ(disable["when"], "!A");
  EXPECT_EQ(disable["output_edge"], nlohmann::json({{"rise", "fall"}}));
  EXPECT_EQ(json["arcs"][4]["output_edge"], nlohmann::json({{"rise", "rise"}}));
}

TEST(LogicJson, CdlMatchesExtracted) {
  const Netlist cdl = read_netlist(kRoot + "/tests/fixtures/cdl/sky130_fd_sc_hd__einvn_8.cdl");
  const Netlist extracted = read_netlist(cell_path("einvn_8"));
  const Discovery from_cdl = discover(cdl);
  const Discovery from_ext = discover(extracted);
  EXPECT_EQ(from_cdl.outputs[0].truth, from_ext.outputs[0].truth);
  ASSERT_EQ(from_cdl.arcs.size(), from_ext.arcs.size());
  for (size_t i = 0; i < from_cdl.arcs.size(); ++i) {
    EXPECT_EQ(from_cdl.arcs[i].name, from_ext.arcs[i].name);
    EXPECT_EQ(from_cdl.arcs[i].when, from_ext.arcs[i].when);
  }
}

TEST(LogicJson, SixCellsUnderBudget) {
  const auto start = std::chrono::steady_clock::now();
  for (const std::string& name : kCells) {
    const Netlist netlist = read_netlist(cell_path(name));
    to_json(discover(netlist), netlist).dump(2);
  }
  const double seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  EXPECT_LT(seconds, 0.5);
}

// ----------------------------------------------------------------------------
// Kit CDL cells
// ----------------------------------------------------------------------------
namespace {

Netlist kit_cell(const std::string& name) {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk || !*pdk) throw std::runtime_error("PDK_ROOT is not set");
  const std::string cdl =
      std::string(pdk) + "/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl";
  return read_netlist(cdl, "sky130_fd_sc_hd__" + name);
}

}  // namespace

// two inverter stages around one inner net
TEST(LogicKitCells, Buffers) {
  for (const std::string name : {"buf_1", "buf_2", "clkbuf_1"}) {
    const Discovery discovery = discover(kit_cell(name));
    EXPECT_EQ(discovery.inputs, std::vector<std::string>{"A"}) << name;
    ASSERT_EQ(discovery.outputs.size(), 1u) << name;
    EXPECT_EQ(discovery.outputs[0].name, "X") << name;
    EXPECT_EQ(discovery.outputs[0].truth, "01") << name;
    EXPECT_EQ(discovery.outputs[0].function, "A") << name;
    ASSERT_EQ(discovery.arcs.size(), 1u) << name;
    const Arc& arc = discovery.arcs[0];
    EXPECT_EQ(arc.related_pin, "A") << name;
    EXPECT_EQ(arc.pin, "X") << name;
    EXPECT_EQ(arc.timing_type, "combinational") << name;
    EXPECT_EQ(arc.timing_sense, kPos) << name;
    EXPECT_EQ(arc.when, "") << name;
  }
}

TEST(LogicKitCells, LatchesAndFlopRefused) {
  const std::map<std::string, std::string> expected{
      {"dlxtp_1", "feedback nets M0, m1)"},
      {"dlxtn_1", "feedback nets M0, m1)"},
      {"dfxtp_1", "feedback nets M0, M1, S0, S1)"},
  };
  for (const auto& [name, nets] : expected) {
    const Netlist netlist = kit_cell(name);
    std::string message = "no error";
    try {
      discover(netlist);
    } catch (const LogicError& e) {
      message = e.what();
    }
    EXPECT_NE(message.find("sky130_fd_sc_hd__" + name + " stores state and is not supported yet"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find(nets), std::string::npos) << message;
    EXPECT_EQ(message.find("does not settle"), std::string::npos) << message;
  }
}

// inner inverters on the selects, special_nfet pass devices in mux4_2
TEST(LogicKitCells, InnerInvertersNotRefused) {
  const std::map<std::string, std::string> expected{
      {"mux4_2", "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)"},
      {"mux2_1", "(A0&!S) | (A1&S)"},
      {"and2_1", "(A&B)"},
  };
  for (const auto& [name, function] : expected) {
    const Discovery discovery = discover(kit_cell(name));
    ASSERT_EQ(discovery.outputs.size(), 1u) << name;
    EXPECT_EQ(discovery.outputs[0].function, function) << name;
  }
  EXPECT_EQ(discover(kit_cell("mux4_2")).arcs.size(), 64u);
}

TEST(LogicKitCells, RingKeepsSolverMessage) {
  const Netlist netlist = read_netlist(kRoot + "/tests/cases/netlists/ring.spice");
  std::string message = "no error";
  try {
    discover(netlist);
  } catch (const LogicError& e) {
    message = e.what();
  }
  EXPECT_NE(message.find("vector 1 does not settle output Y"), std::string::npos) << message;
}
