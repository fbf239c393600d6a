// ----------------------------------------------------------------------------
// test_session.cpp : session pool, batch runner and point cache
// ----------------------------------------------------------------------------
#include <signal.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <future>
#include <limits>
#include <string>
#include <thread>
#include <vector>

#include <gtest/gtest.h>

#include "test_support.h"

#include "spice/ngspice.h"
#include "spice/session.h"

using namespace peel::spice;
namespace fs = std::filesystem;

namespace {

const fs::path kCases = fs::path(PEEL_ROOT) / "tests/cases/session";

using Scratch = peel::testing::Scratch;

// ----------------------------------------------------------------------------
// RC points
// ----------------------------------------------------------------------------
std::string rc_circuit() { return read_text(kCases / "rc.sp"); }

PointText rc_point(const std::string& label, double resistance, double capacitance = 1e-12,
                   const std::string& step = "1p") {
  return fill_point(label, read_text(kCases / "point.sp"), {{"STEP", step}},
                    {{"R", resistance}, {"C", capacitance}}, {"delay"});
}

// a point that runs for about a second
PointText long_point() { return rc_point("long", 1000, 1e-12, "0.04p"); }

PointText raw_point(const std::string& label, const std::string& text) {
  return {label, text, {"delay"}};
}

const std::string kMeasure =
    "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
    "echo RESULT delay $&delay\n";

SessionSetup rc_setup(const fs::path& folder) {
  SessionSetup setup;
  setup.circuit          = rc_circuit();
  setup.folder           = folder;
  setup.watchdog_seconds = 60;
  return setup;
}

std::string circuit_with(const std::string& extra_lines) {
  std::string circuit = rc_circuit();
  auto end = circuit.rfind(".end");
  return circuit.substr(0, end) + extra_lines + ".end\n";
}

double delay_of(const std::vector<PointResult>& results, std::size_t index) {
  return results.at(index).values.at("delay");
}

// ----------------------------------------------------------------------------
// Worker processes
// ----------------------------------------------------------------------------
// live ngspice processes whose working folder lies under `root`
std::vector<pid_t> ngspice_under(const fs::path& root) {
  std::vector<pid_t> found;
  std::error_code error;
  for (const auto& entry : fs::directory_iterator("/proc", error)) {
    std::string name = entry.path().filename().string();
    if (name.find_first_not_of("0123456789") != std::string::npos) continue;
    std::ifstream comm(entry.path() / "comm");
    std::string command;
    if (!std::getline(comm, command) || command != "ngspice") continue;
    std::error_code link_error;
    fs::path cwd = fs::read_symlink(entry.path() / "cwd", link_error);
    if (link_error) continue;
    if (cwd.string().rfind(root.string(), 0) == 0) found.push_back(std::stoi(name));
  }
  return found;
}

::testing::AssertionResult contains(const std::string& text, const std::string& part) {
  if (text.find(part) != std::string::npos) return ::testing::AssertionSuccess();
  return ::testing::AssertionFailure() << "'" << part << "' not in: " << text;
}

bool file_contains(const fs::path& path, const std::string& text) {
  std::ifstream in(path);
  if (!in) return false;
  std::string content((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  return content.find(text) != std::string::npos;
}

// a worker other than `other` that has been sent its first point; -1 after
// `tries` looks 10 ms apart
pid_t wait_for_busy_worker(const fs::path& root, pid_t other, int tries) {
  for (int k = 0; k < tries; ++k) {
    for (pid_t pid : ngspice_under(root)) {
      if (pid == other) continue;
      std::error_code error;
      fs::path cwd = fs::read_symlink(fs::path("/proc") / std::to_string(pid) / "cwd", error);
      if (!error && file_contains(cwd / "transcript.sp", "echo PEEL_END 1")) return pid;
    }
    std::this_thread::sleep_for(std::chrono::milliseconds(10));
  }
  return -1;
}

std::vector<std::string> log_lines(const std::string& log) {
  std::vector<std::string> lines;
  std::string line;
  for (char c : log) {
    if (c == '\n' || c == '\r') {
      lines.push_back(line);
      line.clear();
    } else {
      line += c;
    }
  }
  if (!line.empty()) lines.push_back(line);
  return lines;
}

}  // namespace

// ----------------------------------------------------------------------------
// Point filling
// ----------------------------------------------------------------------------
TEST(SessionFill, NumbersAndFieldsAreFilled) {
  auto point = fill_point("p1", "alterparam r={{R}}\necho {{WORD}}", {{"WORD", "hello"}},
                          {{"R", 1500.0}}, {"delay"});
  EXPECT_EQ(point.label, "p1");
  EXPECT_EQ(point.text, "alterparam r=1500\necho hello\n");
  EXPECT_EQ(point.keys, std::vector<std::string>{"delay"});
}

TEST(SessionFill, KeyGivenTwiceThrows) {
  EXPECT_THROW(fill_point("p1", "{{R}}\n", {{"R", "1k"}}, {{"R", 1000.0}}, {}), SimError);
}

TEST(SessionFill, UnfilledKeyThrows) {
  EXPECT_THROW(fill_point("p1", "{{R}} {{C}}\n", {}, {{"R", 1000.0}}, {}), SimError);
}

TEST(SessionFill, NanFailsBeforeSending) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  EXPECT_EQ(pool.run({rc_point("good", 1000)}, "fill").size(), 1u);

  try {
    rc_point("nan point", std::numeric_limits<double>::quiet_NaN());
    ADD_FAILURE() << "a NaN number was filled";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), "nan point"));
    EXPECT_TRUE(contains(error.what(), "R"));
  }
  EXPECT_THROW(rc_point("inf point", 1000, std::numeric_limits<double>::infinity()), SimError);

  pool.close();
  fs::path transcript = scratch.path() / "pool/worker0/transcript.sp";
  ASSERT_TRUE(fs::exists(transcript));
  EXPECT_TRUE(file_contains(transcript, "good"));
  EXPECT_FALSE(file_contains(transcript, "nan point"));
  EXPECT_FALSE(file_contains(transcript, "inf point"));
  EXPECT_FALSE(file_contains(transcript, "nan\n"));
}

