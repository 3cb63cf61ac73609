#include "charz/step_study.hh"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <algorithm>
#include <cmath>

namespace obtra {

namespace {

constexpr double kStepPs = 1e-12, kStepFf = 1e-15;

std::string stepSideText(const std::map<std::string, bool>& side) {
  std::string t;
  for (auto& [pin, v] : side) t += fmt::format("{}{}={}", t.empty() ? "" : " ", pin, v ? 1 : 0);
  return t.empty() ? std::string("no side input") : t;
}

// The final grid of a characterised arc: its index points, then the centre of each grid cell.
std::vector<std::pair<double, double>> stepGridPoints(const Table2D& t) {
  std::vector<std::pair<double, double>> pts;
  for (double x : t.index_1)
    for (double y : t.index_2) pts.push_back({x, y});
  for (size_t i = 0; i + 1 < t.index_1.size(); ++i)
    for (size_t j = 0; j + 1 < t.index_2.size(); ++j)
      pts.push_back({0.5 * (t.index_1[i] + t.index_1[i + 1]), 0.5 * (t.index_2[j] + t.index_2[j + 1])});
  return pts;
}

}  // namespace

const std::vector<StepVariant>& stepVariants() {
  static const std::vector<StepVariant> v = {{"step_half", "half the maximum step", TranNumerics{0.5, 1}},
                                             {"reltol_tenth", "a tenth of reltol", TranNumerics{1, 0.1}}};
  return v;
}

const std::vector<std::string>& stepKinds() {
  static const std::vector<std::string> k = {"delay", "transition", "internal energy", "pin charge", "leakage"};
  return k;
}

void addArcPointChanges(const ArcPoint& c, const ArcPoint& o, const std::string& where,
                        std::map<std::string, std::vector<GateValue>>& by_kind) {
  auto time = [&](const char* kind, const char* name, double vc, double vo) {
    by_kind[kind].push_back({(vo - vc) / std::max(std::fabs(vc), kStepTimeFloor_s), where + ": " + name});
  };
  time("delay", "cell_rise", c.cell_rise, o.cell_rise);
  time("delay", "cell_fall", c.cell_fall, o.cell_fall);
  time("transition", "rise_transition", c.rise_transition, o.rise_transition);
  time("transition", "fall_transition", c.fall_transition, o.fall_transition);
  // Each edge's internal energy crosses zero: its change as a share of the energy per output cycle.
  const double cycle = std::fabs(c.rise_power + c.fall_power);
  by_kind["internal energy"].push_back({(o.rise_power - c.rise_power) / cycle, where + ": rise_power"});
  by_kind["internal energy"].push_back({(o.fall_power - c.fall_power) / cycle, where + ": fall_power"});
  by_kind["pin charge"].push_back({(o.cap_rise - c.cap_rise) / c.cap_rise, where + ": input charge, rising input"});
  by_kind["pin charge"].push_back({(o.cap_fall - c.cap_fall) / c.cap_fall, where + ": input charge, falling input"});
}

namespace {
bool stepRuns(const std::vector<std::string>& runs, const std::string& id) {
  return runs.empty() || std::find(runs.begin(), runs.end(), id) != runs.end();
}
}  // namespace

StepStudy runStepStudy(Runner& runner, const Pdk& pdk, const LibraryRequest& req, const std::vector<std::string>& runs) {
  std::vector<StepVariant> variants;
  for (auto& v : stepVariants())
    if (stepRuns(runs, v.id)) variants.push_back(v);
  if (variants.size() != (runs.empty() ? stepVariants().size() : runs.size()))
    throw Error(fmt::format("steps: unknown run in '{}' (step_half, reltol_tenth)", fmt::join(runs, ",")));
  LibraryResult lib = buildLibrary(runner, pdk, req);
  StepStudy st;
  st.library_name = lib.library_name;
  for (auto& v : variants) st.runs.push_back(v.id);
  const bool leak_tenth = stepRuns(runs, "reltol_tenth");

  // Batches: per cell, arc and side state, the chosen settings and each variant; per cell the
  // leakage at the chosen reltol and a tenth of it.
  struct ArcJob {
    std::string where;  // cell, arc, side state
    CellSetup setup;    // chosen settings
    Arc arc;
    std::vector<ArcCondPoint> pts;
    std::vector<Batch> batches;  // chosen, then one per variant
  };
  struct LeakJob {
    std::string cell;
    std::vector<std::string> whens;
    std::vector<Batch> batches;  // chosen, then reltol_tenth
  };
  std::vector<ArcJob> arc_jobs;
  std::vector<LeakJob> leak_jobs;
  for (size_t c = 0; c < req.cells.size(); ++c) {
    const CellSetup chosen = makeSetup(pdk, req, req.cells[c]);
    for (const ArcTables& at : lib.cells.at(c).arcs) {
      std::vector<std::map<std::string, bool>> sides = {at.arc.side};
      sides.insert(sides.end(), at.arc.other_sides.begin(), at.arc.other_sides.end());
      for (auto& side : sides) {
        ArcJob j{fmt::format("{} {} ({})", req.cells[c], at.arc.label(), stepSideText(side)), chosen, at.arc, {}, {}};
        j.arc.side = side;
        j.arc.other_sides.clear();
        for (auto [x, y] : stepGridPoints(at.cell_rise)) j.pts.push_back({x, y, req.cond.temp_c, req.cond.vdd});
        j.batches.push_back(arcBatch(chosen, j.arc, j.pts));
        for (auto& v : variants) {
          CellSetup s = chosen;
          s.numerics = v.numerics;
          j.batches.push_back(arcBatch(s, j.arc, j.pts));
          j.batches.back().label += " (" + v.label + ")";
        }
        arc_jobs.push_back(std::move(j));
      }
    }
    if (!leak_tenth) continue;
    LeakJob lj{req.cells[c], {}, {}};
    lj.batches.push_back(leakageBatch(chosen, &lj.whens));
    CellSetup tight = chosen;
    tight.numerics.reltol_scale = 0.1;
    std::vector<std::string> again;
    lj.batches.push_back(leakageBatch(tight, &again));
    lj.batches.back().label += " (a tenth of reltol)";
    leak_jobs.push_back(std::move(lj));
  }
  std::vector<const Batch*> all;
  for (auto& j : arc_jobs)
    for (auto& b : j.batches) all.push_back(&b);
  for (auto& j : leak_jobs)
    for (auto& b : j.batches) all.push_back(&b);
  auto res = runner.runAll(all);

  size_t r = 0;
  for (auto& j : arc_jobs) {
    std::vector<std::vector<ArcPoint>> meas;
    for (auto& b : j.batches) meas.push_back(arcResults(j.setup, j.arc, b, res.at(r++), j.pts));
    for (size_t v = 0; v < variants.size(); ++v)
      for (size_t k = 0; k < j.pts.size(); ++k)
        addArcPointChanges(meas[0][k], meas[v + 1][k],
                           fmt::format("{}, slew {:.1f} ps, load {:.2f} fF", j.where, j.pts[k].slew / kStepPs,
                                       j.pts[k].load / kStepFf),
                           st.changes[variants[v].id]);
    st.arc_points += static_cast<int>(j.pts.size());
  }
  for (auto& j : leak_jobs) {
    const auto& chosen = res.at(r++);
    const auto& tight = res.at(r++);
    requireAllOk(chosen);
    requireAllOk(tight);
    for (size_t k = 0; k < chosen.size(); ++k) {
      double c = chosen[k].values.at("i_leak"), t = tight[k].values.at("i_leak");
      st.changes["reltol_tenth"]["leakage"].push_back({(t - c) / c, fmt::format("{} when {}", j.cell, j.whens[k])});
    }
    st.leakage_points += static_cast<int>(chosen.size());
  }
  return st;
}

std::vector<GateResult> stepGates(const StepStudy& st, const std::string& prefix, const std::string& what) {
  std::vector<GateResult> out;
  for (auto& v : stepVariants()) {
    if (!stepRuns(st.runs, v.id)) continue;
    std::vector<std::string> kinds;
    for (auto& k : stepKinds())
      if (k != "leakage" || v.id == "reltol_tenth") kinds.push_back(k);  // leakage is DC: no time step
    auto it = st.changes.find(v.id);
    static const std::map<std::string, std::vector<GateValue>> kNone;
    auto rs = evaluatePerKind(gate("step_converged"), prefix + "/" + v.id,
                              fmt::format("{} {{kind}}: change at {} against the chosen settings", what, v.label),
                              it == st.changes.end() ? kNone : it->second, kinds);
    out.insert(out.end(), rs.begin(), rs.end());
  }
  return out;
}

std::string stepStudyMarkdown(const StepStudy& st, const std::vector<GateResult>& gates) {
  std::string md = fmt::format(
      "`{}`: {} arc points and {} leakage states, each run with the chosen settings and again ({}). Change (other - chosen): delay and transition relative to the "
      "larger of the time and {:g} ps; each edge's internal energy as a share of the energy per output cycle; "
      "input charge and leakage relative. Gate `step_converged` (worst within {:g} %).\n\n"
      "| instance | n | median | worst | worst at | result |\n|---|---|---|---|---|---|\n",
      st.library_name, st.arc_points, st.leakage_points,
      st.runs.empty() ? std::string("step_half, reltol_tenth") : fmt::format("{}", fmt::join(st.runs, ", ")),
      kStepTimeFloor_s / kStepPs,
      gate("step_converged").bound * 100);
  for (auto& g : gates)
    md += fmt::format("| {} | {} | {:.3f} % | {:+.3f} % | {} | {} |\n", g.instance, g.n, g.median_abs * 100,
                      g.worst * 100, g.where, g.pass ? "pass" : "FAIL" + (g.message.empty() ? "" : ": " + g.message));
  return md;
}

}  // namespace obtra
