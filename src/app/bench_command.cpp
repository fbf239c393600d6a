// ----------------------------------------------------------------------------
// bench_command.cpp : runner benchmark report
// ----------------------------------------------------------------------------
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "app/commands.h"
#include "base/json_file.h"
#include "base/writable.h"
#include "spice/ngspice.h"

namespace peel {

namespace {

struct BenchOptions {
  std::vector<std::string> stats;
  std::vector<std::string> libraries;
  std::string              report;
  std::string              run;
};

struct BenchRow {
  std::string cell;
  std::string runner;
  int         workers = 0;
  double      wall = 0.0;
  double      core = 0.0;
  double      own = 0.0;
  double      tran = 0.0;
  int         loads = 0;
  int         points = 0;
  int         cached = 0;
  long        rss_kb = 0;
};

BenchRow read_row(const std::string& file) {
  nlohmann::json node = read_json_file(file);
  BenchRow row;
  auto cells = json_field<std::vector<std::string>>(node, "cells", file);
  if (cells.size() != 1) throw std::runtime_error(file + ": a benchmark run holds one cell");
  row.cell    = cells.front();
  row.runner  = json_field<std::string>(node, "runner", file);
  row.workers = json_field<int>(node, "workers", file);
  row.wall    = json_field<double>(node, "wall_seconds", file);
  row.core    = json_field<double>(node, "core_seconds", file);
  row.own     = json_field<double>(node, "self_seconds", file);
  row.tran    = json_field<double>(node, "tran_seconds", file);
  row.loads   = json_field<int>(node, "model_loads", file);
  row.points  = json_field<int>(node, "points_simulated", file);
  row.cached  = json_field<int>(node, "points_cached", file);
  row.rss_kb  = json_field<long>(node, "largest_rss_kb", file);
  if (row.cached != 0)
    throw std::runtime_error(file + ": cached points in a benchmark run, start from an empty cache");
  if (!(row.tran > 0.0)) throw std::runtime_error(file + ": no time inside tran was recorded");
  return row;
}

int run_bench(const BenchOptions& options) {
  check_writable_file(options.report);
  std::vector<BenchRow> rows;
  for (const auto& file : options.stats) rows.push_back(read_row(file));
  if (rows.empty()) throw std::runtime_error("no benchmark runs given");

  std::ostringstream text;
  text << "Characterisation benchmark, batch decks against ngspice sessions\n\n";
  text << "Made by: make bench (" << options.run << ")\n\n";
  text << "Each cell is characterised at ss_n40C_1v60 from an empty cache by each runner\n"
          "with the same point templates. The batch runner writes one deck per stage and\n"
          "loads the models in each, and a session pool loads them once per worker.\n"
          "Core-seconds are the user and system time of the lib command and every ngspice\n"
          "it ran, and own seconds those of the lib command alone. Time in tran is the sum\n"
          "of ngspice's transient analysis times. The ratio is core-seconds over time in\n"
          "tran, with everything included (loads, refinement, unseen points, capacitance\n"
          "and leakage), and its aim is at most 1.3. The resident size is that of the\n"
          "largest session worker at its end. A batch run keeps no worker.\n\n";
  text << fmt::format("{:<26} {:<8} {:>3} {:>8} {:>9} {:>7} {:>9} {:>7} {:>6} {:>6} {:>10}\n",
                      "cell", "runner", "-j", "wall s", "core-s", "own s", "tran s", "points",
                      "loads", "ratio", "worker MB");
  for (const auto& row : rows)
    text << fmt::format("{:<26} {:<8} {:>3} {:>8.1f} {:>9.1f} {:>7.1f} {:>9.1f} {:>7} {:>6} {:>6.2f} {:>10}\n",
                        row.cell, row.runner, row.workers, row.wall, row.core, row.own, row.tran,
                        row.points, row.loads, row.core / row.tran,
                        row.runner == "session" ? fmt::format("{:.0f}", row.rss_kb / 1024.0)
                                                : std::string("none"));

  // both runners must write the same Liberty, since they run the same points
  if (!options.libraries.empty()) {
    if (options.libraries.size() % 2 != 0)
      throw std::runtime_error("--lib takes pairs: batch file then session file");
    text << "\nLiberty written by the two runners:\n";
    for (std::size_t k = 0; k < options.libraries.size(); k += 2) {
      const auto& batch = options.libraries[k];
      const auto& session = options.libraries[k + 1];
      bool equal = spice::read_text(batch) == spice::read_text(session);
      text << fmt::format("  {} and {}: {}\n", batch, session, equal ? "byte-equal" : "DIFFER");
    }
  }
  std::cout << text.str();
  spice::write_text(options.report, text.str());
  return 0;
}

}  // namespace

void add_bench_command(CLI::App& app, int& status) {
  auto options = std::make_shared<BenchOptions>();
  auto* cmd = app.add_subcommand("bench", "tabulate runner benchmark runs");
  cmd->add_option("stats", options->stats, "JSON written by lib --stats")->required();
  cmd->add_option("--lib", options->libraries, "Liberty pairs to compare, batch then session");
  cmd->add_option("--report", options->report, "text report")->required();
  cmd->add_option("--run", options->run, "words naming the run")->required();
  cmd->callback([options, &status]() { status = run_bench(*options); });
}

}  // namespace peel
