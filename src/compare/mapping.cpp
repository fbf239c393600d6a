// ----------------------------------------------------------------------------
// mapping.cpp : Yosys mapping check on the written library
// ----------------------------------------------------------------------------
#include "compare/mapping.h"

#include <algorithm>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>
#include <sys/wait.h>

#include "liberty/reader.h"
#include "netlist/netlist.h"
#include "netlist/verilog.h"
#include "spice/ngspice.h"

namespace peel::compare {

namespace {

bool tool_present(const std::string& tool) {
  return std::system(fmt::format("command -v {} > /dev/null 2>&1", tool).c_str()) == 0;
}

int exit_code(int status) {
  if (status == -1) return -1;
  return WIFEXITED(status) ? WEXITSTATUS(status) : 128;
}

std::string library_corner(const liberty::Library& library) {
  return library.operating_conditions().name;
}

std::string joined(const std::vector<std::string>& words, const std::string& gap = " ") {
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : gap) + word;
  return text;
}

}  // namespace

// ----------------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------------
std::set<std::string> written_cells(const fs::path& folder, const std::string& corner) {
  if (!fs::is_directory(folder))
    throw std::runtime_error("no written library folder " + folder.string());
  std::vector<fs::path> files;
  for (const auto& entry : fs::directory_iterator(folder))
    if (entry.path().extension() == ".lib") files.push_back(entry.path());
  std::sort(files.begin(), files.end());
  if (files.empty()) throw std::runtime_error("no written library under " + folder.string());

  std::set<std::string> cells;
  for (const auto& file : files) {
    auto library = liberty::Library::read_file(file.string());
    if (library_corner(library) != corner)
      throw std::runtime_error(fmt::format("{}: library of corner {}, not {}", file.string(),
                                           library_corner(library), corner));
    for (const auto& cell : library.cell_names())
      if (!cells.insert(cell).second)
        throw std::runtime_error(fmt::format("{}: cell {} is written twice", file.string(), cell));
  }
  return cells;
}

// ----------------------------------------------------------------------------
// Tools
// ----------------------------------------------------------------------------
std::string yosys_script(const std::string& text, const fs::path& library,
                         const fs::path& design, const fs::path& techmap,
                         const fs::path& netlist) {
  return spice::fill_template(text, {{"LIBRARY", fs::absolute(library).string()},
                                     {"DESIGN", fs::absolute(design).string()},
                                     {"TOP", design.stem().string()},
                                     {"TECHMAP", fs::absolute(techmap).string()},
                                     {"NETLIST", fs::absolute(netlist).string()}});
}

std::vector<std::string> yosys_log_problems(const std::string& log) {
  std::vector<std::string> problems;
  std::istringstream in(log);
  std::string line;
  while (std::getline(in, line)) {
    // ABC notes on the network and the summary count are no finding of their own
    bool warning = line.find("Warning") != std::string::npos;
    bool allowed = line.rfind("ABC: Warning:", 0) == 0 || line.rfind("Warnings: ", 0) == 0 ||
                   line.find("limited support for tri-state logic") != std::string::npos;
    if (line.find("ERROR") != std::string::npos || (warning && !allowed))
      problems.push_back("Yosys: " + line);
  }
  return problems;
}

std::vector<std::string> sta_log_problems(const std::string& log, std::size_t instances) {
  std::vector<std::string> problems;
  std::istringstream in(log);
  std::string line;
  int counts = 0;
  while (std::getline(in, line)) {
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos) {
      problems.push_back("OpenSTA: " + line);
      continue;
    }
    if (line.rfind("MAPPED_INSTANCES", 0) != 0) continue;
    ++counts;
    std::istringstream words(line.substr(16));
    long count = -1;
    std::string rest;
    if (!(words >> count) || (words >> rest) || count < 0)
      problems.push_back("OpenSTA: unparsed line '" + line + "'");
    else if (static_cast<std::size_t>(count) != instances)
      problems.push_back(fmt::format("OpenSTA linked {} instances, the netlist holds {}", count,
                                     instances));
  }
  if (counts != 1)
    problems.push_back(fmt::format("OpenSTA gave {} MAPPED_INSTANCES lines, not one", counts));
  return problems;
}

