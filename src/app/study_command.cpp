// ----------------------------------------------------------------------------
// study_command.cpp : study subcommand
// ----------------------------------------------------------------------------
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>

#include "app/commands.h"
#include "base/writable.h"
#include "compare/study.h"
#include "spice/ngspice.h"

namespace peel {

namespace {

struct StudyOptions {
  std::string kit;
  std::string library;
  std::string label;
  std::string cell;
  std::string corner;
  std::string report;
};

std::string portable_kit(const std::string& path) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return path;
  std::string prefix(root);
  if (path.compare(0, prefix.size(), prefix) == 0) return "$PDK_ROOT" + path.substr(prefix.size());
  return path;
}

// A labelled library is named by its file name only, because such a file
// lies outside the repository and its folder means nothing to a reader.
std::string library_argument(const StudyOptions& options) {
  if (options.label.empty()) return options.library;
  return std::filesystem::path(options.library).filename().string();
}

std::string command_line(const StudyOptions& options) {
  std::string line = "peel-arcs study --kit " + portable_kit(options.kit) + " --lib " + library_argument(options);
  if (!options.label.empty()) line += " --lib-label \"" + options.label + "\"";
  line += " --cell " + options.cell + " --corner " + options.corner + " --report " + options.report;
  return line;
}

void run_study(const StudyOptions& options) {
  check_writable_file(options.report);
  liberty::Library kit = liberty::Library::read_file(options.kit);
  liberty::Library ours = liberty::Library::read_file(options.library);
  compare::Study study = compare::study_cell(kit, ours, options.cell, options.corner);

  std::string written = library_argument(options);
  if (!options.label.empty()) written += ", " + options.label;
  compare::StudySources sources{command_line(options), portable_kit(options.kit), written};
  spice::write_text(options.report, compare::study_report(study, sources));

  int faults = 0;
  int undecided = 0;
  for (const compare::MethodCheck& check : study.checks) {
    faults += check.verdict == "fault";
    undecided += check.verdict == "undecided";
  }
  std::cout << study.cell << "  median " << study.compare_median_pct << "%  method checks: " << faults << " fault, "
            << undecided << " undecided\n";
}

}  // namespace

void add_study_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("study", "break one cell's kit median down by arc, edge and state");
  auto options = std::make_shared<StudyOptions>();
  cmd->add_option("--kit", options->kit, "shipped Liberty of the corner")->required();
  cmd->add_option("--lib", options->library, "written Liberty holding the cell")->required();
  cmd->add_option("--lib-label", options->label, "names the written library in the report in place of its folder");
  cmd->add_option("--cell", options->cell, "cell name")->required();
  cmd->add_option("--corner", options->corner, "corner name")->required();
  cmd->add_option("--report", options->report, "text report")->required();

  cmd->callback([&status, options]() {
    try {
      run_study(*options);
    } catch (const std::exception& error) {
      std::cerr << "peel-arcs study: " << error.what() << "\n";
      status = 1;
    }
  });
}

}  // namespace peel
