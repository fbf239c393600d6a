// ----------------------------------------------------------------------------
// library.cpp : cell jobs, cache and Liberty assembly
// ----------------------------------------------------------------------------
#include "charz/library.h"

#include "base/json_file.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <mutex>
#include <numeric>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "liberty/reader.h"
#include "charz/energy.h"
#include "charz/threestate.h"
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
  std::string pin_template = spice::point_template(job.root / "decks/point_pincap.sp");
  std::string leakage_template = spice::point_template(job.root / "decks/point_leakage.sp");
  std::string ac_template = spice::point_template(job.root / "decks/point_outcap_ac.sp");
  std::string swing_template = spice::point_template(job.root / "decks/point_swing.sp");
  std::string pin_energy_template =
      spice::point_template(job.root / "decks/point_pin_energy.sp");
  EnergyLimits energy_limits;
  energy_limits.relative = job.unseen_limits.relative;
  // the second capacitance run: the centre of the slew axis's inner interval
  const double pin_check_slew =
      unseen_points(geometric(job.plan.first_slew, job.plan.last_slew, job.plan.slew_points),
                    {0.0, 1.0, 2.0})[0].slew;
  spice::RunnerStats total;
  std::mutex print_mutex;

  for (const auto& cell : job.cells) {
    logic::Cell info = load_cell(job, cell);
    fs::path folder = cache_dir(job, cell);
    fs::create_directories(folder);
    auto runner = cell_runner(job.runner, info, job.corner, thresholds, job.root, folder,
                              job.workers);

    auto print = [&](const std::string& line) {
      std::lock_guard<std::mutex> lock(print_mutex);
      std::cout << line << "\n" << std::flush;
    };
    ArcContext base;
    base.cell       = info;
    base.corner     = job.corner;
    base.thresholds = thresholds;
    base.runner     = runner.get();
    load_templates(base, job.root);
    const int threads_cap = job.runner == "batch" ? job.workers : 0;
    auto run_wave = [&](std::vector<std::function<void()>>& wave) {
      int threads = threads_cap > 0 ? threads_cap : static_cast<int>(wave.size());
      if (!wave.empty()) spice::run_pool(wave, threads);
      wave.clear();
    };

    // three-state outputs first: C_Z moves their load index
    std::map<std::string, double> output_caps;
    std::vector<std::function<void()>> jobs;
    for (const auto& output : info.outputs) {
      if (output.three_state.empty()) continue;
      PinJob pin;
      pin.cell           = info;
      pin.pin            = output.name;
      pin.corner         = job.corner;
      pin.thresholds     = thresholds;
      pin.setup          = job.pin_setup;
      pin.runner         = runner.get();
      pin.point_template = pin_template;
      pin.output         = true;
      auto cap = measure_output(pin);
      write_json(folder / ("output_" + output.name + ".json"), to_json(cap));
      output_caps[output.name] = cap.capacitance;
      print(fmt::format("charz {} {} output {}: C_Z rise {:.5f} fall {:.5f} pF", job.corner.name,
                        cell, output.name, cap.rise, cap.fall));
      if (job.plan.screen) continue;
      auto check = check_output_cap(pin, cap, ac_template);
      write_json(folder / ("output_" + output.name + "_check.json"), to_json(check));
      print(fmt::format("charz {} {} output {}: C_Z {:.5f} pF by charge, {:.5f} pF by ac, {}",
                        job.corner.name, cell, output.name, check.charge, check.ac,
                        check.pass ? "agree" : "DISAGREE"));
    }
    auto context_for = [&](const logic::Arc& arc) {
      ArcContext context = base;
      context.arc = arc;
      auto found = output_caps.find(arc.pin);
      context.output_cap = found == output_caps.end() ? 0.0 : found->second;
      return context;
    };
    auto report_energy = [&](const ArcEnergy& energy) {
      double worst = 0.0;
      for (const auto& check : energy.unseen)
        worst = std::isfinite(check.worst_error) ? std::max(worst, check.worst_error) : worst;
      print(fmt::format("charz {} {} {} energy: {} ({} points, worst unseen {:.2f}%){}",
                        job.corner.name, cell, energy.arc, energy.status, energy.points,
                        worst * 100.0, energy.error.empty() ? "" : " " + energy.error));
    };
    auto report = [&](const ArcResult& result) {
      print(fmt::format("charz {} {} {}: {} ({} stages, {} points, {}x{} grid)", job.corner.name,
                        cell, result.arc, result.status, result.stages, result.points,
                        result.slews.size(), result.loads.size()));
    };

    // every arc but the disable ones, pin and the leakage of the cell at once;
    // a session pool shares its workers among them, the batch runner runs a
    // deck per stage
    for (const auto& arc : info.arcs) {
      if (arc.timing_type == "three_state_disable") continue;
      jobs.push_back([&, arc, folder]() {
        auto result = characterise_arc(context_for(arc), job.plan, job.refine_limits,
                                       job.unseen_limits);
        write_json(folder / (arc.name + ".json"), to_json(result));
        report(result);
        if (job.plan.screen || result.status != "ok") return;
        auto energy = characterise_energy(context_for(arc), result, job.plan, energy_limits);
        write_json(folder / (arc.name + "_energy.json"), to_json(energy));
        report_energy(energy);
      });
    }
    jobs.push_back([&, info, folder]() {
      auto states = measure_leakage(info, job.corner, *runner, leakage_template);
      write_json(folder / "leakage.json", to_json(states));
      print(fmt::format("charz {} {} leakage: {} states", job.corner.name, cell, states.size()));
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
        print(fmt::format("charz {} {} pin {}: rise {:.5f} fall {:.5f} pF", job.corner.name, cell,
                          input, cap.rise, cap.fall));
        if (job.plan.screen) return;
        auto check = check_pin_cap(pin, cap, pin_check_slew, job.unseen_limits.relative);
        write_json(folder / ("pin_" + input + "_check.json"), to_json(check));
        print(fmt::format("charz {} {} pin {}: {} at {} ns, worst {:.2f}%", job.corner.name, cell,
                          input, check.pass ? "agrees" : "DISAGREES", check.slew,
                          check.worst_error * 100.0));
        auto energy = measure_pin_energy(pin, cap, pin_energy_template);
        write_json(folder / ("pin_" + input + "_energy.json"), to_json(energy));
        print(fmt::format("charz {} {} pin {}: energy in {} states that switch nothing",
                          job.corner.name, cell, input, energy.states.size()));
      });
    }
    run_wave(jobs);

    // an edge that switches several outputs: their groups against one run
    std::set<std::pair<std::string, std::string>> split_done;
    for (const auto& arc : info.arcs) {
      if (job.plan.screen || arc.timing_type == "three_state_disable") continue;
      if (!split_done.insert({arc.related_pin, arc.when}).second) continue;
      std::vector<logic::Arc> group;
      for (const auto& other : info.arcs)
        if (other.related_pin == arc.related_pin && other.side == arc.side &&
            other.timing_type != "three_state_disable")
          group.push_back(other);
      if (group.size() < 2) continue;
      jobs.push_back([&, group, folder]() {
        const std::string name = fmt::format("split_{}_{}", group.front().related_pin,
                                             group.front().name);
        std::vector<json> checks;
        try {
          std::vector<ArcContext> contexts;
          std::vector<ArcEnergy> energies;
          for (const auto& member : group) {
            fs::path timing_path = folder / (member.name + ".json");
            fs::path energy_path = folder / (member.name + "_energy.json");
            if (!fs::exists(energy_path))
              throw std::runtime_error(member.name + " has no energy tables");
            auto timing = arc_result_from_json(read_json_file(timing_path), timing_path.string());
            contexts.push_back(context_for(member));
            contexts.back().slew_model = timing.slew_model;
            energies.push_back(
                arc_energy_from_json(read_json_file(energy_path), energy_path.string()));
          }
          for (int edge = 0; edge < 2; ++edge) {
            if (!energies.front().present[edge] || energies.front().groups[edge] < 2) continue;
            auto check = check_split(contexts, energies, edge, energy_limits.relative);
            checks.push_back(to_json(check));
            print(fmt::format("charz {} {} {}: {} edge of {} split among {} groups, {:.5f} pJ "
                              "against {:.5f} pJ measured, {}",
                              job.corner.name, cell, name, edge == 0 ? "rise" : "fall",
                              check.related_pin, check.groups.size(),
                              std::accumulate(check.groups.begin(), check.groups.end(), 0.0),
                              check.measured,
                              check.pass ? "closes" : "DOES NOT CLOSE"));
          }
          write_json(folder / (name + ".json"), json(checks));
        } catch (const std::exception& error) {
          write_json(folder / (name + ".json"),
                     json::array({json{{"pass", false}, {"error", error.what()}}}));
          print(fmt::format("charz {} {} {}: split check failed: {}", job.corner.name, cell, name,
                            error.what()));
        }
      });
    }
    run_wave(jobs);

    // disable arcs on the load axis of the enable arc of their state
    for (const auto& arc : info.arcs) {
      if (arc.timing_type != "three_state_disable") continue;
      jobs.push_back([&, arc, folder]() {
        ArcResult result;
        std::vector<double> loads;
        for (const auto& other : info.arcs)
          if (other.timing_type == "three_state_enable" && other.pin == arc.pin &&
              other.related_pin == arc.related_pin && other.side == arc.side) {
            fs::path path = folder / (other.name + ".json");
            auto enable = arc_result_from_json(read_json_file(path), path.string());
            if (enable.status == "ok") loads = enable.loads;
          }
        if (loads.empty()) {
          result.cell    = cell;
          result.arc     = arc.name;
          result.corner  = job.corner.name;
          result.present = arc_figures(arc);
          result.status  = "sim_failed";
          result.error   = "the enable arc of its state has no table, so no load axis";
        } else {
          result = characterise_arc(context_for(arc), job.plan, job.refine_limits,
                                    job.unseen_limits, loads);
        }
        write_json(folder / (arc.name + ".json"), to_json(result));
        report(result);
      });
    }
    run_wave(jobs);

    // each disable arc against a resistive pull, the resistor set by the
    // weaker enabled current of its output's disable arcs
    for (const auto& output : info.outputs) {
      if (output.three_state.empty() || job.plan.screen) continue;
      std::vector<logic::Arc> disables;
      for (const auto& arc : info.arcs)
        if (arc.pin == output.name && arc.timing_type == "three_state_disable")
          disables.push_back(arc);
      double weakest = 0.0;
      std::string current_error;
      for (const auto& arc : disables) {
        try {
          double current = std::fabs(enabled_current(context_for(arc), job.plan.first_slew));
          weakest = weakest == 0.0 ? current : std::min(weakest, current);
        } catch (const std::exception& error) {
          current_error = error.what();
        }
      }
      for (const auto& arc : disables) {
        jobs.push_back([&, arc, folder, weakest, current_error]() {
          try {
            if (!current_error.empty()) throw std::runtime_error(current_error);
            auto check = check_disable(context_for(arc), job.plan.first_slew, weakest,
                                       swing_template);
            write_json(folder / (arc.name + "_check.json"), to_json(check));
            print(fmt::format("charz {} {} {}: disable {:.4f} ns by current, {:.4f} ns by swing "
                              "through {:.0f} ohm, {:.4f} ns later within 0..{:.4f} ns, {}",
                              job.corner.name, cell, arc.name, check.current_delay,
                              check.swing_delay, check.ohms, check.difference, check.bound,
                              check.pass ? "agree" : "DISAGREE"));
          } catch (const std::exception& error) {
            write_json(folder / (arc.name + "_check.json"),
                       json{{"arc", arc.name}, {"pass", false}, {"error", error.what()}});
            print(fmt::format("charz {} {} {}: disable check failed: {}", job.corner.name, cell,
                              arc.name, error.what()));
          }
        });
      }
    }
    run_wave(jobs);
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
                            const std::vector<LeakageState>& leakage,
                            const std::vector<PinCap>& outputs,
                            const std::vector<ArcEnergy>& energies,
                            const std::vector<PinEnergy>& pin_energies) {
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
    for (const auto& energy : pin_energies)
      if (energy.pin == cap.pin) pin.internal_power = pin_power(energy);
    pin.rise_capacitance_range = capacitance_range(cap, "rise");
    pin.fall_capacitance_range = capacitance_range(cap, "fall");
    cell.pins.push_back(pin);
  }

  for (const auto& output : info.outputs) {
    liberty::Pin pin;
    pin.name = output.name;
    pin.direction = "output";
    pin.function = output.function;
    pin.three_state = output.three_state;
    // C_Z on the pin, so that OpenSTA adds it to the net as the index assumes
    for (const auto& cap : outputs)
      if (cap.pin == output.name) pin.capacitance = cap.capacitance;
    if (!output.three_state.empty() && !pin.capacitance)
      throw std::runtime_error(info.cell + ": three-state output " + output.name + " has no C_Z");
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
      if (found->present[CELL_RISE]) timing.cell_rise = found->tables[CELL_RISE];
      if (found->present[CELL_FALL]) timing.cell_fall = found->tables[CELL_FALL];
      if (found->present[RISE_TRANSITION]) timing.rise_transition = found->tables[RISE_TRANSITION];
      if (found->present[FALL_TRANSITION]) timing.fall_transition = found->tables[FALL_TRANSITION];
      // A disabled output makes no edge, so a disable group's transition is
      // the scalar 0 of Liberty's convention; OpenSTA warns on a delay table
      // without its transition.
      if (arc_info.timing_type == "three_state_disable") {
        liberty::Table none;
        none.values = {{0.0}};
        if (timing.cell_rise) timing.rise_transition = none;
        if (timing.cell_fall) timing.fall_transition = none;
      }
      last_load = std::max(last_load, found->loads.back());
      pin.timing.push_back(timing);
      if (arc_info.timing_type == "three_state_disable" || energies.empty()) continue;
      auto energy = std::find_if(energies.begin(), energies.end(),
                                 [&](const ArcEnergy& e) { return e.arc == arc_info.name; });
      if (energy == energies.end())
        throw std::runtime_error(info.cell + " " + arc_info.name + ": no energy tables");
      pin.internal_power.push_back(arc_power(arc_info, *energy));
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
    std::vector<std::string> energy_misses;
    // three-state outputs: C_Z, and outside a screen its second simulation
    std::vector<PinCap> outputs;
    std::set<std::string> untrusted;
    for (const auto& output : info.outputs) {
      if (output.three_state.empty()) continue;
      fs::path path = folder / ("output_" + output.name + ".json");
      if (!fs::exists(path)) throw std::runtime_error("no cached result " + path.string());
      outputs.push_back(pin_cap_from_json(read_json_file(path), path.string()));
      if (job.plan.screen) continue;
      fs::path check = folder / ("output_" + output.name + "_check.json");
      if (!fs::exists(check)) throw std::runtime_error("no cached result " + check.string());
      if (!read_json_file(check).at("pass").get<bool>()) untrusted.insert(output.name);
    }

    for (const auto& arc : info.arcs) {
      fs::path path = folder / (arc.name + ".json");
      if (!fs::exists(path)) throw std::runtime_error("no cached result " + path.string());
      arcs.push_back(arc_result_from_json(read_json_file(path), path.string()));
      auto& result = arcs.back();
      if (result.status == "ok" && untrusted.count(arc.pin)) {
        result.status = "output_cap_failed";
        result.error = "C_Z by charge disagrees with its small-signal second simulation";
      }
      if (result.status == "ok" && arc.timing_type == "three_state_disable" && !job.plan.screen) {
        fs::path check = folder / (arc.name + "_check.json");
        if (!fs::exists(check)) throw std::runtime_error("no cached result " + check.string());
        auto node = read_json_file(check);
        if (!node.at("pass").get<bool>()) {
          result.status = "disable_check_failed";
          result.error = node.contains("error") ? node.at("error").get<std::string>()
                                                : "the resistive-pull second simulation disagrees";
        }
      }
      if (result.status != "ok")
        excluded.push_back(fmt::format("{} {}: {}", arc.name, result.status, result.error));
    }
    std::vector<PinCap> pins;
    for (const auto& input : info.inputs) {
      fs::path path = folder / ("pin_" + input + ".json");
      pins.push_back(pin_cap_from_json(read_json_file(path), path.string()));
    }

    // energy of every written arc and of the input edges that switch nothing;
    // a screen writes none
    std::vector<ArcEnergy> energies;
    std::vector<PinEnergy> pin_energies;
    if (!job.plan.screen) {
      for (auto& result : arcs) {
        if (result.status != "ok") continue;
        auto arc_found = std::find_if(info.arcs.begin(), info.arcs.end(),
                                      [&](const logic::Arc& a) { return a.name == result.arc; });
        if (arc_found == info.arcs.end())
          throw std::runtime_error(result.arc + ": not an arc of " + cell);
        const auto& arc = *arc_found;
        if (arc.timing_type == "three_state_disable") continue;
        fs::path path = folder / (arc.name + "_energy.json");
        if (!fs::exists(path)) throw std::runtime_error("no cached result " + path.string());
        energies.push_back(arc_energy_from_json(read_json_file(path), path.string()));
        const auto& energy = energies.back();
        if (energy.status == "sim_failed") {
          result.status = "energy_failed";
          result.error = energy.error;
          excluded.push_back(fmt::format("{} {}: {}", arc.name, result.status, result.error));
        } else if (energy.status != "ok") {
          energy_misses.push_back(fmt::format("{} {}: {}", arc.name, energy.status, energy.error));
        }
      }
      for (const auto& input : info.inputs) {
        fs::path path = folder / ("pin_" + input + "_energy.json");
        if (!fs::exists(path)) throw std::runtime_error("no cached result " + path.string());
        pin_energies.push_back(pin_energy_from_json(read_json_file(path), path.string()));
        fs::path check_path = folder / ("pin_" + input + "_check.json");
        if (!fs::exists(check_path))
          throw std::runtime_error("no cached result " + check_path.string());
        auto check = pin_cap_check_from_json(read_json_file(check_path), check_path.string());
        if (!check.pass)
          energy_misses.push_back(fmt::format("pin {}: capacitance {:.2f}% from its run at {} ns",
                                              input, check.worst_error * 100.0, check.slew));
      }
      for (const auto& entry : fs::directory_iterator(folder)) {
        const std::string name = entry.path().filename().string();
        if (name.rfind("split_", 0) != 0 || entry.path().extension() != ".json") continue;
        for (const auto& check : read_json_file(entry.path()))
          if (!check.at("pass").get<bool>())
            energy_misses.push_back(fmt::format("{}: groups do not sum to the cell energy ({})",
                                                name, check.dump()));
      }
    }

    fs::path leakage_path = folder / "leakage.json";
    auto leakage = leakage_from_json(read_json_file(leakage_path), leakage_path.string());

    liberty::Header header = kit.header();
    header.library = liberty::cell_library_name(job.corner.name, cell);
    header.corner = job.corner.name;
    header.waveform_slews = geometric(job.plan.first_slew, job.plan.last_slew,
                                      job.plan.slew_points);

    double area = read_area(job.root / "ext" / (cell + ".area"));
    auto model = assemble_cell(info, area, arcs, pins, leakage, outputs, energies, pin_energies);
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
    for (const auto& line : energy_misses) text << "  bound missed " << line << "\n";
    if (written == 0) summary.failed_cells++;
  }
  summary.text = text.str();
  return summary;
}

}  // namespace peel::charz
