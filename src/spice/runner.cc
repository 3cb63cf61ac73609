#include "spice/runner.hh"

#include <fmt/format.h>
#include <sched.h>

#include <algorithm>
#include <cctype>
#include <atomic>
#include <chrono>
#include <cstdio>
#include <mutex>
#include <signal.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>
#include <fcntl.h>
#include <map>
#include <filesystem>

#include <nlohmann/json.hpp>

#include "spice/hash.hh"
#include "spice/measure.hh"
#include "spice/model_section.hh"
#include "util/fs.hh"

namespace obtra {
using nlohmann::json;

// Bump when parseBatchLog or runJob judges a log differently. log-3: a late timestep abort no
// longer forgives the point's earlier simulator errors, an analysis ended by the step limit is an
// error, and ngspice runs with -n (an entry made with a user's .spiceinit must not be reused).
constexpr const char* kLogReading = "log-3";
using Clock = std::chrono::steady_clock;

std::string Runner::ngspiceVersion(const std::string& ngspice) {
  static std::mutex mu;
  static std::map<std::string, std::string> memo;
  std::lock_guard<std::mutex> lock(mu);
  if (auto it = memo.find(ngspice); it != memo.end()) return it->second;
  // -v first (it prints the banner and exits); -n as in every ngspice start: no .spiceinit.
  std::string cmd = ngspice + " -v -n 2>&1";
  FILE* p = popen(cmd.c_str(), "r");
  if (!p) throw Error("cannot run " + ngspice);
  std::string out;
  char buf[512];
  while (fgets(buf, sizeof buf, p)) out += buf;
  int rc = pclose(p);
  size_t at = out.find("ngspice-");
  if (rc != 0 || at == std::string::npos) throw Error("'" + ngspice + " -v' failed: is ngspice installed?");
  std::string v = out.substr(at, out.find_first_of(" \n", at) - at);
  memo[ngspice] = v;
  return v;
}

Runner::Runner(RunnerOptions opt) : opt_(std::move(opt)) {
  if (opt_.jobs <= 0) opt_.jobs = usableCores();
  if (opt_.use_cache) cache_ = std::make_unique<Cache>(opt_.cache_dir.empty() ? Cache::defaultDir() : opt_.cache_dir);
}

namespace {

struct ProcResult {
  int status = -1;  // exit code, or -signal
  bool hang_guard = false;  // killed by the hang guard (RunnerOptions::hang_guard_base_s)
  long max_rss_kb = 0;
  double cpu_s = 0;  // user + system CPU of the process
};

// ngspice -b -n deck > log. guard_s is the hang guard, not a limit on any result: it is hours past
// what a deck that finishes takes, and only stops a simulator that hangs (see RunnerOptions).
ProcResult runNgspice(const std::string& ngspice, const std::string& deck, const std::string& log,
                      double guard_s) {
  pid_t pid = fork();
  if (pid < 0) throw Error("fork failed");
  if (pid == 0) {
    int fd = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (fd >= 0) {
      dup2(fd, 1);
      dup2(fd, 2);
      close(fd);
    }
    int devnull = ::open("/dev/null", O_RDONLY);
    if (devnull >= 0) dup2(devnull, 0);
    setpgid(0, 0);
    // -b batch, -n no .spiceinit (a user's init file must not change options or results). One
    // argument "-bn", so that the deck stays the second argument (the tests' fake ngspice reads $2).
    execlp(ngspice.c_str(), ngspice.c_str(), "-bn", deck.c_str(), (char*)nullptr);
    _exit(127);
  }
  ProcResult r;
  auto t0 = Clock::now();
  for (;;) {
    int st = 0;
    struct rusage ru {};
    pid_t w = wait4(pid, &st, WNOHANG, &ru);
    if (w == pid) {
      r.status = WIFEXITED(st) ? WEXITSTATUS(st) : -WTERMSIG(st);
      r.max_rss_kb = ru.ru_maxrss;
      r.cpu_s = ru.ru_utime.tv_sec + ru.ru_stime.tv_sec + 1e-6 * (ru.ru_utime.tv_usec + ru.ru_stime.tv_usec);
      return r;
    }
    if (std::chrono::duration<double>(Clock::now() - t0).count() > guard_s) {
      kill(-pid, SIGKILL);
      kill(pid, SIGKILL);
      waitpid(pid, &st, 0);
      r.hang_guard = true;
      return r;
    }
    std::this_thread::sleep_for(std::chrono::milliseconds(20));
  }
}

// The step limit goes into every deck, right after its `.control` line: `stop after N` ends an
// analysis after N accepted points (ngspice-45 counts per analysis, and the breakpoint holds for
// every later analysis of the deck). A deck without a .control block is left as it is.
std::string withStepLimit(const std::string& deck, long max_steps) {
  if (max_steps <= 0) return deck;
  size_t at = 0;
  while (at < deck.size()) {
    size_t end = deck.find('\n', at);
    if (end == std::string::npos) end = deck.size();
    std::string line = deck.substr(at, end - at);
    size_t b = line.find_first_not_of(" \t"), e = line.find_last_not_of(" \t\r");
    std::string w = b == std::string::npos ? "" : line.substr(b, e - b + 1);
    std::transform(w.begin(), w.end(), w.begin(), [](unsigned char c) { return std::tolower(c); });
    if (w == ".control") {
      if (end == deck.size()) break;
      return deck.substr(0, end + 1) +
             fmt::format("* Obtra step limit (RunnerOptions::max_steps): an analysis ends after {} accepted points\n"
                         "stop after {}\n",
                         max_steps, max_steps) +
             deck.substr(end + 1);
    }
    at = end + 1;
  }
  return deck;
}

// What runJob needs from a log besides parseBatchLog's reading: the order in which points started
// (a point is finished once the next one started, or the deck reached its end) and, per point,
// the first line saying that an analysis was stopped ("condition met: stop after N") or
// interrupted, which parseBatchLog does not count as an error: measures printed after it come
// from a partial analysis.
struct LogOrder {
  std::vector<std::string> started;
  std::map<std::string, std::string> stopped;
};

LogOrder readLogOrder(const std::string& text) {
  LogOrder o;
  std::string cur;
  size_t at = 0;
  while (at < text.size()) {
    size_t end = text.find('\n', at);
    if (end == std::string::npos) end = text.size();
    std::string line = text.substr(at, end - at);
    at = end + 1;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.rfind("OBTRA_POINT ", 0) == 0) {
      cur = line.substr(12);
      o.started.push_back(cur);
      continue;
    }
    if (line.rfind("OBTRA_END", 0) == 0) {
      cur.clear();
      continue;
    }
    if (cur.empty()) continue;
    std::string low = line;
    std::transform(low.begin(), low.end(), low.begin(), [](unsigned char c) { return std::tolower(c); });
    if (low.find("condition met: stop") != std::string::npos || low.find("simulation interrupted") != std::string::npos)
      o.stopped.try_emplace(cur, line);
  }
  return o;
}

// The simulator errors of a point without its late abort: the last "Timestep too small; time = X"
// line (X at or after the point's t_complete) and the "simulation(s) aborted" line that follows
// it. Every other error of the point, before or after, stays an error.
std::vector<std::string> withoutLateAbort(std::vector<std::string> errors) {
  for (size_t i = errors.size(); i-- > 0;) {
    if (errors[i].find("Timestep too small; time =") == std::string::npos) continue;
    for (size_t j = i + 1; j < errors.size(); ++j)
      if (errors[j].find("simulation(s) aborted") != std::string::npos) {
        errors.erase(errors.begin() + static_cast<long>(j));
        break;
      }
    errors.erase(errors.begin() + static_cast<long>(i));
    break;
  }
  return errors;
}

}  // namespace

