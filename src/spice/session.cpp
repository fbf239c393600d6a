// ----------------------------------------------------------------------------
// session.cpp : persistent ngspice workers and point runs
// ----------------------------------------------------------------------------
#include "spice/session.h"

#include <fcntl.h>
#include <poll.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <climits>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include <boost/uuid/detail/sha1.hpp>
#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "spice/ngspice.h"

extern char** environ;

namespace peel::spice {

namespace {

using Clock = std::chrono::steady_clock;

// ----------------------------------------------------------------------------
// Text helpers
// ----------------------------------------------------------------------------
std::string trim(const std::string& text) {
  const char* space = " \t\r\n";
  auto first = text.find_first_not_of(space);
  if (first == std::string::npos) return "";
  auto last = text.find_last_not_of(space);
  return text.substr(first, last - first + 1);
}

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

std::vector<std::string> words_of(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> words;
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

// one line for a transcript comment
std::string one_line(std::string text) {
  std::replace(text.begin(), text.end(), '\n', ' ');
  std::replace(text.begin(), text.end(), '\r', ' ');
  return text;
}

std::string with_newline(std::string text) {
  if (!text.empty() && text.back() != '\n') text += '\n';
  return text;
}

std::string sha1_hex(const std::string& text) {
  boost::uuids::detail::sha1 hash;
  hash.process_bytes(text.data(), text.size());
  boost::uuids::detail::sha1::digest_type digest;
  hash.get_digest(digest);
  std::string hex;
  for (auto word : digest) hex += fmt::format("{:08x}", static_cast<unsigned>(word));
  return hex;
}

// strtod over the whole word, finite only
bool parse_finite(const std::string& word, double& value) {
  if (word.empty()) return false;
  char* end = nullptr;
  value = std::strtod(word.c_str(), &end);
  return end != word.c_str() && *end == '\0' && std::isfinite(value);
}

// ----------------------------------------------------------------------------
// Output lines
// ----------------------------------------------------------------------------
struct OutputLine {
  std::string text;
  bool        counted = true;   // ended by \n, not by a bare \r
};

// splits on \n and \r; progress lines end in a bare \r and are not counted
class LineSplitter {
 public:
  void feed(const char* data, std::size_t size, std::vector<OutputLine>& lines) {
    for (std::size_t i = 0; i < size; ++i) {
      char c = data[i];
      if (pending_cr_) {
        pending_cr_ = false;
        if (c == '\n') {
          emit(true, lines);
          continue;
        }
        emit(false, lines);
      }
      if (c == '\n') {
        emit(true, lines);
      } else if (c == '\r') {
        pending_cr_ = true;
      } else {
        partial_ += c;
        if (partial_.size() > kLongestLine) emit(true, lines);
      }
    }
  }

  const std::string& partial() const { return partial_; }

 private:
  static constexpr std::size_t kLongestLine = 1 << 20;

  void emit(bool counted, std::vector<OutputLine>& lines) {
    lines.push_back({partial_, counted});
    partial_.clear();
  }

  std::string partial_;
  bool        pending_cr_ = false;
};

// "ngspice 12 -> command", the echo of each command in -p mode
bool is_prompt(const std::string& line) {
  if (!starts_with(line, "ngspice ")) return false;
  std::size_t i = 8, digits = 0;
  while (i < line.size() && std::isdigit(static_cast<unsigned char>(line[i]))) ++i, ++digits;
  return digits > 0 && line.compare(i, 4, " -> ") == 0;
}

bool is_error_line(const std::string& line) {
  static const std::regex pattern(
      R"(^\s*(Error|ERROR|error:)|Simulation interrupted|doAnalyses:|Timestep too small|)"
      R"(singular matrix|instance line, ignored|can't find model|[Uu]nknown subckt|)"
      R"([Uu]nknown model|not found|y/n|failed!)");
  return std::regex_search(line, pattern);
}


// ----------------------------------------------------------------------------
// Processes
// ----------------------------------------------------------------------------
std::string find_program(const std::string& name) {
  const char* path = std::getenv("PATH");
  std::istringstream folders(path ? path : "");
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    if (folder.empty()) folder = ".";
    fs::path candidate = fs::path(folder) / name;
    if (::access(candidate.c_str(), X_OK) == 0 && !fs::is_directory(candidate))
      return candidate.string();
  }
  throw SimError(name + " is not installed or not on PATH");
}

const std::string& ngspice_program() {
  static const std::string program = find_program("ngspice");
  return program;
}

struct Child {
  pid_t pid = -1;
  int   in  = -1;
  int   out = -1;
  int   err = -1;
};

void close_fd(int& fd) {
  if (fd >= 0) ::close(fd);
  fd = -1;
}

// fork and exec without a shell; stdin, stdout and stderr on pipes, every
// other descriptor closed in the child
Child spawn(const std::string& program, const std::vector<std::string>& args,
            const fs::path& folder, const std::map<std::string, std::string>& overrides) {
  // argument and environment arrays are built before the fork, because the
  // child of a threaded process may only make async-signal-safe calls
  std::vector<std::string> env_text;
  for (char** entry = environ; entry && *entry; ++entry) {
    std::string item(*entry);
    if (!overrides.count(item.substr(0, item.find('=')))) env_text.push_back(item);
  }
  for (const auto& [name, value] : overrides) env_text.push_back(name + "=" + value);
  std::vector<char*> env_list;
  for (auto& item : env_text) env_list.push_back(item.data());
  env_list.push_back(nullptr);

  std::vector<std::string> arg_text(args);
  std::vector<char*> arg_list;
  for (auto& item : arg_text) arg_list.push_back(item.data());
  arg_list.push_back(nullptr);

  std::string folder_text = folder.string();
  std::string failure = "Error: cannot start " + program + "\n";
  long open_max = ::sysconf(_SC_OPEN_MAX);
  if (open_max < 0) open_max = 1024;

  int in_pipe[2], out_pipe[2], err_pipe[2];
  if (::pipe2(in_pipe, O_CLOEXEC) != 0) throw SimError("cannot make a pipe for " + program);
  if (::pipe2(out_pipe, O_CLOEXEC) != 0) {
    ::close(in_pipe[0]), ::close(in_pipe[1]);
    throw SimError("cannot make a pipe for " + program);
  }
  if (::pipe2(err_pipe, O_CLOEXEC) != 0) {
    ::close(in_pipe[0]), ::close(in_pipe[1]), ::close(out_pipe[0]), ::close(out_pipe[1]);
    throw SimError("cannot make a pipe for " + program);
  }

  pid_t pid = ::fork();
  if (pid == 0) {
    sigset_t none;
    sigemptyset(&none);
    ::sigprocmask(SIG_SETMASK, &none, nullptr);
    struct sigaction standard;
    std::memset(&standard, 0, sizeof standard);
    standard.sa_handler = SIG_DFL;
    ::sigaction(SIGPIPE, &standard, nullptr);

    if (!folder_text.empty() && ::chdir(folder_text.c_str()) != 0) {
      ssize_t ignored = ::write(err_pipe[1], failure.data(), failure.size());
      (void)ignored;
      ::_exit(127);
    }
    ::dup2(in_pipe[0], 0);
    ::dup2(out_pipe[1], 1);
    ::dup2(err_pipe[1], 2);
    if (::close_range(3, ~0U, 0) != 0)
      for (long fd = 3; fd < open_max; ++fd) ::close(static_cast<int>(fd));
    ::execve(program.c_str(), arg_list.data(), env_list.data());
    ssize_t ignored = ::write(2, failure.data(), failure.size());
    (void)ignored;
    ::_exit(127);
  }

  ::close(in_pipe[0]);
  ::close(out_pipe[1]);
  ::close(err_pipe[1]);
  if (pid < 0) {
    ::close(in_pipe[1]), ::close(out_pipe[0]), ::close(err_pipe[0]);
    throw SimError("cannot fork for " + program);
  }

  Child child;
  child.pid = pid;
  child.in  = in_pipe[1];
  child.out = out_pipe[0];
  child.err = err_pipe[0];
  for (int fd : {child.in, child.out, child.err})
    ::fcntl(fd, F_SETFL, ::fcntl(fd, F_GETFL) | O_NONBLOCK);
  return child;
}

std::string describe_status(int status) {
  if (WIFEXITED(status)) return fmt::format("exit {}", WEXITSTATUS(status));
  if (WIFSIGNALED(status)) return fmt::format("signal {}", WTERMSIG(status));
  return "unknown status";
}

int reap(pid_t pid) {
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
  }
  return status;
}

long resident_kb(pid_t pid) {
  std::ifstream status(fmt::format("/proc/{}/status", pid));
  std::string line;
  while (std::getline(status, line))
    if (starts_with(line, "VmRSS:")) return std::atol(line.c_str() + 6);
  return 0;
}

std::string ngspice_version() {
  Child child = spawn(ngspice_program(), {"ngspice", "-v"}, {}, {});
  close_fd(child.in);

  std::string text;
  char buffer[4096];
  bool out_open = true, err_open = true;
  while (out_open || err_open) {
    pollfd fds[2] = {{out_open ? child.out : -1, POLLIN, 0},
                     {err_open ? child.err : -1, POLLIN, 0}};
    if (::poll(fds, 2, -1) < 0) {
      if (errno == EINTR) continue;
      break;
    }
    for (int k = 0; k < 2; ++k) {
      if (!fds[k].revents) continue;
      ssize_t size = ::read(fds[k].fd, buffer, sizeof buffer);
      if (size > 0 && k == 0) text.append(buffer, static_cast<std::size_t>(size));
      if (size == 0 || (size < 0 && errno != EAGAIN && errno != EINTR))
        (k == 0 ? out_open : err_open) = false;
    }
  }
  close_fd(child.out);
  close_fd(child.err);
  reap(child.pid);

  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line))
    if (line.find("ngspice-") != std::string::npos) return trim(line);
  throw SimError("`ngspice -v` printed no version line");
}

