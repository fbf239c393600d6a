// ----------------------------------------------------------------------------
// main.cpp : peel-arcs command line
// ----------------------------------------------------------------------------
#include <exception>
#include <iostream>

#include "app/commands.h"

int main(int argc, char** argv) {
  CLI::App app{"peel-arcs: timing arcs from transistor netlists"};
  app.require_subcommand(1);
  int status = 0;

  peel::add_discover_command(app, status);
  peel::add_verify_command(app, status);
  peel::add_lib_command(app, status);
  peel::add_compare_command(app, status);
  peel::add_path_command(app, status);
  peel::add_merge_command(app, status);
  peel::add_unseen_command(app, status);
  peel::add_publish_command(app, status);
  peel::add_bench_command(app, status);
  peel::add_screen_command(app, status);
  peel::add_study_command(app, status);
  peel::add_map_command(app, status);

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& e) {
    return app.exit(e);
  } catch (const std::exception& e) {
    std::cerr << "peel-arcs: error: " << e.what() << "\n";
    return 1;
  }
  return status;
}
