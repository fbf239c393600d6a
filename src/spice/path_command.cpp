// ----------------------------------------------------------------------------
// path_command.cpp : path subcommand
// ----------------------------------------------------------------------------
#include <iostream>

#include "app/commands.h"

namespace peel {

void add_path_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("path", "path (not built yet)");
  cmd->allow_extras();
  cmd->callback([&status]() {
    std::cerr << "peel-arcs: path is not built yet\n";
    status = 1;
  });
}

}  // namespace peel
