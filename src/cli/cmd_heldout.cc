#include <fmt/format.h>

#include <cmath>
#include <map>
#include <random>

#include "charz/library.hh"
#include "cli/common.hh"
#include "report/stats.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct HeldOutArgs {
  std::string lib = "hd", cells = "twins", netlist = "lod", corner = "tt", flavour = "shipped", grid = "fine";
  double temp = 25, vdd = 1.8;
  int points = 8;
  unsigned seed = 7;
};

// Off-grid (slew, load): log-uniform over the table's span, at least 5 % from every index.
std::vector<std::pair<double, double>> drawOffGrid(const Table2D& t, int n, std::mt19937& rng) {
  auto draw = [&](const std::vector<double>& ix) {
    std::uniform_real_distribution<double> u(std::log(ix.front()), std::log(ix.back()));
    for (;;) {
      double x = std::exp(u(rng));
      bool near = false;
      for (double v : ix) near |= std::fabs(x / v - 1) < 0.05;
      if (!near) return x;
    }
  };
  std::vector<std::pair<double, double>> pts;
  for (int k = 0; k < n; ++k) {
    double a = draw(t.index_1);
    pts.emplace_back(a, draw(t.index_2));
  }
  return pts;
}

}  // namespace

void setupHeldOut(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<HeldOutArgs>();
  auto* cmd = app.add_subcommand("heldout", "our Liberty at one (corner, T, V): bilinear lookup at off-grid "
                                            "(slew, load) points against direct ngspice runs, every arc");
  cmd->add_option("--lib", a->lib, "hd or hdll")->capture_default_str();
  cmd->add_option("--cells", a->cells, "short names, or 'twins'")->capture_default_str();
  cmd->add_option("--netlist", a->netlist, "plain, lod or extracted")->capture_default_str();
  cmd->add_option("--flavour", a->flavour, "shipped, svt or lvt")->capture_default_str();
  cmd->add_option("--corner", a->corner)->capture_default_str();
  cmd->add_option("--temp", a->temp, "C")->capture_default_str();
  cmd->add_option("--vdd", a->vdd, "V")->capture_default_str();
  cmd->add_option("--grid", a->grid, "shipped (the kit's indices) or fine (shipped + a geometric midpoint "
                                     "in each interval)")->capture_default_str();
  cmd->add_option("--points", a->points, "held-out points per arc")->capture_default_str();
  cmd->add_option("--seed", a->seed, "random seed of the points")->capture_default_str();
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    if (a->cells == "twins") a->cells = "nand2_1,inv_1,inv_8,nor3_2,a21oi_2,xor2_1,mux2i_1";
    LibraryRequest req;
    req.lib = parseCellLib(a->lib);
    req.variant = parseVariant(a->netlist);
    req.flavour = parseFlavour(a->flavour);
    req.cond = Condition{a->corner, a->temp, a->vdd};
    req.cells = splitList(a->cells);
    req.grid = parseGrid(a->grid);
    LibraryResult lib = buildLibrary(runner, pdk, req);

    // Every arc and side state at its own off-grid points, all in one pool.
    struct Job {
      size_t cell, arc;
      std::vector<ArcCondPoint> pts;
      Arc arc_side;
      Batch batch;
    };
    std::mt19937 rng(a->seed);
    std::vector<Job> jobs;
    std::map<std::pair<size_t, size_t>, std::vector<ArcCondPoint>> points;
    for (size_t c = 0; c < lib.cells.size(); ++c) {
      CellSetup s = makeSetup(pdk, req, req.cells[c]);
      for (size_t ai = 0; ai < lib.cells[c].arcs.size(); ++ai) {
        const ArcTables& at = lib.cells[c].arcs[ai];
        std::vector<ArcCondPoint> pts;
        for (auto [x, y] : drawOffGrid(at.cell_rise, a->points, rng)) pts.push_back({x, y, a->temp, a->vdd});
        points[{c, ai}] = pts;
        std::vector<std::map<std::string, bool>> sides = {at.arc.side};
        sides.insert(sides.end(), at.arc.other_sides.begin(), at.arc.other_sides.end());
        for (auto& side : sides) {
          Arc arc = at.arc;
          arc.side = side;
          jobs.push_back({c, ai, pts, arc, arcBatch(s, arc, pts)});
        }
      }
    }
    std::vector<const Batch*> all;
    for (auto& j : jobs) all.push_back(&j.batch);
    auto res = runner.runAll(all);

    // Direct value per (cell, arc, point, kind): worst over side states, as the tables keep.
    std::map<std::pair<size_t, size_t>, std::vector<ArcPoint>> direct;
    for (size_t k = 0; k < jobs.size(); ++k) {
      const Job& j = jobs[k];
      auto m = arcResults(makeSetup(pdk, req, req.cells[j.cell]), j.arc_side, j.batch, res[k], j.pts);
      auto [it, fresh] = direct.try_emplace({j.cell, j.arc}, m);
      if (fresh) continue;
      for (size_t p = 0; p < m.size(); ++p) {
        auto& d = it->second[p];
        d.cell_rise = std::max(d.cell_rise, m[p].cell_rise);
        d.cell_fall = std::max(d.cell_fall, m[p].cell_fall);
        d.rise_transition = std::max(d.rise_transition, m[p].rise_transition);
        d.fall_transition = std::max(d.fall_transition, m[p].fall_transition);
      }
    }
    const std::pair<const char*, std::pair<Table2D ArcTables::*, double ArcPoint::*>> kinds[] = {
        {"cell_rise", {&ArcTables::cell_rise, &ArcPoint::cell_rise}},
        {"cell_fall", {&ArcTables::cell_fall, &ArcPoint::cell_fall}},
        {"rise_transition", {&ArcTables::rise_transition, &ArcPoint::rise_transition}},
        {"fall_transition", {&ArcTables::fall_transition, &ArcPoint::fall_transition}}};
    std::map<std::string, std::vector<ErrorSample>> by_kind;
    std::string rows;
    for (size_t c = 0; c < lib.cells.size(); ++c)
      for (auto& [kind, mem] : kinds) {
        std::vector<ErrorSample> es;
        for (size_t ai = 0; ai < lib.cells[c].arcs.size(); ++ai) {
          const ArcTables& at = lib.cells[c].arcs[ai];
          const auto& d = direct.at({c, ai});
          const auto& pts = points.at({c, ai});
          for (size_t p = 0; p < pts.size(); ++p) {
            double t = (at.*mem.first).lookup(pts[p].slew, pts[p].load), dv = d[p].*mem.second;
            es.push_back({t, dv,
                          fmt::format("{} slew {:.1f} ps, load {:.2f} fF (table {:.2f} ps, direct {:.2f} ps)",
                                      at.arc.label(), pts[p].slew * 1e12, pts[p].load * 1e15, t * 1e12, dv * 1e12)});
          }
        }
        ErrorStats st = summarize(es);
        rows += fmt::format("| {} | {} | {} | {:.2f} % | {} | {} |\n", lib.cells[c].liberty_name, kind, st.n,
                            st.median_abs * 100, pct(st.worst_signed), st.worst_where);
        for (auto& e : es) e.where = lib.cells[c].liberty_name + " " + e.where;
        by_kind[kind].insert(by_kind[kind].end(), es.begin(), es.end());
      }
    std::string summary;
    int over = 0;
    for (auto& [kind, es] : by_kind) {
      ErrorStats st = summarize(es);
      over += st.worst_abs > 0.05;
      summary += fmt::format("| {} | {} | {:.2f} % | {} | {} |\n", kind, st.n, st.median_abs * 100, pct(st.worst_signed),
                             st.worst_where);
    }
    std::string md = fmt::format(
        "# Held-out (slew, load): {} at {} {:g} C {:g} V, {} netlist, {} grid\n\n"
        "{} points per arc, log-uniform over each table's span and at least 5 % from every index (seed {}); "
        "tables looked up bilinearly as STA does, against direct ngspice runs (worst over side states "
        "where the table keeps the worst).\n\n"
        "| table | points | median | worst | worst at |\n|---|---|---|---|---|\n{}\n"
        "| cell | table | points | median | worst | worst at |\n|---|---|---|---|---|---|\n{}",
        lib.library_name, a->corner, a->temp, a->vdd, a->netlist, a->grid, a->points, a->seed, summary, rows);
    std::string out = fmt::format("out/reports/heldout_{}.md", lib.library_name);
    writeFileAtomic(out, md);
    printRunnerStats(runner);
    fmt::print("{}report {}\n", md, out);
    if (over) fmt::print(stderr, "{} table type(s) beyond 5 % worst\n", over);
  });
}

}  // namespace obtra::cli