const std::string& ngspice_version_line() {
  static std::once_flag once;
  static std::string version;
  std::call_once(once, [] { version = ngspice_version(); });
  return version;
}

// ----------------------------------------------------------------------------
// Circuit keys
// ----------------------------------------------------------------------------
struct IncludeLine {
  std::string keyword;
  std::string path;
  std::string rest;   // .lib section
};


// .include PATH, .inc PATH or .lib PATH SECTION, quotes optional; a .lib
// line of one word opens a section of a library file and includes nothing
bool parse_include(const std::string& line, IncludeLine& include) {
  std::string text = trim(line);
  if (text.empty() || text[0] != '.') return false;
  auto split = text.find_first_of(" \t");
  if (split == std::string::npos) return false;
  std::string keyword = lower(text.substr(0, split));
  bool is_lib = keyword == ".lib";
  if (!is_lib && !starts_with(keyword, ".inc")) return false;

  std::string rest = trim(text.substr(split));
  std::string path;
  if (rest[0] == '"' || rest[0] == '\'') {
    auto close = rest.find(rest[0], 1);
    if (close == std::string::npos) throw SimError("unclosed quote in '" + text + "'");
    path = rest.substr(1, close - 1);
    rest = trim(rest.substr(close + 1));
  } else {
    auto end = rest.find_first_of(" \t");
    path = rest.substr(0, end);
    rest = end == std::string::npos ? "" : trim(rest.substr(end));
  }
  if (is_lib && rest.empty()) return false;

  include.keyword = text.substr(0, split);
  include.path    = path;
  include.rest    = is_lib ? rest : "";
  return true;
}

