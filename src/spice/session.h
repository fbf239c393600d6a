// ----------------------------------------------------------------------------
// session.h : persistent ngspice workers and point runs
// ----------------------------------------------------------------------------
#pragma once

#include <condition_variable>
#include <deque>
#include <filesystem>
#include <map>
#include <memory>
#include <mutex>
#include <string>
#include <thread>
#include <vector>

namespace peel::spice {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------------
// commands of one point, filled from a point template; the runner adds the
// end marker
struct PointText {
  std::string              label;   // names the point in messages, e.g. "A0_Y_0 p12"
  std::string              text;    // one command a line, ends with a newline
  std::vector<std::string> keys;    // RESULT keys the point must print, each once
};

// {{KEY}} placeholders from text fields and numbers; a number that is not
// finite throws SimError naming the point, so nothing of it is ever sent
PointText fill_point(const std::string& label, const std::string& point_template,
                     const std::map<std::string, std::string>& fields,
                     const std::map<std::string, double>& numbers,
                     std::vector<std::string> keys);

// true for a warning in a point's output other than a model parameter check
// of the kit ("Warning: Eta0 = -0.0286127 is negative.")
bool warning_fails_point(const std::string& line);

struct PointResult {
  std::map<std::string, double> values;         // every key, finite
  double                        tran_seconds = 0.0;   // "Transient analysis time", 0 without tran
  bool                          cached = false;
};

// output of one point: lines that start with "RESULT " give key and value,
// "Transient analysis time = X" the tran time; a missing, repeated,
// unexpected or unparsed result throws SimError naming `where`
PointResult parse_point_output(const std::vector<std::string>& lines,
                               const std::vector<std::string>& keys, const std::string& where);

struct RunnerStats {
  int    model_loads      = 0;     // ngspice processes started
  int    points_simulated = 0;
  int    points_cached    = 0;
  int    worker_deaths    = 0;     // exits, kills and watchdog expiries during a point
  double tran_seconds     = 0.0;   // sum over simulated points
  long   largest_rss_kb   = 0;     // resident size of a worker at its end
};

class PointRunner {
 public:
  virtual ~PointRunner() = default;

  // results in the order of `points`; `batch` names the call (a run folder
  // for the batch runner). The first failed point throws SimError after
  // every point of the call has ended.
  virtual std::vector<PointResult> run(const std::vector<PointText>& points,
                                       const std::string& batch) = 0;
  virtual RunnerStats stats() const = 0;
};

// ----------------------------------------------------------------------------
// Setup
// ----------------------------------------------------------------------------
struct SessionSetup {
  std::string circuit;            // session circuit, ends with .end
  std::string init;               // .spiceinit lines beyond one thread
  fs::path    folder;             // worker k runs in folder/worker<k>
  fs::path    cache;              // one file per point; empty for no cache
  int         workers          = 1;
  int         line_limit       = 20000;   // output lines of one point
  int         watchdog_seconds = 900;     // a point that prints nothing this long dies
};

// circuit text with every .include and .lib path replaced by a hash of the
// file and of what it includes in turn, and the ngspice version; a missing
// file throws
std::string circuit_key(const std::string& circuit);

// ----------------------------------------------------------------------------
// Session pool
// ----------------------------------------------------------------------------
// N workers, each an `ngspice -p` process holding the circuit with its models
// loaded once. Workers start when points wait and none is free. Any worker
// runs any point; run() may be called from many threads at once.
class SessionPool : public PointRunner {
 public:
  explicit SessionPool(SessionSetup setup);
  ~SessionPool() override;
  SessionPool(const SessionPool&) = delete;
  SessionPool& operator=(const SessionPool&) = delete;

  std::vector<PointResult> run(const std::vector<PointText>& points,
                               const std::string& batch) override;
  RunnerStats stats() const override;

  // ends every worker; later run() calls start new ones
  void close();

 private:
  struct Worker;
  struct Task;
  struct Call;

  void serve(int index);

  SessionSetup                           setup_;
  std::string                            key_prefix_;
  mutable std::mutex                     mutex_;
  std::condition_variable                wake_;
  std::condition_variable                finished_;
  std::mutex                             close_mutex_;
  std::deque<std::shared_ptr<Task>>      queue_;
  std::vector<std::thread>               threads_;
  int                                    idle_ = 0;
  bool                                   stopping_ = false;
  std::string                            load_error_;
  RunnerStats                            stats_;
};

// ----------------------------------------------------------------------------
// Batch runner
// ----------------------------------------------------------------------------
// one `ngspice -b` deck for each run() call, as the first release ran:
// folder/<batch>/deck.sp holds the circuit and every point of the call
class BatchRunner : public PointRunner {
 public:
  BatchRunner(std::string circuit, std::string init, fs::path folder);

  std::vector<PointResult> run(const std::vector<PointText>& points,
                               const std::string& batch) override;
  RunnerStats stats() const override;

 private:
  std::string        circuit_;
  std::string        init_;
  fs::path           folder_;
  mutable std::mutex mutex_;
  RunnerStats        stats_;
};

// transcript and batch deck text: the circuit without its .end, a .control
// block of `commands`, .endc and .end
std::string batch_deck(const std::string& circuit, const std::string& commands);

}  // namespace peel::spice
