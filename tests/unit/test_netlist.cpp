// ----------------------------------------------------------------------------
// test_netlist.cpp : netlist reader and net merging
// ----------------------------------------------------------------------------
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "netlist/netlist.h"

using namespace peel::netlist;

namespace {

const std::string kRoot = PEEL_ROOT;
const std::string kCases = kRoot + "/tests/cases/netlists/";

std::string kit_cdl() {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk || !*pdk) throw std::runtime_error("PDK_ROOT is not set");
  return std::string(pdk) +
         "/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl";
}

// message of the ParseError thrown by reading path
std::string error_of(const std::string& path) {
  try {
    read_netlist(path);
  } catch (const ParseError& e) {
    return e.what();
  }
  return "no error";
}

std::string error_of_text(const std::string& text, const std::string& cell = "") {
  std::istringstream in(text);
  try {
    parse_netlist(in, "inline.spice", cell);
  } catch (const ParseError& e) {
    return e.what();
  }
  return "no error";
}

}  // namespace

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------
TEST(NetlistReader, GarbledValueNamesLine) {
  const std::string message = error_of(kCases + "garbled_value.spice");
  EXPECT_NE(message.find("garbled_value.spice:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("R0"), std::string::npos) << message;
}

TEST(NetlistReader, UnknownCardNamesLine) {
  const std::string message = error_of(kCases + "unknown_card.spice");
  EXPECT_NE(message.find("unknown_card.spice:6:"), std::string::npos) << message;
  EXPECT_NE(message.find("unknown card Q1"), std::string::npos) << message;
}

TEST(NetlistReader, MissingTerminalNamesLine) {
  const std::string message = error_of(kCases + "missing_terminal.spice");
  EXPECT_NE(message.find("missing_terminal.spice:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("missing terminal"), std::string::npos) << message;
}

TEST(NetlistReader, UnknownModelNamesLine) {
  const std::string message = error_of(kCases + "unknown_model.spice");
  EXPECT_NE(message.find("unknown_model.spice:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("neither nfet nor pfet"), std::string::npos) << message;
}

TEST(NetlistReader, ExtraTerminalRejected) {
  const std::string text =
      ".subckt x A Y G B\n"
      "X0 Y A G B B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
      ".ends\n";
  EXPECT_NE(error_of_text(text).find("inline.spice:2:"), std::string::npos);
}

TEST(NetlistReader, StructureErrors) {
  EXPECT_NE(error_of_text("* nothing\n").find("inline.spice:1: no .subckt"), std::string::npos);
  EXPECT_NE(error_of_text(".subckt x A\n").find("inline.spice:1: .subckt without .ends"),
            std::string::npos);
  EXPECT_NE(error_of_text("+ w=1\n").find("inline.spice:1: continuation"), std::string::npos);
  EXPECT_NE(error_of_text(".subckt x A\nR0 A\n.ends\n").find("inline.spice:2:"),
            std::string::npos);
  EXPECT_NE(error_of_text(".subckt x A\n.ends\n.subckt y A\n.ends\n").find("inline.spice:3:"),
            std::string::npos);
  EXPECT_NE(error_of_text(".subckt x A\n.ends\n", "y").find("no .subckt y"), std::string::npos);
  EXPECT_NE(error_of_text(".subckt x A\n.include other.spice\n.ends\n").find("inline.spice:2:"),
            std::string::npos);
  EXPECT_NE(error_of("/nonexistent/nokit.spice").find("cannot open"), std::string::npos);
}

TEST(NetlistReader, SpiceNumbers) {
  double value = 0.0;
  ASSERT_TRUE(parse_spice_number("0.10971f", value));
  EXPECT_DOUBLE_EQ(value, 0.10971e-15);
  ASSERT_TRUE(parse_spice_number("2.5Meg", value));
  EXPECT_DOUBLE_EQ(value, 2.5e6);
  ASSERT_TRUE(parse_spice_number("301.7", value));
  EXPECT_DOUBLE_EQ(value, 301.7);
  EXPECT_FALSE(parse_spice_number("12.x4", value));
  EXPECT_FALSE(parse_spice_number("", value));
  EXPECT_FALSE(parse_spice_number("f", value));
}

// ----------------------------------------------------------------------------
// Merging
// ----------------------------------------------------------------------------
TEST(UnionFind, JoinsAndFinds) {
  UnionFind sets(5);
  EXPECT_TRUE(sets.join(0, 3));
  EXPECT_TRUE(sets.join(3, 4));
  EXPECT_FALSE(sets.join(4, 0));
  EXPECT_EQ(sets.find(0), sets.find(4));
  EXPECT_NE(sets.find(1), sets.find(0));
  EXPECT_NE(sets.find(1), sets.find(2));
  EXPECT_EQ(sets.add(), 5);
  EXPECT_NE(sets.find(5), sets.find(0));
}

TEST(NetlistReader, MergesByResistorsNotNames) {
  const Netlist netlist = read_netlist(kCases + "merge.spice");
  EXPECT_EQ(netlist.cell, "merge");

  // Y, zz, drain_side, q.t1 and Y.n7 are one net named by its port
  const int y = netlist.find_net("Y");
  ASSERT_GE(y, 0);
  for (const char* piece : {"drain_side", "zz", "q.t1", "Y.n7"})
    EXPECT_EQ(netlist.piece_net[netlist.find_piece(piece)], y) << piece;
  EXPECT_EQ(netlist.piece_net[netlist.find_piece("in_far")], netlist.find_net("A"));
  EXPECT_EQ(netlist.devices[0].nets[drain], y);
  EXPECT_EQ(netlist.devices[1].nets[gate], netlist.find_net("A"));

  // inner net takes the shortest piece name
  const int mid = netlist.find_net("mb");
  ASSERT_GE(mid, 0);
  EXPECT_EQ(netlist.nets[mid].pieces.size(), 4u);
  EXPECT_EQ(netlist.devices[2].nets[drain], mid);
  EXPECT_EQ(netlist.devices[3].nets[drain], mid);

  // raw pieces and elements stay available
  EXPECT_EQ(netlist.resistors.size(), 9u);
  EXPECT_EQ(netlist.capacitors.size(), 1u);
  EXPECT_DOUBLE_EQ(netlist.capacitors[0].value, 1e-15);
  EXPECT_EQ(netlist.nets.size(), 7u);
}

TEST(NetlistReader, RepresentativePick) {
  // shorter wins, in both orders
  EXPECT_TRUE(representative_before("a.n0", "a.t10"));
  EXPECT_FALSE(representative_before("a.t10", "a.n0"));

  // equal length goes alphabetical, in both orders
  EXPECT_TRUE(representative_before("a.n1", "a.t0"));
  EXPECT_FALSE(representative_before("a.t0", "a.n1"));
  EXPECT_FALSE(representative_before("a.t0", "a.t0"));
}

TEST(NetlistReader, ExtractedCell) {
  const Netlist netlist = read_netlist(kRoot + "/ext/sky130_fd_sc_hd__mux2i_2.spice");
  EXPECT_EQ(netlist.cell, "sky130_fd_sc_hd__mux2i_2");
  const std::vector<std::string> ports{"VNB", "VPB", "VPWR", "VGND", "S", "A0", "A1", "Y"};
  EXPECT_EQ(netlist.ports, ports);
  EXPECT_EQ(netlist.devices.size(), 18u);

  // every Y piece is on the Y net
  const int y = netlist.find_net("Y");
  for (size_t p = 0; p < netlist.pieces.size(); ++p) {
    if (netlist.pieces[p].rfind("Y.", 0) != 0) continue;
    EXPECT_EQ(netlist.piece_net[p], y) << netlist.pieces[p];
  }

  // 8 ports plus the S inverter output and four stack nodes
  EXPECT_EQ(netlist.nets.size(), 13u);
  const Device& first = netlist.devices.front();
  EXPECT_EQ(first.name, "X0");
  EXPECT_EQ(first.channel, Channel::n);
  EXPECT_DOUBLE_EQ(first.width, 0.65);
  EXPECT_DOUBLE_EQ(first.length, 0.15);
  EXPECT_EQ(first.line, 4);
}

// ----------------------------------------------------------------------------
// CDL
// ----------------------------------------------------------------------------
TEST(NetlistReader, KitCdlExcerpt) {
  const Netlist netlist =
      read_netlist(kRoot + "/tests/fixtures/cdl/sky130_fd_sc_hd__einvn_8.cdl");
  EXPECT_EQ(netlist.cell, "sky130_fd_sc_hd__einvn_8");
  const std::vector<std::string> ports{"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
  EXPECT_EQ(netlist.ports, ports);
  ASSERT_EQ(netlist.devices.size(), 6u);

  const Device& mp0 = netlist.devices[3];
  EXPECT_EQ(mp0.name, "MMP0");
  EXPECT_EQ(mp0.model, "pfet_01v8_hvt");
  EXPECT_EQ(mp0.channel, Channel::p);
  EXPECT_DOUBLE_EQ(mp0.width, 0.94);
  EXPECT_DOUBLE_EQ(mp0.multiplier, 8.0);
  EXPECT_EQ(netlist.nets[mp0.nets[drain]].name, "VPWR");
  EXPECT_EQ(netlist.nets[mp0.nets[source]].name, "sndTEB");
  EXPECT_EQ(netlist.devices[0].channel, Channel::n);
  EXPECT_TRUE(netlist.resistors.empty());
}

TEST(NetlistReader, KitCdlLibraryByName) {
  const Netlist netlist = read_netlist(kit_cdl(), "sky130_fd_sc_hd__einvn_8");
  const Netlist excerpt =
      read_netlist(kRoot + "/tests/fixtures/cdl/sky130_fd_sc_hd__einvn_8.cdl");
  EXPECT_EQ(netlist.ports, excerpt.ports);
  ASSERT_EQ(netlist.devices.size(), excerpt.devices.size());
  for (size_t d = 0; d < netlist.devices.size(); ++d) {
    EXPECT_EQ(netlist.devices[d].name, excerpt.devices[d].name);
    EXPECT_EQ(netlist.devices[d].nets, excerpt.devices[d].nets);
  }

  // the whole library has many subcircuits, so a name is required
  EXPECT_NE(error_of(kit_cdl()).find("second subcircuit"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Cut and damaged device cards
// ----------------------------------------------------------------------------
TEST(NetlistReader, CardCutAfterModelNamesLine) {
  const std::string message = error_of(kCases + "cut_after_model.spice");
  EXPECT_NE(message.find("cut_after_model.spice:4:"), std::string::npos) << message;
  EXPECT_NE(message.find("device X1 gives no w or l"), std::string::npos) << message;
}

TEST(NetlistReader, LengthMissingNamesLine) {
  const std::string message = error_of(kCases + "no_length.spice");
  EXPECT_NE(message.find("no_length.spice:3:"), std::string::npos) << message;
  EXPECT_NE(message.find("device X0 gives no l"), std::string::npos) << message;
}

// The empty pd= sits on continuation line 6, and the error names line 5,
// where the card starts.
TEST(NetlistReader, EmptyValueNamesCardLine) {
  const std::string message = error_of(kCases + "empty_value.spice");
  EXPECT_NE(message.find("empty_value.spice:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("device MMIP1 has no value for pd"), std::string::npos) << message;
}

TEST(NetlistReader, ZeroWidthNamesLine) {
  const std::string message = error_of(kCases + "zero_width.spice");
  EXPECT_NE(message.find("zero_width.spice:4:"), std::string::npos) << message;
  EXPECT_NE(message.find("device X1 has w=0"), std::string::npos) << message;
}

TEST(NetlistReader, DamagedParametersNameLine) {
  auto card = [](const std::string& line) {
    return ".subckt x A Y VGND VNB VPB VPWR\n"
           "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n" +
           line + "\n.ends\n";
  };
  const std::string device = "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ";

  // one line cut inside its parameters
  std::string message = error_of_text(card(device + "w=1 l=0.15 ad=0.26 pd="));
  EXPECT_NE(message.find("inline.spice:3: device X1 has no value for pd"), std::string::npos)
      << message;

  // negative length, width only, a bare word, a value with no name
  message = error_of_text(card(device + "w=1 l=-0.15"));
  EXPECT_NE(message.find("inline.spice:3: device X1 has l=-0.15, sizes must be positive"),
            std::string::npos)
      << message;
  message = error_of_text(card(device + "w=1"));
  EXPECT_NE(message.find("inline.spice:3: device X1 gives no l"), std::string::npos) << message;
  message = error_of_text(card(device + "w=1 l=0.15 pd"));
  EXPECT_NE(message.find("inline.spice:3: device X1 has pd among its parameters"),
            std::string::npos)
      << message;
  message = error_of_text(card(device + "w=1 l=0.15 =0.26"));
  EXPECT_NE(message.find("inline.spice:3: device X1 has a parameter without a name"),
            std::string::npos)
      << message;

  // words in unused parameters stay allowed
  std::istringstream in(card(device + "w=1 l=0.15 topography=normal sa=0.265"));
  const Netlist netlist = parse_netlist(in, "inline.spice");
  ASSERT_EQ(netlist.devices.size(), 2u);
  EXPECT_DOUBLE_EQ(netlist.devices[1].width, 1.0);
}

// ----------------------------------------------------------------------------
// Special latch devices
// ----------------------------------------------------------------------------
TEST(NetlistReader, SpecialModelsReadAsNAndP) {
  const Netlist netlist = read_netlist(kCases + "special_models.spice");
  ASSERT_EQ(netlist.devices.size(), 4u);
  EXPECT_EQ(netlist.devices[0].model, "sky130_fd_pr__special_nfet_01v8");
  EXPECT_EQ(netlist.devices[0].channel, Channel::n);
  EXPECT_EQ(netlist.devices[1].model, "sky130_fd_pr__special_pfet_01v8_hvt");
  EXPECT_EQ(netlist.devices[1].channel, Channel::p);
  EXPECT_EQ(netlist.devices[2].channel, Channel::n);
  EXPECT_EQ(netlist.devices[3].channel, Channel::p);
  EXPECT_DOUBLE_EQ(netlist.devices[3].width, 0.36);

  // a special model that is neither stays refused
  const std::string message = error_of_text(
      ".subckt x A Y VGND VNB\n"
      "X0 Y A VGND VNB sky130_fd_pr__special_mimcap w=1 l=1\n"
      ".ends\n");
  EXPECT_NE(message.find("inline.spice:2:"), std::string::npos) << message;
  EXPECT_NE(message.find("neither nfet nor pfet"), std::string::npos) << message;
}

TEST(NetlistReader, KitCdlSpecialModels) {
  // dlrtp_1 holds the library's only special_pfet_01v8_hvt devices
  auto count = [](const Netlist& netlist, const std::string& model, Channel channel) {
    int found = 0;
    for (const Device& device : netlist.devices) {
      if (device.model != model) continue;
      EXPECT_EQ(device.channel, channel) << netlist.cell << " " << device.name;
      ++found;
    }
    return found;
  };
  const Netlist dlrtp = read_netlist(kit_cdl(), "sky130_fd_sc_hd__dlrtp_1");
  EXPECT_EQ(count(dlrtp, "special_pfet_01v8_hvt", Channel::p), 2);

  const Netlist dlxtp = read_netlist(kit_cdl(), "sky130_fd_sc_hd__dlxtp_1");
  EXPECT_EQ(dlxtp.devices.size(), 18u);
  EXPECT_EQ(count(dlxtp, "special_nfet_01v8", Channel::n), 3);
}