class KeyHasher {
 public:
  // text with every include path replaced by the hash of what it names
  std::string keyed(const std::string& text, const fs::path& base) {
    std::istringstream lines(text);
    std::string line, out;
    while (std::getline(lines, line)) {
      IncludeLine include;
      if (parse_include(line, include)) {
        fs::path path = include.path;
        if (path.is_relative()) path = base / path;
        line = lower(include.keyword) + " sha1:" + file_hash(path);
        if (!include.rest.empty()) line += " " + include.rest;
      }
      out += line + "\n";
    }
    return out;
  }

 private:
  std::string file_hash(const fs::path& path) {
    if (!fs::is_regular_file(path)) throw SimError("included file not found: " + path.string());
    std::string name = fs::canonical(path).string();
    if (auto found = hashes_.find(name); found != hashes_.end()) return found->second;
    // a library may name itself for another section; its text is hashed already
    if (open_.count(name)) return "cycle";
    open_.insert(name);
    std::string hash = sha1_hex(keyed(read_text(name), fs::path(name).parent_path()));
    open_.erase(name);
    hashes_[name] = hash;
    return hash;
  }

  std::map<std::string, std::string> hashes_;
  std::set<std::string>              open_;
};

// circuit up to its final .end line
std::string circuit_head(const std::string& circuit) {
  std::size_t end = circuit.size();
  while (end > 0) {
    std::size_t start = circuit.rfind('\n', end - 1);
    start = start == std::string::npos ? 0 : start + 1;
    std::string line = trim(circuit.substr(start, end - start));
    if (!line.empty()) {
      if (lower(line) != ".end") throw SimError("circuit does not end with a .end line");
      return circuit.substr(0, start);
    }
    end = start == 0 ? 0 : start - 1;
  }
  throw SimError("circuit is empty");
}