// ----------------------------------------------------------------------------
// Output parsing
// ----------------------------------------------------------------------------
TEST(SessionParse, GoodOutputParses) {
  auto result = parse_point_output({"ngspice 3 -> tran 1p 10n", "RESULT delay 1.5E-09",
                                    "Transient analysis time = 0.25", "RESULT slew 2e-10",
                                    "Transient analysis time = 0.5", "RESULTS are not results"},
                                   {"delay", "slew"}, "test");
  EXPECT_EQ(result.values.at("delay"), 1.5e-9);
  EXPECT_EQ(result.values.at("slew"), 2e-10);
  EXPECT_DOUBLE_EQ(result.tran_seconds, 0.75);
  EXPECT_FALSE(result.cached);
}

TEST(SessionParse, NoTranTimeGivesZero) {
  auto result = parse_point_output({"RESULT delay 1"}, {"delay"}, "test");
  EXPECT_EQ(result.tran_seconds, 0.0);
}

TEST(SessionParse, BadOutputsThrow) {
  const std::vector<std::string> keys = {"delay"};
  EXPECT_THROW(parse_point_output({"RESULT slew 1"}, {"delay", "slew"}, "test"), SimError);
  EXPECT_THROW(parse_point_output({}, keys, "test"), SimError);
  EXPECT_THROW(parse_point_output({"RESULT delay 1", "RESULT delay 1"}, keys, "test"), SimError);
  EXPECT_THROW(parse_point_output({"RESULT delay 1", "RESULT slew 1"}, keys, "test"), SimError);
  EXPECT_THROW(parse_point_output({"RESULT delay failed"}, keys, "test"), SimError);
  EXPECT_THROW(parse_point_output({"RESULT delay 1.5ns"}, keys, "test"), SimError);
  EXPECT_THROW(parse_point_output({"RESULT delay nan"}, keys, "test"), SimError);
  EXPECT_THROW(parse_point_output({"RESULT delay"}, keys, "test"), SimError);
  EXPECT_THROW(parse_point_output({"RESULT delay 1 2"}, keys, "test"), SimError);
  EXPECT_THROW(parse_point_output({"RESULT delay 1", "Transient analysis time = x"}, keys, "test"),
               SimError);
}

