#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <random>

#include "charz/heldout.hh"
#include "charz/library.hh"
#include "cli/common.hh"
#include "report/gate.hh"
#include "report/stats.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct TvArgs {
  std::string lib = "hd", cells = "inv_1", netlist = "lod", corner = "tt", grid = "fine";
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
  cmd->add_option("--cells", a->cells, "short names, or 'twins'")->capture_default_str();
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
    req.cells = cellList(a->cells);
    req.grid = parseGrid(a->grid);
    for (size_t i = 0; i < vs.size(); ++i)
      for (double t : ts) {
        req.cond = Condition{a->corner, t, vs[i]};
        fmt::print(stderr, "tvcheck: library at {} C, {} V\n", t, vs[i]);
        libs[i].push_back(buildLibrary(runner, pdk, req));
      }
    const LibraryResult& ref = libs[0][0];
    // Held-out points: off every index of the reference tables, at least 2 C and 10 mV from
    // every library's temperature and supply.
    std::mt19937 rng(4242);
    std::uniform_real_distribution<double> uv(vs.front(), vs.back()), ut(ts.front(), ts.back());
    std::map<ArcKey, std::vector<ArcCondPoint>> points;
    for (size_t c = 0; c < ref.cells.size(); ++c)
      for (size_t ai = 0; ai < ref.cells[c].arcs.size(); ++ai)
        for (auto [x, y] : drawOffGrid(ref.cells[c].arcs[ai].cell_rise, a->points, rng)) {
          ArcCondPoint p{x, y, 0, 0};
          do {
            p.temp_c = std::round(ut(rng) * 10) / 10;
            p.vdd = std::round(uv(rng) * 1000) / 1000;
          } while (std::any_of(vs.begin(), vs.end(), [&](double v) { return std::fabs(p.vdd - v) < 0.01; }) ||
                   std::any_of(ts.begin(), ts.end(), [&](double t) { return std::fabs(p.temp_c - t) < 2; }));
          points[{c, ai}].push_back(p);
        }
    auto direct = directWorstOverSides(runner, pdk, req, ref, points);

    // Each kind: the table value at (slew, load) and the direct one. Internal power is checked as
    // the energy per output cycle (its edges cross zero).
    struct Kind {
      const char* name;
      std::function<double(const ArcTables&, double, double)> table;
      std::function<double(const ArcPoint&)> direct;
    };
    auto timing = [](const char* name, Table2D ArcTables::*t, double ArcPoint::*d) {
      return Kind{name, [t](const ArcTables& a, double x, double y) { return (a.*t).lookup(x, y); },
                  [d](const ArcPoint& p) { return p.*d; }};
    };
    const Kind kinds[] = {
        timing("cell_rise", &ArcTables::cell_rise, &ArcPoint::cell_rise),
        timing("cell_fall", &ArcTables::cell_fall, &ArcPoint::cell_fall),
        timing("rise_transition", &ArcTables::rise_transition, &ArcPoint::rise_transition),
        timing("fall_transition", &ArcTables::fall_transition, &ArcPoint::fall_transition),
        {"internal energy/cycle",
         [](const ArcTables& a, double x, double y) { return a.rise_power.lookup(x, y) + a.fall_power.lookup(x, y); },
         [](const ArcPoint& p) { return p.rise_power + p.fall_power; }}};
    std::string rows, summary;
    std::map<std::string, std::vector<ErrorSample>> by_kind;
    // Gated per cell and table kind (every arc of the cell together), as heldout gates them:
    // direct_worst/<lib>/<netlist>/<corner>_T<nt>xV<nv>_<T range>C_<V range>V/<grid>/<cell>/<kind>.
    std::map<std::string, std::map<std::string, std::vector<ErrorSample>>> per_cell;  // cell -> kind -> samples
    for (auto& [kind, table, direct_value] : kinds)
      for (auto& [key, pts] : points) {
        auto [c, ai] = key;
        std::vector<ErrorSample> es;
        for (size_t k = 0; k < pts.size(); ++k) {
          auto wv = lagrange(vs, pts[k].vdd), wt = lagrange(ts, pts[k].temp_c);
          double v = 0;
          for (size_t i = 0; i < vs.size(); ++i)
            for (size_t j = 0; j < ts.size(); ++j)
              v += wv[i] * wt[j] * table(libs[i][j].cells[c].arcs[ai], pts[k].slew, pts[k].load);
          es.push_back({v, direct_value(direct.at(key)[k]),
                        fmt::format("{} {} slew {:.1f} ps, load {:.2f} fF, {:g} C, {:.3f} V", ref.cells[c].liberty_name,
                                    ref.cells[c].arcs[ai].arc.label(), pts[k].slew * 1e12, pts[k].load * 1e15,
                                    pts[k].temp_c, pts[k].vdd)});
        }
        ErrorStats st = summarize(es);
        auto& mine = per_cell[ref.cells[c].liberty_name][kind];
        mine.insert(mine.end(), es.begin(), es.end());
        rows += fmt::format("| {} | {} | {} | {} | {:.2f} % | {} | {} |\n", ref.cells[c].liberty_name,
                            ref.cells[c].arcs[ai].arc.label(), kind, st.n, st.median_abs * 100, pct(st.worst_signed),
                            st.worst_where.substr(st.worst_where.find(" slew") + 1));
        auto& all = by_kind[kind];
        all.insert(all.end(), es.begin(), es.end());
      }
    for (auto& [kind, es] : by_kind) {
      ErrorStats st = summarize(es);
      summary += fmt::format("| {} | {} | {:.2f} % | {} | {} |\n", kind, st.n, st.median_abs * 100, pct(st.worst_signed),
                             st.worst_where);
    }
    std::string md = "| table | points | median | worst | worst at |\n|---|---|---|---|---|\n" + summary +
                     "\n| cell | arc | table | points | median | worst | worst at |\n|---|---|---|---|---|---|---|\n" + rows;
    std::string tag = a->cells.find(',') == std::string::npos ? a->cells : "cells";
    std::string out = fmt::format("out/reports/tvcheck_{}_{}_{}.md", a->lib, tag, a->grid);
    writeFileAtomic(out, fmt::format("# Held-out (slew, load, T, V), {} {} ({} netlist, {} grid)\n\nTables at V {} x T {} C; "
                                     "cubic Lagrange in V and T between libraries, bilinear inside each; {} points per arc, "
                                     "worst over side states where the table keeps the worst.\n\n{}",
                                     a->lib, a->cells, a->netlist, a->grid, fmt::join(vs, "/"), fmt::join(ts, "/"),
                                     a->points, md));
    printRunnerStats(runner);
    fmt::print("{}report {}\n", md, out);
    std::vector<GateResult> gated;
    const std::string cond = fmt::format("{}_T{}xV{}_{:g}..{:g}C_{:g}..{:g}V", a->corner, ts.size(), vs.size(), ts.front(),
                                         ts.back(), vs.front(), vs.back());
    for (auto& [cell, kinds] : per_cell) {
      std::vector<std::string> names;
      for (auto& [kind, es] : kinds) names.push_back(kind);
      auto rs = evaluatePerKind(gate("direct_worst"),
                                fmt::format("{}/{}/{}/{}/{}", shortName(req.lib), variantName(req.variant), cond,
                                            gridName(req.grid), cell.substr(cell.find("__") + 2)),
                                fmt::format("{} {{kind}} tables at T x V {} interpolated vs direct runs, {} held-out "
                                            "(slew, load, T, V) points per arc",
                                            cell, cond, a->points),
                                relativeByKind(kinds), names);
      gated.insert(gated.end(), rs.begin(), rs.end());
    }
    finishGated("tvcheck", gated);
  });
}

}  // namespace obtra::cli
