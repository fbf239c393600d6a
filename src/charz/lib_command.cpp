// ----------------------------------------------------------------------------
// lib_command.cpp : lib subcommand
// ----------------------------------------------------------------------------
#include <iostream>

#include "app/commands.h"

namespace peel {

void add_lib_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("lib", "lib (not built yet)");
  cmd->allow_extras();
  cmd->callback([&status]() {
    std::cerr << "peel-arcs: lib is not built yet\n";
    status = 1;
  });
}

}  // namespace peel
