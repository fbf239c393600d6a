// ----------------------------------------------------------------------------
// arcs_file.h : discovered cell and arcs, as read back
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace peel::charz {

struct PortInfo {
  std::string name;
  std::string role;    // power ground nwell_bias substrate_bias input output
};

struct OutputInfo {
  std::string name;
  std::string function;
  std::string three_state;
  std::string truth;
};

struct ArcInfo {
  std::string name;
  std::string related_pin;
  std::string pin;
  std::string timing_type;
  std::string timing_sense;
  std::string when;
  std::string sdf_cond;
  std::map<std::string, int>                side;
  std::optional<std::map<std::string, int>> blocking;
  bool        blocking_disables = false;
  bool        hold_input        = false;
  std::string output_on_rise;    // output edge for a rising related pin
  std::string output_on_fall;
};

struct CellInfo {
  std::string              cell;
  std::string              netlist;
  std::vector<PortInfo>    ports;
  std::vector<std::string> inputs;
  std::vector<OutputInfo>  outputs;
  std::vector<ArcInfo>     arcs;

  std::string role_of(const std::string& port) const;
  const OutputInfo& output(const std::string& name) const;
};

// throws naming the file and the missing or malformed item
CellInfo read_cell_info(const std::filesystem::path& path);

}  // namespace peel::charz
