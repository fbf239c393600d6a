// ----------------------------------------------------------------------------
// merge_command.cpp : merge subcommand
// ----------------------------------------------------------------------------
#include <exception>
#include <iostream>

#include "app/commands.h"
#include "base/writable.h"
#include "liberty/merge.h"
#include "spice/ngspice.h"

namespace peel {

void add_merge_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("merge", "merge per-cell libraries of one corner");
  auto output = std::make_shared<std::string>();
  auto inputs = std::make_shared<std::vector<std::string>>();
  cmd->add_option("-o,--output", *output, "merged library")->required();
  cmd->add_option("libraries", *inputs, "per-cell libraries of one corner")->required();

  cmd->callback([&status, output, inputs]() {
    try {
      check_writable_file(*output);
      spice::write_text(*output, liberty::merge_libraries(*inputs));
    } catch (const std::exception& error) {
      std::cerr << "peel-arcs merge: " << error.what() << "\n";
      status = 1;
    }
  });
}

}  // namespace peel
