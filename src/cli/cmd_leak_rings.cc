#include <fmt/format.h>

#include <chrono>
#include <cmath>
#include <algorithm>
#include <random>

#include "charz/leak_ring.hh"
#include "cli/common.hh"
#include "report/plot.hh"
#include "report/stats.hh"
#include "util/fs.hh"

namespace obtra::cli {

// Calibration: 20 C and 80 C at 1.8 V, the points the temperature sensor calibrates at too.
const std::pair<double, double> kLeakCal1 = {20, 1.8}, kLeakCal2 = {80, 1.8};

std::vector<std::pair<double, double>> leakHeldOut(int n, double v_lo, double v_hi, unsigned seed) {
  std::mt19937 rng(seed);
  std::uniform_real_distribution<double> ut(10, 100), uv(v_lo, v_hi);
  std::vector<std::pair<double, double>> pts;
  while (static_cast<int>(pts.size()) < n) {
    double t = std::round(ut(rng) * 10) / 10, v = std::round(uv(rng) * 1000) / 1000;
    if (std::fabs(v - 1.8) < 0.02 && (std::fabs(t - 20) < 2 || std::fabs(t - 80) < 2)) continue;
    pts.push_back({t, v});
  }
  return pts;
}

std::string leakGateId(const LeakRingSpec& r, const std::string& what) {
  return fmt::format("nleak_model/{}/x{}/{}/frequency", r.corner, r.stages, what);
}

std::vector<std::pair<double, double>> pointsInside(const ServedBox& d, int n, unsigned seed) {
  if (d.v_lo > d.v_hi || d.t_lo_c > d.t_hi_c) throw Error("pointsInside: empty domain " + d.text());
  std::mt19937 rng(seed);
  std::uniform_real_distribution<double> ut(d.t_lo_c, d.t_hi_c), uv(d.v_lo, d.v_hi);
  std::vector<std::pair<double, double>> pts;
  for (int k = 0; k < n; ++k) {
    double t = std::round(ut(rng) * 10) / 10, v = std::round(uv(rng) * 1000) / 1000;
    pts.push_back({std::clamp(t, d.t_lo_c, d.t_hi_c), std::clamp(v, d.v_lo, d.v_hi)});
  }
  return pts;
}

std::string leakModelPath(const std::string& dir, const LeakRingSpec& r) {
  return fmt::format("{}/leak_{}_{}_x{}.json", dir, configName(r.config), r.corner, r.stages);
}

namespace {

// d ln f / dV by a least-squares line over points at one temperature.
double lnSlope(const std::vector<LeakRingPoint>& pts, bool over_vdd) {
  double sx = 0, sy = 0, sxx = 0, sxy = 0, n = pts.size();
  for (auto& p : pts) {
    double x = over_vdd ? p.vdd : p.temp_c, y = std::log(p.freq_hz);
    sx += x, sy += y, sxx += x * x, sxy += x * y;
  }
  return (n * sxy - sx * sy) / (n * sxx - sx * sx);
}

double spread(const std::vector<LeakRingPoint>& pts) {
  double lo = 1e300, hi = 0;
  for (auto& p : pts) lo = std::min(lo, p.freq_hz), hi = std::max(hi, p.freq_hz);
  return hi / lo - 1;
}

}  // namespace

LeakRingRun runLeakRings(Runner& runner, const Pdk& pdk, const std::string& corner, int stages, int held_out,
                         const std::string& out_dir) {
  auto t0 = std::chrono::steady_clock::now();
  LeakRingSpec nl;
  nl.corner = corner;
  nl.stages = stages;
  LeakRingSpec st = nl;
  st.config = LeakConfig::standard;
  // Numerical check: the calibration points again with half the step, and with gmin 100x lower.
  LeakRingSpec fine = nl, low_gmin = nl;
  fine.steps_per_period *= 2;
  low_gmin.gmin /= 100;
  std::vector<std::pair<double, double>> cal = {kLeakCal1, kLeakCal2}, tv = cal;
  auto held = leakHeldOut(held_out, 1.2, 1.95, 91);
  tv.insert(tv.end(), held.begin(), held.end());
  std::vector<std::pair<double, double>> tsweep, vsweep;
  for (double t = -40; t <= 125; t += 5) tsweep.push_back({t, 1.8});
  const std::vector<double> supplies = {1.2, 1.35, 1.5, 1.65, 1.8, 1.95};
  for (double v : supplies) vsweep.push_back({25, v});
  Batch b_cal = leakRingBatch(pdk, nl, tv), b_t = leakRingBatch(pdk, nl, tsweep), b_v = leakRingBatch(pdk, nl, vsweep),
        b_std = leakRingBatch(pdk, st, vsweep), b_fine = leakRingBatch(pdk, fine, cal),
        b_gmin = leakRingBatch(pdk, low_gmin, cal);
  auto res = runner.runAll({&b_cal, &b_t, &b_v, &b_std, &b_fine, &b_gmin});
  auto sim = leakRingResults(b_cal, res[0], tv);
  auto sim_t = leakRingResults(b_t, res[1], tsweep), sim_v = leakRingResults(b_v, res[2], vsweep);
  auto sim_std = leakRingResults(b_std, res[3], vsweep);
  auto sim_fine = leakRingResults(b_fine, res[4], cal), sim_gmin = leakRingResults(b_gmin, res[5], cal);
  auto [fn, fp] = leakRingDeviceFits(runner, pdk, nl);
  LeakRingRun out;
  out.model = calibrateLeakRing(nl, fn, sim[0], sim[1]);
  LeakRingModel& m = out.model;

  std::string csv = "set,temp_c,vdd,f_sim_hz,f_model_hz,i_sub_a,i_osc_a,i_leak_a,v_lo,v_hi\n";
  auto rows = [&](const std::string& set, const std::vector<LeakRingPoint>& pts, bool model) {
    for (auto& p : pts)
      csv += fmt::format("{},{:g},{:g},{:.6e},{},{},{:.6e},{:.6e},{:.4f},{:.4f}\n", set, p.temp_c, p.vdd, p.freq_hz,
                         model ? fmt::format("{:.6e}", m.frequency(p.vdd, p.temp_c)) : "",
                         model ? fmt::format("{:.6e}", m.current(p.vdd, p.temp_c)) : "", p.i_osc_a, p.i_leak_a, p.v_lo,
                         p.v_hi);
  };
  rows("cal", {sim[0], sim[1]}, true);
  rows("held", {sim.begin() + 2, sim.end()}, true);
  rows("tsweep", sim_t, true);
  rows("vsweep", sim_v, true);
  rows("standard", sim_std, false);
  writeFileAtomic(out_dir + "/leak_points.csv", csv);
  runPlot({"leak", out_dir + "/leak_points.csv", out_dir + "/leak_rings.png"});

  std::vector<ErrorSample> es, es_t;
  for (size_t k = 2; k < sim.size(); ++k)
    es.push_back({m.frequency(sim[k].vdd, sim[k].temp_c), sim[k].freq_hz,
                  fmt::format("{:g} C, {:.3f} V", sim[k].temp_c, sim[k].vdd)});
  for (auto& p : sim_t)
    if (p.temp_c >= 10 && p.temp_c <= 100 && p.temp_c != 20 && p.temp_c != 80)
      es_t.push_back({m.frequency(p.vdd, p.temp_c), p.freq_hz, fmt::format("{:g} C, 1.8 V", p.temp_c)});
  out.held = summarize(es);
  out.sweep = summarize(es_t);
  // Only what passes ships: served where every judged point (the held-out set and the 1.8 V sweep
  // in 10..100 C) passes, on the widest supply interval around the calibration supply; the rest of
  // 1.2..1.95 V is left out and its miss stands on the not-yet-met list.
  const Gate& g = gate("nleak_model");
  std::vector<LeakRingPoint> judged(sim.begin() + 2, sim.end());
  for (auto& p : sim_t)
    if (p.temp_c >= 10 && p.temp_c <= 100 && p.temp_c != 20 && p.temp_c != 80) judged.push_back(p);
  m.domain = servedLeakDomain(m, judged, kLeakCal1.second, g.bound);
  auto errorsIn = [&](const std::vector<LeakRingPoint>& pts, bool inside) {
    std::vector<ErrorSample> v;
    for (auto& p : pts)
      if (!inside || m.domain.contains(p.temp_c, p.vdd))
        v.push_back({m.frequency(p.vdd, p.temp_c), p.freq_hz, fmt::format("{:g} C, {:.3f} V", p.temp_c, p.vdd)});
    return v;
  };
  const bool empty_domain = m.domain.v_lo > m.domain.v_hi;
  out.gated.push_back(evaluate(g, leakGateId(nl, "1.8V"), "N_leak ring model vs direct runs, 1.8 V, 10..100 C every 5 C", es_t));
  out.gated.push_back(evaluate(g, leakGateId(nl, "1.2-1.95V"),
                               "N_leak ring model vs direct runs at the report's held-out set (10..100 C x 1.2..1.95 V)", es));
  GateResult served = evaluate(g, leakGateId(nl, "served"),
                               empty_domain ? std::string("N_leak ring model: no served domain (a point at the calibration supply misses)")
                                            : "N_leak ring model vs direct runs inside its served domain " + m.domain.text(),
                               empty_domain ? std::vector<ErrorSample>{} : errorsIn(judged, true));
  out.gated.push_back(served);
  out.served = shipOrReject(leakModelPath(out_dir, nl), m.toJson(), served,
                            fmt::format("N_leak ring model ({}, {} stages)", corner, stages));
  out.points = static_cast<int>(sim.size() + sim_t.size() + sim_v.size() + sim_std.size() + 4);

  // Supply sensitivity at 25 C, as the paper gives it: %/V, the change over the range, and the
  // temperature error one volt of supply would cause (C/V) = (d ln f/dV) / (d ln f/dT).
  std::vector<LeakRingPoint> near25;
  for (auto& p : sim_t)
    if (p.temp_c >= 15 && p.temp_c <= 35) near25.push_back(p);
  double dlnf_dt = lnSlope(near25, false);
  double sv_nl = lnSlope(sim_v, true), sv_std = lnSlope(sim_std, true);
  out.sens_pct_per_v = sv_nl * 100;
  out.sens_c_per_v = sv_nl / dlnf_dt;

  std::string md = fmt::format(
      "## Leakage ring (the temperature-monitor paper by Kishimoto, Ishihara and Onodera, section 3, Fig. 7(a) and Table 1), {} corner\n\n"
      "Built from sky130_fd_pr devices (templates/nleak_ring.sp): an enable NAND, then {} delay stages, each a "
      "stacked pfet_01v8_hvt pull-up ({} um / {} um), an nfet_01v8 switch over a pull-down nfet_01v8 ({} um / {} "
      "um), then an inverter; buffered output (two inverters, 5 fF). \"N_leak\": the pull-down's gate on ground "
      "(Vgs = 0); \"Standard\": the same gate on the stage input (a stacked inverter). The nfet is 12x the pfet "
      "width, not the paper's 3x: at 3x the pull-up's own Vgs = 0 current (GIDL, junction) held yb at 0.53 V at "
      "1.95 V and f fell 23 % from 1.2 to 1.95 V (measured).\n\n"
      "Transient: Gear, chgtol and abstol 1e-18, gmin 1e-18, maximum step period/200 (period found by a coarse first "
      "run of 12 guessed periods at reltol 1e-3), reltol 1e-4, 8 cycles after the first; every point must swing full rail on the buffer and keep its period (first vs second half "
      "within 0.5 %).\n\n"
      "Numerical check at the calibration points: half the step moves f by {:+.3f} % (20 C) and {:+.3f} % (80 C); "
      "gmin 1e-20 moves it by {:+.3f} % and {:+.3f} %.\n\n",
      corner, stages, nl.w_p_um, nl.l_p_um, nl.w_n_um, nl.l_n_um, (sim_fine[0].freq_hz / sim[0].freq_hz - 1) * 100,
      (sim_fine[1].freq_hz / sim[1].freq_hz - 1) * 100, (sim_gmin[0].freq_hz / sim[0].freq_hz - 1) * 100,
      (sim_gmin[1].freq_hz / sim[1].freq_hz - 1) * 100);
  md += fmt::format(
      "Model: f = (I/V)^m / (2 N K), I the subthreshold law of the pull-down nfet (this project's fit) at Vgs = 0, "
      "Vds = V/2, Vsb = 0; N = {}. With m = 1 this is d = K V / I (k1 C = K); m takes up the error of the law's "
      "temperature slope at Vgs = 0 (with m = 1 the error reached 30 %, measured). Calibrated at {} C {} V and {} C "
      "{} V: K = {:.4g} (SI), m = {:.4f}.\n\n"
      "| set | points | median | worst | worst at |\n|---|---|---|---|---|\n"
      "| held-out, 10..100 C x 1.2..1.95 V | {} | {:.2f} % | {} | {} |\n"
      "| 1.8 V sweep, 10..100 C every 5 C | {} | {:.2f} % | {} | {} |\n\n",
      stages, kLeakCal1.first, kLeakCal1.second, kLeakCal2.first, kLeakCal2.second, m.k_f, m.m, out.held.n,
      out.held.median_abs * 100, pct(out.held.worst_signed), out.held.worst_where, out.sweep.n,
      out.sweep.median_abs * 100, pct(out.sweep.worst_signed), out.sweep.worst_where);
  md += out.served ? fmt::format("Served domain (`predict ring --leak` answers inside it only): {}: the widest supply "
                                 "interval around {} V in which every held-out point and the 1.8 V sweep pass 5 %. Left "
                                 "out: the rest of 1.2..1.95 V (held-out worst {} at {}).\n\n",
                                 m.domain.text(), kLeakCal1.second, pct(out.held.worst_signed), out.held.worst_where)
                   : fmt::format("**Not served**: {} ({}).\n\n", served.measured(), rejectedPath(leakModelPath(out_dir, nl)));
  md += "| T (C) | f sim (Hz) | f model (Hz) | error | leakage, enable off (nA) | oscillating current (uA) |\n"
        "|---|---|---|---|---|---|\n";
  for (auto& p : sim_t) {
    double fm = m.frequency(p.vdd, p.temp_c);
    md += fmt::format("| {:g}{} | {:.4g} | {:.4g} | {} | {:.3f} | {:.3f} |\n", p.temp_c,
                      p.temp_c < 10 || p.temp_c > 100 ? " (outside 10..100)" : "", p.freq_hz, fm,
                      pct(fm / p.freq_hz - 1), p.i_leak_a * 1e9, p.i_osc_a * 1e6);
  }
  md += fmt::format(
      "\nSupply sensitivity at 25 C over {}..{} V (least-squares slope of ln f):\n\n"
      "| configuration | f at 1.8 V (Hz) | slope (%/V) | change over the range | equivalent (C/V) |\n|---|---|---|---|---|\n"
      "| N_leak | {:.4g} | {:+.2f} | {:.1f} % | {:+.3f} |\n| Standard | {:.4g} | {:+.2f} | {:.1f} % | {:+.3f} |\n\n"
      "d ln f/dT of N_leak at 25 C: {:.4f} /K ({:.2f} %/K); C/V = (d ln f/dV) / (d ln f/dT).\n\n",
      supplies.front(), supplies.back(), sim_v[4].freq_hz, out.sens_pct_per_v, spread(sim_v) * 100, out.sens_c_per_v,
      sim_std[4].freq_hz, sv_std * 100, spread(sim_std) * 100, sv_std / dlnf_dt, dlnf_dt, dlnf_dt * 100);
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  md += fmt::format("Time: {:.0f} s for {} ring points on {} workers ({:.1f} s per point-worker), with the device fits.\n",
                    wall, out.points, runner.options().jobs, wall * runner.options().jobs / out.points);
  out.markdown = md;
  writeFileAtomic(out_dir + "/leak_rings.md", md);
  return out;
}

}  // namespace obtra::cli
