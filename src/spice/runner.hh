#pragma once
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "spice/cache.hh"
#include "spice/deck.hh"
#include "util/fs.hh"

namespace obtra {

// One point of a batch: the control-block text it adds to the deck and the measures it must yield.
struct PointSpec {
  std::string id;
  std::string text;
  std::vector<std::string> measures;
  size_t rows = 0;  // rows of `print` table data the point must yield (0: none)
  // The transient time by which every measure of the point is complete (0: none given). ngspice-45
  // sometimes aborts the very last step of a transient ("Timestep too small" at tstop, measured on
  // 3 of ~4000 points, PULSE and PWL sources alike). An abort at or after this time has left every
  // measured value fully simulated, so it is not an error; an abort before it always is.
  double t_complete = 0;
  // The same point with a finer time step, run only when the first attempt aborts with "Timestep
  // too small" before t_complete (empty: no second attempt). ngspice-45 aborted 1 of ~2000 points
  // of an hdll ss corner at a PWL breakpoint (hdll mux2i_1 A0->Y, -40 C, 1.44 V: 2.5e-24 s step at
  // the end of the input fall); the same point ran with half the max step, and so did it with the
  // breakpoint moved by 0.1 ps. Both attempts are real simulations; neither is a default value.
  std::string retry_text;
};

// A deck template whose {points} placeholder takes the points' text; every other placeholder is in
// params. Many points share one ngspice process, so the model library is parsed once per worker.
struct Batch {
  std::string label;  // what the user sees in progress and errors, e.g. "hd inv_1 A->Y"
  Deck deck;
  Deck::Params params;
  std::vector<PointSpec> points;
  // Fewest points per deck when a stage is cut into decks; 0: the runner's 16. Points that each
  // take seconds (ring transients) ask for 1, so that no worker idles while another runs a long deck.
  size_t min_points_per_deck = 0;
};

struct PointResult {
  bool ok = false;
  bool from_cache = false;
  bool retried = false;  // the value comes from the point's retry_text
  std::map<std::string, double> values;
  std::vector<std::vector<double>> rows;
  std::string error;  // names the deck and the point
};

// The cores this process may use (its CPU affinity), the default worker count.
int usableCores();

struct RunnerOptions {
  int jobs = 0;              // 0: usableCores()
  bool use_cache = true;
  std::string cache_dir;     // empty: Cache::defaultDir()
  // Decks whose params hold "model_lib" and "corner" load the model library's one section, written
  // by the runner under the cache folder's models/ (the work folder's without a cache), and their
  // cache key holds that section's content hash in place of any path (spice/model_section.hh).
  // false: the whole library, as the kit ships it (the sameness test's reference).
  bool model_sections = true;
  // Non-empty: points missing from the cache are not simulated; their decks are written as a job
  // list, one line per ngspice batch (`obtra run-batch F`), and the run stops with JobListWritten.
  std::string job_list;
  std::string self_exe;      // the obtra binary named on each job line (empty: /proc/self/exe)
  std::string work_dir = "out/decks";  // failed decks are kept here for the user to rerun
  // Limits that count, so that no result depends on how busy the machine is. ngspice's own
  // iteration limits bound each operating point and time point (itl1/itl2/itl4 as the deck sets
  // them, else ngspice's 100/50/10; ngspice runs with -n, so no .spiceinit changes them); a
  // transient that stops taking steps aborts with "Timestep too small". What they do not bound is
  // the number of accepted time points, which ngspice-45 leaves open (it accepts itl5 and ignores
  // it): every deck's .control block starts with `stop after max_steps`, which ends an analysis
  // after that many accepted points, and such a point is an error naming the limit, never a value.
  // The longest transient measured took 60273 points (hdll nor3_2 at ss -40 C 1.28 V, 10 ps, 60 fF; a
  // finer-step second attempt takes about twice that), so the bound is some 40 times what a deck
  // needs. It is in the deck, so in every cache key. 0: no step limit.
  long max_steps = 5000000;
  // Hang guard, not a result gate: ngspice is killed only after hang_guard_base_s +
  // hang_guard_per_point_s per point of wall time, hours past anything a deck that finishes takes.
  // It exists so that a simulator that hangs (stops printing, neither steps nor exits) cannot stall
  // a run for ever. When it fires, the points that the log shows finished keep their results; only
  // the unfinished ones become errors naming the deck, and none of them is cached. Tests set it
  // small to exercise that path.
  double hang_guard_base_s = 4 * 3600, hang_guard_per_point_s = 600;
  bool progress = true;
  bool keep_decks = false;   // keep every deck and log in work_dir, not only failed ones
  std::string ngspice = "ngspice";
};

// One deck of one batch's points, as a worker runs it or as `obtra run-batch` runs it from a job list.
struct BatchJob {
  std::string label;
  std::string deck_kind;  // the batch's template name (RunnerStats::by_template)
  std::string deck_text;
  std::vector<PointSpec> points;  // id, measures, rows and t_complete are used; the text is in the deck
  std::vector<std::string> keys;  // each point's cache key
};

// Thrown by a runner with a job list once the list is written: the command stops there, and runs
// on from the cache when called again after the list has run.
struct JobListWritten : Error {
  int batches, points;
  JobListWritten(const std::string& file, int b, int p);
};

// CPU of the ngspice processes of one deck kind (its template), for `obtra check`'s table and bench/.
struct DeckKindStats {
  int runs = 0, points = 0;
  double cpu_s = 0;  // user + system CPU of those processes
};

struct RunnerStats {
  std::map<std::string, DeckKindStats> by_template;  // deck template name -> its runs
  int ngspice_runs = 0;
  int points_simulated = 0;
  int cache_hits = 0;
  int corrupt_entries = 0;
  int retried = 0;        // points that took their finer-step second attempt
  double wall_s = 0;
  long peak_worker_rss_kb = 0;  // largest ngspice process
};

class Runner {
 public:
  explicit Runner(RunnerOptions opt);
  std::vector<PointResult> run(const Batch& batch);
  // Several batches in one pool: their decks share the workers.
  std::vector<std::vector<PointResult>> runAll(const std::vector<const Batch*>& batches);
  const RunnerStats& stats() const { return stats_; }
  const RunnerOptions& options() const { return opt_; }
  // "ngspice-45 ..." first banner line; part of every cache key. ngspice is always started with -n
  // (no .spiceinit): a user's init file must not change a deck's options or results.
  static std::string ngspiceVersion(const std::string& ngspice = "ngspice");
  // Runs one batch file of a job list and stores its points in the cache (the file names the
  // cache folder unless the options do). Returns the number of points that failed; a crash or a
  // hang is an Error, as nothing of it is cached.
  int runBatchFile(const std::string& path);

 private:
  std::vector<std::vector<PointResult>> runOnce(const std::vector<const Batch*>& batches);
  // Deck and params as run, and as hashed for the cache key (model section resolved).
  void resolveModels(const Deck::Params& p, Deck::Params* run, Deck::Params* key);
  void writeJobList(const std::vector<BatchJob>& jobs, int points);
  // Runs one deck and judges its log; failures that are not the deck's own (crash, hang) are counted
  // in not_cached and kept out of the cache. Points the log shows finished before a crash or the
  // hang guard are judged as in any other run.
  std::vector<PointResult> runJob(const BatchJob& job, const std::string& tag, int* not_cached, long* rss_kb, double* cpu_s,
                                  const std::function<void(const std::string&, int)>& on_start);
  RunnerOptions opt_;
  std::unique_ptr<Cache> cache_;
  RunnerStats stats_;
  std::map<std::pair<std::string, std::string>, std::string> section_paths_;  // (library, corner) -> file
};

// Throw an Error for the first failed point (the message names deck and point).
void requireAllOk(const std::vector<PointResult>& r);

}  // namespace obtra