// ----------------------------------------------------------------------------
// Cache files
// ----------------------------------------------------------------------------
bool read_cache(const fs::path& file, const std::vector<std::string>& keys,
                PointResult& result) {
  if (!fs::exists(file)) return false;
  nlohmann::json data;
  try {
    data = nlohmann::json::parse(read_text(file));
  } catch (const std::exception& error) {
    throw SimError(fmt::format("cache file {} cannot be read: {}", file.string(), error.what()));
  }
  auto bad = [&](const std::string& what) {
    return SimError(fmt::format("cache file {} {}", file.string(), what));
  };
  if (!data.is_object() || !data.contains("values") || !data["values"].is_object())
    throw bad("has no values");
  if (!data.contains("tran_seconds") || !data["tran_seconds"].is_number())
    throw bad("has no tran_seconds");
  for (const auto& key : keys) {
    const auto& values = data["values"];
    if (!values.contains(key) || !values[key].is_number())
      throw bad("has no number for " + key);
    double value = values[key].get<double>();
    if (!std::isfinite(value)) throw bad("holds a value for " + key + " that is not finite");
    result.values[key] = value;
  }
  result.tran_seconds = data["tran_seconds"].get<double>();
  result.cached       = true;
  return true;
}

void write_cache(const fs::path& file, const std::vector<std::string>& keys,
                 const PointResult& result) {
  static std::atomic<long> serial{0};
  nlohmann::json data;
  data["keys"]         = keys;
  data["values"]       = result.values;
  data["tran_seconds"] = result.tran_seconds;
  fs::path temporary = file;
  temporary += fmt::format(".{}.{}.tmp", ::getpid(), serial++);
  write_text(temporary, data.dump() + "\n");
  fs::rename(temporary, file);
}

}  // namespace

// ----------------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------------
// Model checks at reset ("Warning: Eta0 = -0.0286127 is negative." from the
// kit's ss models at -40 C) report a parameter of the kit, so they pass;
// every other warning means the point ran on something other than what was
// sent.
bool warning_fails_point(const std::string& line) {
  static const std::regex pattern(R"(^\s*(Warning|WARNING|warning)\s*:)");
  static const std::regex model_check(R"(^\s*Warning: [A-Za-z][A-Za-z0-9_]* = \S+ is )");
  return std::regex_search(line, pattern) && !std::regex_search(line, model_check);
}

PointText fill_point(const std::string& label, const std::string& point_template,
                     const std::map<std::string, std::string>& fields,
                     const std::map<std::string, double>& numbers,
                     std::vector<std::string> keys) {
  std::map<std::string, std::string> values = fields;
  for (const auto& [key, number] : numbers) {
    if (fields.count(key))
      throw SimError(fmt::format("point {}: {} is given both as text and as a number", label, key));
    if (!std::isfinite(number))
      throw SimError(fmt::format("point {}: {} = {} is not a finite number", label, key, number));
    values[key] = spice_number(number);
  }

  std::string text;
  try {
    text = fill_template(point_template, values);
  } catch (const SimError&) {
    throw;
  } catch (const std::exception& error) {
    throw SimError(fmt::format("point {}: {}", label, error.what()));
  }
  return {label, with_newline(text), std::move(keys)};
}

PointResult parse_point_output(const std::vector<std::string>& lines,
                               const std::vector<std::string>& keys, const std::string& where) {
  static const std::string kTranTime = "Transient analysis time";
  PointResult result;
  std::set<std::string> expected(keys.begin(), keys.end());

  for (const auto& line : lines) {
    if (starts_with(line, "RESULT ")) {
      auto words = words_of(line.substr(7));
      if (words.size() != 2)
        throw SimError(fmt::format("unparsed result line '{}' in {}", line, where));
      const auto& key = words[0];
      if (!expected.count(key))
        throw SimError(fmt::format("unexpected result {} in {}", key, where));
      if (result.values.count(key))
        throw SimError(fmt::format("result {} printed twice in {}", key, where));
      double value = 0.0;
      if (!parse_finite(words[1], value))
        throw SimError(fmt::format("result {} = '{}' is not a number in {}", key, words[1], where));
      result.values[key] = value;
    } else if (starts_with(trim(line), kTranTime)) {
      std::string text = trim(line);
      auto equals = text.find('=');
      double seconds = 0.0;
      if (equals == std::string::npos || !parse_finite(trim(text.substr(equals + 1)), seconds))
        throw SimError(fmt::format("unparsed analysis time '{}' in {}", line, where));
      result.tran_seconds += seconds;
    }
  }

  for (const auto& key : keys)
    if (!result.values.count(key))
      throw SimError(fmt::format("result {} missing in {}", key, where));
  return result;
}

std::string circuit_key(const std::string& circuit) {
  KeyHasher hasher;
  return hasher.keyed(circuit, fs::current_path()) + ngspice_version_line() + "\n";
}

std::string batch_deck(const std::string& circuit, const std::string& commands) {
  return circuit_head(circuit) + ".control\n" + with_newline(commands) + ".endc\n.end\n";
}

// ----------------------------------------------------------------------------
// Worker process
// ----------------------------------------------------------------------------
struct SessionPool::Worker {
  enum class Ending { marker, error, death };

