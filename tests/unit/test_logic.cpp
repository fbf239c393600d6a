// ----------------------------------------------------------------------------
// test_logic.cpp : port roles, CCCs and switch-level solving
// ----------------------------------------------------------------------------
#include <climits>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "logic/feedback.h"
#include "logic/roles.h"
#include "logic/solver.h"
#include "netlist/netlist.h"

using namespace peel::logic;
using peel::netlist::Netlist;
using peel::netlist::read_netlist;

namespace {

const std::string kRoot = PEEL_ROOT;
const std::string kCases = kRoot + "/tests/cases/netlists/";

Netlist cell(const std::string& name) {
  return read_netlist(kRoot + "/ext/sky130_fd_sc_hd__" + name + ".spice");
}

std::map<std::string, std::string> role_map(const std::vector<Port>& ports) {
  std::map<std::string, std::string> roles;
  for (const Port& port : ports) roles[port.name] = role_name(port.role);
  return roles;
}

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "no error";
}

// truth table of a Boolean over the inputs in order, bit i = inputs[i]
std::string table_of(int inputs, const std::function<bool(unsigned)>& function) {
  std::string table;
  for (unsigned v = 0; v < (1u << inputs); ++v) table += function(v) ? '1' : '0';
  return table;
}

bool bit(unsigned v, int i) { return (v >> i) & 1u; }

// n-input NAND with a series stack, as text
std::string nand_text(int inputs) {
  std::ostringstream text;
  text << ".subckt nand";
  for (int i = 0; i < inputs; ++i) text << " I" << i;
  text << " Y VGND VNB VPB VPWR\n";
  for (int i = 0; i < inputs; ++i) {
    const std::string upper = i == 0 ? "Y" : "s" + std::to_string(i);
    const std::string lower = i == inputs - 1 ? "VGND" : "s" + std::to_string(i + 1);
    text << "XN" << i << " " << upper << " I" << i << " " << lower
         << " VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
    text << "XP" << i << " Y I" << i << " VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
  }
  text << ".ends\n";
  return text.str();
}

Netlist parse(const std::string& text) {
  std::istringstream in(text);
  return peel::netlist::parse_netlist(in, "nand.spice");
}

}  // namespace

// ----------------------------------------------------------------------------
// Port roles
// ----------------------------------------------------------------------------
TEST(LogicRoles, SixCells) {
  const std::map<std::string, std::map<std::string, std::string>> expected{
      {"a2bb2o_1", {{"A1_N", "input"}, {"A2_N", "input"}, {"B1", "input"}, {"B2", "input"},
                    {"X", "output"}}},
      {"mux2i_2", {{"A0", "input"}, {"A1", "input"}, {"S", "input"}, {"Y", "output"}}},
      {"fa_1", {{"A", "input"}, {"B", "input"}, {"CIN", "input"}, {"COUT", "output"},
                {"SUM", "output"}}},
      {"o311ai_4", {{"A1", "input"}, {"A2", "input"}, {"A3", "input"}, {"B1", "input"},
                    {"C1", "input"}, {"Y", "output"}}},
      {"einvn_8", {{"A", "input"}, {"TE_B", "input"}, {"Z", "output"}}},
      {"xnor3_1", {{"A", "input"}, {"B", "input"}, {"C", "input"}, {"X", "output"}}},
  };
  for (const auto& [name, signals] : expected) {
    auto roles = signals;
    roles["VPWR"] = "power";
    roles["VGND"] = "ground";
    roles["VPB"] = "nwell_bias";
    roles["VNB"] = "substrate_bias";
    const Netlist netlist = cell(name);
    const std::vector<Port> ports = assign_roles(netlist);
    EXPECT_EQ(role_map(ports), roles) << name;

    // subckt order kept
    ASSERT_EQ(ports.size(), netlist.ports.size());
    for (size_t i = 0; i < ports.size(); ++i) EXPECT_EQ(ports[i].name, netlist.ports[i]);
  }
}

TEST(LogicRoles, PortOnNothingRejected) {
  const Netlist netlist = read_netlist(kCases + "no_role.spice");
  const std::string message = message_of([&] { assign_roles(netlist); });
  EXPECT_NE(message.find("port NC has no role"), std::string::npos) << message;
}

TEST(LogicRoles, PortWithTwoRolesRejected) {
  const Netlist netlist = read_netlist(kCases + "two_roles.spice");
  const std::string message = message_of([&] { assign_roles(netlist); });
  EXPECT_NE(message.find("port VPWR has 2 roles (nwell_bias, power)"), std::string::npos)
      << message;
}

