// ----------------------------------------------------------------------------
// library.h : cell jobs, cache and Liberty assembly
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <memory>
#include <string>
#include <vector>

#include "logic/cell_file.h"
#include "charz/characterise.h"
#include "charz/energy.h"
#include "charz/leakage.h"
#include "charz/pincap.h"
#include "liberty/model.h"
#include "liberty/reader.h"
#include "spice/ngspice.h"
#include "spice/session.h"

namespace peel::charz {

struct LibraryJob {
  std::filesystem::path    root;        // project root
  Corner            corner;
  std::vector<std::string> cells;
  std::filesystem::path    out_dir;
  std::filesystem::path    cache_root = "build/charz";   // under root
  int                      workers = 1;
  std::string              runner = "session";   // or batch, one deck per stage (benchmark)
  GridPlan                 plan;
  RefineLimits             refine_limits;
  UnseenLimits             unseen_limits;
  PinCapSetup              pin_setup;
};

struct LibrarySummary {
  std::string text;
  int         failed_cells = 0;
};

std::filesystem::path cache_dir(const LibraryJob& job, const std::string& cell);

// simulates every arc and input pin of every cell into the cache, one cell
// after another, each on its own runner; returns the runners' counts
spice::RunnerStats characterise_cells(const LibraryJob& job);

// a cell's runner: a session pool whose points are cached in cache/points,
// or the batch runner; workers and transcripts go to cache/runs
std::unique_ptr<spice::PointRunner> cell_runner(const std::string& kind, const logic::Cell& cell,
                                                const Corner& corner,
                                                const Thresholds& thresholds,
                                                const std::filesystem::path& root,
                                                const std::filesystem::path& cache,
                                                int workers);

// counts of two runners added, the largest resident size kept
void add_stats(spice::RunnerStats& total, const spice::RunnerStats& more);

// one Liberty library per cell from the cache; arcs that are not ok are left
// out and listed in excluded.txt of the cell's cache folder
LibrarySummary write_cell_libraries(const LibraryJob& job);

// one cell's Liberty model from its cached results
liberty::Cell assemble_cell(const logic::Cell& info, double area,
                            const std::vector<ArcResult>& arcs,
                            const std::vector<PinCap>& pins,
                            const std::vector<LeakageState>& leakage,
                            const std::vector<PinCap>& outputs = {},
                            const std::vector<ArcEnergy>& energies = {},
                            const std::vector<PinEnergy>& pin_energies = {});

double read_area(const std::filesystem::path& path);

}  // namespace peel::charz
