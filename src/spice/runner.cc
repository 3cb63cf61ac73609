#include "spice/runner.hh"

#include <fmt/format.h>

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

#include "spice/hash.hh"
#include "spice/measure.hh"
#include "util/fs.hh"

namespace obtra {
using Clock = std::chrono::steady_clock;

std::string Runner::ngspiceVersion(const std::string& ngspice) {
  static std::mutex mu;
  static std::map<std::string, std::string> memo;
  std::lock_guard<std::mutex> lock(mu);
  if (auto it = memo.find(ngspice); it != memo.end()) return it->second;
  std::string cmd = ngspice + " -v 2>&1";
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
  if (opt_.jobs <= 0) opt_.jobs = std::max(1u, std::thread::hardware_concurrency());
  if (opt_.use_cache) cache_ = std::make_unique<Cache>(opt_.cache_dir.empty() ? Cache::defaultDir() : opt_.cache_dir);
}

namespace {

struct ProcResult {
  int status = -1;  // exit code, or -signal
  bool timed_out = false;
  long max_rss_kb = 0;
};

// ngspice -b deck > log; killed after timeout_s.
ProcResult runNgspice(const std::string& ngspice, const std::string& deck, const std::string& log,
                      double timeout_s) {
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
    execlp(ngspice.c_str(), ngspice.c_str(), "-b", deck.c_str(), (char*)nullptr);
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
      return r;
    }
    if (std::chrono::duration<double>(Clock::now() - t0).count() > timeout_s) {
      kill(-pid, SIGKILL);
      kill(pid, SIGKILL);
      waitpid(pid, &st, 0);
      r.timed_out = true;
      return r;
    }
    std::this_thread::sleep_for(std::chrono::milliseconds(20));
  }
}

std::string joinPoints(const std::vector<const PointSpec*>& pts) {
  std::string s;
  for (auto* p : pts) s += p->text;
  return s;
}

}  // namespace