TEST(SessionParse, MessageNamesThePlace) {
  try {
    parse_point_output({}, {"delay"}, "point p7 in /somewhere");
    ADD_FAILURE() << "a missing key parsed";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), "delay"));
    EXPECT_TRUE(contains(error.what(), "p7"));
  }
}

// ----------------------------------------------------------------------------
// Session runs
// ----------------------------------------------------------------------------
TEST(SessionPool, PointsGiveTheirDelays) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  auto results = pool.run({rc_point("1k", 1000), rc_point("2k", 2000)}, "rc");
  ASSERT_EQ(results.size(), 2u);
  // 50% delay of an RC load behind a 100 ps ramp is near 0.69 RC
  EXPECT_NEAR(delay_of(results, 0), 0.69e-9, 0.05e-9);
  EXPECT_NEAR(delay_of(results, 1), 1.39e-9, 0.05e-9);
  EXPECT_GT(results[0].tran_seconds, 0.0);
  EXPECT_FALSE(results[0].cached);

  auto stats = pool.stats();
  EXPECT_EQ(stats.model_loads, 1);
  EXPECT_EQ(stats.points_simulated, 2);
  EXPECT_EQ(stats.worker_deaths, 0);
  EXPECT_GT(stats.tran_seconds, 0.0);

  pool.close();
  EXPECT_GT(pool.stats().largest_rss_kb, 0);
  EXPECT_TRUE(ngspice_under(scratch.path()).empty());
  EXPECT_TRUE(fs::exists(scratch.path() / "pool/worker0/.spiceinit"));
}

TEST(SessionPool, RawNanFailsAndTheNextPointRunsOnAFreshWorker) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  try {
    pool.run({raw_point("raw nan", "alterparam r=nan\nreset\ntran 1p 10n\n" + kMeasure)}, "nan");
    ADD_FAILURE() << "a NaN parameter gave a result";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), "raw nan"));
    EXPECT_TRUE(contains(error.what(), "y/n"));
    EXPECT_TRUE(contains(error.what(), "worker0"));
  }
  EXPECT_EQ(pool.stats().model_loads, 1);

  auto results = pool.run({rc_point("after", 1000)}, "after");
  EXPECT_NEAR(delay_of(results, 0), 0.69e-9, 0.05e-9);
  EXPECT_EQ(pool.stats().model_loads, 2);
  EXPECT_EQ(pool.stats().worker_deaths, 0);
}

TEST(SessionPool, UnknownParameterFails) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  try {
    pool.run({raw_point("nosuch", "alterparam nosuch=1\nreset\ntran 1p 10n\n" + kMeasure)}, "p");
    ADD_FAILURE() << "an unknown parameter gave a result";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), "nosuch"));
  }
  auto results = pool.run({rc_point("after", 2000)}, "after");
  EXPECT_NEAR(delay_of(results, 0), 1.39e-9, 0.05e-9);
}

TEST(SessionPool, FailedMeasureFails) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  std::string text =
      "alterparam r=1k\nreset\ntran 1p 10n\n"
      "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=5 rise=1\n"
      "echo RESULT delay $&delay\n";
  EXPECT_THROW(pool.run({raw_point("beyond", text)}, "p"), SimError);
  EXPECT_EQ(pool.stats().points_simulated, 0);
}

// tr=0 gives a PWL with two equal times, which ngspice runs after a warning
TEST(SessionPool, WarningFailsThePoint) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  std::string text = "alterparam tr=0\nreset\ntran 1p 10n\n" + kMeasure;
  try {
    pool.run({raw_point("flat", text)}, "p");
    ADD_FAILURE() << "a point with a warning gave a result";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), "arning")) << error.what();
  }
}

