// ----------------------------------------------------------------------------
// discover_command.cpp : discover subcommand
// ----------------------------------------------------------------------------
#include <iostream>

#include "app/commands.h"

namespace peel {

void add_discover_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("discover", "discover (not built yet)");
  cmd->allow_extras();
  cmd->callback([&status]() {
    std::cerr << "peel-arcs: discover is not built yet\n";
    status = 1;
  });
}

}  // namespace peel