// ----------------------------------------------------------------------------
// Channel-connected components
// ----------------------------------------------------------------------------
TEST(LogicCcc, Mux2i) {
  const Netlist netlist = cell("mux2i_2");
  const auto cccs = find_cccs(netlist, assign_roles(netlist));
  ASSERT_EQ(cccs.size(), 2u);

  auto names = [&](const std::vector<int>& nets) {
    std::vector<std::string> result;
    for (int net : nets) result.push_back(netlist.nets[net].name);
    return result;
  };
  const std::string inverted_s = "a_27_47.n0";
  EXPECT_EQ(cccs[0].devices.size(), 16u);
  EXPECT_EQ(names(cccs[0].inputs),
            (std::vector<std::string>{"A0", "A1", "S", inverted_s}));
  EXPECT_EQ(names(cccs[0].outputs), std::vector<std::string>{"Y"});
  EXPECT_EQ(cccs[1].devices.size(), 2u);
  EXPECT_EQ(names(cccs[1].inputs), std::vector<std::string>{"S"});
  EXPECT_EQ(names(cccs[1].outputs), std::vector<std::string>{inverted_s});
}

TEST(LogicCcc, CountsOnSixCells) {
  const std::map<std::string, size_t> expected{{"a2bb2o_1", 3}, {"mux2i_2", 2}, {"fa_1", 4},
                                               {"o311ai_4", 1}, {"einvn_8", 2}, {"xnor3_1", 4}};
  for (const auto& [name, count] : expected) {
    const Netlist netlist = cell(name);
    const auto cccs = find_cccs(netlist, assign_roles(netlist));
    EXPECT_EQ(cccs.size(), count) << name;
    size_t devices = 0;
    for (const Ccc& ccc : cccs) devices += ccc.devices.size();
    EXPECT_EQ(devices, netlist.devices.size()) << name;
  }
}

// ----------------------------------------------------------------------------
// Switch-level solving
// ----------------------------------------------------------------------------
struct CellTables {
  std::string cell;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> tables;
};

TEST(LogicSolver, SixCells) {
  const std::vector<CellTables> expected{
      {"a2bb2o_1", {"A1_N", "A2_N", "B1", "B2"}, {"X"}, {"1000100010001111"}},
      {"mux2i_2", {"A0", "A1", "S"}, {"Y"}, {"10101100"}},
      {"fa_1", {"A", "B", "CIN"}, {"COUT", "SUM"}, {"00010111", "01101001"}},
      {"o311ai_4", {"A1", "A2", "A3", "B1", "C1"}, {"Y"},
       {"11111111111111111111111110000000"}},
      {"einvn_8", {"A", "TE_B"}, {"Z"}, {"10ZZ"}},
      {"xnor3_1", {"A", "B", "C"}, {"X"}, {"10010110"}},
  };
  for (const CellTables& entry : expected) {
    const Netlist netlist = cell(entry.cell);
    const Solver solver(netlist, assign_roles(netlist));
    EXPECT_EQ(solver.inputs(), entry.inputs) << entry.cell;
    EXPECT_EQ(solver.outputs(), entry.outputs) << entry.cell;
    EXPECT_EQ(solver.truth_tables(), entry.tables) << entry.cell;
  }
}

TEST(LogicSolver, TablesMatchKitFunctions) {
  // a2bb2o_1: X = B1&B2 | !A1_N&!A2_N, inputs A1_N A2_N B1 B2
  EXPECT_EQ(table_of(4, [](unsigned v) {
              return (bit(v, 2) && bit(v, 3)) || (!bit(v, 0) && !bit(v, 1));
            }),
            "1000100010001111");
  // mux2i_2: Y = !(S ? A1 : A0), inputs A0 A1 S
  EXPECT_EQ(table_of(3, [](unsigned v) { return !(bit(v, 2) ? bit(v, 1) : bit(v, 0)); }),
            "10101100");
  // fa_1: COUT majority, SUM parity, inputs A B CIN
  EXPECT_EQ(table_of(3, [](unsigned v) {
              return bit(v, 0) + bit(v, 1) + bit(v, 2) >= 2;
            }),
            "00010111");
  EXPECT_EQ(table_of(3, [](unsigned v) { return bit(v, 0) ^ bit(v, 1) ^ bit(v, 2); }),
            "01101001");
  // o311ai_4: Y = !((A1|A2|A3)&B1&C1), inputs A1 A2 A3 B1 C1
  EXPECT_EQ(table_of(5, [](unsigned v) {
              return !((bit(v, 0) || bit(v, 1) || bit(v, 2)) && bit(v, 3) && bit(v, 4));
            }),
            "11111111111111111111111110000000");
  // xnor3_1: X = !(A^B^C)
  EXPECT_EQ(table_of(3, [](unsigned v) { return !(bit(v, 0) ^ bit(v, 1) ^ bit(v, 2)); }),
            "10010110");
}