TEST(SessionParse, ModelChecksPassOtherWarningsFail) {
  EXPECT_FALSE(warning_fails_point("Warning: Eta0 = -0.0286127 is negative."));
  EXPECT_FALSE(warning_fails_point("Warning: Pdiblc2 = -1e-05 is negative."));
  EXPECT_TRUE(warning_fails_point("Warning : voltage source vin has non-increasing PWL time points."));
  EXPECT_TRUE(warning_fails_point("Warning: vin: no DC value, transient time 0 value used"));
  EXPECT_FALSE(warning_fails_point("Transient analysis time = 0.08"));
}

TEST(SessionPool, MissingResultFailsButKeepsTheWorker) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  EXPECT_THROW(pool.run({raw_point("silent", "echo nothing here\n")}, "p"), SimError);
  auto results = pool.run({rc_point("after", 1000)}, "after");
  EXPECT_NEAR(delay_of(results, 0), 0.69e-9, 0.05e-9);
  EXPECT_EQ(pool.stats().model_loads, 1);
}

TEST(SessionPool, FirstFailureThrowsAfterEveryPoint) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  std::vector<PointText> points = {rc_point("a", 1000), raw_point("bad", "alterparam nosuch=1\n"),
                                   rc_point("c", 2000)};
  EXPECT_THROW(pool.run(points, "mixed"), SimError);
  EXPECT_EQ(pool.stats().points_simulated, 2);
}

TEST(SessionPool, CircuitThatDoesNotLoadFailsOnce) {
  Scratch scratch;
  auto setup    = rc_setup(scratch.path() / "pool");
  setup.circuit = circuit_with("m1 out in 0 0 nosuchmodel w=1u l=1u\n");
  SessionPool pool(setup);
  try {
    pool.run({rc_point("p1", 1000), rc_point("p2", 1000)}, "p");
    ADD_FAILURE() << "a broken circuit gave results";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), "does not load"));
  }
  EXPECT_THROW(pool.run({rc_point("p3", 1000)}, "p"), SimError);
  EXPECT_EQ(pool.stats().model_loads, 1);
}

// ----------------------------------------------------------------------------
// Deaths, watchdog and line limit
// ----------------------------------------------------------------------------
TEST(SessionPool, KilledWorkerIsReplacedAndThePointRetried) {
  Scratch scratch;
  double undisturbed = 0.0;
  {
    SessionPool calm(rc_setup(scratch.path() / "calm"));
    undisturbed = delay_of(calm.run({long_point()}, "calm"), 0);
  }

  fs::path root = scratch.path() / "killed";
  SessionPool pool(rc_setup(root));
  auto future = std::async(std::launch::async, [&] { return pool.run({long_point()}, "k"); });
  pid_t pid = wait_for_busy_worker(root, -1, 1000);
  ASSERT_GT(pid, 0) << "no worker found under " << root;
  std::this_thread::sleep_for(std::chrono::milliseconds(200));
  ASSERT_EQ(::kill(pid, SIGKILL), 0);

  auto results = future.get();
  EXPECT_EQ(delay_of(results, 0), undisturbed);
  auto stats = pool.stats();
  EXPECT_EQ(stats.worker_deaths, 1);
  EXPECT_EQ(stats.model_loads, 2);
  EXPECT_TRUE(fs::exists(root / "worker0/transcript-1.sp"));
}

TEST(SessionPool, WorkerKilledTwiceFailsThePoint) {
  Scratch scratch;
  fs::path root = scratch.path() / "killed";
  SessionPool pool(rc_setup(root));
  auto future = std::async(std::launch::async, [&] { return pool.run({long_point()}, "k"); });

  pid_t first = wait_for_busy_worker(root, -1, 1000);
  ASSERT_GT(first, 0) << "no worker found under " << root;
  std::this_thread::sleep_for(std::chrono::milliseconds(200));
  ASSERT_EQ(::kill(first, SIGKILL), 0);

  pid_t second = wait_for_busy_worker(root, first, 1000);
  ASSERT_GT(second, 0) << "no replacement worker found under " << root;
  std::this_thread::sleep_for(std::chrono::milliseconds(200));
  ASSERT_EQ(::kill(second, SIGKILL), 0);

  try {
    future.get();
    ADD_FAILURE() << "a point gave a result after two deaths";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), "died twice"));
    EXPECT_TRUE(contains(error.what(), "long"));
  }
  EXPECT_EQ(pool.stats().worker_deaths, 2);
  EXPECT_EQ(pool.stats().points_simulated, 0);
}

