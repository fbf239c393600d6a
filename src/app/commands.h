// ----------------------------------------------------------------------------
// commands.h : subcommand registration
// ----------------------------------------------------------------------------
#pragma once
#include <CLI/CLI.hpp>

namespace peel {

// each returns through the callback's exit code holder
void add_discover_command(CLI::App& app, int& status);
void add_verify_command(CLI::App& app, int& status);
void add_lib_command(CLI::App& app, int& status);
void add_compare_command(CLI::App& app, int& status);
void add_path_command(CLI::App& app, int& status);
void add_merge_command(CLI::App& app, int& status);
void add_unseen_command(CLI::App& app, int& status);
void add_publish_command(CLI::App& app, int& status);
void add_bench_command(CLI::App& app, int& status);
void add_screen_command(CLI::App& app, int& status);
void add_study_command(CLI::App& app, int& status);
void add_map_command(CLI::App& app, int& status);

}  // namespace peel