namespace {

// runs the script with the settings in the environment; the log comes back
// whatever the exit status, which joins the problems
std::string run_tool(const std::string& command, const fs::path& folder, const fs::path& log,
                     std::vector<std::string>& problems, const std::string& tool) {
  fs::create_directories(folder);
  fs::remove(log);
  int code = exit_code(std::system(
      fmt::format("cd '{}' && {}", folder.string(), command).c_str()));
  if (code != 0) problems.push_back(fmt::format("{} exited with {}, see {}", tool, code, log.string()));
  if (!fs::exists(log)) {
    problems.push_back(fmt::format("{} wrote no log {}", tool, log.string()));
    return "";
  }
  return spice::read_text(log);
}

void check_with_sta(const MapSetup& setup, MappedNetlist& mapped) {
  netlist::GateModule module;
  try {
    module = netlist::read_gate_netlist(mapped.netlist);
  } catch (const std::exception& error) {
    mapped.problems.push_back(error.what());
    return;
  }
  for (const auto& instance : module.instances) ++mapped.cells[instance.cell];
  if (module.instances.empty()) mapped.problems.push_back("netlist holds no instance");

  setenv("PEEL_MAP_LIBRARY", fs::absolute(setup.library).c_str(), 1);
  setenv("PEEL_MAP_NETLIST", fs::absolute(mapped.netlist).c_str(), 1);
  setenv("PEEL_MAP_TOP", module.name.c_str(), 1);
  fs::path log = fs::absolute(setup.out / (mapped.netlist.stem().string() + ".sta.log"));
  std::string text = run_tool(fmt::format("sta -no_init -exit '{}' > '{}' 2>&1",
                                          fs::absolute(setup.sta_script).string(), log.string()),
                              setup.out, log, mapped.problems, "OpenSTA");
  for (const auto& problem : sta_log_problems(text, module.instances.size()))
    mapped.problems.push_back(problem);
}

}  // namespace

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------
void judge_mapping(MapResult& result, const std::vector<std::string>& basis) {
  result.missing_basis.clear();
  for (const auto& cell : basis)
    if (!result.written.count(cell)) result.missing_basis.push_back(cell);

  std::set<std::string> used;
  result.foreign.clear();
  for (const auto& mapped : result.netlists)
    for (const auto& [cell, count] : mapped.cells) {
      used.insert(cell);
      if (!result.written.count(cell)) result.foreign[cell].push_back(mapped.source);
    }
  result.missing.clear();
  for (const auto& cell : result.written)
    if (!used.count(cell)) result.missing.push_back(cell);

  bool clean = result.problems.empty() && !result.netlists.empty();
  for (const auto& mapped : result.netlists) clean = clean && mapped.problems.empty();
  if (!result.missing_basis.empty())
    result.verdict = MapVerdict::basis_not_written;
  else if (clean && result.missing.empty() && result.foreign.empty())
    result.verdict = MapVerdict::pass;
  else
    result.verdict = MapVerdict::fail;
}

