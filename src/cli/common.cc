#include "cli/common.hh"

#include "kit/twins.hh"
#include "report/gate.hh"
#include "util/fs.hh"

#include <fmt/format.h>

#include <cstdio>
#include <sys/resource.h>
#include <sstream>

namespace obtra::cli {

void addGlobalOptions(CLI::App& app, GlobalOptions& g) {
  app.add_option("-j,--jobs", g.jobs, "ngspice worker processes (default: all cores)");
  app.add_flag("--no-cache", g.no_cache, "simulate every point, read and write no cache");
  app.add_option("--cache-dir", g.cache_dir, "cache folder (default $OBTRA_CACHE or ~/.cache/obtra)");
  app.add_flag("-q,--quiet", g.quiet, "no progress lines");
  app.add_flag("--keep-decks", g.keep_decks, "keep every ngspice deck and log under out/decks");
  app.add_flag("--whole-models", g.whole_models,
               "load the kit's whole sky130.lib.spice in every deck, not its one section (about 15x slower to "
               "load, same results; for comparison)");
  app.add_option_function<std::string>(
      "--gate-results", [](const std::string& p) { setGateResultsFile(p); },
      "write every gate result of the run to this tab-separated file (instance, gate, verdict, value, worst, "
      "median_abs, bound, side, n, where, message; an earlier file at the path is removed first)");
  app.add_option("--job-list", g.job_list,
                 "simulate nothing: write the ngspice batches missing from the cache to this file, one "
                 "`obtra run-batch` line each (GNU parallel, a Slurm array), and stop with exit status 3; "
                 "run the command again once they have run");
}

std::vector<std::string> splitList(const std::string& s) {
  std::vector<std::string> v;
  std::stringstream in(s);
  std::string t;
  while (std::getline(in, t, ','))
    if (!t.empty()) v.push_back(t);
  return v;
}

std::vector<std::string> cellList(const std::string& s) { return s == "twins" ? twinCells() : splitList(s); }

RunnerOptions runnerOptions(const GlobalOptions& g) {
  RunnerOptions o;
  o.jobs = g.jobs;
  o.use_cache = !g.no_cache;
  o.cache_dir = g.cache_dir;
  o.progress = !g.quiet;
  o.keep_decks = g.keep_decks;
  o.job_list = g.job_list;
  o.model_sections = !g.whole_models;
  return o;
}

void printRunnerStats(const Runner& r) {
  std::fflush(stdout);  // keep tables on stdout whole when both streams go to one log
  auto& s = r.stats();
  fmt::print(stderr, "ngspice: {} runs, {} points simulated, {} cache hits{}{}, {:.1f} s, peak worker RSS {} MB\n",
             s.ngspice_runs, s.points_simulated, s.cache_hits,
             s.corrupt_entries ? fmt::format(" ({} corrupt entries re-run)", s.corrupt_entries) : "",
             s.retried ? fmt::format(", {} points on a finer step after a timestep abort", s.retried) : "", s.wall_s,
             s.peak_worker_rss_kb / 1024);
  // CPU per simulated point of each deck kind (the template), for the step study's bench (bench/).
  for (auto& [deck, k] : s.by_template)
    fmt::print(stderr, "ngspice {}: {} runs, {} points, {:.1f} CPU-s, {:.4f} CPU-s per point\n", deck, k.runs, k.points,
               k.cpu_s, k.points ? k.cpu_s / k.points : 0.0);
}

}  // namespace obtra::cli

namespace obtra::cli {


double childCpuSeconds() {
  struct rusage ru {};
  getrusage(RUSAGE_CHILDREN, &ru);
  return ru.ru_utime.tv_sec + ru.ru_stime.tv_sec + 1e-6 * (ru.ru_utime.tv_usec + ru.ru_stime.tv_usec);
}

}  // namespace obtra::cli

namespace obtra::cli {

void LibraryArgs::addTo(CLI::App* cmd) {
  cmd->add_option("--lib", lib, "hd or hdll")->capture_default_str();
  cmd->add_option("--cells", cells, "short names, or 'twins'")->capture_default_str();
  cmd->add_option("--netlist", netlist, "plain, lod, junction or extracted")->capture_default_str();
  cmd->add_option("--flavour", flavour, "shipped, svt or lvt")->capture_default_str();
  cmd->add_option("--corner", corner)->capture_default_str();
  cmd->add_option("--temp", temp, "C")->capture_default_str();
  cmd->add_option("--vdd", vdd, "V")->capture_default_str();
  cmd->add_option("--grid", grid, "fine (the default of liberty: shipped + a geometric midpoint in each interval, "
                                  "refined) or shipped (the kit's indices)")->capture_default_str();
}

LibraryRequest LibraryArgs::request() const {
  LibraryRequest req;
  req.lib = parseCellLib(lib);
  req.variant = parseVariant(netlist);
  req.flavour = parseFlavour(flavour);
  req.cond = Condition{corner, temp, vdd};
  req.cells = cellList(cells);
  req.grid = parseGrid(grid);
  return req;
}

std::string LibraryArgs::instancePrefix() const {
  LibraryRequest req = request();
  return fmt::format("{}/{}{}/{}/{}", shortName(req.lib), variantName(req.variant),
                     req.flavour == Flavour::shipped ? "" : "_" + flavourName(req.flavour), cornerName(corner, temp, vdd),
                     gridName(req.grid));
}

}  // namespace obtra::cli
