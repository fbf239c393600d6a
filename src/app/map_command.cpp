// ----------------------------------------------------------------------------
// map_command.cpp : map subcommand, Yosys mapping check
// ----------------------------------------------------------------------------
#include <exception>
#include <iostream>
#include <memory>

#include <fmt/format.h>

#include "app/commands.h"
#include "base/writable.h"
#include "compare/mapping.h"
#include "spice/ngspice.h"

namespace peel {

namespace {

namespace fs = std::filesystem;

struct MapOptions {
  std::string              corner;
  std::string              library;
  std::string              written;
  std::vector<std::string> basis;
  std::vector<std::string> designs;
  std::vector<std::string> mapped;
  std::string              out;
  std::string              report;
  std::string              script     = "map/map.ys";
  std::string              techmap    = "map/cells_map.v";
  std::string              sta_script = "map/check_mapped.tcl";
};

// exit 0 on a pass, 2 when a basis cell is not written, 1 otherwise
int run_map(const MapOptions& options) {
  compare::MapSetup setup;
  setup.corner     = options.corner;
  setup.library    = options.library.empty()
                         ? fs::path("build/lib") / fmt::format("peel_arcs__{}.lib", options.corner)
                         : fs::path(options.library);
  setup.written    = options.written.empty() ? fs::path("lib") / options.corner
                                             : fs::path(options.written);
  setup.basis      = options.basis;
  setup.out        = options.out.empty() ? fs::path("build/map") / options.corner
                                         : fs::path(options.out);
  setup.script     = options.script;
  setup.techmap    = options.techmap;
  setup.sta_script = options.sta_script;
  for (const auto& file : options.designs) setup.designs.push_back(file);
  for (const auto& file : options.mapped) setup.mapped.push_back(file);
  if (setup.basis.empty()) throw std::runtime_error("no basis cell named (--basis)");

  fs::path report = options.report.empty() ? setup.out / "map.txt" : fs::path(options.report);
  check_writable_file(report);
  check_writable_folder(setup.out);

  compare::MapResult result = compare::run_mapping(setup);
  std::string text = compare::mapping_report(result);
  std::cout << text;
  spice::write_text(report, text);
  switch (result.verdict) {
    case compare::MapVerdict::pass:              return 0;
    case compare::MapVerdict::basis_not_written: return 2;
    default:                                     return 1;
  }
}

}  // namespace

void add_map_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("map", "Yosys mapping check on a corner's written cells");
  auto options = std::make_shared<MapOptions>();
  cmd->add_option("--corner", options->corner, "corner name")->required();
  cmd->add_option("--lib", options->library,
                  "merged library (default build/lib/peel_arcs__CORNER.lib)");
  cmd->add_option("--written", options->written, "folder of written cells (default lib/CORNER)");
  cmd->add_option("--basis", options->basis, "basis cell, repeated");
  cmd->add_option("--design", options->designs, "behavioural design; the top is the file stem");
  cmd->add_option("--mapped", options->mapped, "mapped netlist, checked without Yosys");
  cmd->add_option("--out", options->out, "folder of mapped netlists (default build/map/CORNER)");
  cmd->add_option("--report", options->report, "report file (default OUT/map.txt)");
  cmd->add_option("--script", options->script, "Yosys script template")->capture_default_str();
  cmd->add_option("--techmap", options->techmap, "techmap file")->capture_default_str();
  cmd->add_option("--sta-script", options->sta_script, "OpenSTA script")->capture_default_str();

  cmd->callback([&status, options]() {
    try {
      status = run_map(*options);
    } catch (const std::exception& error) {
      std::cerr << "peel-arcs map: error: " << error.what() << "\n";
      status = 1;
    }
  });
}

}  // namespace peel
