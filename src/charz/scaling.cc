#include "charz/scaling.hh"

#include <fmt/format.h>

#include <cmath>

#include "util/fs.hh"

namespace obtra {

static double slopeOverRange(const std::vector<double>& t, const std::vector<double>& d) {
  double n = 0, st = 0, sd = 0, stt = 0, std_ = 0;
  for (size_t k = 0; k < t.size(); ++k) {
    if (t[k] < kModelTempMin_c || t[k] > kModelTempMax_c) continue;  // extrapolated points don't vote
    n += 1, st += t[k], sd += d[k], stt += t[k] * t[k], std_ += t[k] * d[k];
  }
  if (n < 2) throw Error("temperature slope needs two temperatures inside the qualified range");
  return (n * std_ - st * sd) / (n * stt - st * st);
}

Inversion temperatureInversion(const std::vector<double>& vdd, const std::vector<double>& temp_c,
                               const std::vector<std::vector<double>>& delay) {
  std::vector<double> slope;
  for (auto& row : delay) slope.push_back(slopeOverRange(temp_c, row));
  Inversion inv;
  for (size_t k = 0; k + 1 < vdd.size(); ++k) {
    if ((slope[k] > 0) != (slope[k + 1] > 0)) {
      double u = slope[k] / (slope[k] - slope[k + 1]);
      inv.found = true;
      inv.vdd = vdd[k] + u * (vdd[k + 1] - vdd[k]);
      inv.how = fmt::format("d(delay)/dT {:+.3f} ps/K at {:.2f} V, {:+.3f} ps/K at {:.2f} V; root interpolated",
                            slope[k] * 1e12, vdd[k], slope[k + 1] * 1e12, vdd[k + 1]);
      return inv;
    }
  }
  inv.how = fmt::format("no inversion in {:.2f}..{:.2f} V (d(delay)/dT {:+.3f} ps/K at {:.2f} V, {:+.3f} ps/K at {:.2f} V)",
                        vdd.front(), vdd.back(), slope.front() * 1e12, vdd.front(), slope.back() * 1e12, vdd.back());
  return inv;
}

std::vector<ScalingArc> scalingTables(Runner& runner, const Pdk& pdk, const LibraryRequest& req,
                                      const std::vector<double>& vdd, const std::vector<double>& temp_c) {
  struct Job {
    ScalingArc out;
    CellSetup setup;
    Arc arc;
    std::vector<ArcCondPoint> pts;
    Batch batch;
  };
  std::vector<Job> jobs;
  for (auto& cell : req.cells) {
    CellSetup s = makeSetup(pdk, req, cell);
    for (const Arc& arc : cellArcs(*s.shipped->cell(s.fullName()))) {
      auto [slew, load] = shippedGrid(s, arc);
      // Reference point: the middle of the cell's own grid.
      double x = slew[slew.size() / 2], y = load[load.size() / 2];
      Job j{ScalingArc{s.libertyName(), arc.label(), x, y, vdd, temp_c, {}, {}}, s, arc, {}, Batch{"", Deck("", ""), {}, {}}};
      for (double v : vdd)
        for (double t : temp_c) j.pts.push_back({x, y, t, v});
      j.batch = arcBatch(s, arc, j.pts);
      jobs.push_back(std::move(j));
    }
  }
  std::vector<const Batch*> all;
  for (auto& j : jobs) all.push_back(&j.batch);
  auto res = runner.runAll(all);
  std::vector<ScalingArc> out;
  for (size_t k = 0; k < jobs.size(); ++k) {
    Job& j = jobs[k];
    auto meas = arcResults(j.setup, j.arc, j.batch, res[k], j.pts);
    j.out.rise.assign(vdd.size(), std::vector<double>(temp_c.size()));
    j.out.fall = j.out.rise;
    for (size_t a = 0; a < vdd.size(); ++a)
      for (size_t b = 0; b < temp_c.size(); ++b) {
        j.out.rise[a][b] = meas[a * temp_c.size() + b].cell_rise;
        j.out.fall[a][b] = meas[a * temp_c.size() + b].cell_fall;
      }
    out.push_back(j.out);
  }
  return out;
}

}  // namespace obtra
