#pragma once
#include <CLI/CLI.hpp>

#include <string>

#include "charz/library.hh"
#include "charz/nldm.hh"
#include "charz/leak_ring.hh"
#include "charz/ring.hh"
#include "fit/tsense.hh"
#include "report/gate.hh"
#include "report/ship.hh"
#include "report/stats.hh"
#include "kit/pdk.hh"
#include "spice/runner.hh"

namespace obtra::cli {

// Options every simulating subcommand shares.
struct GlobalOptions {
  int jobs = 0;
  bool no_cache = false;
  std::string cache_dir;
  bool quiet = false;
  bool keep_decks = false;
  std::string job_list;
  bool whole_models = false;  // load the kit's whole model library in every deck (reference runs)  // write missing batches here instead of running them
};

void addGlobalOptions(CLI::App& app, GlobalOptions& g);

// The library a table-checking subcommand characterises (heldout, steps): its options and request.
struct LibraryArgs {
  std::string lib = "hd", cells = "twins", netlist = "lod", corner = "tt", flavour = "shipped", grid = "fine";
  double temp = 25, vdd = 1.8;
  void addTo(CLI::App* cmd);
  LibraryRequest request() const;  // Error on an unknown library, netlist, flavour or grid
  // <lib>/<netlist>[_<flavour>]/<corner_T_V>/<grid>: the start of gate instance ids.
  std::string instancePrefix() const;
};
std::vector<std::string> splitList(const std::string& comma_separated);  // empty items dropped
// Short cell names from a comma list, "twins" standing for the seven twin cells.
std::vector<std::string> cellList(const std::string& comma_separated);
RunnerOptions runnerOptions(const GlobalOptions& g);
void printRunnerStats(const Runner& r);  // on stderr: runs, points, hits
double childCpuSeconds();  // user + system CPU of every finished child process so far



// Yosys maps tests/cases/adder4.v onto each library (twins + buf_1), OpenSTA times it and writes
// and reads SDF, and the 8-cell path is timed by OpenSTA and by ngspice (routed: placed, routed and
// extracted by OpenROAD, its SPEF read by OpenSTA and simulated by ngspice).
std::vector<CheckRow> pathChecks(Runner& runner, const Pdk& pdk, const std::vector<std::string>& libs,
                                 const std::string& netlist, const Condition& cond, double slew_ns, double load_pf,
                                 const std::string& out_dir, bool routed = false);

std::string ringModelPath(const std::string& dir, const RingSpec& r);
// The N_leak ring swept, calibrated and held out; the Standard ring's supply sensitivity beside it.
struct LeakRingRun {
  LeakRingModel model;
  bool served = false;             // written with its served domain (model.domain), else left out
  std::vector<GateResult> gated;   // the nleak_model gate instances this run measured
  ErrorStats held, sweep;
  double sens_pct_per_v = 0, sens_c_per_v = 0;
  int points = 0;
  std::string markdown;
};
LeakRingRun runLeakRings(Runner& runner, const Pdk& pdk, const std::string& corner, int stages, int held_out,
                         const std::string& out_dir);
std::string leakModelPath(const std::string& dir, const LeakRingSpec& r);
// Held-out (T, V) of the N_leak ring: T in 10..100 C, V in v_lo..v_hi, off the calibration points.
std::vector<std::pair<double, double>> leakHeldOut(int n, double v_lo, double v_hi, unsigned seed);
std::string leakGateId(const LeakRingSpec& r, const std::string& what);  // nleak_model/<corner>/x<stages>/<what>/frequency
// Points drawn inside a served domain (T and V uniform in its box), fixed seed: the check's fresh
// points for the model as served, never used to choose the domain.
std::vector<std::pair<double, double>> pointsInside(const ServedBox& d, int n, unsigned seed);
// Temperature estimates over a 10..100 C sweep of one ring (corner, supply): the line and, when a
// reference shape is given, the corrected estimate.
struct TsenseRow {
  double temp_c, freq_hz, est_linear, est_shape;
};
struct TsenseResult {
  ArrheniusFit lin;
  std::vector<TsenseRow> rows;
  double lin_worst = 0, lin_median = 0, lin_worst_at = 0, shape_worst = 0, shape_median = 0, shape_worst_at = 0;
};
TsenseResult estimateErrors(const std::vector<LeakRingPoint>& sweep, double t1, double t2,
                            const ShapeFit* shape_ref, bool skip_ref_temps);
std::vector<double> tsenseTemps();  // 10..100 C every 5 C
void setupTsense(CLI::App& app, GlobalOptions& g);
void setupRings(CLI::App& app, GlobalOptions& g);
void setupCells(CLI::App& app, GlobalOptions& g);
void setupLiberty(CLI::App& app, GlobalOptions& g);
void setupVerify(CLI::App& app, GlobalOptions& g);  // obtra verify FILE.lib (src/liberty/verify.hh)
void setupCheck(CLI::App& app, GlobalOptions& g);
void setupDevices(CLI::App& app, GlobalOptions& g);
void setupPredict(CLI::App& app, GlobalOptions& g);
void setupPredictRing(CLI::App* predict);  // `predict ring`, under `predict`
void setupCompare(CLI::App& app, GlobalOptions& g);
void setupPaths(CLI::App& app, GlobalOptions& g);
void setupScaling(CLI::App& app, GlobalOptions& g);
void setupTvCheck(CLI::App& app, GlobalOptions& g);
void setupHeldOut(CLI::App& app, GlobalOptions& g);
void setupSteps(CLI::App& app, GlobalOptions& g);  // the step study (src/charz/step_study.hh)
void setupRunBatch(CLI::App& app, GlobalOptions& g);

}  // namespace obtra::cli