MapResult run_mapping(const MapSetup& setup) {
  MapResult result;
  result.corner  = setup.corner;
  result.written = written_cells(setup.written, setup.corner);
  judge_mapping(result, setup.basis);
  if (!result.missing_basis.empty()) return result;

  if (setup.designs.empty() && setup.mapped.empty())
    throw std::runtime_error("no design and no mapped netlist to check");
  for (const auto& file : setup.designs)
    if (!fs::exists(file)) throw std::runtime_error("design not found: " + file.string());
  for (const auto& file : setup.mapped)
    if (!fs::exists(file)) throw std::runtime_error("mapped netlist not found: " + file.string());
  for (const auto& file : {setup.library, setup.sta_script})
    if (!fs::exists(file)) throw std::runtime_error("not found: " + file.string());
  if (!setup.designs.empty())
    for (const auto& file : {setup.script, setup.techmap})
      if (!fs::exists(file)) throw std::runtime_error("not found: " + file.string());
  if (!setup.designs.empty() && !tool_present("yosys"))
    throw std::runtime_error("yosys is not on PATH");
  if (!tool_present("sta")) throw std::runtime_error("sta (OpenSTA) is not on PATH");

  // merged library against the written cells
  auto library = liberty::Library::read_file(setup.library.string());
  if (library_corner(library) != setup.corner)
    result.problems.push_back(fmt::format("{} is a library of corner {}", setup.library.string(),
                                          library_corner(library)));
  auto merged = library.cell_names();
  for (const auto& cell : result.written)
    if (std::find(merged.begin(), merged.end(), cell) == merged.end())
      result.problems.push_back(fmt::format("written cell {} is not in {}", cell,
                                            setup.library.string()));
  for (const auto& cell : merged)
    if (!result.written.count(cell))
      result.problems.push_back(fmt::format("{} holds {}, which is not written",
                                            setup.library.string(), cell));

  // Yosys, then OpenSTA on each netlist
  fs::create_directories(setup.out);
  std::string script_text = spice::read_text(setup.script);
  for (const auto& design : setup.designs) {
    MappedNetlist mapped;
    mapped.source  = design.string();
    std::string stem = design.stem().string();
    mapped.netlist = setup.out / (stem + ".v");
    fs::path script = fs::absolute(setup.out / (stem + ".ys"));
    fs::path log    = fs::absolute(setup.out / (stem + ".yosys.log"));
    spice::write_text(script, yosys_script(script_text, setup.library, design, setup.techmap,
                                           mapped.netlist));
    fs::remove(mapped.netlist);
    std::string text = run_tool(fmt::format("yosys -q -l '{}' -s '{}' > /dev/null 2>&1", log.string(),
                                            script.string()),
                                setup.out, log, mapped.problems, "Yosys");
    for (const auto& problem : yosys_log_problems(text)) mapped.problems.push_back(problem);
    if (fs::exists(mapped.netlist))
      check_with_sta(setup, mapped);
    else
      mapped.problems.push_back("Yosys wrote no netlist " + mapped.netlist.string());
    result.netlists.push_back(mapped);
  }
  for (const auto& file : setup.mapped) {
    MappedNetlist mapped;
    mapped.source  = file.string();
    mapped.netlist = file;
    check_with_sta(setup, mapped);
    result.netlists.push_back(mapped);
  }

  judge_mapping(result, setup.basis);
  return result;
}

std::string mapping_report(const MapResult& result) {
  std::ostringstream text;
  text << fmt::format("mapping check at {}\n", result.corner);
  text << "written cells:";
  for (const auto& cell : result.written) text << " " << cell;
  text << "\n";

  if (result.verdict == MapVerdict::basis_not_written) {
    text << fmt::format("\nbasis cells not written: {}\n", joined(result.missing_basis));
    text << "not mapped, so the corner cannot pass\n";
    text << fmt::format("\nRESULT {} BASIS NOT WRITTEN {}\n", result.corner,
                        joined(result.missing_basis));
    return text.str();
  }

  for (const auto& problem : result.problems) text << "library: " << problem << "\n";
  text << "\n  netlist                                   instances  cells\n";
  for (const auto& mapped : result.netlists) {
    int total = 0;
    std::vector<std::string> cells;
    for (const auto& [cell, count] : mapped.cells) {
      total += count;
      cells.push_back(fmt::format("{} x{}", cell, count));
    }
    text << fmt::format("  {:<40}  {:>9}  {}\n", mapped.netlist.string(), total,
                        cells.empty() ? "-" : joined(cells, ", "));
    for (const auto& problem : mapped.problems) text << "      " << problem << "\n";
  }
  text << "\n";
  for (const auto& cell : result.missing) text << "missing cell: " << cell << " is in no mapped netlist\n";
  for (const auto& [cell, sources] : result.foreign)
    text << fmt::format("foreign cell: {} (neither written nor basis) in {}\n", cell,
                        joined(sources, ", "));
  text << fmt::format("\nRESULT {} {}\n", result.corner,
                      result.verdict == MapVerdict::pass ? "PASS" : "FAIL");
  return text.str();
}

}  // namespace peel::compare