  struct Exchange {
    Ending                   ending = Ending::death;
    std::string              message;   // error line or cause of death
    std::vector<std::string> lines;     // stdout of the point, prompts left out
  };

  explicit Worker(fs::path folder_path) : folder(std::move(folder_path)) {}
  ~Worker() { stop("worker dropped"); }

  fs::path      folder;
  Child         child;
  std::ofstream transcript;
  long          sequence = 0;
  LineSplitter  out_lines;
  LineSplitter  err_lines;

  bool live() const { return child.pid > 0; }

  Exchange start(const SessionSetup& setup) {
    fs::create_directories(folder);
    write_text(folder / "circuit.sp", setup.circuit);
    write_text(folder / ".spiceinit", "set num_threads=1\n" + setup.init);

    // keep the transcript of an earlier process of this folder
    fs::path current = folder / "transcript.sp";
    if (fs::exists(current)) {
      for (int k = 1; k < 100000; ++k) {
        fs::path kept = folder / fmt::format("transcript-{}.sp", k);
        if (!fs::exists(kept)) {
          fs::rename(current, kept);
          break;
        }
      }
    }
    transcript.open(current, std::ios::out | std::ios::trunc);
    transcript << circuit_head(setup.circuit) << ".control\n";
    transcript.flush();
    if (!transcript) throw SimError("cannot write " + current.string());

    child = spawn(ngspice_program(), {"ngspice", "-p", "circuit.sp"}, folder,
                  {{"HOME", folder.string()}, {"OMP_NUM_THREADS", "1"}});
    return exchange("echo PEEL_READY\n", "PEEL_READY", false, LONG_MAX, setup.watchdog_seconds);
  }

  Exchange run_point(const PointText& point, const std::string& batch, int line_limit,
                     int watchdog_seconds) {
    std::string marker = fmt::format("PEEL_END {}", ++sequence);
    std::string text   = with_newline(point.text) + "echo " + marker + "\n";
    transcript << "* " << one_line(batch + " " + point.label) << "\n" << text;
    transcript.flush();
    if (!transcript) throw SimError("cannot write the transcript in " + folder.string());
    return exchange(text, marker, true, line_limit, watchdog_seconds);
  }

  // SIGKILL and reap; returns how the process ended
  std::string kill_now(const std::string& reason, long& rss_kb) {
    std::string ending = "not running";
    if (live()) {
      rss_kb = resident_kb(child.pid);
      ::kill(child.pid, SIGKILL);
      ending = describe_status(reap(child.pid));
    }
    release("killed: " + reason);
    return ending;
  }

  // end of input, then SIGKILL only if the process does not exit
  void close_now(int watchdog_seconds, long& rss_kb) {
    if (!live()) return;
    rss_kb = resident_kb(child.pid);
    close_fd(child.in);

    auto deadline = Clock::now() + std::chrono::seconds(watchdog_seconds);
    char buffer[65536];
    bool open[2] = {true, true};
    while (open[0] && Clock::now() < deadline) {
      pollfd fds[2] = {{child.out, POLLIN, 0}, {open[1] ? child.err : -1, POLLIN, 0}};
      auto left = std::chrono::duration_cast<std::chrono::milliseconds>(deadline - Clock::now());
      if (::poll(fds, 2, static_cast<int>(std::max<long>(1, left.count()))) < 0 && errno != EINTR)
        break;
      for (int k = 0; k < 2; ++k) {
        if (!fds[k].revents) continue;
        ssize_t size = ::read(fds[k].fd, buffer, sizeof buffer);
        if (size == 0 || (size < 0 && errno != EAGAIN && errno != EINTR)) open[k] = false;
      }
    }

    int status = 0;
    pid_t done = 0;
    for (int tries = 0; tries < 200 && done == 0; ++tries) {
      done = ::waitpid(child.pid, &status, WNOHANG);
      if (done == 0) ::usleep(10000);
    }
    if (done == 0) {
      ::kill(child.pid, SIGKILL);
      reap(child.pid);
    }
    release("");
  }

 private:
  void stop(const std::string& reason) {
    long ignored = 0;
    kill_now(reason, ignored);
  }

  void release(const std::string& reason) {
    close_fd(child.in);
    close_fd(child.out);
    close_fd(child.err);
    child.pid = -1;
    if (transcript.is_open()) {
      if (!reason.empty()) transcript << "* " << one_line(reason) << "\n";
      transcript << ".endc\n.end\n";
      transcript.close();
    }
    out_lines = LineSplitter();
    err_lines = LineSplitter();
  }

