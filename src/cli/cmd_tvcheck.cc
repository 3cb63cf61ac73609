#include <fmt/format.h>

#include <cmath>
#include <random>

#include "charz/library.hh"
#include "cli/common.hh"
#include "report/stats.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct TvArgs {
  std::string lib = "hd", cell = "inv_1", netlist = "lod", corner = "tt", grid = "fine";
  int points = 12;
};

// Lagrange weights over all nodes of a short axis (cubic for four nodes).
std::vector<double> lagrange(const std::vector<double>& ax, double x) {
  std::vector<double> w(ax.size(), 1.0);
  for (size_t i = 0; i < ax.size(); ++i)
    for (size_t j = 0; j < ax.size(); ++j)
      if (j != i) w[i] *= (x - ax[j]) / (ax[i] - ax[j]);
  return w;
}

}  // namespace

void setupTvCheck(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<TvArgs>();
  auto* cmd = app.add_subcommand("tvcheck", "held-out (slew, load, T, V): tables at a T x V grid, interpolated, "
                                            "against direct ngspice runs");
  cmd->add_option("--lib", a->lib)->capture_default_str();
  cmd->add_option("--cell", a->cell)->capture_default_str();
  cmd->add_option("--netlist", a->netlist)->capture_default_str();
  cmd->add_option("--corner", a->corner)->capture_default_str();
  cmd->add_option("--points", a->points, "held-out points")->capture_default_str();
  cmd->add_option("--grid", a->grid, "table indices: fine (shipped + midpoints) or shipped")->capture_default_str();
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    // Libraries at four supplies and four temperatures; between them the delay is interpolated
    // with cubic Lagrange weights in V and T, inside each library bilinearly (as STA does).
    const std::vector<double> vs = {1.5, 1.65, 1.8, 1.95}, ts = {-40, 15, 70, 125};
    std::vector<std::vector<LibraryResult>> libs(vs.size());
    LibraryRequest req;
    req.lib = parseCellLib(a->lib);
    req.variant = parseVariant(a->netlist);
    req.cells = {a->cell};
    req.grid = parseGrid(a->grid);
    for (size_t i = 0; i < vs.size(); ++i)
      for (double t : ts) {
        req.cond = Condition{a->corner, t, vs[i]};
        libs[i].push_back(buildLibrary(runner, pdk, req));
      }
    const CellTables& ref = libs[0][0].cells[0];
    std::mt19937 rng(4242);
    std::string md = fmt::format("| arc | table | points | median | worst | worst at |\n|---|---|---|---|---|---|\n");
    int failed = 0;
    for (size_t ai = 0; ai < ref.arcs.size(); ++ai) {
      const auto& grid = ref.arcs[ai].cell_rise;
      std::uniform_real_distribution<double> us(std::log(grid.index_1.front()), std::log(grid.index_1.back()));
      std::uniform_real_distribution<double> ul(std::log(grid.index_2.front()), std::log(grid.index_2.back()));
      std::uniform_real_distribution<double> uv(vs.front(), vs.back()), ut(ts.front(), ts.back());
      std::vector<ArcCondPoint> pts;
      for (int k = 0; k < a->points; ++k) {
        ArcCondPoint p{std::exp(us(rng)), std::exp(ul(rng)), std::round(ut(rng) * 10) / 10, std::round(uv(rng) * 1000) / 1000};
        bool on_node = false;
        for (double v : vs) on_node |= std::fabs(p.vdd - v) < 0.01;
        for (double t : ts) on_node |= std::fabs(p.temp_c - t) < 2;
        if (on_node) { --k; continue; }
        pts.push_back(p);
      }
      CellSetup s = makeSetup(pdk, req, a->cell);
      Batch b = arcBatch(s, ref.arcs[ai].arc, pts);
      auto direct = arcResults(s, ref.arcs[ai].arc, b, runner.run(b), pts);
      std::pair<const char*, double ArcPoint::*> kinds[] = {{"cell_rise", &ArcPoint::cell_rise},
                                                            {"rise_transition", &ArcPoint::rise_transition},
                                                            {"cell_fall", &ArcPoint::cell_fall},
                                                            {"fall_transition", &ArcPoint::fall_transition}};
      for (auto [kind, member] : kinds) {
        std::vector<ErrorSample> es;
        for (size_t k = 0; k < pts.size(); ++k) {
          auto wv = lagrange(vs, pts[k].vdd), wt = lagrange(ts, pts[k].temp_c);
          double v = 0;
          for (size_t i = 0; i < vs.size(); ++i)
            for (size_t j = 0; j < ts.size(); ++j) {
              const ArcTables& at = libs[i][j].cells[0].arcs[ai];
              const Table2D& tab = std::string(kind) == "cell_rise"       ? at.cell_rise
                                   : std::string(kind) == "cell_fall"     ? at.cell_fall
                                   : std::string(kind) == "rise_transition" ? at.rise_transition
                                                                           : at.fall_transition;
              v += wv[i] * wt[j] * tab.lookup(pts[k].slew, pts[k].load);
            }
          es.push_back({v, direct[k].*member,
                        fmt::format("slew {:.1f} ps, load {:.2f} fF, {:g} C, {:.3f} V", pts[k].slew * 1e12,
                                    pts[k].load * 1e15, pts[k].temp_c, pts[k].vdd)});
        }
        ErrorStats st = summarize(es);
        failed += st.worst_abs > 0.05;
        md += fmt::format("| {} | {} | {} | {:.2f} % | {} | {} |\n", ref.arcs[ai].arc.label(), kind, st.n,
                          st.median_abs * 100, pct(st.worst_signed), st.worst_where);
      }
    }
    std::string out = fmt::format("out/reports/tvcheck_{}_{}_{}.md", a->lib, a->cell, a->grid);
    writeFileAtomic(out, fmt::format("# Held-out (slew, load, T, V) for {} {} ({} netlist, {} grid)\n\nTables at V {} x T {} C; "
                                     "cubic Lagrange in V and T between libraries, bilinear inside each.\n\n{}",
                                     a->lib, a->cell, a->netlist, a->grid, fmt::join(vs, "/"), fmt::join(ts, "/"), md));
    printRunnerStats(runner);
    fmt::print("{}report {}\n", md, out);
    if (failed) throw Error(fmt::format("{} table(s) beyond 5 % at held-out (slew, load, T, V) points", failed));
  });
}

}  // namespace obtra::cli
