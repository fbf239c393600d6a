// ----------------------------------------------------------------------------
// unseen_command.cpp : unseen-point gate on written Liberty
// ----------------------------------------------------------------------------
#include <chrono>
#include <iostream>
#include <sstream>

#include <fmt/format.h>

#include "app/commands.h"
#include "base/writable.h"
#include "charz/library.h"
#include "charz/unseen.h"

namespace peel {

namespace fs = std::filesystem;

namespace {

struct UnseenOptions {
  std::vector<std::string> libraries;
  std::string              corner;
  std::string              report;
  int                      jobs = 0;
};

int run_unseen(const UnseenOptions& options) {
  auto start = std::chrono::steady_clock::now();
  charz::UnseenJob job;
  job.root = fs::current_path();
  job.corner = liberty::kit_corner(options.corner);
  job.workers = options.jobs > 0 ? options.jobs : spice::default_workers();
  job.limits = charz::unseen_limits_from(job.root / "signoff/peel_arcs.limits.toml");
  if (!options.report.empty()) check_writable_file(options.report);
  check_writable_folder(job.root / "build/unseen" / job.corner.name);
  auto results = charz::check_unseen(job, options.libraries);

  std::ostringstream text;
  text << fmt::format("Unseen-point gate, corner {}\n\n", options.corner);
  text << "Made by: peel-arcs unseen --corner " << options.corner;
  for (const auto& library : options.libraries) text << " " << library;
  text << "\n\nEach written table is simulated directly at the centre of an inner interval in\n"
          "both axes and of the last interval in each axis. Bound: 5% or 2 ps, whichever is\n"
          "larger (arc_error_pct, arc_error_ps).\n\n";
  text << fmt::format("{:<28} {:<10} {:>9} {:>9}  {:<16} {:>10}  {}\n", "cell", "arc", "slew ns",
                      "load pF", "table", "error", "result");
  int failed = 0;
  for (const auto& row : results) {
    text << fmt::format("{:<28} {:<10} {:>9.5f} {:>9.5f}  {:<16} {:>10}  {}\n", row.cell, row.arc,
                        row.point.slew, row.point.load, row.table, row.error_text,
                        row.pass ? "pass" : "FAIL");
    if (!row.pass) ++failed;
  }
  double seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  text << fmt::format("\n{} checks, {} failed, {:.0f} s\n", results.size(), failed, seconds);
  std::cout << text.str();
  if (!options.report.empty()) spice::write_text(options.report, text.str());
  return failed ? 1 : 0;
}

}  // namespace

void add_unseen_command(CLI::App& app, int& status) {
  auto options = std::make_shared<UnseenOptions>();
  auto* cmd = app.add_subcommand("unseen", "simulate written tables at unseen points");
  cmd->add_option("libraries", options->libraries, "written Liberty files")->required();
  cmd->add_option("--corner", options->corner, "kit corner")->required();
  cmd->add_option("--report", options->report, "text report");
  cmd->add_option("-j,--jobs", options->jobs, "ngspice workers (default: cores)");
  cmd->callback([options, &status]() { status = run_unseen(*options); });
}

}  // namespace peel