  // sends `input` and reads both streams up to the stdout line `marker`
  Exchange exchange(const std::string& input, const std::string& marker, bool keep_lines,
                    long line_limit, int watchdog_seconds) {
    Exchange result;
    const auto watchdog = std::chrono::seconds(watchdog_seconds);
    auto deadline = Clock::now() + watchdog;
    std::size_t written = 0;
    long counted = 0;
    bool err_open = true;
    char buffer[65536];
    std::vector<OutputLine> fresh;

    // true once the exchange has ended
    auto take = [&](const OutputLine& line, bool from_out) {
      if (line.counted) {
        deadline = Clock::now() + watchdog;
        if (++counted > line_limit) {
          result.ending  = Ending::error;
          result.message = fmt::format("more than {} output lines", line_limit);
          return true;
        }
      }
      if (from_out && line.text == marker) {
        result.ending = Ending::marker;
        return true;
      }
      if (is_prompt(line.text)) return false;
      if (is_error_line(line.text) || (keep_lines && warning_fails_point(line.text))) {
        result.ending  = Ending::error;
        result.message = fmt::format("ngspice reported '{}'", line.text);
        return true;
      }
      if (from_out && keep_lines) result.lines.push_back(line.text);
      return false;
    };

    // true once the exchange has ended; `empty` when nothing was waiting
    bool empty = false;
    auto read_stream = [&](int fd, LineSplitter& splitter, bool from_out, bool& open) {
      ssize_t size = ::read(fd, buffer, sizeof buffer);
      empty = size < 0 && (errno == EAGAIN || errno == EINTR);
      if (empty) return false;
      if (size <= 0) {
        open = false;
        return false;
      }
      fresh.clear();
      splitter.feed(buffer, static_cast<std::size_t>(size), fresh);
      for (const auto& line : fresh)
        if (take(line, from_out)) return true;
      return false;
    };

    // stderr is written before the stdout that follows it, so it is read in
    // full once stdout has ended or shown the marker
    auto drain_err = [&]() {
      while (err_open) {
        if (read_stream(child.err, err_lines, false, err_open)) return true;
        if (empty) break;
      }
      if (!err_lines.partial().empty() && is_error_line(err_lines.partial())) {
        result.ending  = Ending::error;
        result.message = fmt::format("ngspice reported '{}'", err_lines.partial());
        return true;
      }
      return false;
    };

    for (;;) {
      auto left = std::chrono::duration_cast<std::chrono::milliseconds>(deadline - Clock::now());
      if (left.count() <= 0) {
        result.ending  = Ending::death;
        result.message = fmt::format("no output line for {} s", watchdog_seconds);
        return result;
      }

      bool writing = written < input.size();
      pollfd fds[3] = {{child.out, POLLIN, 0},
                       {err_open ? child.err : -1, POLLIN, 0},
                       {writing ? child.in : -1, POLLOUT, 0}};
      int ready = ::poll(fds, 3, static_cast<int>(std::min<long>(left.count(), INT_MAX)));
      if (ready < 0) {
        if (errno == EINTR) continue;
        throw SimError("poll failed on the worker in " + folder.string());
      }
      if (ready == 0) continue;

      if (fds[2].revents) {
        ssize_t size = ::write(child.in, input.data() + written, input.size() - written);
        if (size > 0) {
          written += static_cast<std::size_t>(size);
        } else if (errno != EAGAIN && errno != EINTR) {
          // the reader is gone; the end of stdout follows
          written = input.size();
        }
      }

      if (fds[1].revents && read_stream(child.err, err_lines, false, err_open)) return result;

      if (fds[0].revents) {
        bool out_open = true;
        if (read_stream(child.out, out_lines, true, out_open)) {
          if (result.ending == Ending::marker) drain_err();
          return result;
        }
        if (!out_open) {
          if (drain_err()) return result;
          result.ending  = Ending::death;
          result.message = "ngspice closed its output";
          return result;
        }
      }
    }
  }
};

// ----------------------------------------------------------------------------
// Session pool
// ----------------------------------------------------------------------------
struct SessionPool::Call {
  int remaining = 0;
};

struct SessionPool::Task {
  const PointText*      point = nullptr;
  std::string           batch;
  fs::path              cache_file;
  std::shared_ptr<Call> call;
  PointResult           result;
  std::exception_ptr    error;
};

SessionPool::SessionPool(SessionSetup setup) : setup_(std::move(setup)) {
  circuit_head(setup_.circuit);
  if (setup_.workers < 1) throw SimError("a session pool needs at least one worker");
  if (setup_.line_limit < 1 || setup_.watchdog_seconds < 1)
    throw SimError("line limit and watchdog must be positive");
  setup_.folder = fs::absolute(setup_.folder);
  if (!setup_.cache.empty()) {
    fs::create_directories(setup_.cache);
    key_prefix_ = circuit_key(setup_.circuit) + "\n" + setup_.init + "\n";
  }
}

