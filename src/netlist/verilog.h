// ----------------------------------------------------------------------------
// verilog.h : reader of mapped gate-level Verilog netlists
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace peel::netlist {

struct GateInstance {
  std::string                                      cell;
  std::string                                      name;
  std::vector<std::pair<std::string, std::string>> pins;   // pin, net in file order
  int                                              line = 0;

  // net on a pin, empty when the pin is not connected
  std::string net(const std::string& pin) const;
};

struct GateModule {
  std::string                        name;
  std::vector<std::string>           ports;
  std::map<std::string, std::string> directions;   // port -> input, output or inout
  std::vector<std::string>           wires;
  std::vector<GateInstance>          instances;

  const GateInstance* instance(const std::string& name) const;
};

// One module of scalar nets, named pin connections and no assign, as Yosys
// writes it with -noattr -noexpr. Anything else throws a ParseError naming
// the file and line.
GateModule read_gate_netlist(const std::filesystem::path& file);
GateModule parse_gate_netlist(const std::string& text, const std::string& source);

}  // namespace peel::netlist
