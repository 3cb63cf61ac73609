#include <fmt/format.h>

#include <chrono>
#include <cmath>

#include "charz/library.hh"
#include "cli/common.hh"
#include "liberty/compare.hh"
#include "report/sta.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct CheckRow {
  std::string check, measured, bound;
  bool pass;
};

// Points inside the grid but on no index: geometric midpoints of chosen index intervals.
std::vector<std::pair<double, double>> offGridPoints(const Table2D& t) {
  std::vector<std::pair<double, double>> pts;
  auto mid = [](const std::vector<double>& ix, size_t k) { return std::sqrt(ix[k] * ix[k + 1]); };
  size_t n1 = t.index_1.size(), n2 = t.index_2.size();
  for (auto [i, j] : {std::pair<size_t, size_t>{1, 4}, {3, 2}, {n1 - 3, n2 - 2}})
    pts.emplace_back(mid(t.index_1, std::min(i, n1 - 2)), mid(t.index_2, std::min(j, n2 - 2)));
  return pts;
}

}  // namespace

void setupCheck(CLI::App& app, GlobalOptions& g) {
  auto out_dir = std::make_shared<std::string>("out/check");
  auto* cmd = app.add_subcommand("check", "acceptance run: characterise, read back, compare, replay");
  cmd->add_option("--out", *out_dir, "folder for what the check writes")->capture_default_str();
  cmd->callback([out_dir, &g]() {
    auto t0 = std::chrono::steady_clock::now();
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    std::vector<CheckRow> rows;
    std::vector<std::string> libs;
    // Median error bound against the shipped tables for plain/lod netlists (issue 2).
    constexpr double kShippedMedianBound = 0.25;
    // Direct ngspice runs against the interpolated table, worst case.
    constexpr double kDirectWorstBound = 0.05;

    for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
      LibraryRequest req;
      req.lib = lib;
      req.cells = {"inv_1"};
      LibraryResult r = buildLibrary(runner, pdk, req);
      std::string path = *out_dir + "/" + r.library_name + ".lib";
      writeFileAtomic(path, r.liberty_text);
      libs.push_back(path);
      auto ref = ShippedLibrary::load(pdk.shippedLiberty(lib, "tt_025C_1v80"));
      for (auto& tc : compareWithShipped(r.cells[0], *ref))
        rows.push_back({fmt::format("{} inv_1 {} vs shipped, median", shortName(lib), tc.kind),
                        fmt::format("{:.1f} % (worst {} at {})", tc.stats.median_abs * 100, pct(tc.stats.worst_signed),
                                    tc.stats.worst_where),
                        fmt::format("<= {:.0f} %", kShippedMedianBound * 100), tc.stats.median_abs <= kShippedMedianBound});

      // Direct runs off the grid against bilinear interpolation of the table just written.
      CellSetup s = makeSetup(pdk, req, "inv_1");
      const ArcTables& at = r.cells[0].arcs.at(0);
      auto pts = offGridPoints(at.cell_rise);
      auto direct = measureArc(runner, s, at.arc, pts);
      std::pair<const char*, std::pair<const Table2D*, double ArcPoint::*>> kinds[] = {
          {"cell_rise", {&at.cell_rise, &ArcPoint::cell_rise}},
          {"rise_transition", {&at.rise_transition, &ArcPoint::rise_transition}},
          {"cell_fall", {&at.cell_fall, &ArcPoint::cell_fall}},
          {"fall_transition", {&at.fall_transition, &ArcPoint::fall_transition}}};
      for (auto& [kind, tm] : kinds) {
        std::vector<ErrorSample> es;
        for (size_t k = 0; k < pts.size(); ++k)
          es.push_back({tm.first->lookup(pts[k].first, pts[k].second), direct[k].*tm.second,
                        fmt::format("slew {:.1f} ps, load {:.2f} fF", pts[k].first * 1e12, pts[k].second * 1e15)});
        ErrorStats st = summarize(es);
        rows.push_back({fmt::format("{} inv_1 {} table vs direct run, 3 off-grid points", shortName(lib), kind),
                        fmt::format("worst {} at {}", pct(st.worst_signed), st.worst_where),
                        fmt::format("<= {:.0f} %", kDirectWorstBound * 100), st.worst_abs <= kDirectWorstBound});
      }
    }
    StaReadResult sta = staReadLiberty(libs);
    rows.push_back({"OpenSTA reads every Liberty written",
                    fmt::format("exit {}, {} warnings, {} errors", sta.exit_code, sta.warnings, sta.errors),
                    "0 warnings, 0 errors", sta.clean()});
    if (!sta.clean()) fmt::print(stderr, "{}", sta.log);

    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    int failed = 0;
    fmt::print("| check | measured | bound | result |\n|---|---|---|---|\n");
    for (auto& r : rows) {
      fmt::print("| {} | {} | {} | {} |\n", r.check, r.measured, r.bound, r.pass ? "pass" : "FAIL");
      failed += !r.pass;
    }
    printRunnerStats(runner);
    fmt::print("check: {} passed, {} failed ({:.0f} s)\n", rows.size() - failed, failed, wall);
    if (failed) throw obtra::Error(fmt::format("{} check(s) failed", failed));
  });
}

}  // namespace obtra::cli