SessionPool::~SessionPool() {
  try {
    close();
  } catch (...) {
  }
}

RunnerStats SessionPool::stats() const {
  std::lock_guard<std::mutex> lock(mutex_);
  return stats_;
}

std::vector<PointResult> SessionPool::run(const std::vector<PointText>& points,
                                          const std::string& batch) {
  std::vector<PointResult>        results(points.size());
  std::vector<std::exception_ptr> errors(points.size());
  std::vector<std::shared_ptr<Task>> tasks(points.size());
  auto call = std::make_shared<Call>();
  int hits = 0;

  // cache first
  for (std::size_t i = 0; i < points.size(); ++i) {
    fs::path file;
    if (!setup_.cache.empty()) {
      file = setup_.cache / (sha1_hex(key_prefix_ + points[i].text) + ".json");
      try {
        if (read_cache(file, points[i].keys, results[i])) {
          ++hits;
          continue;
        }
      } catch (...) {
        errors[i] = std::current_exception();
        continue;
      }
    }
    auto task        = std::make_shared<Task>();
    task->point      = &points[i];
    task->batch      = batch;
    task->cache_file = file;
    task->call       = call;
    tasks[i]         = task;
    ++call->remaining;
  }

  // queue and wait
  {
    std::unique_lock<std::mutex> lock(mutex_);
    finished_.wait(lock, [&] { return !stopping_; });
    stats_.points_cached += hits;
    for (auto& task : tasks)
      if (task) queue_.push_back(task);
    while (static_cast<int>(threads_.size()) < setup_.workers &&
           static_cast<int>(queue_.size()) > idle_) {
      int index = static_cast<int>(threads_.size());
      threads_.emplace_back(&SessionPool::serve, this, index);
      ++idle_;
    }
    wake_.notify_all();
    finished_.wait(lock, [&] { return call->remaining == 0; });
  }

  for (std::size_t i = 0; i < points.size(); ++i) {
    if (!tasks[i]) continue;
    if (tasks[i]->error) errors[i] = tasks[i]->error;
    else results[i] = tasks[i]->result;
  }
  for (const auto& error : errors)
    if (error) std::rethrow_exception(error);
  return results;
}

void SessionPool::close() {
  std::lock_guard<std::mutex> closing(close_mutex_);
  std::vector<std::thread> threads;
  {
    std::lock_guard<std::mutex> lock(mutex_);
    stopping_ = true;
    threads.swap(threads_);
    wake_.notify_all();
  }
  for (auto& thread : threads) thread.join();
  {
    std::lock_guard<std::mutex> lock(mutex_);
    stopping_ = false;
    idle_     = 0;
    load_error_.clear();
  }
  finished_.notify_all();
}

