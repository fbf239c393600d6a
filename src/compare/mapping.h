// ----------------------------------------------------------------------------
// mapping.h : Yosys mapping check on the written library
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace peel::compare {

namespace fs = std::filesystem;

struct MapSetup {
  std::string              corner;
  fs::path                 library;        // merged library of the corner
  fs::path                 written;        // folder of the corner's written cells
  std::vector<std::string> basis;          // cells every corner must write
  std::vector<fs::path>    designs;        // behavioural, mapped by Yosys
  std::vector<fs::path>    mapped;         // netlists that are checked as they are
  fs::path                 out;            // mapped netlists and logs
  fs::path                 script     = "map/map.ys";
  fs::path                 techmap    = "map/cells_map.v";
  fs::path                 sta_script = "map/check_mapped.tcl";
};

struct MappedNetlist {
  std::string                source;       // design or mapped netlist as given
  fs::path                   netlist;
  std::map<std::string, int> cells;        // cell -> instances
  std::vector<std::string>   problems;     // Yosys, reader and OpenSTA findings
};

enum class MapVerdict { pass, fail, basis_not_written };

struct MapResult {
  std::string                                     corner;
  std::set<std::string>                           written;
  std::vector<std::string>                        missing_basis;
  std::vector<MappedNetlist>                      netlists;
  std::vector<std::string>                        missing;   // written, in no netlist
  std::map<std::string, std::vector<std::string>> foreign;   // cell -> sources
  std::vector<std::string>                        problems;  // library findings
  MapVerdict                                      verdict = MapVerdict::fail;
};

// ----------------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------------
// cells of every .lib in folder, each library of the corner; throws on a
// missing folder, an empty one, a library of another corner or a cell twice
std::set<std::string> written_cells(const fs::path& folder, const std::string& corner);

// ----------------------------------------------------------------------------
// Tools
// ----------------------------------------------------------------------------
// Yosys script for one design from the template; TOP is the file's stem
std::string yosys_script(const std::string& text, const fs::path& library,
                         const fs::path& design, const fs::path& techmap,
                         const fs::path& netlist);

// Yosys log lines that fail the check: errors, and warnings other than ABC's
// own notes and the tri-state notice
std::vector<std::string> yosys_log_problems(const std::string& log);

// OpenSTA log lines that fail the check, with the instance count it gives
// against the count read from the netlist
std::vector<std::string> sta_log_problems(const std::string& log, std::size_t instances);

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------
// cell counts into missing, foreign and the verdict
void judge_mapping(MapResult& result, const std::vector<std::string>& basis);

MapResult run_mapping(const MapSetup& setup);

std::string mapping_report(const MapResult& result);

}  // namespace peel::compare
