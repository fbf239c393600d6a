// ----------------------------------------------------------------------------
// path_command.cpp : path subcommand, timed path gate
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iostream>
#include <functional>
#include <map>
#include <memory>
#include <mutex>
#include <sstream>

#include <fmt/format.h>

#include "app/commands.h"
#include "base/writable.h"
#include "compare/path.h"

namespace peel {

namespace {

namespace fs = std::filesystem;

struct PathOptions {
  std::string              corner;
  std::vector<std::string> libraries;
  std::string              reports = "reports";
  std::vector<std::string> path_files;
  std::string              arcs_folder = "arcs";
  bool                     write_design = false;
  std::string              run;
};

struct Written {
  std::map<std::string, liberty::Cell> cells;
  std::map<std::string, std::string>   files;
  std::map<std::string, liberty::Library> libraries;
};

// ----------------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------------
std::vector<std::string> default_libraries(const std::string& corner) {
  std::vector<std::string> files;
  fs::path folder = fs::path("lib") / corner;
  if (fs::is_directory(folder))
    for (const auto& entry : fs::directory_iterator(folder))
      if (entry.path().extension() == ".lib") files.push_back(entry.path().string());
  std::sort(files.begin(), files.end());
  if (files.empty())
    throw std::runtime_error(fmt::format("no written library under {}", folder.string()));
  return files;
}

Written read_written(const std::vector<std::string>& files, const std::string& corner) {
  Written written;
  for (const auto& file : files) {
    if (!fs::exists(file)) throw std::runtime_error("library not found: " + file);
    liberty::Library library = liberty::Library::read_file(file);
    std::string library_corner = library.operating_conditions().name;
    if (library_corner != corner)
      throw std::runtime_error(
          fmt::format("{}: library of corner {}, not {}", file, library_corner, corner));
    for (const auto& cell : library.cells()) {
      if (written.cells.count(cell.name))
        throw std::runtime_error(fmt::format("{}: cell {} is also in {}", file, cell.name,
                                             written.files.at(cell.name)));
      written.cells[cell.name] = cell;
      written.files[cell.name] = file;
    }
    written.libraries.emplace(file, std::move(library));
  }
  return written;
}

// a row of signoff/pending with this key; a missing list throws
bool pending_has(const std::string& key) {
  std::ifstream list("signoff/pending");
  if (!list) throw std::runtime_error("cannot read signoff/pending");
  std::string line;
  while (std::getline(list, line))
    if (line.compare(0, key.size() + 1, key + " ") == 0) return true;
  return false;
}

// ----------------------------------------------------------------------------
// Gate
// ----------------------------------------------------------------------------
bool run_one(const PathOptions& options, const Corner& corner, const compare::PathSpec& spec,
             const Written& written, const charz::UnseenLimits& limits) {
  fs::path folder = fs::path("build/path") / options.corner / spec.name;
  fs::path report = fs::path(options.reports) / fmt::format("timed_{}_{}.txt", spec.name,
                                                             options.corner);

  // design text follows the path file, unless Yosys mapped it
  if (!spec.mapped) {
    std::string verilog = compare::path_verilog(spec);
    if (options.write_design) {
      spice::write_text(spec.design, verilog);
      std::cout << "wrote " << spec.design.string() << "\n";
    }
    if (!fs::exists(spec.design))
      throw std::runtime_error(fmt::format("netlist {} of {} not found", spec.design.string(),
                                           spec.file.string()));
    if (spice::read_text(spec.design) != verilog)
      throw std::runtime_error(fmt::format(
          "{} differs from the text generated from {}; rewrite it with --write-design",
          spec.design.string(), spec.file.string()));
  }
  netlist::GateModule module;
  if (spec.mapped) {
    if (!fs::exists(spec.design))
      throw std::runtime_error(fmt::format("mapped netlist {} of {} not found",
                                           spec.design.string(), spec.file.string()));
    module = netlist::read_gate_netlist(spec.design);
    compare::check_mapped_path(spec, module);
  }

  // written libraries must hold every cell of the path, and of a mapped design
  std::vector<std::string> path_libraries =
      compare::path_libraries(spec, written.files, options.corner);
  std::vector<std::string> cells;
  for (const auto& stage : spec.stages) cells.push_back(stage.cell);
  if (spec.mapped)
    for (const auto& cell : compare::design_cells(module)) {
      auto found = written.files.find(cell);
      if (found == written.files.end())
        throw std::runtime_error(fmt::format("cell {} of {} is not among the written libraries "
                                             "of {}", cell, spec.design.string(), options.corner));
      if (std::find(path_libraries.begin(), path_libraries.end(), found->second) ==
          path_libraries.end())
        path_libraries.push_back(found->second);
      cells.push_back(cell);
    }
  std::map<std::string, logic::Cell> infos;
  for (const auto& cell : cells)
    if (!infos.count(cell))
      infos[cell] = logic::read_cell(fs::path(options.arcs_folder) / (cell + ".json"));
  std::vector<logic::Arc> arcs = compare::path_arcs(spec, infos);

  // OpenSTA, then the table sum as a second calculation
  std::string log = compare::run_sta(spec, path_libraries, folder / "sta", "sta/timed_path.tcl");
  auto sta = compare::parse_sta_output(log, (folder / "sta/sta.log").string());
  std::ostringstream detail;
  std::map<std::string, compare::DcalcPoint> dcalc;
  compare::DcalcReport net;
  std::size_t checked_stage = 0;
  if (!spec.dcalc.empty()) {
    checked_stage = compare::dcalc_stage(spec);
    net = compare::parse_dcalc_output(log, (folder / "sta/sta.log").string());
    if (net.instance != spec.dcalc)
      throw std::runtime_error(fmt::format("{}: report_dcalc of {}, the stage check names {}",
                                           spec.name, net.instance, spec.dcalc));
    dcalc = compare::dcalc_points(net, arcs[checked_stage]);
  }
  // each table sum as a second calculation of its figure
  auto second_calculation = [&](const char* edge, const char* analysis,
                                const compare::StaEdge& result) {
    auto points = compare::stage_points(spec, arcs, result, edge);
    compare::look_up_tables(spec, arcs, written.cells, points);
    double sum = 0.0;
    for (const auto& point : points) {
      detail << fmt::format("  {:<4}  {:<4}  {:<4}  {:>9.6f}  {:>9.6f}  {:>9.6f}  {:>9.6f}  "
                            "{:>9.6f}  {:>9.6f}  {}\n",
                            edge, analysis, point.instance, point.slew, point.load, point.delay,
                            point.table, point.out_slew, point.table_slew, point.edge);
      sum += point.table;
    }
    if (!compare::stage_slews_agree(points))
      throw std::runtime_error(fmt::format(
          "{} {} {}: an output slew OpenSTA reports differs from its transition table, so an arc "
          "of another state reached the slew merge", spec.name, edge, analysis));
    if (!compare::stage_sum_agrees(result.delay, points))
      throw std::runtime_error(fmt::format(
          "{} {} {}: OpenSTA path delay {:.6f} ns disagrees with the table sum {:.6f} ns",
          spec.name, edge, analysis, result.delay, sum));
    return points;
  };

  std::map<std::string, std::vector<compare::NetLoad>> loads;
  for (const char* edge : {"rise", "fall"}) {
    const compare::StaEdge& result = sta.at(edge);
    auto points = second_calculation(edge, "max", result);
    second_calculation(edge, "min", compare::min_path(result));

    // the min run must load each net exactly as OpenSTA's min analysis does
    loads[edge] = compare::min_loads(spec, arcs, written.cells, edge);
    compare::check_min_loads(spec, loads[edge], result.min_rows, edge);

    // report_dcalc times the checked stage exactly as the path report does
    if (!spec.dcalc.empty()) {
      const compare::StagePoint& point = points[checked_stage];
      const compare::DcalcPoint& stage = dcalc.at(point.edge);
      if (std::fabs(stage.delay - point.delay) > 2e-6 ||
          std::fabs(stage.out_slew - point.out_slew) > 2e-6 ||
          std::fabs(stage.slew - point.slew) > 2e-6)
        throw std::runtime_error(fmt::format(
            "{} {}: report_dcalc gives {} {:.6f} ns, slew {:.6f} ns from {:.6f} ns, the path "
            "report {:.6f} ns, slew {:.6f} ns from {:.6f} ns", spec.name, edge, spec.dcalc,
            stage.delay, stage.out_slew, stage.slew, point.delay, point.out_slew, point.slew));
    }
  }

  // ngspice on the extracted netlists
  const liberty::Library& first = written.libraries.at(path_libraries.front());
  compare::PathDeckContext context;
  context.corner                 = corner;
  context.thresholds.pct         = first.thresholds();
  context.thresholds.slew_derate = first.slew_derate_from_library();
  context.root                   = fs::current_path();
  context.deck_template          = "decks/path.sp";
  std::string deck = compare::path_deck(spec, infos, arcs, context,
                                       spec.mapped ? &module : nullptr);
  std::vector<std::string> keys = {"rise", "fall"};
  if (!spec.dcalc.empty()) keys.insert(keys.end(), {"stage_rise", "stage_fall"});

  // one min run per input edge, because the low end follows the net's edge;
  // the three runs are independent, one ngspice thread each
  std::map<std::string, std::string> min_decks;
  for (const char* edge : {"rise", "fall"})
    min_decks[std::string("min_") + edge] =
        compare::path_min_deck(spec, infos, arcs, context, edge, loads.at(edge));
  std::map<std::string, double> spice_values;
  std::map<std::string, spice::RunResult> runs;
  std::mutex runs_mutex;
  std::vector<std::function<void()>> jobs;
  jobs.push_back([&]() {
    auto result = spice::run_deck(fs::absolute(folder / "spice"), deck);
    std::lock_guard<std::mutex> lock(runs_mutex);
    runs["max"] = std::move(result);
  });
  for (const auto& [key, min_deck] : min_decks)
    jobs.push_back([&, key = key, text = min_deck]() {
      auto result = spice::run_deck(fs::absolute(folder / ("spice_" + key)), text);
      std::lock_guard<std::mutex> lock(runs_mutex);
      runs[key] = std::move(result);
    });
  spice::run_pool(jobs, 3);
  spice_values = spice::parse_results(runs.at("max"), keys);
  for (const auto& [key, min_deck] : min_decks)
    spice_values[key] = spice::parse_results(runs.at(key), {key}).at(key);

  // each edge within the limit, max and min against their own runs
  std::vector<compare::PathCheck> checks;
  for (const char* edge : {"rise", "fall"})
    checks.push_back(compare::compare_path(edge, sta.at(edge), spice_values.at(edge) * 1e9,
                                           spice_values.at(std::string("min_") + edge) * 1e9));

  std::ostringstream text;
  text << fmt::format("timed path {} at {}\n", spec.name, options.corner);
  text << fmt::format("made by: peel-arcs path --corner {} --path {}\n", options.corner,
                      spec.file.string());
  if (!options.run.empty()) text << "run: " << options.run << "\n";
  text << "serves:";
  for (const auto& served : spec.corners) text << " " << served;
  text << "\n";
  text << fmt::format("slew {} ns, load {} pF, limit {:.0f}%\n", spec.slew, spec.load,
                      100.0 * compare::path_limit);
  text << "libraries:";
  for (const auto& file : path_libraries) text << " " << file;
  text << "\n\n";
  text << "max against the receiving pins, min against the low-end loads through buffers\n";
  text << "  edge  path  STA (ns)   ngspice (ns)  error     result\n";
  bool pass = true;
  for (const auto& check : checks)
    for (const auto& [analysis, edge_check] : {std::pair{"max", check.max},
                                               std::pair{"min", check.min}}) {
      text << fmt::format("  {:<4}  {:<4}  {:>9.6f}  {:>12.6f}  {:>+7.2f}%  {}\n",
                          edge_check.edge, analysis, edge_check.sta, edge_check.spice,
                          100.0 * edge_check.error, edge_check.pass ? "pass" : "FAIL");
      pass = pass && edge_check.pass;
    }
  text << "\nloads of the min run: the low end is placed, the driving pin is in its netlist\n";
  text << "  edge  net   net edge  receiving pin  low end (pF)  driving pin (pF)  STA total (pF)\n";
  for (const char* edge : {"rise", "fall"})
    for (const auto& load : loads.at(edge))
      text << fmt::format("  {:<4}  {:<4}  {:<8}  {:<13}  {:>12.9f}  {:>16.9f}  {:>14.6f}\n",
                          edge, load.net, load.edge, load.pin, load.low, load.driver,
                          load.total());
  text << "\nstages as OpenSTA timed them, with the written table at the same point\n";
  text << "  edge  path  inst  slew (ns)  load (pF)  STA (ns)   table (ns) out slew   table slew "
          "output\n";
  text << detail.str();

  // stage check
  if (!spec.dcalc.empty()) {
    const compare::PathStage& stage = spec.stages[checked_stage];
    text << fmt::format("\nstage check {} ({} {} to {}), report_dcalc against ngspice, 50% to "
                        "50%\n", stage.instance, stage.cell, stage.from, stage.to);
    text << fmt::format("limit {:g}% or {:g} ps, whichever is larger\n", 100.0 * limits.relative,
                        1000.0 * limits.absolute);
    text << fmt::format("net {} (report_net): total {:.6f} pF, input pins {:.6f} pF, wire "
                        "{:.6f} pF, driver pins {:.6f} pF\n", net.net, net.total_max,
                        net.loads_max, net.wire_max, net.pin_max - net.loads_max);
    text << "  edge  slew (ns)  net cap (pF)  STA (ns)   STA slew   ngspice (ns)  error (ps)  "
            "error     bound (ps)  result\n";
    bool stage_pass = true;
    for (const char* edge : {"rise", "fall"}) {
      const compare::DcalcPoint& point = dcalc.at(edge);
      auto check = compare::judge_stage(edge, point.delay,
                                        spice_values.at(std::string("stage_") + edge) * 1e9,
                                        limits);
      text << fmt::format("  {:<4}  {:>9.6f}  {:>12.6f}  {:>9.6f}  {:>9.6f}  {:>12.6f}  {:>+10.2f}  "
                          "{:>+7.2f}%  {:>10.2f}  {}\n",
                          edge, point.slew, point.load, check.sta, point.out_slew, check.spice,
                          1000.0 * check.difference, 100.0 * check.difference / check.spice,
                          1000.0 * check.bound, check.pass ? "pass" : "FAIL");
      stage_pass = stage_pass && check.pass;
    }

    // a stage check that misses stays in, listed on signoff/pending under its
    // key; once it passes, the key and the listing must go
    if (!spec.dcalc_miss.empty()) {
      bool listed = pending_has(spec.dcalc_miss);
      if (!stage_pass && listed) {
        text << fmt::format("stage check misses, listed on signoff/pending as {}\n",
                            spec.dcalc_miss);
        stage_pass = true;
      } else if (!stage_pass) {
        text << fmt::format("stage check misses and {} is not on signoff/pending\n",
                            spec.dcalc_miss);
      } else {
        text << fmt::format("stage check passes, so {} must leave the path definition and "
                            "signoff/pending\n", spec.dcalc_miss);
        stage_pass = false;
      }
    }
    pass = pass && stage_pass;
  }
  text << "\n" << (pass ? "PASS" : "FAIL") << "\n";

  std::cout << text.str();
  spice::write_text(report, text.str());
  return pass;
}

// every path that serves the corner; a corner that none serves fails
bool run_paths(const PathOptions& options) {
  Corner corner = liberty::kit_corner(options.corner);
  std::vector<compare::PathSpec> specs;
  for (const auto& file : options.path_files) specs.push_back(compare::read_path_spec(file));
  auto serving = compare::paths_for_corner(specs, options.corner);

  bool checked = std::any_of(serving.begin(), serving.end(),
                             [](const compare::PathSpec& spec) { return !spec.dcalc.empty(); });
  if (checked && options.run.empty())
    throw std::runtime_error("a path with a stage check needs --run to name the run");
  charz::UnseenLimits limits;
  if (checked) limits = charz::unseen_limits_from("signoff/peel_arcs.limits.toml");

  for (const auto& spec : serving) {
    check_writable_file(fs::path(options.reports) /
                        fmt::format("timed_{}_{}.txt", spec.name, options.corner));
    if (options.write_design && !spec.mapped) check_writable_file(spec.design);
    check_writable_folder(fs::path("build/path") / options.corner / spec.name);
  }

  std::vector<std::string> files =
      options.libraries.empty() ? default_libraries(options.corner) : options.libraries;
  Written written = read_written(files, options.corner);
  bool pass = true;
  for (const auto& spec : serving)
    pass = run_one(options, corner, spec, written, limits) && pass;
  return pass;
}

}  // namespace

void add_path_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("path", "timed path: OpenSTA against ngspice");
  auto options = std::make_shared<PathOptions>();
  cmd->add_option("--corner", options->corner, "corner name")->required();
  cmd->add_option("--libs", options->libraries, "written Liberty files (default lib/CORNER)")
      ->expected(1, -1);
  cmd->add_option("--reports", options->reports, "folder for timed_PATH_CORNER.txt")
      ->capture_default_str();
  cmd->add_option("--path", options->path_files, "path definitions; those serving the corner run")
      ->required();
  cmd->add_option("--arcs", options->arcs_folder, "folder of discovered arcs")
      ->capture_default_str();
  cmd->add_option("--run", options->run, "words naming the run, needed by a stage check");
  cmd->add_flag("--write-design", options->write_design,
                "write the Verilog netlist from the path definition first");

  cmd->callback([&status, options]() {
    try {
      status = run_paths(*options) ? 0 : 1;
    } catch (const std::exception& error) {
      std::cerr << "peel-arcs path: error: " << error.what() << "\n";
      status = 1;
    }
  });
}

}  // namespace peel
