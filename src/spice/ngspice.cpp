// ----------------------------------------------------------------------------
// ngspice.cpp : deck filling, batch runs, result parsing
// ----------------------------------------------------------------------------
#include "spice/ngspice.h"

#include <atomic>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

#include <fmt/format.h>
#include <sched.h>
#include <sys/wait.h>

namespace peel::spice {

// ----------------------------------------------------------------------------
// Models
// ----------------------------------------------------------------------------
std::string models_line(const Corner& corner) {
  if (corner.model_set != "combined" && corner.model_set != "ngspice")
    throw std::runtime_error("unknown model set '" + corner.model_set + "'");
  fs::path lib = kit_root() / "libs.tech" / corner.model_set / "sky130.lib.spice";
  if (!fs::exists(lib)) throw std::runtime_error("model library not found: " + lib.string());
  return fmt::format(".lib {} {}", lib.string(), corner.process);
}

std::string init_lines(const Corner& corner) {
  // the ngspice model set reads nf against W only in HSPICE mode
  return corner.model_set == "ngspice" ? "set ngbehavior=hsa\nset ng_nomodcheck\n" : "";
}

// ----------------------------------------------------------------------------
// Templates
// ----------------------------------------------------------------------------
std::string fill_template(const std::string& text,
                          const std::map<std::string, std::string>& values) {
  static const std::regex key_pattern(R"(\{\{([A-Z0-9_]+)\}\})");
  std::string out;
  auto begin = std::sregex_iterator(text.begin(), text.end(), key_pattern);
  std::size_t last = 0;
  for (auto it = begin; it != std::sregex_iterator(); ++it) {
    const auto& match = *it;
    out.append(text, last, match.position(0) - last);
    auto found = values.find(match[1]);
    if (found == values.end())
      throw std::runtime_error("template key {{" + match[1].str() + "}} has no value");
    out += found->second;
    last = match.position(0) + match.length(0);
  }
  out.append(text, last, std::string::npos);
  if (out.find("{{") != std::string::npos)
    throw std::runtime_error("template has a malformed {{ placeholder");
  return out;
}

std::string read_text(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

void write_text(const fs::path& path, const std::string& text) {
  if (path.has_parent_path()) fs::create_directories(path.parent_path());
  std::ofstream out(path);
  if (!out) throw std::runtime_error("cannot write " + path.string());
  out << text;
  if (!out) throw std::runtime_error("write failed: " + path.string());
}

std::string spice_number(double value) { return fmt::format("{:.9g}", value); }

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------
RunResult run_deck(const fs::path& folder, const std::string& deck, const std::string& init) {
  fs::create_directories(folder);
  write_text(folder / "deck.sp", deck);
  // one thread per run, no user init file
  write_text(folder / ".spiceinit", "set num_threads=1\n" + init);
  fs::remove(folder / "run.log");

  std::string command = fmt::format(
      "cd '{}' && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1", folder.string());
  int status = std::system(command.c_str());

  RunResult run;
  run.folder = folder;
  if (status == -1) throw SimError("cannot start ngspice in " + folder.string());
  run.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : 128;
  if (!fs::exists(folder / "run.log"))
    throw SimError("ngspice wrote no log in " + folder.string());
  run.log = read_text(folder / "run.log");
  if (run.exit_code == 127 || run.log.find("ngspice: not found") != std::string::npos ||
      run.log.find("command not found") != std::string::npos)
    throw SimError("ngspice is not installed or not on PATH");
  if (run.exit_code != 0)
    throw SimError(fmt::format("ngspice exited with {} in {}", run.exit_code, folder.string()));

  // errors that ngspice prints but survives
  static const std::regex error_pattern(
      R"(^\s*(Error|ERROR|error:)|Simulation interrupted|doAnalyses:|Timestep too small|singular matrix|)"
      R"(instance line, ignored|can't find model|[Uu]nknown subckt|[Uu]nknown model)");
  std::istringstream lines(run.log);
  std::string line;
  while (std::getline(lines, line))
    if (std::regex_search(line, error_pattern))
      throw SimError(fmt::format("ngspice reported '{}' in {}", line, folder.string()));
  return run;
}

namespace {

std::multimap<std::string, std::string> result_lines(const RunResult& run) {
  std::multimap<std::string, std::string> lines;
  std::istringstream in(run.log);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string tag, key, value, extra;
    words >> tag;
    if (tag != "RESULT") continue;
    if (!(words >> key >> value) || (words >> extra))
      throw SimError(fmt::format("unparsed result line '{}' in {}", line, run.folder.string()));
    lines.emplace(key, value);
  }
  return lines;
}

double parse_number(const std::string& key, const std::string& text, const RunResult& run) {
  // a failed .measure prints nothing or a word in place of the number
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
    throw SimError(fmt::format("result {} = '{}' is not a number in {}", key, text,
                               run.folder.string()));
  return value;
}

}  // namespace

std::map<std::string, double> parse_results(const RunResult& run,
                                            const std::vector<std::string>& expected) {
  auto lines = result_lines(run);
  std::map<std::string, double> values;
  for (const auto& key : expected) {
    auto count = lines.count(key);
    if (count == 0)
      throw SimError(fmt::format("result {} missing in {}", key, run.folder.string()));
    if (count > 1)
      throw SimError(fmt::format("result {} printed {} times in {}", key, count,
                                 run.folder.string()));
    values[key] = parse_number(key, lines.find(key)->second, run);
  }
  return values;
}

std::map<std::string, double> parse_all_results(const RunResult& run) {
  auto lines = result_lines(run);
  std::map<std::string, double> values;
  for (const auto& [key, text] : lines) {
    if (values.count(key))
      throw SimError(fmt::format("result {} printed twice in {}", key, run.folder.string()));
    values[key] = parse_number(key, text, run);
  }
  return values;
}

void run_pool(const std::vector<std::function<void()>>& jobs, int workers) {
  if (workers < 1) workers = 1;
  std::atomic<std::size_t> next{0};
  std::mutex error_mutex;
  std::exception_ptr first_error;

  auto worker = [&]() {
    for (;;) {
      std::size_t index = next++;
      if (index >= jobs.size()) return;
      try {
        jobs[index]();
      } catch (...) {
        std::lock_guard<std::mutex> lock(error_mutex);
        if (!first_error) first_error = std::current_exception();
      }
    }
  };

  std::vector<std::thread> threads;
  for (int i = 0; i < workers; ++i) threads.emplace_back(worker);
  for (auto& thread : threads) thread.join();
  if (first_error) std::rethrow_exception(first_error);
}

int default_workers() {
  if (const char* jobs = std::getenv("PEEL_JOBS")) {
    int count = std::atoi(jobs);
    if (count > 0) return count;
  }
  // the cores this process may run on, so that taskset narrows the pool
  cpu_set_t allowed;
  CPU_ZERO(&allowed);
  if (sched_getaffinity(0, sizeof allowed, &allowed) == 0 && CPU_COUNT(&allowed) > 0)
    return CPU_COUNT(&allowed);
  unsigned cores = std::thread::hardware_concurrency();
  return cores ? static_cast<int>(cores) : 1;
}

}  // namespace peel::spice
