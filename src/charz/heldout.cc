#include "charz/heldout.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>

#include "charz/internal_power.hh"

namespace obtra {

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

std::map<ArcKey, std::vector<ArcPoint>> directWorstOverSides(Runner& runner, const Pdk& pdk, const LibraryRequest& req,
                                                             const LibraryResult& lib,
                                                             const std::map<ArcKey, std::vector<ArcCondPoint>>& points) {
  struct Job {
    ArcKey key;
    Arc arc_side;
    Batch batch;
  };
  std::vector<Job> jobs;
  for (auto& [key, pts] : points) {
    CellSetup s = makeSetup(pdk, req, req.cells.at(key.first));
    const ArcTables& at = lib.cells.at(key.first).arcs.at(key.second);
    std::vector<std::map<std::string, bool>> sides = {at.arc.side};
    sides.insert(sides.end(), at.arc.other_sides.begin(), at.arc.other_sides.end());
    for (auto& side : sides) {
      Arc arc = at.arc;
      arc.side = side;
      jobs.push_back({key, arc, arcBatch(s, arc, pts)});
    }
  }
  std::vector<const Batch*> all;
  for (auto& j : jobs) all.push_back(&j.batch);
  auto res = runner.runAll(all);

  std::map<ArcKey, std::vector<ArcPoint>> direct;
  std::map<ArcKey, int> sides;
  for (size_t k = 0; k < jobs.size(); ++k) {
    const Job& j = jobs[k];
    auto m = arcResults(makeSetup(pdk, req, req.cells[j.key.first]), j.arc_side, j.batch, res[k], points.at(j.key));
    int n = ++sides[j.key];
    auto [it, fresh] = direct.try_emplace(j.key, m);
    if (fresh) continue;
    for (size_t p = 0; p < m.size(); ++p) {
      auto& d = it->second[p];
      d.cell_rise = std::max(d.cell_rise, m[p].cell_rise);
      d.cell_fall = std::max(d.cell_fall, m[p].cell_fall);
      d.rise_transition = std::max(d.rise_transition, m[p].rise_transition);
      d.fall_transition = std::max(d.fall_transition, m[p].fall_transition);
      // Power tables hold the mean over side states.
      d.rise_power += (m[p].rise_power - d.rise_power) / n;
      d.fall_power += (m[p].fall_power - d.fall_power) / n;
    }
  }
  return direct;
}

std::vector<HeldOutCell> heldOutErrors(Runner& runner, const Pdk& pdk, const LibraryRequest& req,
                                       const LibraryResult& lib, int points_per_arc, unsigned seed) {
  std::mt19937 rng(seed);
  std::map<ArcKey, std::vector<ArcCondPoint>> points;
  const Condition& cond = req.cond;
  for (size_t c = 0; c < lib.cells.size(); ++c)
    for (size_t ai = 0; ai < lib.cells[c].arcs.size(); ++ai) {
      auto& pts = points[{c, ai}];
      for (auto [x, y] : drawOffGrid(lib.cells[c].arcs[ai].cell_rise, points_per_arc, rng))
        pts.push_back({x, y, cond.temp_c, cond.vdd});
    }
  auto direct = directWorstOverSides(runner, pdk, req, lib, points);
  const std::pair<const char*, std::pair<Table2D ArcTables::*, double ArcPoint::*>> kinds[] = {
      {"cell_rise", {&ArcTables::cell_rise, &ArcPoint::cell_rise}},
      {"cell_fall", {&ArcTables::cell_fall, &ArcPoint::cell_fall}},
      {"rise_transition", {&ArcTables::rise_transition, &ArcPoint::rise_transition}},
      {"fall_transition", {&ArcTables::fall_transition, &ArcPoint::fall_transition}}};
  std::vector<HeldOutCell> out;
  for (size_t c = 0; c < lib.cells.size(); ++c) {
    HeldOutCell hc{lib.cells[c].liberty_name, {}};
    for (auto& [kind, mem] : kinds)
      for (size_t ai = 0; ai < lib.cells[c].arcs.size(); ++ai) {
        const ArcTables& at = lib.cells[c].arcs[ai];
        const auto& d = direct.at({c, ai});
        const auto& pts = points.at({c, ai});
        for (size_t p = 0; p < pts.size(); ++p) {
          double t = (at.*mem.first).lookup(pts[p].slew, pts[p].load), dv = d[p].*mem.second;
          hc.by_kind[kind].push_back(
              {t, dv,
               fmt::format("{} slew {:.1f} ps, load {:.2f} fF (table {:.2f} ps, direct {:.2f} ps)", at.arc.label(),
                           pts[p].slew * 1e12, pts[p].load * 1e15, t * 1e12, dv * 1e12)});
        }
      }
    // Internal power: the energy per output cycle, and each edge as a share of it (an edge's value
    // crosses zero; see charz/internal_power.hh).
    for (size_t ai = 0; ai < lib.cells[c].arcs.size(); ++ai) {
      const ArcTables& at = lib.cells[c].arcs[ai];
      const auto& d = direct.at({c, ai});
      const auto& pts = points.at({c, ai});
      for (size_t p = 0; p < pts.size(); ++p) {
        double tr = at.rise_power.lookup(pts[p].slew, pts[p].load), tf = at.fall_power.lookup(pts[p].slew, pts[p].load);
        double cyc = d[p].rise_power + d[p].fall_power;
        std::string where = fmt::format("{} slew {:.1f} ps, load {:.2f} fF (table {:.3f}/{:.3f} fJ, direct {:.3f}/{:.3f} fJ)",
                                        at.arc.label(), pts[p].slew * 1e12, pts[p].load * 1e15, tr * 1e15, tf * 1e15,
                                        d[p].rise_power * 1e15, d[p].fall_power * 1e15);
        hc.by_kind["internal energy/cycle"].push_back({tr + tf, cyc, where});
        hc.by_kind["rise_power"].push_back(shareOfCycle(tr, d[p].rise_power, cyc, where));
        hc.by_kind["fall_power"].push_back(shareOfCycle(tf, d[p].fall_power, cyc, where));
      }
    }
    out.push_back(std::move(hc));
  }
  return out;
}

}  // namespace obtra