std::vector<PointResult> Runner::run(const Batch& batch) {
  auto t_start = Clock::now();
  const std::string version = ngspiceVersion(opt_.ngspice);
  std::vector<PointResult> results(batch.points.size());
  std::vector<std::string> keys(batch.points.size());
  std::vector<size_t> misses;

  for (size_t i = 0; i < batch.points.size(); ++i) {
    // The key is the hash of the deck that would run this point alone, plus the simulator version.
    Deck::Params p = batch.params;
    p["points"] = batch.points[i].text;
    keys[i] = hash128Hex(version + "\n" + batch.deck.expand(p));
    if (cache_) {
      if (auto hit = cache_->get(keys[i])) {
        results[i].ok = hit->ok;
        results[i].values = hit->values;
        results[i].error = hit->error;
        results[i].from_cache = true;
        ++stats_.cache_hits;
        continue;
      }
    }
    misses.push_back(i);
  }
  if (cache_) stats_.corrupt_entries = cache_->corruptSeen();
  if (misses.empty()) return results;

  // Split misses into one deck per worker (interleaved, so slow and fast points mix).
  // A point's transient costs ~0.04 s against ~5 s of model loading: a deck gets at least
  // kMinPointsPerDeck points before another worker (and another model load) is started.
  constexpr int kMinPointsPerDeck = 16;
  int n_decks = std::min<int>(opt_.jobs, (static_cast<int>(misses.size()) + kMinPointsPerDeck - 1) / kMinPointsPerDeck);
  std::vector<std::vector<size_t>> chunks(n_decks);
  for (size_t k = 0; k < misses.size(); ++k) chunks[k % n_decks].push_back(misses[k]);

  makeDirs(opt_.work_dir);
  std::atomic<size_t> next_chunk{0};
  std::atomic<int> points_done{0};
  std::mutex mu;
  const int total = static_cast<int>(misses.size());

  auto worker = [&]() {
    for (;;) {
      size_t ci = next_chunk++;
      if (ci >= chunks.size()) return;
      auto& chunk = chunks[ci];
      std::vector<const PointSpec*> pts;
      for (size_t i : chunk) pts.push_back(&batch.points[i]);
      Deck::Params p = batch.params;
      p["points"] = joinPoints(pts);
      std::string text = batch.deck.expand(p);
      std::string tag = hash128Hex(text).substr(0, 16);
      std::string deck_path = opt_.work_dir + "/" + tag + ".sp";
      std::string log_path = opt_.work_dir + "/" + tag + ".log";
      writeFileAtomic(deck_path, text);
      double timeout = opt_.timeout_base_s + opt_.timeout_per_point_s * pts.size();
      ProcResult pr = runNgspice(opt_.ngspice, deck_path, log_path, timeout);
      BatchLog log = parseBatchLog(fileExists(log_path) ? readFile(log_path) : "");
      bool any_failed = false;
      for (size_t k = 0; k < chunk.size(); ++k) {
        const PointSpec& ps = *pts[k];
        PointResult& r = results[chunk[k]];
        auto it = log.points.find(ps.id);
        bool definite = true;  // a failure that the same deck would give again (cacheable)
        bool seen = it != log.points.end() && it->second.seen;
        if (!log.reached_end && (!seen || pr.timed_out || pr.status != 0)) {
          // The process died or hung: not a property of the deck, so never cached.
          definite = false;
          std::string when = seen ? "during" : "before";
          r.error = pr.timed_out ? fmt::format("timed out after {:.0f} s {} this point", timeout, when)
                                 : fmt::format("ngspice exited with status {} {} this point", pr.status, when);
        } else if (!seen) {
          definite = false;
          r.error = "point missing from the ngspice log";
        } else {
          const PointOutcome& o = it->second;
          std::vector<std::string> missing;
          for (auto& m : ps.measures)
            if (!o.values.count(m)) missing.push_back(m);
          if (!o.sim_errors.empty()) {
            r.error = "analysis failed: " + o.sim_errors.front();
          } else if (!missing.empty()) {
            r.error = "measure " + missing.front() + " failed";
            if (missing.size() > 1) r.error += fmt::format(" (and {} more)", missing.size() - 1);
          } else {
            r.ok = true;
            for (auto& m : ps.measures) r.values[m] = o.values.at(m);
          }
        }
        if (!r.ok) {
          any_failed = true;
          r.error = fmt::format("{}: point {}: {} (deck {}, log {})", batch.label, ps.id, r.error,
                                deck_path, log_path);
        }
        if (cache_ && (r.ok || definite)) cache_->put(keys[chunk[k]], CachedPoint{r.ok, r.values, r.error});
      }
      if (!any_failed && !opt_.keep_decks) {
        std::remove(deck_path.c_str());
        std::remove(log_path.c_str());
      }
      points_done += static_cast<int>(chunk.size());
      std::lock_guard<std::mutex> lock(mu);
      stats_.ngspice_runs++;
      stats_.peak_worker_rss_kb = std::max(stats_.peak_worker_rss_kb, pr.max_rss_kb);
      stats_.points_simulated += static_cast<int>(chunk.size());
    }
  };

  std::vector<std::thread> threads;
  for (int t = 0; t < n_decks; ++t) threads.emplace_back(worker);
  // Progress on stderr while the workers run (one line a few seconds apart).
  auto last = Clock::now();
  while (opt_.progress && points_done < total) {
    std::this_thread::sleep_for(std::chrono::milliseconds(100));
    auto now = Clock::now();
    double el = std::chrono::duration<double>(now - t_start).count();
    if (std::chrono::duration<double>(now - last).count() >= 3.0) {
      int d = points_done;
      double rate = d / el;
      fmt::print(stderr, "[{}] {}/{} points, {:.1f} pt/s, ETA {}\n", batch.label, d, total, rate,
                 d > 0 ? fmt::format("{:.0f} s", (total - d) / rate) : std::string("?"));
      last = now;
    }
  }
  for (auto& t : threads) t.join();
  stats_.wall_s += std::chrono::duration<double>(Clock::now() - t_start).count();
  return results;
}

void requireAllOk(const std::vector<PointResult>& r) {
  for (auto& p : r)
    if (!p.ok) throw Error(p.error);
}

}  // namespace obtra