TEST(LogicSolver, InnerNetsOfXnor3Settle) {
  const Netlist netlist = cell("xnor3_1");
  const Solver solver(netlist, assign_roles(netlist));
  for (unsigned v = 0; v < 8; ++v) {
    const std::vector<char> nets = solver.solve_nets(v);
    for (size_t net = 0; net < nets.size(); ++net) {
      if (!netlist.nets[net].ports.empty()) continue;
      EXPECT_TRUE(nets[net] == kZero || nets[net] == kOne)
          << netlist.nets[net].name << " at vector " << v << " is " << nets[net];
    }
  }
}

TEST(LogicSolver, FloatingOutputIsHighImpedance) {
  const Netlist netlist = cell("einvn_8");
  const Solver solver(netlist, assign_roles(netlist));
  EXPECT_EQ(solver.solve(2), "Z");
  EXPECT_EQ(solver.solve(3), "Z");
  EXPECT_EQ(solver.solve(0), "1");
}

TEST(LogicSolver, RingDoesNotSettle) {
  const Netlist netlist = read_netlist(kCases + "ring.spice");
  const Solver solver(netlist, assign_roles(netlist));
  EXPECT_EQ(solver.solve(0), "1");
  const std::string message = message_of([&] { solver.solve(1); });
  EXPECT_NE(message.find("vector 1 does not settle output Y"), std::string::npos) << message;
  EXPECT_NE(message_of([&] { solver.truth_tables(); }).find("does not settle"),
            std::string::npos);
}

TEST(LogicSolver, ConflictOnOutputRejected) {
  const Netlist netlist = read_netlist(kCases + "short.spice");
  const Solver solver(netlist, assign_roles(netlist));
  EXPECT_EQ(solver.solve(0), "1");
  EXPECT_EQ(solver.solve(2), "Z");
  const std::string message = message_of([&] { solver.solve(1); });
  EXPECT_NE(message.find("vector 1 drives output Y to both rails"), std::string::npos)
      << message;
}