int usableCores() {
  // The cores this process may run on (taskset, a cgroup's cpuset), not every core of the host:
  // under `taskset -c 0,1` hardware_concurrency() still says 8 and 8 workers would share 2 cores.
  cpu_set_t set;
  CPU_ZERO(&set);
  if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
  return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

std::vector<PointResult> Runner::run(const Batch& batch) { return runAll({&batch}).at(0); }

std::vector<std::vector<PointResult>> Runner::runAll(const std::vector<const Batch*>& batches) {
  auto results = runOnce(batches);
  // Second attempts with a finer step for points whose transient aborted (cached or not).
  std::vector<Batch> again;
  std::vector<std::vector<std::pair<size_t, size_t>>> where;  // (batch, point) of each retry
  for (size_t bi = 0; bi < batches.size(); ++bi)
    for (size_t i = 0; i < results[bi].size(); ++i) {
      const PointSpec& ps = batches[bi]->points[i];
      const PointResult& r = results[bi][i];
      if (r.ok || ps.retry_text.empty() || r.error.find("Timestep too small") == std::string::npos) continue;
      if (again.empty() || where.back().front().first != bi) {
        again.push_back(Batch{batches[bi]->label + " (finer step)", batches[bi]->deck, batches[bi]->params, {}});
        where.emplace_back();
      }
      PointSpec p = ps;
      p.text = ps.retry_text;
      p.retry_text.clear();
      again.back().points.push_back(p);
      where.back().emplace_back(bi, i);
      if (opt_.progress)
        fmt::print(stderr, "{}: point {}: timestep too small; running it again with a finer step\n",
                   batches[bi]->label, ps.id);
    }
  if (again.empty()) return results;
  std::vector<const Batch*> ptrs;
  for (auto& b : again) ptrs.push_back(&b);
  auto second = runOnce(ptrs);
  for (size_t k = 0; k < again.size(); ++k)
    for (size_t j = 0; j < where[k].size(); ++j) {
      auto [bi, i] = where[k][j];
      PointResult& r = results[bi][i];
      PointResult& s = second[k][j];
      if (s.ok) {
        s.retried = true;
        r = std::move(s);
        ++stats_.retried;
      } else {
        r.error += "; with a finer step: " + s.error;
      }
    }
  return results;
}

JobListWritten::JobListWritten(const std::string& file, int b, int p)
    : Error(fmt::format("{} ngspice batches ({} points) written to {}; run them (e.g. `parallel < {}`), then "
                        "run this command again",
                        b, p, file, file)),
      batches(b),
      points(p) {}

namespace {

// One model section per (library, corner) per process: read and hashed once.
const ModelSection& sectionFor(const std::string& library, const std::string& corner) {
  static std::mutex mu;
  static std::map<std::pair<std::string, std::string>, ModelSection> memo;
  std::lock_guard<std::mutex> lock(mu);
  auto key = std::pair{library, corner};
  if (auto it = memo.find(key); it != memo.end()) return it->second;
  return memo.emplace(key, readModelSection(library, corner)).first->second;
}

const std::string& wholeHashFor(const std::string& library) {
  static std::mutex mu;
  static std::map<std::string, std::string> memo;
  std::lock_guard<std::mutex> lock(mu);
  if (auto it = memo.find(library); it != memo.end()) return it->second;
  return memo.emplace(library, wholeLibraryHash(library)).first->second;
}

}  // namespace

void Runner::resolveModels(const Deck::Params& p, Deck::Params* run, Deck::Params* key) {
  *run = p;
  *key = p;
  auto lib = p.find("model_lib");
  auto corner = p.find("corner");
  if (lib == p.end() || corner == p.end()) return;
  if (!opt_.model_sections) {
    (*key)["model_lib"] = "whole library " + wholeHashFor(lib->second);
    return;
  }
  const ModelSection& sec = sectionFor(lib->second, corner->second);
  std::string& path = section_paths_[{lib->second, corner->second}];  // written once per runner
  if (path.empty()) path = writeModelSection(sec, (cache_ ? cache_->dir() : opt_.work_dir) + "/models");
  (*run)["model_lib"] = path;
  (*key)["model_lib"] = "section " + sec.content_hash;
}

std::vector<std::vector<PointResult>> Runner::runOnce(const std::vector<const Batch*>& batches) {
  auto t_start = Clock::now();
  const std::string version = ngspiceVersion(opt_.ngspice);
  std::vector<std::vector<PointResult>> results(batches.size());
  std::vector<std::vector<std::string>> keys(batches.size());
  std::vector<Deck::Params> run_params(batches.size());
  // A deck to run: some points of one batch.
  struct Chunk {
    size_t batch;
    std::vector<size_t> points;
  };
  std::vector<Chunk> chunks;
  // Decks per stage. With the kit's whole library (4-6 s to load) a deck took at least 16 points and
  // the decks in all stayed near the worker count. A model section loads in 0.14 s, so a stage is
  // cut into about 4 decks per worker (still 16 points or more each): the slow decks no longer leave
  // workers idle at the end of a stage. hd twins on the shipped grid, 6 cores: 80.6 s with one deck
  // per worker, 68.5 s with 16-point decks (139 model loads), 64.5 s so (51), the same bytes.
  constexpr size_t kPointsPerDeck = 16;
  const size_t kDecksPerWorker = opt_.model_sections ? 4 : 1;
  size_t total_miss = 0;
  std::vector<std::vector<size_t>> misses(batches.size());
  for (size_t bi = 0; bi < batches.size(); ++bi) {
    const Batch& batch = *batches[bi];
    results[bi].resize(batch.points.size());
    keys[bi].resize(batch.points.size());
    Deck::Params key_params;
    resolveModels(batch.params, &run_params[bi], &key_params);
    for (size_t i = 0; i < batch.points.size(); ++i) {
      // The key is the hash of the deck that would run this point alone, plus the simulator version
      // and the version of how logs are judged (a cached failure must not outlive a fixed reading).
      Deck::Params p = key_params;
      p["points"] = batch.points[i].text;
      keys[bi][i] = hash128Hex(version + "\n" + kLogReading + "\n" + withStepLimit(batch.deck.expand(p), opt_.max_steps));
      if (cache_) {
        if (auto hit = cache_->get(keys[bi][i])) {
          PointResult& r = results[bi][i];
          r.ok = hit->ok;
          r.values = hit->values;
          r.error = hit->error;
          r.rows = std::move(hit->rows);
          r.from_cache = true;
          ++stats_.cache_hits;
          continue;
        }
      }
      misses[bi].push_back(i);
    }
    total_miss += misses[bi].size();
  }
  if (cache_) stats_.corrupt_entries = cache_->corruptSeen();
  if (total_miss == 0) return results;
  // Split each batch's misses into decks (interleaved, so slow and fast points mix).
  for (size_t bi = 0; bi < batches.size(); ++bi) {
    size_t n = misses[bi].size();
    if (n == 0) continue;
    // About kDecksPerWorker decks per worker over the stage, none under kPointsPerDeck points.
    size_t share = (kDecksPerWorker * static_cast<size_t>(opt_.jobs) * n + total_miss - 1) / total_miss;
    size_t per_deck = batches[bi]->min_points_per_deck ? batches[bi]->min_points_per_deck : kPointsPerDeck;
    size_t n_decks = std::max<size_t>(1, std::min(share, (n + per_deck - 1) / per_deck));
    std::vector<Chunk> mine(n_decks, Chunk{bi, {}});
    for (size_t k = 0; k < n; ++k) mine[k % n_decks].points.push_back(misses[bi][k]);
    chunks.insert(chunks.end(), mine.begin(), mine.end());
  }
  std::vector<BatchJob> jobs;
  for (const Chunk& c : chunks) {
    const Batch& batch = *batches[c.batch];
    BatchJob j{batch.label, batch.deck.name(), "", {}, {}};
    std::string text;
    for (size_t i : c.points) {
      j.points.push_back(batch.points[i]);
      j.keys.push_back(keys[c.batch][i]);
      text += batch.points[i].text;
    }
    Deck::Params p = run_params[c.batch];
    p["points"] = text;
    j.deck_text = withStepLimit(batch.deck.expand(p), opt_.max_steps);
    jobs.push_back(std::move(j));
  }
  if (!opt_.job_list.empty()) {
    writeJobList(jobs, static_cast<int>(total_miss));
    throw JobListWritten(opt_.job_list, static_cast<int>(jobs.size()), static_cast<int>(total_miss));
  }

  makeDirs(opt_.work_dir);
  std::atomic<size_t> next_chunk{0};
  std::atomic<int> points_done{0};
  std::mutex mu;
  std::map<std::string, int> running;  // log of each running deck -> its point count
  const int total = static_cast<int>(total_miss);
  std::string label = batches.size() == 1 ? batches[0]->label : fmt::format("{} batches", batches.size());

  auto worker = [&]() {
    for (;;) {
      size_t ci = next_chunk++;
      if (ci >= chunks.size()) return;
      const Chunk& chunk = chunks[ci];
      const BatchJob& job = jobs[ci];
      // Process id and chunk number keep identical decks (the same points asked twice, or by two
      // obtra runs at once) from sharing a deck or log file.
      std::string tag = fmt::format("{}_{}_{}", hash128Hex(job.deck_text).substr(0, 16), ::getpid(), ci);
      int not_cached = 0;
      long rss = 0;
      double cpu = 0;
      std::string log_path;
      auto res = runJob(job, tag, &not_cached, &rss, &cpu, [&](const std::string& log, int n) {
        std::lock_guard<std::mutex> lock(mu);
        log_path = log;
        running[log] = n;
      });
      {
        std::lock_guard<std::mutex> lock(mu);
        running.erase(log_path);
      }
      for (size_t k = 0; k < chunk.points.size(); ++k) results[chunk.batch][chunk.points[k]] = std::move(res[k]);
      points_done += static_cast<int>(chunk.points.size());
      std::lock_guard<std::mutex> lock(mu);
      stats_.ngspice_runs++;
      stats_.peak_worker_rss_kb = std::max(stats_.peak_worker_rss_kb, rss);
      stats_.points_simulated += static_cast<int>(chunk.points.size());
      DeckKindStats& k = stats_.by_template[job.deck_kind];
      k.runs++, k.points += static_cast<int>(chunk.points.size()), k.cpu_s += cpu;
    }
  };

  std::vector<std::thread> threads;
  int n_threads = std::min<int>(opt_.jobs, static_cast<int>(chunks.size()));
  for (int t = 0; t < n_threads; ++t) threads.emplace_back(worker);
  // Progress on stderr while the workers run (one line a few seconds apart).
  auto last = Clock::now();
  while (opt_.progress && points_done < total) {
    std::this_thread::sleep_for(std::chrono::milliseconds(100));
    auto now = Clock::now();
    double el = std::chrono::duration<double>(now - t_start).count();
    if (std::chrono::duration<double>(now - last).count() >= 5.0) {
      // Points finished inside running decks: each point echoes its marker as it starts.
      int d = points_done;
      std::map<std::string, int> now_running;
      {
        std::lock_guard<std::mutex> lock(mu);
        now_running = running;
      }
      for (auto& [log, n] : now_running) {
        std::string txt;
        try {
          txt = readFile(log);
        } catch (const Error&) {
          continue;
        }
        int started = 0;
        for (size_t at = txt.find("OBTRA_POINT"); at != std::string::npos; at = txt.find("OBTRA_POINT", at + 1)) ++started;
        d += std::clamp(started - 1, 0, n);
      }
      d = std::min(d, total);
      double rate = d / el;
      fmt::print(stderr, "[{}] {}/{} points simulated, {} decks, {:.1f} pt/s, ETA {}\n", label, d, total,
                 chunks.size(), rate, d > 0 ? fmt::format("{:.0f} s", (total - d) / rate) : std::string("?"));
      last = now;
    }
  }
  for (auto& t : threads) t.join();
  stats_.wall_s += std::chrono::duration<double>(Clock::now() - t_start).count();
  return results;
}

std::vector<PointResult> Runner::runJob(const BatchJob& job, const std::string& tag, int* not_cached, long* rss_kb, double* cpu_s,
                                        const std::function<void(const std::string&, int)>& on_start) {
  const double guard_s = opt_.hang_guard_base_s + opt_.hang_guard_per_point_s * job.points.size();
  makeDirs(opt_.work_dir);
  std::string deck_path = opt_.work_dir + "/" + tag + ".sp";
  std::string log_path = opt_.work_dir + "/" + tag + ".log";
  writeFileAtomic(deck_path, job.deck_text);
  if (on_start) on_start(log_path, static_cast<int>(job.points.size()));
  ProcResult pr = runNgspice(opt_.ngspice, deck_path, log_path, guard_s);
  *rss_kb = pr.max_rss_kb;
  *cpu_s = pr.cpu_s;
  const std::string text = fileExists(log_path) ? readFile(log_path) : "";
  BatchLog log = parseBatchLog(text);
  LogOrder order = readLogOrder(text);
  std::vector<PointResult> results(job.points.size());
  bool any_failed = false;
  for (size_t k = 0; k < job.points.size(); ++k) {
    const PointSpec& ps = job.points[k];
    PointResult& r = results[k];
    auto it = log.points.find(ps.id);
    bool definite = true;  // a failure that the same deck would give again (cacheable)
    bool seen = it != log.points.end() && it->second.seen;
    bool finished = seen && (log.reached_end || (!order.started.empty() && order.started.back() != ps.id));
    if (!log.reached_end && !finished && (!seen || pr.hang_guard || pr.status != 0)) {
      // The process died or the hang guard stopped it before the deck's end. The points the log
      // shows finished (a later point started) are judged below as in any other run; the one that
      // was running and those that never started are errors, never cached (not the deck's own).
      definite = false;
      std::string when = seen ? "during" : "before";
      r.error = pr.hang_guard
                    ? fmt::format("not finished: ngspice was stopped by the hang guard after {:.0f} s {} this point "
                                  "(a guard against a hung simulator, not a result limit)",
                                  guard_s, when)
                    : fmt::format("ngspice exited with status {} {} this point", pr.status, when);
    } else if (!seen) {
      definite = false;
      r.error = "point missing from the ngspice log";
    } else {
      const PointOutcome& o = it->second;
      std::vector<std::string> missing;
      for (auto& m : ps.measures)
        if (!o.values.count(m)) missing.push_back(m);
      // A late abort (at or after t_complete) is forgiven, and only the abort itself: any other
      // simulator error of the point stays an error.
      bool late_abort = ps.t_complete > 0 && o.abort_time >= ps.t_complete;
      std::vector<std::string> errors = late_abort ? withoutLateAbort(o.sim_errors) : o.sim_errors;
      if (auto st = order.stopped.find(ps.id); st != order.stopped.end()) {
        r.error = st->second.find("condition met: stop") != std::string::npos
                      ? fmt::format("analysis ended by the step limit ({} accepted time points, "
                                    "RunnerOptions::max_steps): {}",
                                    opt_.max_steps, st->second)
                      : "analysis interrupted: " + st->second;
      } else if (!errors.empty()) {
        r.error = "analysis failed: " + errors.front();
      } else if (!missing.empty()) {
        r.error = "measure " + missing.front() + " failed";
        if (missing.size() > 1) r.error += fmt::format(" (and {} more)", missing.size() - 1);
      } else if (o.rows.size() != ps.rows) {
        r.error = fmt::format("expected {} rows of sweep data, got {}", ps.rows, o.rows.size());
      } else {
        r.ok = true;
        for (auto& m : ps.measures) r.values[m] = o.values.at(m);
        r.rows = o.rows;
      }
    }
    if (!r.ok) {
      any_failed = true;
      r.error = fmt::format("{}: point {}: {} (deck {}, log {})", job.label, ps.id, r.error, deck_path, log_path);
    }
    if (!r.ok && !definite) ++*not_cached;
    if (cache_ && (r.ok || definite)) cache_->put(job.keys[k], CachedPoint{r.ok, r.values, r.error, r.rows});
  }
  if (!any_failed && !opt_.keep_decks) {
    std::remove(deck_path.c_str());
    std::remove(log_path.c_str());
  }
  return results;
}

void Runner::writeJobList(const std::vector<BatchJob>& jobs, int points) {
  if (!cache_) throw Error("a job list needs the cache: its batches store their points there");
  namespace fs = std::filesystem;
  const std::string list = fs::absolute(opt_.job_list).lexically_normal().string();
  const std::string dir = list + ".d";
  makeDirs(dir);
  for (auto& e : fs::directory_iterator(dir))
    if (e.path().extension() == ".json") fs::remove(e.path());
  std::string exe = opt_.self_exe;
  if (exe.empty()) exe = fs::read_symlink("/proc/self/exe").string();
  const std::string cache_dir = fs::absolute(cache_->dir()).lexically_normal().string();
  std::string lines;
  for (size_t k = 0; k < jobs.size(); ++k) {
    const BatchJob& j = jobs[k];
    json pts = json::array();
    for (size_t i = 0; i < j.points.size(); ++i)
      pts.push_back({{"id", j.points[i].id},
                     {"key", j.keys[i]},
                     {"measures", j.points[i].measures},
                     {"rows", j.points[i].rows},
                     {"t_complete", j.points[i].t_complete}});
    // The model sections the deck loads, so that a machine without them writes them again.
    json models = json::array();
    for (auto& [lib_corner, path] : section_paths_)
      if (j.deck_text.find(path) != std::string::npos)
        models.push_back({{"library", lib_corner.first}, {"corner", lib_corner.second}, {"path", path}});
    json b = {{"format", "obtra-batch-1"},
              {"ngspice_version", ngspiceVersion(opt_.ngspice)},
              {"cache_dir", cache_dir},
              {"label", j.label},
              {"models", models},
              {"deck", j.deck_text},
              {"points", pts}};
    std::string path = fmt::format("{}/{:04d}_{}.json", dir, k, hash128Hex(j.deck_text).substr(0, 12));
    writeFileAtomic(path, b.dump(1) + "\n");
    lines += fmt::format("{} -q run-batch {}\n", exe, path);
  }
  writeFileAtomic(list, lines);
  if (opt_.progress)
    fmt::print(stderr, "job list: {} ngspice batches, {} points -> {}\n", jobs.size(), points, list);
}

int Runner::runBatchFile(const std::string& path) {
  json b;
  try {
    b = json::parse(readFile(path));
  } catch (const json::exception& e) {
    throw Error("batch file " + path + " is not a batch: " + e.what());
  }
  if (b.value("format", "") != "obtra-batch-1") throw Error("batch file " + path + ": unknown format");
  const std::string version = ngspiceVersion(opt_.ngspice);
  if (b.at("ngspice_version").get<std::string>() != version)
    throw Error(fmt::format("batch file {} was planned for {}, this machine runs {}", path,
                            b.at("ngspice_version").get<std::string>(), version));
  if (opt_.cache_dir.empty()) cache_ = std::make_unique<Cache>(b.at("cache_dir").get<std::string>());
  if (!cache_) throw Error("run-batch stores its points in the cache; --no-cache leaves it nothing to do");
  for (auto& m : b.at("models")) {
    std::string p = m.at("path");
    if (fileExists(p)) continue;
    ModelSection sec = readModelSection(m.at("library"), m.at("corner"));
    std::string written = writeModelSection(sec, dirName(p));
    if (written != p) throw Error("batch file " + path + ": this machine's " + m.at("library").get<std::string>() +
                                  " differs from the planning machine's (" + written + " for " + p + ")");
  }
  BatchJob job{b.at("label"), "", b.at("deck"), {}, {}};
  for (auto& p : b.at("points")) {
    PointSpec ps;
    ps.id = p.at("id");
    ps.measures = p.at("measures").get<std::vector<std::string>>();
    ps.rows = p.at("rows");
    ps.t_complete = p.at("t_complete");
    job.points.push_back(ps);
    job.keys.push_back(p.at("key"));
  }
  std::string stem = std::filesystem::path(path).stem().string();
  int not_cached = 0;
  long rss = 0;
  double cpu = 0;
  auto res = runJob(job, fmt::format("{}_{}", stem, ::getpid()), &not_cached, &rss, &cpu, nullptr);
  stats_.ngspice_runs = 1;
  stats_.points_simulated = static_cast<int>(res.size());
  stats_.peak_worker_rss_kb = rss;
  // Failures the deck gives every time are cached and reported by the command that planned them;
  // a crash or a hang is not cached, so the batch itself fails (and is planned again).
  int bad = 0;
  for (auto& r : res) bad += !r.ok;
  if (not_cached)
    for (auto& r : res)
      if (!r.ok) throw Error(r.error);
  return bad;
}

void requireAllOk(const std::vector<PointResult>& r) {
  for (auto& p : r)
    if (!p.ok) throw Error(p.error);
}

}  // namespace obtra
