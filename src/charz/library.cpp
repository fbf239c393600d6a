// ----------------------------------------------------------------------------
// library.cpp : cell jobs, cache and Liberty assembly
// ----------------------------------------------------------------------------
#include "charz/library.h"

#include "base/json_file.h"

#include <algorithm>
#include <fstream>
#include <functional>
#include <iostream>
#include <mutex>
#include <sstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "liberty/reader.h"
#include "liberty/writer.h"
#include "spice/cell_deck.h"

namespace peel::charz {

namespace fs = std::filesystem;
using nlohmann::json;

// ----------------------------------------------------------------------------
// Kit header
// ----------------------------------------------------------------------------
fs::path cache_dir(const LibraryJob& job, const std::string& cell) {
  return job.root / job.cache_root / job.corner.name / cell;
}

double read_area(const fs::path& path) {
  std::ifstream in(path);
  double width = 0.0, height = 0.0, area = 0.0;
  if (!(in >> width >> height >> area) || !(area > 0.0))
    throw std::runtime_error("cannot read the cell area from " + path.string());
  return area;
}

namespace {

void write_json(const fs::path& path, const json& node) {
  spice::write_text(path, node.dump(1) + "\n");
}


logic::Cell load_cell(const LibraryJob& job, const std::string& cell) {
  return logic::read_cell(job.root / "arcs" / (cell + ".json"));
}

}  // namespace

// ----------------------------------------------------------------------------
// Runners
// ----------------------------------------------------------------------------
std::unique_ptr<spice::PointRunner> cell_runner(const std::string& kind, const logic::Cell& cell,
                                                const Corner& corner,
                                                const Thresholds& thresholds,
                                                const fs::path& root, const fs::path& cache,
                                                int workers) {
  fs::path netlist = fs::absolute(root / cell.netlist);
  if (!fs::exists(netlist)) throw std::runtime_error("netlist missing: " + netlist.string());
  std::string circuit = spice::session_circuit(cell, corner, thresholds, netlist,
                                               spice::read_text(root / "decks/session.sp"));
  if (kind == "batch")
    return std::make_unique<spice::BatchRunner>(circuit, spice::init_lines(corner),
                                                cache / "runs");
  if (kind != "session") throw std::runtime_error("unknown runner '" + kind + "'");
  spice::SessionSetup setup;
  setup.circuit = circuit;
  setup.init    = spice::init_lines(corner);
  setup.folder  = cache / "runs";
  setup.cache   = cache / "points";
  setup.workers = workers;
  return std::make_unique<spice::SessionPool>(setup);
}

void add_stats(spice::RunnerStats& total, const spice::RunnerStats& more) {
  total.model_loads      += more.model_loads;
  total.points_simulated += more.points_simulated;
  total.points_cached    += more.points_cached;
  total.worker_deaths    += more.worker_deaths;
  total.tran_seconds     += more.tran_seconds;
  total.largest_rss_kb    = std::max(total.largest_rss_kb, more.largest_rss_kb);
}

// ----------------------------------------------------------------------------
// Simulation
// ----------------------------------------------------------------------------
spice::RunnerStats characterise_cells(const LibraryJob& job) {
  auto kit = liberty::Library::read_file(kit_liberty(job.corner.name).string());
  Thresholds thresholds = kit_thresholds(kit);
  std::string arc_template = spice::point_template(job.root / "decks/point_arc.sp");
  std::string pin_template = spice::point_template(job.root / "decks/point_pincap.sp");
  std::string leakage_template = spice::point_template(job.root / "decks/point_leakage.sp");
  spice::RunnerStats total;
  std::mutex print_mutex;

  for (const auto& cell : job.cells) {
    logic::Cell info = load_cell(job, cell);
    fs::path folder = cache_dir(job, cell);
    fs::create_directories(folder);
    auto runner = cell_runner(job.runner, info, job.corner, thresholds, job.root, folder,
                              job.workers);

    // every arc, pin and the leakage of the cell at once; a session pool
    // shares its workers among them, the batch runner runs a deck per stage
    std::vector<std::function<void()>> jobs;
    for (const auto& arc : info.arcs) {
      if (arc.timing_type != "combinational") continue;
      jobs.push_back([&, info, arc, folder]() {
        ArcContext context;
        context.cell           = info;
        context.arc            = arc;
        context.corner         = job.corner;
        context.thresholds     = thresholds;
        context.runner         = runner.get();
        context.point_template = arc_template;
        auto result = characterise_arc(context, job.plan, job.refine_limits, job.unseen_limits);
        write_json(folder / (arc.name + ".json"), to_json(result));
        std::lock_guard<std::mutex> lock(print_mutex);
        std::cout << fmt::format("charz {} {} {}: {} ({} stages, {} points, {}x{} grid)\n",
                                 job.corner.name, cell, arc.name, result.status, result.stages,
                                 result.points, result.slews.size(), result.loads.size())
                  << std::flush;
      });
    }
    jobs.push_back([&, info, folder]() {
      auto states = measure_leakage(info, job.corner, *runner, leakage_template);
      write_json(folder / "leakage.json", to_json(states));
      std::lock_guard<std::mutex> lock(print_mutex);
      std::cout << fmt::format("charz {} {} leakage: {} states\n", job.corner.name, cell,
                               states.size())
                << std::flush;
    });
    for (const auto& input : info.inputs) {
      jobs.push_back([&, info, input, folder]() {
        PinJob pin;
        pin.cell           = info;
        pin.pin            = input;
        pin.corner         = job.corner;
        pin.thresholds     = thresholds;
        pin.setup          = job.pin_setup;
        pin.runner         = runner.get();
        pin.point_template = pin_template;
        auto cap = measure_pin(pin);
        write_json(folder / ("pin_" + input + ".json"), to_json(cap));
        std::lock_guard<std::mutex> lock(print_mutex);
        std::cout << fmt::format("charz {} {} pin {}: rise {:.5f} fall {:.5f} pF\n",
                                 job.corner.name, cell, input, cap.rise, cap.fall)
                  << std::flush;
      });
    }
    const int threads = job.runner == "batch" ? job.workers : static_cast<int>(jobs.size());
    spice::run_pool(jobs, threads);
    if (auto* pool = dynamic_cast<spice::SessionPool*>(runner.get())) pool->close();
    add_stats(total, runner->stats());
  }
  return total;
}

// ----------------------------------------------------------------------------
// Liberty
// ----------------------------------------------------------------------------
liberty::Cell assemble_cell(const logic::Cell& info, double area,
                            const std::vector<ArcResult>& arcs,
                            const std::vector<PinCap>& pins,
                            const std::vector<LeakageState>& leakage) {
  liberty::Cell cell;
  cell.name = info.cell;
  cell.area = area;
  for (const auto& state : leakage) cell.leakage_power.push_back({state.power, state.when});

  for (const auto& cap : pins) {
    liberty::Pin pin;
    pin.name = cap.pin;
    pin.direction = "input";
    pin.capacitance = cap.capacitance;
    pin.rise_capacitance = cap.rise;
    pin.fall_capacitance = cap.fall;
    cell.pins.push_back(pin);
  }

  for (const auto& output : info.outputs) {
    liberty::Pin pin;
    pin.name = output.name;
    pin.direction = "output";
    pin.function = output.function;
    pin.three_state = output.three_state;
    double last_load = 0.0;
    for (const auto& arc_info : info.arcs) {
      if (arc_info.pin != output.name) continue;
      auto found = std::find_if(arcs.begin(), arcs.end(),
                                [&](const ArcResult& r) { return r.arc == arc_info.name; });
      if (found == arcs.end() || found->status != "ok") continue;
      liberty::Timing timing;
      timing.related_pin = arc_info.related_pin;
      timing.timing_sense = arc_info.timing_sense;
      timing.timing_type = arc_info.timing_type;
      timing.when = arc_info.when;
      timing.sdf_cond = arc_info.sdf_cond;
      timing.cell_rise = found->tables[CELL_RISE];
      timing.cell_fall = found->tables[CELL_FALL];
      timing.rise_transition = found->tables[RISE_TRANSITION];
      timing.fall_transition = found->tables[FALL_TRANSITION];
      last_load = std::max(last_load, found->loads.back());
      pin.timing.push_back(timing);
    }
    pin.max_transition = 1.5;
    if (last_load > 0.0) pin.max_capacitance = last_load;
    cell.pins.push_back(pin);
  }
  return cell;
}

LibrarySummary write_cell_libraries(const LibraryJob& job) {
  auto kit = liberty::Library::read_file(kit_liberty(job.corner.name).string());
  LibrarySummary summary;
  std::ostringstream text;

  for (const auto& cell : job.cells) {
    logic::Cell info = load_cell(job, cell);
    fs::path folder = cache_dir(job, cell);

    std::vector<ArcResult> arcs;
    std::vector<std::string> excluded;
    for (const auto& arc : info.arcs) {
      fs::path path = folder / (arc.name + ".json");
      if (arc.timing_type != "combinational") {
        excluded.push_back(fmt::format("{} {}: not characterised", arc.name, arc.timing_type));
        continue;
      }
      if (!fs::exists(path)) throw std::runtime_error("no cached result " + path.string());
      arcs.push_back(arc_result_from_json(read_json_file(path), path.string()));
      if (arcs.back().status != "ok")
        excluded.push_back(fmt::format("{} {}: {}", arc.name, arcs.back().status,
                                       arcs.back().error));
    }
    std::vector<PinCap> pins;
    for (const auto& input : info.inputs) {
      fs::path path = folder / ("pin_" + input + ".json");
      pins.push_back(pin_cap_from_json(read_json_file(path), path.string()));
    }

    fs::path leakage_path = folder / "leakage.json";
    auto leakage = leakage_from_json(read_json_file(leakage_path), leakage_path.string());

    liberty::Header header = kit.header();
    header.library = liberty::cell_library_name(job.corner.name, cell);
    header.corner = job.corner.name;
    header.waveform_slews = geometric(job.plan.first_slew, job.plan.last_slew,
                                      job.plan.slew_points);

    double area = read_area(job.root / "ext" / (cell + ".area"));
    auto model = assemble_cell(info, area, arcs, pins, leakage);
    fs::create_directories(job.out_dir);
    spice::write_text(job.out_dir / (cell + ".lib"), liberty::write_library(header, {model}));

    std::string listing;
    for (const auto& line : excluded) listing += line + "\n";
    spice::write_text(folder / "excluded.txt", listing);

    int written = static_cast<int>(arcs.size()) - static_cast<int>(std::count_if(
        arcs.begin(), arcs.end(), [](const ArcResult& r) { return r.status != "ok"; }));
    text << fmt::format("lib {} {}: {} of {} arcs written\n", job.corner.name, cell, written,
                        info.arcs.size());
    for (const auto& line : excluded) text << "  left out " << line << "\n";
    if (written == 0) summary.failed_cells++;
  }
  summary.text = text.str();
  return summary;
}

}  // namespace peel::charz
