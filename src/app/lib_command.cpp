// ----------------------------------------------------------------------------
// lib_command.cpp : characterise cells and write Liberty
// ----------------------------------------------------------------------------
#include <chrono>
#include <fstream>
#include <iostream>
#include <mutex>

#include <fmt/format.h>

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
  bool                     resume = false;
  std::string              models = "combined";
};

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
  job.corner  = parse_corner(options.corner);
  job.corner.model_set = options.models;
  job.cells   = cell_list(options);
  // the model-set study keeps its own cache and candidates
  std::string suffix = options.models == "combined" ? "" : "-" + options.models;
  job.cache_root = "build/charz" + suffix;
  job.out_dir = options.out_dir.empty() ? job.root / ("build/cand" + suffix) / options.corner
                                        : fs::path(options.out_dir);
  job.workers = options.jobs > 0 ? options.jobs : spice::default_workers();
  job.resume  = options.resume;
  job.unseen_limits = charz::unseen_limits_from(job.root / "signoff/peel_arcs.limits.toml");
  job.refine_limits = charz::refine_limits_from(job.unseen_limits);
  check_writable_folder(job.out_dir);
  check_writable_folder(job.root / job.cache_root / job.corner.name);

  if (!options.from_cache) charz::characterise_cells(job);
  auto summary = charz::write_cell_libraries(job);

  double seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << summary.text;
  std::cout << fmt::format("lib: {} cells at {} in {:.1f} s\n", job.cells.size(),
                           options.corner, seconds);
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
  cmd->add_flag("--resume", options->resume,
                "keep cached results and simulate only what is missing");
  cmd->callback([options, &status]() { status = run_lib(*options); });
}

}  // namespace peel
