// ----------------------------------------------------------------------------
// verify_command.cpp : verify subcommand
// ----------------------------------------------------------------------------
#include <chrono>
#include <iostream>
#include <mutex>
#include <sstream>

#include <fmt/format.h>

#include "app/commands.h"
#include "base/writable.h"
#include "charz/library.h"
#include "spice/verify.h"

namespace peel {

namespace fs = std::filesystem;

namespace {

struct VerifyOptions {
  std::vector<std::string> arc_files;
  std::string              corner;
  std::string              report;
  int                      jobs = 0;
};

int run_verify(const VerifyOptions& options) {
  auto start = std::chrono::steady_clock::now();
  auto corner = liberty::kit_corner(options.corner);
  fs::path root = fs::current_path();
  if (!options.report.empty()) check_writable_file(options.report);
  check_writable_folder(root / "build/verify" / corner.name);
  auto kit = liberty::Library::read_file(kit_liberty(corner.name).string());
  auto thresholds = liberty::kit_thresholds(kit);
  spice::VerifySetup setup;

  struct Item {
    logic::Cell cell;
    logic::Arc  arc;
    spice::VerifyVerdict verdict;
    std::string error;
  };
  std::vector<Item> items;
  for (const auto& file : options.arc_files) {
    auto cell = logic::read_cell(file);
    for (const auto& arc : cell.arcs) items.push_back({cell, arc, {}, ""});
  }

  // one deck per arc
  std::vector<std::function<void()>> jobs;
  for (auto& item : items) {
    jobs.push_back([&item, &corner, &thresholds, &setup, &root]() {
      try {
        fs::path folder = root / "build/verify" / corner.name / item.cell.cell / item.arc.name;
        item.verdict = spice::verify_arc(item.cell, item.arc, corner, thresholds, setup,
                                         fs::absolute(root / item.cell.netlist),
                                         root / "decks/verify.sp", folder);
      } catch (const std::exception& error) {
        item.error = error.what();
      }
    });
  }
  spice::run_pool(jobs, options.jobs > 0 ? options.jobs : spice::default_workers());

  std::ostringstream text;
  text << fmt::format("Verification, corner {}\n\nmade by: peel-arcs verify --corner {}",
                      corner.name, corner.name);
  for (const auto& file : options.arc_files) text << " " << file;
  text << "\n\nThe output must pass 10% and 90% of the swing on both edges under the sensitising\n"
          "state, and stay within 10% of its rail under the blocking state. A disabled\n"
          "blocking state is judged by the settled current into a VDD/2 source before,\n"
          "between and after the ramps (under 1% of the weaker enabled drive; the peak in\n"
          "the ramps is printed), an enable edge by the pulled start level (within 10% of\n"
          "the far rail) and the swing, a disable edge by the driver current falling\n"
          "under 10% of its enabled value. Currents are positive out of the cell.\n\n";
  int failed = 0;
  for (const auto& item : items) {
    std::string verdict;
    if (!item.error.empty()) {
      verdict = "FAIL  " + item.error;
      ++failed;
    } else {
      verdict = fmt::format("{}  {}", item.verdict.pass() ? "pass" : "FAIL", item.verdict.note);
      if (!item.verdict.pass()) ++failed;
    }
    text << fmt::format("{} {}: {}\n", item.cell.cell, item.arc.name, verdict);
  }
  double seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  text << fmt::format("\n{} arcs, {} decks, {} failed, {:.0f} s\n", items.size(), items.size(),
                      failed, seconds);
  std::cout << text.str();
  if (!options.report.empty()) spice::write_text(options.report, text.str());
  return failed ? 1 : 0;
}

}  // namespace

void add_verify_command(CLI::App& app, int& status) {
  auto options = std::make_shared<VerifyOptions>();
  auto* cmd = app.add_subcommand("verify", "check each arc toggles and is blocked in ngspice");
  cmd->add_option("arcs", options->arc_files, "arcs/CELL.json files")->required();
  cmd->add_option("--corner", options->corner, "kit corner")->required();
  cmd->add_option("--report", options->report, "text report");
  cmd->add_option("-j,--jobs", options->jobs, "ngspice workers (default: cores)");
  cmd->callback([options, &status]() { status = run_verify(*options); });
}

}  // namespace peel
