// ----------------------------------------------------------------------------
// discover_command.cpp : discover subcommand
// ----------------------------------------------------------------------------
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>

#include "app/commands.h"
#include "base/writable.h"
#include "logic/arcs.h"
#include "netlist/netlist.h"

namespace peel {

namespace {

struct DiscoverOptions {
  std::string netlist;
  std::string output;
  std::string cell;
};

int run_discover(const DiscoverOptions& options) {
  check_writable_file(options.output);
  const netlist::Netlist netlist = netlist::read_netlist(options.netlist, options.cell);
  const logic::Discovery discovery = logic::discover(netlist);
  const nlohmann::json json = logic::to_json(discovery, netlist);

  const std::filesystem::path path(options.output);
  if (path.has_parent_path()) std::filesystem::create_directories(path.parent_path());
  std::ofstream out(path);
  out << json.dump(2) << "\n";
  out.close();
  if (!out) {
    std::cerr << "peel-arcs: discover: cannot write " << options.output << "\n";
    return 1;
  }
  std::cout << discovery.cell << ": " << discovery.inputs.size() << " inputs, "
            << discovery.outputs.size() << " outputs, " << discovery.arcs.size() << " arcs\n";
  return 0;
}

}  // namespace

void add_discover_command(CLI::App& app, int& status) {
  auto options = std::make_shared<DiscoverOptions>();
  auto* cmd = app.add_subcommand("discover", "find functions and timing arcs of a cell");
  cmd->add_option("netlist", options->netlist, "extracted SPICE or CDL netlist")
      ->required()
      ->check(CLI::ExistingFile);
  cmd->add_option("-o,--output", options->output, "arc file (arcs/CELL.json)")->required();
  cmd->add_option("--cell", options->cell, "subcircuit to read from a library netlist");
  cmd->callback([options, &status]() {
    try {
      status = run_discover(*options);
    } catch (const std::exception& e) {
      std::cerr << "peel-arcs: discover: " << e.what() << "\n";
      status = 1;
    }
  });
}

}  // namespace peel