TEST(SessionPool, WatchdogFailsASilentPoint) {
  Scratch scratch;
  auto setup             = rc_setup(scratch.path() / "pool");
  setup.watchdog_seconds = 1;
  SessionPool pool(setup);
  // about four seconds of progress lines only
  try {
    pool.run({rc_point("silent", 1000, 1e-12, "0.01p")}, "w");
    ADD_FAILURE() << "the watchdog let a silent point through";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), "died twice"));
    EXPECT_TRUE(contains(error.what(), "no output line"));
  }
  EXPECT_EQ(pool.stats().worker_deaths, 2);
  EXPECT_EQ(pool.stats().model_loads, 2);
}

TEST(SessionPool, LineLimitFailsALoudPoint) {
  Scratch scratch;
  auto setup       = rc_setup(scratch.path() / "pool");
  setup.line_limit = 60;
  SessionPool pool(setup);
  std::string loud;
  for (int k = 0; k < 100; ++k) loud += "echo line " + std::to_string(k) + "\n";
  try {
    pool.run({raw_point("loud", loud)}, "l");
    ADD_FAILURE() << "a point printed past the line limit";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), "more than 60 output lines"));
  }
  auto results = pool.run({rc_point("after", 1000)}, "after");
  EXPECT_NEAR(delay_of(results, 0), 0.69e-9, 0.05e-9);
}

// ----------------------------------------------------------------------------
// Transcript
// ----------------------------------------------------------------------------
TEST(SessionPool, TranscriptReplaysInBatch) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  auto point   = rc_point("replay", 1300, 1.7e-12);
  auto session = pool.run({rc_point("warm", 1000), point}, "t");
  pool.close();

  std::string transcript = read_text(scratch.path() / "pool/worker0/transcript.sp");
  EXPECT_TRUE(contains(transcript, "echo PEEL_END 2\n"));
  const std::string tail = ".endc\n.end\n";
  ASSERT_GE(transcript.size(), tail.size());
  EXPECT_EQ(transcript.substr(transcript.size() - tail.size()), tail);

  auto run   = run_deck(scratch.path() / "replay", transcript);
  auto lines = log_lines(run.log);
  auto cut   = std::find(lines.begin(), lines.end(), "PEEL_END 1");
  ASSERT_NE(cut, lines.end());
  auto replay = parse_point_output({cut + 1, lines.end()}, {"delay"}, "replay");
  EXPECT_EQ(replay.values.at("delay"), delay_of(session, 1));
}

// ----------------------------------------------------------------------------
// Cache
// ----------------------------------------------------------------------------
TEST(SessionCache, SecondPoolReadsEveryValue) {
  Scratch scratch;
  std::vector<PointText> points = {rc_point("a", 1000), rc_point("b", 1234.5, 1.1e-12),
                                   rc_point("c", 2000)};
  auto setup  = rc_setup(scratch.path() / "first");
  setup.cache = scratch.path() / "cache";

  std::vector<PointResult> first;
  {
    SessionPool pool(setup);
    first = pool.run(points, "c");
    EXPECT_EQ(pool.stats().points_cached, 0);
  }

  setup.folder = scratch.path() / "second";
  SessionPool pool(setup);
  auto second = pool.run(points, "c");
  ASSERT_EQ(second.size(), first.size());
  for (std::size_t k = 0; k < first.size(); ++k) {
    EXPECT_TRUE(second[k].cached);
    EXPECT_EQ(second[k].values, first[k].values);
    EXPECT_EQ(second[k].tran_seconds, first[k].tran_seconds);
  }
  auto stats = pool.stats();
  EXPECT_EQ(stats.model_loads, 0);
  EXPECT_EQ(stats.points_cached, 3);
  EXPECT_EQ(stats.points_simulated, 0);
  EXPECT_FALSE(fs::exists(scratch.path() / "second"));
}

