#include "charz/ring.hh"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <random>

#include "util/fs.hh"
#include "util/json_model.hh"

namespace obtra {

namespace {

// Pins of a cell mapped to ring nodes: the arc's input from `in`, its output to `out`.
std::string portsFor(const Subckt& net, const Arc& arc, const std::string& in, const std::string& out,
                     const std::vector<std::string>& outputs) {
  std::string ports;
  for (auto& p : net.pins) {
    std::string node;
    if (p == arc.related_pin) node = in;
    else if (p == arc.output_pin) node = out;
    else if (auto it = arc.side.find(p); it != arc.side.end()) node = it->second ? "vpwr" : "vgnd";
    else if (std::find(outputs.begin(), outputs.end(), p) != outputs.end()) node = "nc_" + p + "_" + out;
    else if (p == "VPWR" || p == "VPB") node = "vpwr";
    else if (p == "VGND" || p == "VNB") node = "vgnd";
    else throw Error("cell " + net.name + ": pin " + p + " cannot be tied in a ring");
    ports += (ports.empty() ? "" : " ") + node;
  }
  return ports;
}

// The cell's first inverting arc: its input pin, output pin and side ties make the stage.
Arc invertingArc(const LibGroup& cell) {
  for (auto& a : cellArcs(cell))
    if (a.sense == TimingSense::negative_unate) return a;
  throw Error("cell " + cell.name() + " has no inverting arc to build a ring stage from");
}

// The stage as the ring builds it: setup, netlist, arc and side ties of the cell.
struct Stage {
  CellSetup cs, ns;
  Subckt net, nand;
  Arc arc;
  std::vector<std::string> outs;
  std::string ties;
};

Stage stageOf(const Pdk& pdk, const RingSpec& r) {
  LibraryRequest req;
  req.lib = r.lib;
  req.variant = r.variant;
  req.cond.corner = r.corner;
  req.cell_netlists = r.cell_netlists;
  Stage s{makeSetup(pdk, req, r.cell), makeSetup(pdk, req, "nand2_1"), {}, {}, {}, {}, {}};
  const LibGroup* cell = s.cs.shipped->cell(s.cs.fullName());
  if (!cell) throw Error("unknown cell " + r.cell + " in " + libName(r.lib));
  s.net = setupNetlist(s.cs);
  s.nand = setupNetlist(s.ns);
  s.arc = invertingArc(*cell);
  s.outs = outputPins(*cell);
  for (auto& [p, v] : s.arc.side) s.ties += fmt::format("{}{}={}", s.ties.empty() ? "" : ", ", p, v ? 1 : 0);
  if (s.ties.empty()) s.ties = "none";
  return s;
}

std::vector<double> gridOf(double lo, double hi, double step) {
  std::vector<double> g;
  int n = static_cast<int>(std::lround((hi - lo) / step));
  for (int k = 0; k <= n; ++k) g.push_back(std::round((lo + k * step) * 1e6) / 1e6);
  return g;
}

// Index k with g[k] <= x <= g[k+1] (the last interval for x == g.back()); -1 outside.
int bracket(const std::vector<double>& g, double x) {
  const double eps = 1e-9;
  if (g.size() < 2 || x < g.front() - eps || x > g.back() + eps) return -1;
  auto it = std::upper_bound(g.begin(), g.end(), x);
  int k = static_cast<int>(it - g.begin()) - 1;
  return std::clamp(k, 0, static_cast<int>(g.size()) - 2);
}

}  // namespace

const char* const StageCurrents::kNames[4] = {"n_full", "n_low", "p_full", "p_low"};

std::vector<double> ringGridTemps() { return gridOf(kRingTMin, kRingTMax, 5); }
std::vector<double> ringGridVdds() { return gridOf(kRingVMin, kRingVMax, 0.025); }

double StageCurrents::current(int k, double vdd, double temp_c) const {
  int i = bracket(temps_c, temp_c), j = bracket(vdds, vdd);
  if (i < 0 || j < 0)
    throw Error(fmt::format("stage currents: {:g} C, {:g} V is outside the grid the networks were run on ({:g}..{:g} C x "
                            "{:g}..{:g} V)",
                            temp_c, vdd, temps_c.front(), temps_c.back(), vdds.front(), vdds.back()));
  const auto& t = tables.at(k);
  double u = (temp_c - temps_c[i]) / (temps_c[i + 1] - temps_c[i]);
  double w = (vdd - vdds[j]) / (vdds[j + 1] - vdds[j]);
  double l = (1 - u) * (1 - w) * std::log(t[i][j]) + (1 - u) * w * std::log(t[i][j + 1]) +
             u * (1 - w) * std::log(t[i + 1][j]) + u * w * std::log(t[i + 1][j + 1]);
  return std::exp(l);
}

nlohmann::json StageCurrents::toJson() const {
  nlohmann::json j;
  j["temps_c"] = temps_c;
  j["vdds"] = vdds;
  for (int k = 0; k < 4; ++k) j[kNames[k]] = tables[k];
  return j;
}

StageCurrents StageCurrents::fromJson(const nlohmann::json& j) {
  StageCurrents c;
  c.temps_c = j.at("temps_c").get<std::vector<double>>();
  c.vdds = j.at("vdds").get<std::vector<double>>();
  auto ascending = [](const std::vector<double>& g) {
    if (g.size() < 2) return false;
    for (size_t k = 1; k < g.size(); ++k)
      if (!(g[k] > g[k - 1]) || !std::isfinite(g[k])) return false;
    return std::isfinite(g[0]);
  };
  if (!ascending(c.temps_c) || !ascending(c.vdds)) throw Error("stage currents: a grid is not ascending (two or more finite values)");
  for (int k = 0; k < 4; ++k) {
    auto t = j.at(kNames[k]).get<std::vector<std::vector<double>>>();
    if (t.size() != c.temps_c.size()) throw Error(fmt::format("stage currents: {} has {} rows for {} temperatures", kNames[k], t.size(), c.temps_c.size()));
    for (auto& row : t) {
      if (row.size() != c.vdds.size()) throw Error(fmt::format("stage currents: a row of {} has {} values for {} supplies", kNames[k], row.size(), c.vdds.size()));
      for (double v : row)
        if (!(v > 0) || !std::isfinite(v)) throw Error(fmt::format("stage currents: {} holds {} (a current must be finite and > 0)", kNames[k], v));
    }
    c.tables.push_back(std::move(t));
  }
  return c;
}

Batch stageCurrentsBatch(const Pdk& pdk, const RingSpec& r) {
  Stage s = stageOf(pdk, r);
  struct Probe {
    const char* name;
    double g, d;
  };
  const Probe probes[4] = {{"n_full", 1, 0.5}, {"n_low", 0.75, 1}, {"p_full", 0, 0.5}, {"p_low", 0.25, 0}};
  Deck probe = Deck::fromTemplate("ring_network_probe.sp");
  std::string text;
  for (auto& p : probes)
    text += probe.expand({{"name", p.name},
                          {"g_frac", spiceNum(p.g)},
                          {"d_frac", spiceNum(p.d)},
                          {"ports", portsFor(s.net, s.arc, std::string("in_") + p.name, std::string("out_") + p.name, s.outs)},
                          {"cell_full", s.cs.fullName()}});
  auto vs = ringGridVdds();
  Batch b{fmt::format("ring networks {} {} {}", shortName(r.lib), r.cell, variantName(r.variant)),
          Deck::fromTemplate("ring_network.sp"),
          {{"cell_full", s.cs.fullName()},
           {"netlist", variantName(r.variant)},
           {"corner", r.corner},
           {"in_pin", s.arc.related_pin},
           {"out_pin", s.arc.output_pin},
           {"ties", s.ties},
           {"model_lib", pdk.modelLib()},
           {"gmin", "1e-15"},
           {"subckts", s.net.toSpice()},
           {"probes", text}},
          {}};
  Deck point = Deck::fromTemplate("ring_network_point.sp");
  auto ts = ringGridTemps();
  for (size_t k = 0; k < ts.size(); ++k) {
    std::string id = fmt::format("t{}", k);
    PointSpec ps{id,
                 point.expand({{"point_id", id},
                               {"temp_c", spiceNum(ts[k])},
                               {"v_start", spiceNum(vs.front())},
                               {"v_stop", spiceNum(vs.back())},
                               {"v_step", "0.025"}}),
                 {}};
    ps.rows = vs.size();
    b.points.push_back(ps);
  }
  return b;
}

StageCurrents stageCurrentsResults(const Batch& b, const std::vector<PointResult>& res) {
  requireAllOk(res);
  StageCurrents c;
  c.temps_c = ringGridTemps();
  c.vdds = ringGridVdds();
  if (res.size() != c.temps_c.size()) throw Error(fmt::format("{}: {} temperatures run, {} expected", b.label, res.size(), c.temps_c.size()));
  c.tables.assign(4, std::vector<std::vector<double>>(c.temps_c.size(), std::vector<double>(c.vdds.size())));
  for (size_t i = 0; i < res.size(); ++i) {
    const auto& rows = res[i].rows;
    if (rows.size() != c.vdds.size()) throw Error(fmt::format("{}, point {}: {} supply rows, {} expected", b.label, b.points[i].id, rows.size(), c.vdds.size()));
    for (size_t j = 0; j < rows.size(); ++j) {
      const auto& row = rows[j];  // v-sweep, n_full, n_low, p_full, p_low
      if (row.size() != 5 || std::fabs(row[0] - c.vdds[j]) > 1e-6)
        throw Error(fmt::format("{}, point {}: row {} is not the supply {:g} V and four currents", b.label, b.points[i].id, j, c.vdds[j]));
      for (int k = 0; k < 4; ++k) {
        double v = k < 2 ? row[k + 1] : -row[k + 1];  // the pull-up's current flows out of the output
        if (!(v > 0) || !std::isfinite(v))
          throw Error(fmt::format("{}, point {} ({:g} C, {:g} V): the {} network carries {:g} A, not a current > 0", b.label,
                                  b.points[i].id, c.temps_c[i], c.vdds[j], StageCurrents::kNames[k], v));
        c.tables[k][i][j] = v;
      }
    }
  }
  return c;
}

Batch ringBatch(const Pdk& pdk, const RingSpec& r, const std::vector<std::pair<double, double>>& temp_vdd,
                const std::vector<double>& d_guess) {
  if (!d_guess.empty() && d_guess.size() != temp_vdd.size())
    throw Error(fmt::format("ringBatch: {} delay guesses for {} points", d_guess.size(), temp_vdd.size()));
  if (r.stages < 2 || r.stages % 2) throw Error("a ring needs an even number (>= 2) of stages after the enable gate");
  if (!(r.steps_per_delay >= 1) || !(r.reltol > 0 && r.reltol < 0.1))
    throw Error(fmt::format("ring numerical settings out of range: {} steps per delay, reltol {}", r.steps_per_delay, r.reltol));
  Stage s = stageOf(pdk, r);
  // nand2_1 as the enable gate: A from the last stage, B the enable.
  std::string enable_ports;
  for (auto& p : s.nand.pins)
    enable_ports += (enable_ports.empty() ? "" : " ") +
                    (p == "A" ? fmt::format("n{}", r.stages) : p == "B" ? std::string("en") : p == "Y" ? std::string("n0")
                     : (p == "VPWR" || p == "VPB") ? std::string("vpwr") : std::string("vgnd"));
  Deck stage = Deck::fromTemplate("ring_stage.sp");
  std::string lines;
  for (int k = 1; k <= r.stages; ++k)
    lines += stage.expand({{"k", std::to_string(k)},
                           {"ports", portsFor(s.net, s.arc, fmt::format("n{}", k - 1), fmt::format("n{}", k), s.outs)},
                           {"cell_full", s.cs.fullName()}});
  std::string subckts = s.nand.toSpice();
  if (r.cell != "nand2_1") subckts += "\n" + s.net.toSpice();
  Batch b{fmt::format("ring {} {} {} x{}", shortName(r.lib), r.cell, variantName(r.variant), r.stages), Deck::fromTemplate("ring.sp"),
          {{"nand_full", s.ns.fullName()},
           {"stages", std::to_string(r.stages)},
           {"cell_full", s.cs.fullName()},
           {"netlist", variantName(r.variant)},
           {"corner", r.corner},
           {"ties", s.ties},
           {"model_lib", pdk.modelLib()},
           {"gmin", "1e-15"},
           {"reltol", spiceNum(r.reltol)},
           {"subckts", subckts},
           {"enable_ports", enable_ports},
           {"stage_lines", lines}},
          {}};
  Deck point = Deck::fromTemplate("ring_point.sp");
  const bool coarse = d_guess.empty();
  for (size_t k = 0; k < temp_vdd.size(); ++k) {
    auto [t, v] = temp_vdd[k];
    // The stage delay that sizes the transient. A coarse run guesses it from the supply alone
    // (0.5-2x of the measured delays at 1.8 V) and runs 24 of its periods at 2 steps per guessed
    // delay; a sized run takes it from a measured or modelled delay and runs 9 periods at
    // steps_per_delay. The measures need the probe's sixth rise: a window too short fails the
    // measure, never a number. Measured on hd inv_8 at 25 C 1.8 V (stage delay 32 ps) against a
    // run at 2.5 ps and reltol 1e-4: +0.14 % at a 5 ps step, +0.66 % at 10 ps, +2.9 % at 20 ps.
    double d_est = coarse ? 60e-12 * std::pow(1.35 / std::max(v - 0.45, 0.2), 1.6) *
                                (r.cell == "xor2_1" || r.cell == "mux2i_1" ? 2 : 1)
                          : d_guess[k];
    if (!(d_est > 0) || !std::isfinite(d_est)) throw Error(fmt::format("ringBatch: stage-delay guess {} s", d_est));
    double period = 2.0 * r.loopStages() * d_est;
    double step = coarse ? d_est / 2 : d_est / r.steps_per_delay;
    std::string id = fmt::format("p{}", k);
    b.points.push_back({id,
                        point.expand({{"point_id", id},
                                      {"temp_c", spiceNum(t)},
                                      {"vdd", spiceNum(v)},
                                      {"t_step", spiceNum(step)},
                                      {"t_stop", spiceNum((coarse ? 24 : 9) * period)},
                                      {"t_max", spiceNum(step)},
                                      {"probe", fmt::format("n{}", r.stages / 2)},
                                      {"v_mid", spiceNum(v / 2)}}),
                        {"i_leak", "t_a", "t_m", "t_b", "v_hi", "v_lo", "i_osc"}, 0, 0, {}});
  }
  b.min_points_per_deck = 1;  // seconds per point: one ring transient per deck is enough
  return b;
}

std::vector<RingPoint> ringResults(const Batch& b, const std::vector<PointResult>& res,
                                   const std::vector<std::pair<double, double>>& temp_vdd) {
  requireAllOk(res);
  std::vector<RingPoint> out;
  for (size_t k = 0; k < res.size(); ++k) {
    auto& v = res[k].values;
    RingPoint p{temp_vdd[k].first, temp_vdd[k].second};
    p.freq_hz = 4.0 / (v.at("t_b") - v.at("t_a"));
    p.i_osc_a = -v.at("i_osc");
    p.i_leak_a = v.at("i_leak");
    p.v_hi = v.at("v_hi");
    p.v_lo = v.at("v_lo");
    const std::string at = fmt::format("{}, point {} ({:g} C, {:g} V)", b.label, b.points.at(k).id, p.temp_c, p.vdd);
    if (p.v_hi < 0.9 * p.vdd || p.v_lo > 0.1 * p.vdd)
      throw Error(fmt::format("{}: the probe swings only {:.3f}..{:.3f} V, not full swing", at, p.v_lo, p.v_hi));
    double h1 = v.at("t_m") - v.at("t_a"), h2 = v.at("t_b") - v.at("t_m");
    if (!(h1 > 0 && h2 > 0) || std::fabs(h1 / h2 - 1) > 0.005)
      throw Error(fmt::format("{}: period not steady ({:.5g} s then {:.5g} s over 2 cycles)", at, h1 / 2, h2 / 2));
    if (!(p.freq_hz > 0) || !std::isfinite(p.freq_hz)) throw Error(fmt::format("{}: no finite frequency", at));
    out.push_back(p);
  }
  return out;
}

std::vector<double> ringCoarseDelays(const Batch& b, const std::vector<PointResult>& res) {
  requireAllOk(res);
  std::vector<double> d;
  for (size_t k = 0; k < res.size(); ++k) {
    double p = (res[k].values.at("t_b") - res[k].values.at("t_a")) / 4;
    int n = 0;
    if (auto it = b.params.find("stages"); it != b.params.end()) n = std::stoi(it->second) + 1;
    if (!(p > 0) || !n) throw Error(fmt::format("{}, point {}: no period in the coarse run", b.label, b.points.at(k).id));
    d.push_back(p / (2.0 * n));
  }
  return d;
}

std::vector<RingPoint> simulateRing(Runner& runner, const Pdk& pdk, const RingSpec& r,
                                    const std::vector<std::pair<double, double>>& temp_vdd) {
  Batch c = ringBatch(pdk, r, temp_vdd);
  Batch b = ringBatch(pdk, r, temp_vdd, ringCoarseDelays(c, runner.run(c)));
  return ringResults(b, runner.run(b), temp_vdd);
}

// 1/f = 2 N V (Kn / In + Kp / Ip): the coefficients of Kn and Kp at one (V, T).
static std::pair<double, double> basis(const RingModel& m, double vdd, double temp_c) {
  double n2 = 2.0 * m.spec.loopStages();
  return {n2 * vdd / m.cur.ieffN(vdd, temp_c), n2 * vdd / m.cur.ieffP(vdd, temp_c)};
}

double RingModel::delay(double vdd, double temp_c) const {
  return vdd * (k_n_f / cur.ieffN(vdd, temp_c) + k_p_f / cur.ieffP(vdd, temp_c));
}

double RingModel::frequency(double vdd, double temp_c) const { return 1 / (2.0 * spec.loopStages() * delay(vdd, temp_c)); }

RingModel calibrateRing(const RingSpec& spec, const StageCurrents& cur, const RingPoint& p1, const RingPoint& p2) {
  RingModel m;
  m.spec = spec;
  m.cur = cur;
  m.cal1 = {p1.temp_c, p1.vdd};
  m.cal2 = {p2.temp_c, p2.vdd};
  auto [a11, a12] = basis(m, p1.vdd, p1.temp_c);
  auto [a21, a22] = basis(m, p2.vdd, p2.temp_c);
  double det = a11 * a22 - a12 * a21;
  if (std::fabs(det) < 1e-9 * std::fabs(a11 * a22))
    throw Error(fmt::format("ring {} {}: calibration points {:g} C {:g} V and {:g} C {:g} V have the same n/p current ratio and "
                            "cannot separate Kn from Kp",
                            shortName(spec.lib), spec.cell, p1.temp_c, p1.vdd, p2.temp_c, p2.vdd));
  m.k_n_f = (a22 / p1.freq_hz - a12 / p2.freq_hz) / det;
  m.k_p_f = (a11 / p2.freq_hz - a21 / p1.freq_hz) / det;
  if (!(m.k_n_f > 0) || !(m.k_p_f > 0))
    throw Error(fmt::format("ring {} {}: calibration gives Kn = {:.4g} F, Kp = {:.4g} F; a stage's charge cannot be negative",
                            shortName(spec.lib), spec.cell, m.k_n_f, m.k_p_f));
  return m;
}

std::pair<std::pair<double, double>, std::pair<double, double>> chooseRingCalibration(
    const StageCurrents& cur, const std::vector<std::pair<double, double>>& held_out) {
  struct Cand {
    double t, v, lr;
  };
  std::vector<Cand> cands;
  const double eps = 1e-9;
  for (double t : cur.temps_c)
    for (double v : cur.vdds) {
      if (t < kRingTMin + 10 - eps || t > kRingTMax - 10 + eps || v < kRingVMin + 0.05 - eps || v > kRingVMax - 0.05 + eps)
        continue;
      bool near_held = false;
      for (auto& h : held_out)
        if (std::fabs(h.first - t) < 2.5 && std::fabs(h.second - v) < 0.0125) near_held = true;
      if (!near_held) cands.push_back({t, v, std::log(cur.ieffN(v, t) / cur.ieffP(v, t))});
    }
  if (cands.size() < 2) throw Error("ring calibration: fewer than two candidate points inside the plane and off the held-out set");
  size_t lo = 0, hi = 0;
  for (size_t k = 1; k < cands.size(); ++k) {
    if (cands[k].lr < cands[lo].lr) lo = k;
    if (cands[k].lr > cands[hi].lr) hi = k;
  }
  if (lo == hi) throw Error("ring calibration: every candidate has the same n/p current ratio");
  return {{cands[lo].t, cands[lo].v}, {cands[hi].t, cands[hi].v}};
}

std::string RingModel::toJson() const {
  nlohmann::json j;
  j["lib"] = shortName(spec.lib);
  j["cell"] = spec.cell;
  j["netlist"] = variantName(spec.variant);
  j["corner"] = spec.corner;
  j["stages"] = spec.stages;
  j["form"] =
      "1/f = 2 N d, N = stages + 1, d = V (Kn / In_eff + Kp / Ip_eff), I_eff = (I_full + I_low) / 2 of the stage's "
      "pull-down (n) and pull-up (p) networks at DC: full = input on at V, output at V/2; low = input on at 0.75 V, "
      "output across V; ln I bilinear in (T, V)";
  j["k_n_f"] = k_n_f;
  j["k_p_f"] = k_p_f;
  j["calibration"] = {{{"temp_c", cal1.first}, {"vdd", cal1.second}}, {{"temp_c", cal2.first}, {"vdd", cal2.second}}};
  j["served_domain"] = domain.toJson();
  j["stage_currents"] = cur.toJson();
  return j.dump(1);
}

RingModel RingModel::fromJson(const std::string& text, const std::string& origin) {
  return readJsonModel(text, "ring model", origin, [&](const nlohmann::json& j) {
    RingModel m;
    m.spec.lib = parseCellLib(j.at("lib"));
    m.spec.cell = j.at("cell");
    m.spec.variant = parseVariant(j.at("netlist"));
    m.spec.corner = j.at("corner");
    m.spec.stages = j.at("stages");
    m.k_n_f = j.at("k_n_f");
    m.k_p_f = j.at("k_p_f");
    if (!(m.k_n_f > 0) || !(m.k_p_f > 0) || !std::isfinite(m.k_n_f) || !std::isfinite(m.k_p_f))
      throw Error(fmt::format("malformed ring model {}: Kn = {}, Kp = {} (each must be finite and > 0)", origin, m.k_n_f, m.k_p_f));
    auto& cal = j.at("calibration");
    m.cal1 = {cal.at(0).at("temp_c"), cal.at(0).at("vdd")};
    m.cal2 = {cal.at(1).at("temp_c"), cal.at(1).at("vdd")};
    m.domain = ServedBox::fromJson(j.at("served_domain"));
    try {
      m.cur = StageCurrents::fromJson(j.at("stage_currents"));
    } catch (const Error& e) {
      throw Error(fmt::format("malformed ring model {}: {}", origin, e.what()));
    }
    return m;
  });
}

std::vector<std::pair<double, double>> ringHeldOut(int n, unsigned seed) {
  if (n < 0) throw Error("ringHeldOut: a negative count");
  std::vector<std::pair<double, double>> pts = {
      {kRingTMin, kRingVMin}, {kRingTMax, kRingVMin}, {kRingTMin, kRingVMax}, {kRingTMax, kRingVMax}};
  std::mt19937 rng(seed);
  std::uniform_real_distribution<double> ut(kRingTMin, kRingTMax), uv(kRingVMin, kRingVMax);
  for (int k = 0; k < n; ++k) {
    double t = std::round(ut(rng) * 10) / 10, v = std::round(uv(rng) * 1000) / 1000;
    pts.push_back({t, v});
  }
  return pts;
}

std::vector<std::pair<double, double>> ringCheckSample(const std::vector<std::pair<double, double>>& held, size_t n) {
  if (held.size() < n) throw Error(fmt::format("ring check sample: {} points asked of a held-out set of {}", n, held.size()));
  return {held.begin(), held.begin() + static_cast<long>(n)};
}

std::string ringGateId(const RingSpec& r, const std::string& sample) {
  return fmt::format("ring_model/{}/{}/{}/{}/x{}/{}frequency", r.corner, shortName(r.lib), variantName(r.variant), r.cell,
                     r.stages, sample.empty() ? "" : sample + "/");
}

GateResult ringGate(const RingRun& run, const std::string& label, const std::string& sample) {
  GateResult gr = evaluate(gate("ring_model"), ringGateId(run.spec, sample), label, run.held);
  if (!run.error.empty()) {
    gr.pass = false;
    gr.message = "no model: " + run.error;
  }
  return gr;
}

std::vector<ErrorSample> ringErrors(const RingModel& m, const std::vector<RingPoint>& runs) {
  std::vector<ErrorSample> out;
  for (auto& p : runs)
    out.push_back({m.frequency(p.vdd, p.temp_c), p.freq_hz, fmt::format("{:g} C, {:.3f} V", p.temp_c, p.vdd)});
  return out;
}

std::vector<RingRun> runRings(Runner& runner, const Pdk& pdk, const std::vector<RingSpec>& specs,
                              const std::vector<std::pair<double, double>>& held_out, size_t judged) {
  const auto run_set = judged ? ringCheckSample(held_out, judged) : held_out;
  const size_t nr = specs.size();
  std::vector<RingRun> out(nr);
  auto pool = [&](std::vector<Batch>& bs) {
    std::vector<const Batch*> ptrs;
    for (auto& b : bs) ptrs.push_back(&b);
    return runner.runAll(ptrs);
  };
  // A ring whose step fails keeps its error and takes no further part; the others go on.
  auto failed = [&](size_t q, const Error& e) {
    out[q].error = e.what();
    out[q].held.clear();
  };
  // 1. The stage networks at DC, every ring in one pool; the calibration pair from them.
  std::vector<Batch> nets;
  for (size_t q = 0; q < nr; ++q) {
    out[q].spec = out[q].model.spec = specs[q];
    nets.push_back(stageCurrentsBatch(pdk, specs[q]));
  }
  auto net_res = pool(nets);
  std::vector<std::pair<std::pair<double, double>, std::pair<double, double>>> cal(nr);
  for (size_t q = 0; q < nr; ++q) {
    out[q].model.cur = stageCurrentsResults(nets[q], net_res[q]);
    cal[q] = out[q].cal = chooseRingCalibration(out[q].model.cur, held_out);
  }
  // 2. Both calibration points, a coarse run then a run sized by it.
  std::vector<Batch> b0, b1, b3;
  for (size_t q = 0; q < nr; ++q) b0.push_back(ringBatch(pdk, specs[q], {cal[q].first, cal[q].second}));
  auto r0 = pool(b0);
  std::vector<size_t> live;
  for (size_t q = 0; q < nr; ++q) try {
      b1.push_back(ringBatch(pdk, specs[q], {cal[q].first, cal[q].second}, ringCoarseDelays(b0[q], r0[q])));
      live.push_back(q);
    } catch (const Error& e) {
      failed(q, e);
    }
  auto r1 = pool(b1);
  std::vector<size_t> calibrated;
  for (size_t i = 0; i < live.size(); ++i) {
    size_t q = live[i];
    try {
      out[q].sim = ringResults(b1[i], r1[i], {cal[q].first, cal[q].second});
      RingModel m = calibrateRing(specs[q], out[q].model.cur, out[q].sim[0], out[q].sim[1]);
      out[q].model = m;
      calibrated.push_back(q);
    } catch (const Error& e) {
      failed(q, e);
    }
  }
  // 3. The held-out runs, each sized by the model's own stage delay there (a model far off makes
  // its window too short: the run fails and so does the ring, never a number).
  for (size_t q : calibrated) {
    std::vector<double> d;
    for (auto& [t, v] : run_set) d.push_back(out[q].model.delay(v, t));
    b3.push_back(ringBatch(pdk, specs[q], run_set, d));
  }
  auto r3 = pool(b3);
  std::vector<std::pair<double, double>> tv;
  for (size_t i = 0; i < calibrated.size(); ++i) {
    size_t q = calibrated[i];
    try {
      auto pts = ringResults(b3[i], r3[i], run_set);
      out[q].held = ringErrors(out[q].model, pts);
      out[q].sim.insert(out[q].sim.end(), pts.begin(), pts.end());
    } catch (const Error& e) {
      failed(q, e);
    }
    // Served (when its gate passes) where it was held out and calibrated, at its own stage count.
    tv = {cal[q].first, cal[q].second};
    tv.insert(tv.end(), run_set.begin(), run_set.end());
    out[q].model.domain = ServedBox::span(tv, specs[q].stages);
  }
  return out;
}

}  // namespace obtra
