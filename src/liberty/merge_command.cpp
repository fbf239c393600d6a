// ----------------------------------------------------------------------------
// merge_command.cpp : merge subcommand
// ----------------------------------------------------------------------------
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "app/commands.h"
#include "liberty/merge.h"

namespace peel {

void add_merge_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("merge", "merge per-cell libraries of one corner");
  auto output = std::make_shared<std::string>();
  auto inputs = std::make_shared<std::vector<std::string>>();
  cmd->add_option("-o,--output", *output, "merged library")->required();
  cmd->add_option("libraries", *inputs, "per-cell libraries of one corner")->required();

  cmd->callback([&status, output, inputs]() {
    try {
      std::string text = liberty::merge_libraries(*inputs);
      std::filesystem::path path(*output);
      if (path.has_parent_path()) std::filesystem::create_directories(path.parent_path());
      std::ofstream out(path, std::ios::binary);
      out << text;
      out.close();
      if (!out) throw std::runtime_error("cannot write " + *output);
    } catch (const std::exception& error) {
      std::cerr << "peel-arcs merge: " << error.what() << "\n";
      status = 1;
    }
  });
}

}  // namespace peel