void SessionPool::serve(int index) {
  // a write to a dead worker must fail with EPIPE, not end the program
  sigset_t pipe_signal;
  sigemptyset(&pipe_signal);
  sigaddset(&pipe_signal, SIGPIPE);
  pthread_sigmask(SIG_BLOCK, &pipe_signal, nullptr);

  const fs::path folder = setup_.folder / fmt::format("worker{}", index);
  std::unique_ptr<Worker> worker;

  auto note_rss = [&](long rss_kb) {
    std::lock_guard<std::mutex> lock(mutex_);
    stats_.largest_rss_kb = std::max(stats_.largest_rss_kb, rss_kb);
  };
  auto drop_worker = [&](const std::string& reason) {
    long rss_kb = 0;
    std::string ending = worker->kill_now(reason, rss_kb);
    worker.reset();
    note_rss(rss_kb);
    return ending;
  };

  for (;;) {
    std::shared_ptr<Task> task;
    {
      std::unique_lock<std::mutex> lock(mutex_);
      wake_.wait(lock, [&] { return !queue_.empty() || stopping_; });
      if (queue_.empty()) {
        --idle_;
        break;
      }
      task = queue_.front();
      queue_.pop_front();
      --idle_;
    }

    const PointText& point = *task->point;
    bool worker_clean = true;
    try {
      std::string first_death;
      for (int attempt = 0; attempt < 2 && !task->error; ++attempt) {
        std::string death;

        // worker
        if (!worker) {
          std::string known;
          {
            std::lock_guard<std::mutex> lock(mutex_);
            known = load_error_;
          }
          if (!known.empty())
            throw SimError(fmt::format("point {}: {}", point.label, known));
          worker = std::make_unique<Worker>(folder);
          worker_clean = false;
          auto started = worker->start(setup_);
          worker_clean = true;
          {
            std::lock_guard<std::mutex> lock(mutex_);
            ++stats_.model_loads;
          }
          if (started.ending == Worker::Ending::error) {
            std::string message = fmt::format("the circuit does not load: {} in {}",
                                              started.message, folder.string());
            drop_worker(message);
            {
              std::lock_guard<std::mutex> lock(mutex_);
              load_error_ = message;
            }
            throw SimError(fmt::format("point {}: {}", point.label, message));
          }
          if (started.ending == Worker::Ending::death)
            death = started.message + ", " + drop_worker(started.message) + ", at start";
        }

        // point
        if (death.empty()) {
          worker_clean = false;
          auto exchange = worker->run_point(point, task->batch, setup_.line_limit,
                                            setup_.watchdog_seconds);
          worker_clean = true;
          if (exchange.ending == Worker::Ending::error) {
            std::string message = fmt::format("point {}: {} in {}", point.label,
                                              exchange.message, folder.string());
            drop_worker(message);
            throw SimError(message);
          }
          if (exchange.ending == Worker::Ending::death) {
            death = exchange.message + ", " + drop_worker(exchange.message);
          } else {
            task->result = parse_point_output(
                exchange.lines, point.keys,
                fmt::format("point {} in {}", point.label, folder.string()));
            {
              std::lock_guard<std::mutex> lock(mutex_);
              ++stats_.points_simulated;
              stats_.tran_seconds += task->result.tran_seconds;
            }
            if (!task->cache_file.empty())
              write_cache(task->cache_file, point.keys, task->result);
            break;
          }
        }

        // death: once more on a fresh process
        {
          std::lock_guard<std::mutex> lock(mutex_);
          ++stats_.worker_deaths;
        }
        if (attempt == 1)
          throw SimError(fmt::format("point {}: ngspice died twice in {} ({}; {})", point.label,
                                     folder.string(), first_death, death));
        first_death = death;
      }
    } catch (...) {
      task->error = std::current_exception();
      if (!worker_clean && worker) drop_worker("exception in the runner");
    }

    {
      std::lock_guard<std::mutex> lock(mutex_);
      ++idle_;
      --task->call->remaining;
    }
    finished_.notify_all();
  }

  if (worker) {
    long rss_kb = 0;
    worker->close_now(setup_.watchdog_seconds, rss_kb);
    worker.reset();
    note_rss(rss_kb);
  }
}

// ----------------------------------------------------------------------------
// Batch runner
// ----------------------------------------------------------------------------
BatchRunner::BatchRunner(std::string circuit, std::string init, fs::path folder)
    : circuit_(std::move(circuit)), init_(std::move(init)), folder_(std::move(folder)) {}

RunnerStats BatchRunner::stats() const {
  std::lock_guard<std::mutex> lock(mutex_);
  return stats_;
}

std::vector<PointResult> BatchRunner::run(const std::vector<PointText>& points,
                                          const std::string& batch) {
  if (points.empty()) return {};
  std::string commands;
  for (std::size_t k = 0; k < points.size(); ++k)
    commands += with_newline(points[k].text) + fmt::format("echo PEEL_END {}\n", k + 1);
  std::string deck = batch_deck(circuit_, commands);
  fs::path run_folder = batch.empty() ? folder_ : folder_ / batch;

  {
    std::lock_guard<std::mutex> lock(mutex_);
    ++stats_.model_loads;
  }
  RunResult run = run_deck(run_folder, deck, init_);

  // one segment a point, cut at the markers
  std::vector<std::vector<std::string>> segments(points.size());
  std::vector<OutputLine> lines;
  LineSplitter splitter;
  splitter.feed(run.log.data(), run.log.size(), lines);
  if (!splitter.partial().empty()) lines.push_back({splitter.partial(), false});
  std::size_t current = 0;
  for (const auto& line : lines) {
    if (current < points.size() && line.text == fmt::format("PEEL_END {}", current + 1)) {
      ++current;
      continue;
    }
    if (current < points.size()) segments[current].push_back(line.text);
  }
  if (current != points.size())
    throw SimError(fmt::format("batch log in {} ends after {} of {} points",
                               run_folder.string(), current, points.size()));

  std::vector<PointResult> results(points.size());
  std::exception_ptr first_error;
  double tran_seconds = 0.0;
  for (std::size_t k = 0; k < points.size(); ++k) {
    try {
      results[k] = parse_point_output(
          segments[k], points[k].keys,
          fmt::format("point {} in {}", points[k].label, run_folder.string()));
      tran_seconds += results[k].tran_seconds;
    } catch (...) {
      if (!first_error) first_error = std::current_exception();
    }
  }
  {
    std::lock_guard<std::mutex> lock(mutex_);
    stats_.points_simulated += static_cast<int>(points.size());
    stats_.tran_seconds += tran_seconds;
  }
  if (first_error) std::rethrow_exception(first_error);
  return results;
}

}  // namespace peel::spice
