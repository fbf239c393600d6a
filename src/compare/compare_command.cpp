// ----------------------------------------------------------------------------
// compare_command.cpp : compare subcommand
// ----------------------------------------------------------------------------
#include <iostream>

#include "app/commands.h"

namespace peel {

void add_compare_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("compare", "compare (not built yet)");
  cmd->allow_extras();
  cmd->callback([&status]() {
    std::cerr << "peel-arcs: compare is not built yet\n";
    status = 1;
  });
}

}  // namespace peel