TEST(LogicSolver, EightInputsSolvedNineRejected) {
  const Netlist eight = parse(nand_text(8));
  const Solver solver(eight, assign_roles(eight));
  const auto tables = solver.truth_tables();
  ASSERT_EQ(tables.size(), 1u);
  EXPECT_EQ(tables[0], std::string(255, '1') + "0");

  const Netlist nine = parse(nand_text(9));
  const auto ports = assign_roles(nine);
  const std::string message = message_of([&] { Solver too_many(nine, ports); });
  EXPECT_NE(message.find("9 inputs, at most 8"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// Sweep limit
// ----------------------------------------------------------------------------
namespace {

// inverter chain from A through the named nets, each a stage output
std::string chain_text(const std::vector<std::string>& stages, const std::string& ports) {
  std::ostringstream text;
  text << ".subckt chain A " << ports << " VGND VNB VPB VPWR\n";
  std::string in = "A";
  for (size_t i = 0; i < stages.size(); ++i) {
    text << "XN" << i << " " << stages[i] << " " << in
         << " VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
    text << "XP" << i << " " << stages[i] << " " << in
         << " VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
    in = stages[i];
  }
  text << ".ends\n";
  return text.str();
}

}  // namespace

TEST(LogicSolver, SweepLimitFormula) {
  EXPECT_EQ(max_sweeps(0), 2);
  EXPECT_EQ(max_sweeps(1), 3);
  EXPECT_EQ(max_sweeps(2), 5);
  EXPECT_EQ(max_sweeps(29), (1 << 29) + 1);
  EXPECT_EQ(max_sweeps(30), INT_MAX);
  EXPECT_EQ(max_sweeps(200), INT_MAX);
}

// A buffer needs one sweep per stage and one to confirm, exactly 2^1 + 1.
TEST(LogicSolver, OneInnerNetSettlesAtLimit) {
  const Netlist netlist = parse(chain_text({"mid", "Y"}, "Y"));
  const Solver solver(netlist, assign_roles(netlist));
  EXPECT_EQ(solver.sweep_limit(), 3);
  EXPECT_EQ(solver.truth_tables(), std::vector<std::string>{"01"});
}

// Output ports are not inner nets, so a chain through them runs one sweep
// past the limit.
TEST(LogicSolver, OneSweepPastLimitFails) {
  const Netlist buffered = parse(chain_text({"mid", "Y", "Z"}, "Y Z"));
  const Solver with_inner(buffered, assign_roles(buffered));
  EXPECT_EQ(with_inner.sweep_limit(), 3);
  std::string message = message_of([&] { with_inner.solve(0); });
  EXPECT_NE(message.find("vector 0 does not settle in 3 sweeps"), std::string::npos) << message;

  const Netlist direct = parse(chain_text({"Y", "Z"}, "Y Z"));
  const Solver without_inner(direct, assign_roles(direct));
  EXPECT_EQ(without_inner.sweep_limit(), 2);
  message = message_of([&] { without_inner.solve(1); });
  EXPECT_NE(message.find("vector 1 does not settle in 2 sweeps"), std::string::npos) << message;

  // one stage fewer settles
  const Netlist shorter = parse(chain_text({"Y"}, "Y"));
  EXPECT_EQ(Solver(shorter, assign_roles(shorter)).truth_tables(),
            std::vector<std::string>{"10"});
}

// ----------------------------------------------------------------------------
// Feedback loops and stored state
// ----------------------------------------------------------------------------
namespace {

std::vector<std::vector<std::string>> loop_names(const Netlist& netlist) {
  std::vector<std::vector<std::string>> names;
  for (const auto& loop : feedback_loops(netlist, find_cccs(netlist, assign_roles(netlist)))) {
    names.emplace_back();
    for (int net : loop) names.back().push_back(netlist.nets[net].name);
  }
  return names;
}

}  // namespace

// The pass-gate stage of xnor3_1 gates its own CCC with the inner XOR net.
// That loop holds no state, and every vector settles without looking at it.
TEST(LogicFeedback, SixCellLoops) {
  const std::map<std::string, std::vector<std::vector<std::string>>> expected{
      {"a2bb2o_1", {}}, {"mux2i_2", {}}, {"fa_1", {}}, {"o311ai_4", {}}, {"einvn_8", {}},
      {"xnor3_1", {{"a_841_297.n0"}}},
  };
  for (const auto& [name, loops] : expected) {
    const Netlist netlist = cell(name);
    EXPECT_EQ(loop_names(netlist), loops) << name;
    EXPECT_EQ(Solver(netlist, assign_roles(netlist)).feedback_nets().size(),
              loops.empty() ? 0u : 1u)
        << name;
  }
}

// The ring is a loop that never holds a level, so it keeps the solver's message.
TEST(LogicFeedback, RingIsALoopWithoutState) {
  const Netlist netlist = read_netlist(kCases + "ring.spice");
  EXPECT_EQ(loop_names(netlist),
            (std::vector<std::vector<std::string>>{{"Y", "a", "b"}}));
  const Solver solver(netlist, assign_roles(netlist));
  const std::string message = message_of([&] { solver.solve(1); });
  EXPECT_NE(message.find("vector 1 does not settle output Y"), std::string::npos) << message;
  EXPECT_EQ(message.find("stores state"), std::string::npos) << message;
}

TEST(LogicFeedback, NandLatchStoresState) {
  const Netlist netlist = read_netlist(kCases + "nand_latch.spice");
  EXPECT_EQ(loop_names(netlist), (std::vector<std::vector<std::string>>{{"Q", "Q_N"}}));

  // inputs R_N S_N; both high holds the last state
  const Solver solver(netlist, assign_roles(netlist));
  EXPECT_EQ(solver.outputs(), (std::vector<std::string>{"Q", "Q_N"}));
  EXPECT_EQ(solver.solve(0), "11");
  EXPECT_EQ(solver.solve(1), "10");
  EXPECT_EQ(solver.solve(2), "01");
  const std::string message = message_of([&] { solver.solve(3); });
  EXPECT_NE(message.find("nand_latch stores state and is not supported yet"), std::string::npos)
      << message;
  EXPECT_NE(message.find("vector 3 settles only through feedback nets Q, Q_N)"),
            std::string::npos)
      << message;
}