TEST(SessionCache, ChangedIncludeMissesTheCache) {
  Scratch scratch;
  fs::path part = scratch.path() / "part.sp";
  write_text(part, "c2 out 0 100f\n");
  auto setup    = rc_setup(scratch.path() / "first");
  setup.cache   = scratch.path() / "cache";
  setup.circuit = circuit_with(".include " + part.string() + "\n");
  auto point    = rc_point("p", 1000);

  double before = 0.0;
  {
    SessionPool pool(setup);
    before = delay_of(pool.run({point}, "c"), 0);
  }

  write_text(part, "c2 out 0 300f\n");
  setup.folder = scratch.path() / "second";
  SessionPool pool(setup);
  auto after = pool.run({point}, "c");
  EXPECT_FALSE(after[0].cached);
  EXPECT_GT(delay_of(after, 0), before);
  EXPECT_EQ(pool.stats().model_loads, 1);
}

TEST(SessionCache, GarbledFileThrowsNamingIt) {
  Scratch scratch;
  auto setup  = rc_setup(scratch.path() / "first");
  setup.cache = scratch.path() / "cache";
  auto point  = rc_point("p", 1000);
  {
    SessionPool pool(setup);
    pool.run({point}, "c");
  }

  std::vector<fs::path> files;
  for (const auto& entry : fs::directory_iterator(setup.cache)) files.push_back(entry.path());
  ASSERT_EQ(files.size(), 1u);
  EXPECT_EQ(files[0].extension(), ".json");
  write_text(files[0], "{\"keys\": [\"delay\"], \"values\": {\"delay\": 1");

  setup.folder = scratch.path() / "second";
  SessionPool pool(setup);
  try {
    pool.run({point}, "c");
    ADD_FAILURE() << "a garbled cache file was read";
  } catch (const SimError& error) {
    EXPECT_TRUE(contains(error.what(), files[0].filename().string()));
  }

  write_text(files[0], "{\"keys\": [\"delay\"], \"values\": {}, \"tran_seconds\": 0}");
  EXPECT_THROW(pool.run({point}, "c"), SimError);
  EXPECT_EQ(pool.stats().model_loads, 0);
}

TEST(SessionCache, KeyFollowsFileContentsNotPaths) {
  Scratch scratch;
  fs::path one = scratch.path() / "one", two = scratch.path() / "two folder";
  write_text(one / "part.sp", ".include inner.sp\nc2 out 0 100f\n");
  write_text(one / "inner.sp", "c3 out 0 1f\n");
  write_text(two / "part.sp", ".include inner.sp\nc2 out 0 100f\n");
  write_text(two / "inner.sp", "c3 out 0 1f\n");

  std::string key_one = circuit_key(circuit_with(".include " + (one / "part.sp").string() + "\n"));
  std::string key_two =
      circuit_key(circuit_with(".INCLUDE \"" + (two / "part.sp").string() + "\"\n"));
  EXPECT_EQ(key_one, key_two);
  EXPECT_EQ(key_one.find(one.string()), std::string::npos);
  EXPECT_TRUE(contains(key_one, "ngspice-"));

  // a change two files down
  write_text(two / "inner.sp", "c3 out 0 2f\n");
  EXPECT_NE(circuit_key(circuit_with(".include \"" + (two / "part.sp").string() + "\"\n")),
            key_one);

  // .lib with a section
  std::string lib_one = circuit_key(circuit_with(".lib " + (one / "part.sp").string() + " tt\n"));
  std::string lib_ff  = circuit_key(circuit_with(".lib " + (one / "part.sp").string() + " ff\n"));
  EXPECT_NE(lib_one, lib_ff);
  EXPECT_TRUE(contains(lib_one, " tt\n"));

  EXPECT_THROW(circuit_key(circuit_with(".include " + (one / "missing.sp").string() + "\n")),
               SimError);
}

