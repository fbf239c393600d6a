// ----------------------------------------------------------------------------
// verify_command.cpp : verify subcommand
// ----------------------------------------------------------------------------
#include <iostream>

#include "app/commands.h"

namespace peel {

void add_verify_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("verify", "verify (not built yet)");
  cmd->allow_extras();
  cmd->callback([&status]() {
    std::cerr << "peel-arcs: verify is not built yet\n";
    status = 1;
  });
}

}  // namespace peel
