// ----------------------------------------------------------------------------
// lib_command.cpp : characterise cells and write Liberty
// ----------------------------------------------------------------------------
#include <sys/resource.h>

#include <chrono>
#include <fstream>
#include <iostream>
#include <mutex>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "app/commands.h"
#include "base/writable.h"
#include "charz/characterise.h"
#include "charz/library.h"
#include "charz/pincap.h"

namespace peel {

namespace fs = std::filesystem;

namespace {

struct LibOptions {
  std::vector<std::string> cells;
  std::string              cells_file;
  std::string              corner;
  std::string              out_dir;
  int                      jobs = 0;
  bool                     from_cache = false;
  std::string              models = "combined";
  std::string              runner = "session";
  std::string              cache_root;
  std::string              stats_file;
  bool                     screen = false;
};

// user and system time of this process or of its reaped children: every
// ngspice worker and batch run is waited for before the figures are read
double cpu_seconds(int who) {
  rusage usage{};
  getrusage(who, &usage);
  return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
         usage.ru_stime.tv_usec * 1e-6;
}

std::vector<std::string> cell_list(const LibOptions& options) {
  std::vector<std::string> cells = options.cells;
  if (!options.cells_file.empty()) {
    std::ifstream in(options.cells_file);
    if (!in) throw std::runtime_error("cannot read " + options.cells_file);
    std::string line;
    while (std::getline(in, line)) {
      auto hash = line.find('#');
      if (hash != std::string::npos) line.erase(hash);
      std::istringstream words(line);
      std::string word;
      while (words >> word) cells.push_back(word);
    }
  }
  if (cells.empty()) throw std::runtime_error("no cells given");
  return cells;
}

int run_lib(const LibOptions& options) {
  auto start = std::chrono::steady_clock::now();
  charz::LibraryJob job;
  job.root    = fs::current_path();
  job.corner  = liberty::kit_corner(options.corner);
  job.corner.model_set = options.models;
  job.cells   = cell_list(options);
  // the model-set study and the screen keep their own cache and candidates
  std::string suffix = options.models == "combined" ? "" : "-" + options.models;
  if (options.screen) suffix += "-screen";
  job.cache_root = options.cache_root.empty() ? "build/charz" + suffix : options.cache_root;
  job.out_dir = options.out_dir.empty() ? job.root / ("build/cand" + suffix) / options.corner
                                        : fs::path(options.out_dir);
  job.workers = options.jobs > 0 ? options.jobs : spice::default_workers();
  job.runner  = options.runner;
  if (options.screen) job.plan = charz::screen_plan();
  job.unseen_limits = charz::unseen_limits_from(job.root / "signoff/peel_arcs.limits.toml");
  job.refine_limits = charz::refine_limits_from(job.unseen_limits);
  check_writable_folder(job.out_dir);
  check_writable_folder(job.root / job.cache_root / job.corner.name);
  if (!options.stats_file.empty()) check_writable_file(options.stats_file);

  const double self_before = cpu_seconds(RUSAGE_SELF);
  const double children_before = cpu_seconds(RUSAGE_CHILDREN);
  spice::RunnerStats stats;
  if (!options.from_cache) stats = charz::characterise_cells(job);
  auto summary = charz::write_cell_libraries(job);

  const double seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  const double self_seconds = cpu_seconds(RUSAGE_SELF) - self_before;
  const double core_seconds = self_seconds + cpu_seconds(RUSAGE_CHILDREN) - children_before;
  std::cout << summary.text;
  std::cout << fmt::format(
      "lib: {} cells at {} in {:.1f} s, {} runner, {} model loads, {} points simulated, {} "
      "cached, {:.1f} core-s, {:.1f} s in tran\n",
      job.cells.size(), options.corner, seconds, job.runner, stats.model_loads,
      stats.points_simulated, stats.points_cached, core_seconds, stats.tran_seconds);
  if (!options.stats_file.empty()) {
    nlohmann::json node = {{"cells", job.cells},
                           {"corner", options.corner},
                           {"runner", job.runner},
                           {"workers", job.workers},
                           {"wall_seconds", seconds},
                           {"core_seconds", core_seconds},
                           {"self_seconds", self_seconds},
                           {"tran_seconds", stats.tran_seconds},
                           {"model_loads", stats.model_loads},
                           {"points_simulated", stats.points_simulated},
                           {"points_cached", stats.points_cached},
                           {"worker_deaths", stats.worker_deaths},
                           {"largest_rss_kb", stats.largest_rss_kb}};
    spice::write_text(options.stats_file, node.dump(1) + "\n");
  }
  return summary.failed_cells ? 1 : 0;
}

}  // namespace

void add_lib_command(CLI::App& app, int& status) {
  auto options = std::make_shared<LibOptions>();
  auto* cmd = app.add_subcommand("lib", "characterise cells and write one Liberty per cell");
  cmd->add_option("--cell", options->cells, "cell name (repeatable)");
  cmd->add_option("--cells", options->cells_file, "file of cell names");
  cmd->add_option("--corner", options->corner, "kit corner, e.g. tt_025C_1v80")->required();
  cmd->add_option("--out", options->out_dir, "folder for CELL.lib (default build/cand/CORNER)");
  cmd->add_option("-j,--jobs", options->jobs, "ngspice workers (default: cores)");
  cmd->add_flag("--from-cache", options->from_cache,
                "write Liberty from build/charz only, simulate nothing");
  cmd->add_option("--models", options->models,
                  "model set: combined (the product), ngspice (model-set study only)")
      ->check(CLI::IsMember({"combined", "ngspice"}));
  cmd->add_option("--runner", options->runner,
                  "session (the product), or batch: one deck per stage (benchmark only)")
      ->check(CLI::IsMember({"session", "batch"}));
  cmd->add_option("--cache-root", options->cache_root,
                  "results and point cache (default build/charz)");
  cmd->add_option("--stats", options->stats_file, "JSON of times and counts");
  cmd->add_flag("--screen", options->screen,
                "3x3 grid over the starting grid's ends, no refinement, no unseen points");
  cmd->callback([options, &status]() { status = run_lib(*options); });
}

}  // namespace peel