// ----------------------------------------------------------------------------
// Concurrency
// ----------------------------------------------------------------------------
TEST(SessionPool, ThreadsShareTwoWorkers) {
  Scratch scratch;
  std::vector<std::vector<PointText>> calls(3);
  std::vector<PointText> all;
  for (int call = 0; call < 3; ++call)
    for (int k = 0; k < 4; ++k) {
      auto label = "call" + std::to_string(call) + " p" + std::to_string(k);
      auto point = rc_point(label, 1000 + 250 * (4 * call + k));
      calls[call].push_back(point);
      all.push_back(point);
    }

  std::vector<PointResult> single;
  {
    SessionPool pool(rc_setup(scratch.path() / "single"));
    single = pool.run(all, "single");
  }

  auto setup    = rc_setup(scratch.path() / "shared");
  setup.workers = 2;
  SessionPool pool(setup);
  std::vector<std::future<std::vector<PointResult>>> futures;
  for (int call = 0; call < 3; ++call)
    futures.push_back(std::async(std::launch::async, [&pool, &calls, call] {
      return pool.run(calls[call], "call" + std::to_string(call));
    }));
  for (int call = 0; call < 3; ++call) {
    auto results = futures[call].get();
    ASSERT_EQ(results.size(), 4u);
    for (int k = 0; k < 4; ++k)
      EXPECT_EQ(results[k].values, single[4 * call + k].values) << calls[call][k].label;
  }

  auto stats = pool.stats();
  EXPECT_EQ(stats.points_simulated, 12);
  EXPECT_EQ(stats.model_loads, 2);
  EXPECT_TRUE(fs::exists(scratch.path() / "shared/worker1/transcript.sp"));
  pool.close();
  EXPECT_TRUE(ngspice_under(scratch.path()).empty());
}

TEST(SessionPool, CloseThenRunStartsAgain) {
  Scratch scratch;
  SessionPool pool(rc_setup(scratch.path() / "pool"));
  auto first = pool.run({rc_point("a", 1000)}, "one");
  pool.close();
  auto second = pool.run({rc_point("a", 1000)}, "two");
  EXPECT_EQ(second[0].values, first[0].values);
  EXPECT_EQ(pool.stats().model_loads, 2);
}

// ----------------------------------------------------------------------------
// Batch runner
// ----------------------------------------------------------------------------
TEST(BatchRunner, SameValuesAsTheSession) {
  Scratch scratch;
  std::vector<PointText> points = {rc_point("a", 1000), rc_point("b", 1234.5, 1.1e-12),
                                   rc_point("c", 2000)};
  std::vector<PointResult> session;
  {
    SessionPool pool(rc_setup(scratch.path() / "pool"));
    session = pool.run(points, "s");
  }

  BatchRunner batch(rc_circuit(), "", scratch.path() / "batch");
  auto results = batch.run(points, "call1");
  ASSERT_EQ(results.size(), points.size());
  for (std::size_t k = 0; k < points.size(); ++k) {
    EXPECT_EQ(results[k].values, session[k].values) << points[k].label;
    EXPECT_GT(results[k].tran_seconds, 0.0);
  }
  EXPECT_TRUE(fs::exists(scratch.path() / "batch/call1/deck.sp"));

  auto stats = batch.stats();
  EXPECT_EQ(stats.model_loads, 1);
  EXPECT_EQ(stats.points_simulated, 3);
  EXPECT_GT(stats.tran_seconds, 0.0);
}

TEST(BatchRunner, ErrorFailsTheCall) {
  Scratch scratch;
  BatchRunner batch(rc_circuit(), "", scratch.path() / "batch");
  std::string text =
      "alterparam r=1k\nreset\ntran 1p 10n\n"
      "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=5 rise=1\n"
      "echo RESULT delay $&delay\n";
  EXPECT_THROW(batch.run({rc_point("a", 1000), raw_point("beyond", text)}, "bad"), SimError);
}

TEST(BatchRunner, DeckWrapsTheCommands) {
  EXPECT_EQ(batch_deck("* title\nr1 a 0 1\n.END\n\n", "op"),
            "* title\nr1 a 0 1\n.control\nop\n.endc\n.end\n");
  EXPECT_THROW(batch_deck("* title\nr1 a 0 1\n", "op\n"), SimError);
}
