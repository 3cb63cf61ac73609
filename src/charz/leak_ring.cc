#include "charz/leak_ring.hh"

#include <fmt/format.h>

#include <set>
#include <nlohmann/json.hpp>

#include <cmath>

#include "dev/sweep.hh"
#include "util/fs.hh"
#include "util/json_model.hh"

namespace obtra {

namespace {

// A first guess of the period, only to size the coarse window. N_leak: measured at tt, 1.8 V, 5
// stages, nfet 5.04 um (ln f interpolated in T); below 10 C it flattens (the pull-down's subthreshold current is
// no longer all that discharges yb). Standard: about 1 ns per stage at 1.8 V.
double periodGuess(const LeakRingSpec& r, double temp_c, double vdd) {
  if (r.config == LeakConfig::standard)
    return 2.0 * (r.stages + 1) * 1e-9 * std::pow(1.35 / std::max(vdd - 0.45, 0.2), 1.6);
  static const double t_c[] = {-40, -10, 10, 20, 50, 80, 125}, f_hz[] = {0.89, 4.87, 21.9, 44.4, 288, 1342, 8857};
  size_t k = 0;
  while (k + 2 < std::size(t_c) && temp_c > t_c[k + 1]) ++k;
  double u = (temp_c - t_c[k]) / (t_c[k + 1] - t_c[k]);
  double f = std::exp(std::log(f_hz[k]) + u * (std::log(f_hz[k + 1]) - std::log(f_hz[k]))) * 5.0 / r.stages * r.w_n_um / 5.04;
  return 1 / f;
}
}  // namespace

std::string configName(LeakConfig c) { return c == LeakConfig::n_leak ? "N_leak" : "Standard"; }
LeakConfig parseLeakConfig(const std::string& s) {
  if (s == "N_leak" || s == "n_leak" || s == "nleak") return LeakConfig::n_leak;
  if (s == "Standard" || s == "standard") return LeakConfig::standard;
  throw Error("unknown leak-ring configuration '" + s + "' (N_leak or Standard)");
}

Batch leakRingBatch(const Pdk& pdk, const LeakRingSpec& r, const std::vector<std::pair<double, double>>& temp_vdd) {
  if (r.stages < 1) throw Error("a leakage ring needs at least one stage");
  if (!isModelCorner(r.corner)) throw Error("unknown corner '" + r.corner + "' (tt, ss, ff, sf, fs)");
  std::string lines;
  for (int k = 1; k <= r.stages; ++k) lines += fmt::format("x{} n{} n{} vpwr vgnd obtra_leak_stage\n", k, k - 1, k);
  bool nl = r.config == LeakConfig::n_leak;
  Batch b{fmt::format("leak ring {} {} x{}", configName(r.config), r.corner, r.stages), Deck::fromTemplate("nleak_ring.sp"),
          {{"config", configName(r.config)},
           {"stages", std::to_string(r.stages)},
           {"leak_gate_desc", nl ? "grounded (Vgs = 0)" : "the stage input"},
           {"leak_gate", nl ? "vgnd" : "in"},
           {"probe_stage", std::to_string((r.stages + 1) / 2)},
           {"corner", r.corner},
           {"model_lib", pdk.modelLib()},
           {"gmin", spiceNum(r.gmin)},
           {"abstol", nl ? "1e-18" : "1e-12"},
           {"chgtol", nl ? "1e-18" : "1e-14"},
           {"w_n", spiceNum(r.w_n_um)},
           {"l_n", spiceNum(r.l_n_um)},
           {"w_p", spiceNum(r.w_p_um)},
           {"l_p", spiceNum(r.l_p_um)},
           {"stage_lines", lines}},
          {}};
  Deck point = Deck::fromTemplate("nleak_point.sp");
  // Where the CPU of a point goes, and the windows (counted in periods). Measured on the decks of
  // `obtra --keep-decks tsense --corners tt --vdds 1.8` (0..110 C) and the same points at 1.2 and
  // 1.95 V (10, 55, 100 C), N_leak, one point per ngspice process:
  // - the measured run (chgtol 1e-18: truncation error sees the nodes' charge) is bounded by that
  //   error, not by its maximum step: at 25 C about 1170 accepted steps per period, 690 of them
  //   shorter than 1 us (the fast edges, 0.1 % of the period) and 120 at the maximum step; half
  //   the maximum step moved f by 0.016 % and cost 3 % more, period/100 saved nothing. Looser
  //   tolerances move f too far: reltol 3e-4 by +4.4 %, reltol 1e-3 by +14 % (period not steady),
  //   trtol 20 by +1.05 %. So its settings stay.
  // - the coarse run only sizes the measured one and took 45 % of the Newton iterations (25
  //   guessed periods at reltol 1e-4, 7.6 iterations per step tried).
  // Now the coarse run measures rises 2 and 3 (were 3 and 4) within 12 guessed periods (were 25)
  // at reltol 1e-3, and the measured run averages the 8 cycles from rise 2 (was 3), its window
  // ending 11 coarse periods after the coarse run's rise 2 (was 3). Rise 3 came 2.2-2.4 real
  // periods into the coarse run; the real period was 0.75-1.18x the guess at tt, and the coarse
  // one up to 2.19x at ss (10 C, 1.2 V) and 2.34x at fs (100 C, 1.2 V): 12 guessed periods cover a
  // ring some 4.6x slower than the guess. The coarse period was 0.83-0.92x the measured one (was
  // 0.84-1.01x), and the window ended 0.93-2.0 periods after t_b (was 0.97-3.1).
  // Over the 14 points: 115515 -> 75956 transient Newton iterations per point (1.52x), 10.70 ->
  // 7.18 CPU-s (1.49x; 1.52x without the model load, 0.39 CPU-s per process); f moved by at most
  // 0.006 % and i_osc by 0.018 % (the tsense estimate over 10..100 C at 1.8 V by at most 0.0014 C,
  // where 1 % of f is 0.13-0.23 C). With these settings half the maximum step moves f by 0.015 %
  // and i_osc by 0.045 %, a tenth of reltol f by 0.037 % and i_osc by 0.041 %. The Standard ring
  // (25 C, 1.2..1.95 V): 7.5-11.3 -> 2.7-3.5 CPU-s per point, f within 0.05 %, i_osc 0.17 %.
  const int cycles = 8, coarse_periods = 12;
  std::set<std::string> ids;
  for (size_t k = 0; k < temp_vdd.size(); ++k) {
    auto [t, v] = temp_vdd[k];
    double p = periodGuess(r, t, v);
    // A point is named by its temperature and supply, not by its place in the batch: the name is in
    // its cache key, so the same ring point asked by two commands is one cache entry (tsense's 1.8 V
    // sweep, which ctest also runs, is the check's: 19 points, 0 shared when named p<k>, since 10 C
    // was p2 for one and p0 for the other).
    std::string id = fmt::format("t{}_v{}", spiceNum(t), spiceNum(v));
    if (!ids.insert(id).second) id += fmt::format("_{}", k);
    b.points.push_back({id,
                        point.expand({{"point_id", id},
                                      {"temp_c", spiceNum(t)},
                                      {"vdd", spiceNum(v)},
                                      {"t_coarse", spiceNum(coarse_periods * p)},
                                      {"coarse_periods", std::to_string(coarse_periods)},
                                      {"t_max_coarse", spiceNum(p / 60)},
                                      {"coarse_reltol", "1e-3"},
                                      {"reltol", "1e-4"},
                                      {"steps_per_period", std::to_string(r.steps_per_period)},
                                      {"chgtol", nl ? "1e-18" : "1e-14"},
                                      {"cycles", std::to_string(cycles)},
                                      {"rise_mid", std::to_string(2 + cycles / 2)},
                                      {"rise_last", std::to_string(2 + cycles)},
                                      {"v_mid", spiceNum(v / 2)}}),
                        {"i_leak", "c_a", "c_b", "t_a", "t_m", "t_b", "v_hi", "v_lo", "i_osc"}});
  }
  b.min_points_per_deck = 1;  // seconds per point: one ring transient per deck is enough
  return b;
}

std::vector<LeakRingPoint> leakRingResults(const Batch& b, const std::vector<PointResult>& res,
                                           const std::vector<std::pair<double, double>>& temp_vdd) {
  requireAllOk(res);
  std::vector<LeakRingPoint> out;
  for (size_t k = 0; k < res.size(); ++k) {
    auto& v = res[k].values;
    LeakRingPoint p{temp_vdd[k].first, temp_vdd[k].second};
    p.freq_hz = 8.0 / (v.at("t_b") - v.at("t_a"));
    p.i_osc_a = -v.at("i_osc");
    p.i_leak_a = v.at("i_leak");
    p.v_hi = v.at("v_hi");
    p.v_lo = v.at("v_lo");
    if (p.v_hi < 0.9 * p.vdd || p.v_lo > 0.1 * p.vdd)
      throw Error(fmt::format("{}, point {} ({} C, {} V): buffered output swings only {:.3f}..{:.3f} V, not full swing",
                              b.label, b.points[k].id, p.temp_c, p.vdd, p.v_lo, p.v_hi));
    double h1 = v.at("t_m") - v.at("t_a"), h2 = v.at("t_b") - v.at("t_m");
    if (std::fabs(h1 / h2 - 1) > 0.005)
      throw Error(fmt::format("{}, point {} ({} C, {} V): period not steady ({:.4g} s then {:.4g} s over 4 cycles)",
                              b.label, b.points[k].id, p.temp_c, p.vdd, h1 / 4, h2 / 4));
    out.push_back(p);
  }
  return out;
}

std::vector<LeakRingPoint> simulateLeakRing(Runner& runner, const Pdk& pdk, const LeakRingSpec& r,
                                            const std::vector<std::pair<double, double>>& temp_vdd) {
  Batch b = leakRingBatch(pdk, r, temp_vdd);
  return leakRingResults(b, runner.run(b), temp_vdd);
}

std::pair<DeviceFit, DeviceFit> leakRingDeviceFits(Runner& runner, const Pdk& pdk, const LeakRingSpec& r) {
  DeviceSpec dn{"nfet_01v8", r.w_n_um, r.l_n_um, "leak-ring pull-down"};
  DeviceSpec dp{"pfet_01v8_hvt", r.w_p_um, r.l_p_um, "leak-ring pull-up"};
  SweepGrid g = SweepGrid::standard();
  Batch bn = sweepBatch(pdk, dn, r.corner, g), bp = sweepBatch(pdk, dp, r.corner, g);
  auto res = runner.runAll({&bn, &bp});
  std::string v = Runner::ngspiceVersion(runner.options().ngspice);
  return {fitDevice(sweepResults(pdk, dn, r.corner, g, bn, res[0], v)),
          fitDevice(sweepResults(pdk, dp, r.corner, g, bp, res[1], v))};
}

double LeakRingModel::current(double vdd, double temp_c) const {
  double i = nfet.sub.current(temp_c, 0, vdd / 2, 0);
  if (!(i > 0)) throw Error(fmt::format("{}: subthreshold fit gives no current at Vgs = 0, Vds = {} V, {} C", nfet.spec.key(), vdd / 2, temp_c));
  return i;
}

// ln f = m ln(I / V) - ln(2 N K): see the header comment at calibrateLeakRing.
double LeakRingModel::frequency(double vdd, double temp_c) const {
  return std::exp(m * std::log(current(vdd, temp_c) / vdd) - std::log(2.0 * spec.stages * k_f));
}

LeakRingModel calibrateLeakRing(const LeakRingSpec& spec, const DeviceFit& nfet, const LeakRingPoint& p1,
                                const LeakRingPoint& p2) {
  LeakRingModel md{spec, nfet, 0, 1, {}};
  double x1 = std::log(md.current(p1.vdd, p1.temp_c) / p1.vdd), x2 = std::log(md.current(p2.vdd, p2.temp_c) / p2.vdd);
  if (std::fabs(x1 - x2) < 1e-3) throw Error("leak-ring calibration points give the same current");
  md.m = (std::log(p1.freq_hz) - std::log(p2.freq_hz)) / (x1 - x2);
  md.k_f = std::exp(md.m * x1 - std::log(p1.freq_hz)) / (2.0 * spec.stages);
  return md;
}

ServedBox servedLeakDomain(const LeakRingModel& m, const std::vector<LeakRingPoint>& judged, double v_cal,
                              double bound) {
  std::vector<HeldPoint> held;
  for (auto& p : judged) held.push_back({p.temp_c, p.vdd, m.frequency(p.vdd, p.temp_c) / p.freq_hz - 1});
  auto [lo, hi] = passingSupplyInterval(held, v_cal, bound);
  ServedBox d{0, 0, lo, hi, m.spec.stages};
  if (lo > hi) return d;
  std::vector<std::pair<double, double>> in;
  for (auto& p : judged)
    if (p.vdd >= lo - 1e-9 && p.vdd <= hi + 1e-9) in.push_back({p.temp_c, p.vdd});
  ServedBox s = ServedBox::span(in, m.spec.stages);
  s.v_lo = lo, s.v_hi = hi;  // the supply interval's ends are judged points too
  return s;
}

std::string LeakRingModel::toJson() const {
  nlohmann::json j;
  j["config"] = configName(spec.config);
  j["corner"] = spec.corner;
  j["stages"] = spec.stages;
  j["w_n_um"] = spec.w_n_um;
  j["l_n_um"] = spec.l_n_um;
  j["w_p_um"] = spec.w_p_um;
  j["l_p_um"] = spec.l_p_um;
  j["form"] = "f = (I/V)^m / (2 N K), I = subthreshold law of the pull-down nfet at Vgs=0, Vds=V/2, Vsb=0";
  j["k_f"] = k_f;
  j["m"] = m;
  j["served_domain"] = domain.toJson();
  j["nfet"] = nlohmann::json::parse(nfet.toJson());
  return j.dump(1);
}

LeakRingModel LeakRingModel::fromJson(const std::string& text, const std::string& origin) {
  return readJsonModel(text, "leak-ring model", origin, [&](const nlohmann::json& j) {
    LeakRingModel md;
    md.spec.config = parseLeakConfig(j.at("config"));
    md.spec.corner = j.at("corner");
    md.spec.stages = j.at("stages");
    md.spec.w_n_um = j.at("w_n_um");
    md.spec.l_n_um = j.at("l_n_um");
    md.spec.w_p_um = j.at("w_p_um");
    md.spec.l_p_um = j.at("l_p_um");
    md.k_f = j.at("k_f");
    md.m = j.at("m");
    md.domain = ServedBox::fromJson(j.at("served_domain"));
    md.nfet = DeviceFit::fromJson(j.at("nfet").dump(), origin);
    return md;
  });
}

}  // namespace obtra
