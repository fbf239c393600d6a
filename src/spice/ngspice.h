// ----------------------------------------------------------------------------
// ngspice.h : deck filling, batch runs, result parsing
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "base/corner.h"

namespace peel::spice {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------
struct SimError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Models
// ----------------------------------------------------------------------------
// model library line for one corner, loaded once per deck
std::string models_line(const Corner& corner);

// .spiceinit lines the corner's model set needs beyond one thread
std::string init_lines(const Corner& corner);

// ----------------------------------------------------------------------------
// Templates
// ----------------------------------------------------------------------------
// {{KEY}} placeholders; an unknown or unfilled key is an error
std::string fill_template(const std::string& text,
                          const std::map<std::string, std::string>& values);
std::string read_text(const fs::path& path);
void        write_text(const fs::path& path, const std::string& text);

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------
struct RunResult {
  int         exit_code = -1;
  fs::path    folder;
  std::string log;
};

// writes deck.sp in folder and runs `ngspice -b deck.sp` there, one thread;
// throws SimError when ngspice cannot start, exits non-zero or reports an error
RunResult run_deck(const fs::path& folder, const std::string& deck,
                   const std::string& init = "");

// "RESULT key value" lines; every expected key must be present exactly once
// with a finite number, else SimError naming the key and the folder
std::map<std::string, double> parse_results(const RunResult& run,
                                            const std::vector<std::string>& expected);

// all "RESULT key value" lines, same rules, no expectation list
std::map<std::string, double> parse_all_results(const RunResult& run);

// fixed pool of workers; the first exception is rethrown after all jobs end
void run_pool(const std::vector<std::function<void()>>& jobs, int workers);

// default worker count: PEEL_JOBS, else the cores the process may run on
int default_workers();

// number as ngspice reads it, full precision
std::string spice_number(double value);

}  // namespace peel::spice
