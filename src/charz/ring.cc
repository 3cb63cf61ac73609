#include "charz/ring.hh"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <random>
#include <set>
#include <sstream>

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
    throw Error(fmt::format("stage currents: {:g} C, {:g} V is outside the grid the drive currents were run on ({:g}..{:g} C x "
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

std::pair<std::vector<Fet>, std::vector<Fet>> stageDrivers(const Subckt& net, const std::string& in_pin,
                                                          const std::string& out_pin) {
  // The output's channel-connected network: nodes reached from the output through channels,
  // never through a rail.
  auto rail = [](const std::string& n) { return n == "VPWR" || n == "VGND" || n == "VPB" || n == "VNB"; };
  std::set<std::string> nodes = {out_pin};
  for (bool grew = true; grew;) {
    grew = false;
    for (auto& f : net.fets)
      for (auto [a, b] : {std::pair{f.d, f.s}, std::pair{f.s, f.d}})
        if (nodes.count(a) && !rail(b) && nodes.insert(b).second) grew = true;
  }
  std::vector<Fet> n, p;
  for (auto& f : net.fets)
    if (f.g == in_pin && (nodes.count(f.d) || nodes.count(f.s))) (f.isNmos() ? n : p).push_back(f);
  if (n.empty() || p.empty())
    throw Error(fmt::format("cell {}: no {} gated by {} in the network of output {}", net.name, n.empty() ? "nfet" : "pfet",
                            in_pin, out_pin));
  return {n, p};
}

Batch stageCurrentsBatch(const Pdk& pdk, const RingSpec& r) {
  Stage s = stageOf(pdk, r);
  auto [nf, pf] = stageDrivers(s.net, s.arc.related_pin, s.arc.output_pin);
  struct Probe {
    int kind;  // StageCurrents::kNames
    double g, d;
  };
  const Probe probes[4] = {{0, 1, 0.5}, {1, 0.75, 1}, {2, 1, 0.5}, {3, 0.75, 1}};
  Deck probe = Deck::fromTemplate("ring_network_probe.sp");
  std::string text, currents, columns, nlist, plist;
  for (auto& pr : probes) {
    bool nmos = pr.kind < 2;
    const auto& fets = nmos ? nf : pf;
    for (size_t k = 0; k < fets.size(); ++k) {
      const Fet& f = fets[k];
      std::string name = fmt::format("{}_{}", StageCurrents::kNames[pr.kind], k);
      std::string params = fmt::format("w={:g} l={:g}", f.w_um, f.l_um);
      for (auto& [key, v] : f.extra) params += " " + key + "=" + v;
      if (f.m != 1) params += fmt::format(" m={:g}", f.m);
      // An nfet's gate and drain above ground; a pfet's below the supply by the same amounts.
      text += probe.expand({{"name", name},
                            {"fet", "X" + f.name},
                            {"g_frac", spiceNum(pr.g)},
                            {"d_frac", spiceNum(pr.d)},
                            {"g_node", spiceNum(nmos ? pr.g : 1 - pr.g)},
                            {"d_node", spiceNum(nmos ? pr.d : 1 - pr.d)},
                            {"rail", nmos ? "0" : "vpwr"},
                            {"model", f.model},
                            {"params", params}});
      currents += (currents.empty() ? "" : " ") + fmt::format("i(vm_{})", name);
      columns += (columns.empty() ? "" : " ") + std::to_string(pr.kind);
    }
  }
  for (auto& f : nf) nlist += (nlist.empty() ? "X" : ", X") + f.name;
  for (auto& f : pf) plist += (plist.empty() ? "X" : ", X") + f.name;
  auto vs = ringGridVdds();
  Batch b{fmt::format("ring drive currents {} {} {}", shortName(r.lib), r.cell, variantName(r.variant)),
          Deck::fromTemplate("ring_network.sp"),
          {{"cell_full", s.cs.fullName()},
           {"netlist", variantName(r.variant)},
           {"corner", r.corner},
           {"in_pin", s.arc.related_pin},
           {"out_pin", s.arc.output_pin},
           {"ties", s.ties},
           {"n_devices", nlist},
           {"p_devices", plist},
           {"model_lib", pdk.modelLib()},
           {"gmin", "1e-15"},
           {"probes", text}},
          {}};
  b.params["columns"] = columns;  // which kind each printed current is (read back by stageCurrentsResults)
  Deck point = Deck::fromTemplate("ring_network_point.sp");
  auto ts = ringGridTemps();
  for (size_t k = 0; k < ts.size(); ++k) {
    std::string id = fmt::format("t{}", k);
    PointSpec ps{id,
                 point.expand({{"point_id", id},
                               {"temp_c", spiceNum(ts[k])},
                               {"v_start", spiceNum(vs.front())},
                               {"v_stop", spiceNum(vs.back())},
                               {"v_step", "0.025"},
                               {"currents", currents}}),
                 {}};
    ps.rows = vs.size();
    b.points.push_back(ps);
  }
  return b;
}

StageCurrents stageCurrentsResults(const Batch& b, const std::vector<PointResult>& res) {
  requireAllOk(res);
  std::vector<int> kinds;
  if (auto it = b.params.find("columns"); it != b.params.end()) {
    std::istringstream in(it->second);
    for (int k; in >> k;) kinds.push_back(k);
  }
  if (kinds.empty()) throw Error(b.label + ": the batch names no current columns");
  StageCurrents c;
  c.temps_c = ringGridTemps();
  c.vdds = ringGridVdds();
  if (res.size() != c.temps_c.size()) throw Error(fmt::format("{}: {} temperatures run, {} expected", b.label, res.size(), c.temps_c.size()));
  c.tables.assign(4, std::vector<std::vector<double>>(c.temps_c.size(), std::vector<double>(c.vdds.size())));
  for (size_t i = 0; i < res.size(); ++i) {
    const auto& rows = res[i].rows;
    if (rows.size() != c.vdds.size()) throw Error(fmt::format("{}, point {}: {} supply rows, {} expected", b.label, b.points[i].id, rows.size(), c.vdds.size()));
    for (size_t j = 0; j < rows.size(); ++j) {
      const auto& row = rows[j];  // v-sweep, then one current per device and probe
      if (row.size() != kinds.size() + 1 || std::fabs(row[0] - c.vdds[j]) > 1e-6)
        throw Error(fmt::format("{}, point {}: row {} is not the supply {:g} V and {} currents", b.label, b.points[i].id, j,
                                c.vdds[j], kinds.size()));
      double sum[4] = {0, 0, 0, 0};
      for (size_t q = 0; q < kinds.size(); ++q) {
        double v = kinds[q] < 2 ? row[q + 1] : -row[q + 1];  // a pfet's current flows out of its drain
        if (!(v > 0) || !std::isfinite(v))
          throw Error(fmt::format("{}, point {} ({:g} C, {:g} V): a {} device carries {:g} A, not a current > 0", b.label,
                                  b.points[i].id, c.temps_c[i], c.vdds[j], StageCurrents::kNames[kinds[q]], v));
        sum[kinds[q]] += v;
      }
      for (int k = 0; k < 4; ++k) {
        if (!(sum[k] > 0)) throw Error(fmt::format("{}: no {} current", b.label, StageCurrents::kNames[k]));
        c.tables[k][i][j] = sum[k];
      }
    }
  }
  return c;
}

Batch ringBatch(const Pdk& pdk, const RingSpec& r, const std::vector<std::pair<double, double>>& temp_vdd) {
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
  // A stage-delay guess sizes only the coarse run of each point, which measures the period that
  // sizes the run that counts. Measured on the development run (seed 1027, 34 points over the
  // plane): the real delay is 0.4-1.3x this guess for inv_1, inv_8, nand2_1, mux2i_1 and xor2_1,
  // 1.0-2.7x for a21oi_2 and 1.4-4.3x for nor3_2 before the factors below. Every measure that
  // fails is an error, never a number.
  // Window lengths, counted in periods (both runs are bounded by their maximum step, so their cost
  // follows their length). Measured on the decks of `obtra --keep-decks rings --kind cells --libs
  // hd --cells inv_1,nor3_2 --netlist lod` (tt, 26 points per ring), rerun one point per ngspice
  // process, and on nor3_2 and a21oi_2 at ss (-40 C 1.2 V, -39.8 C 1.251 V, -30 C 1.25 V, 125 C 1.2 V):
  // - coarse: rise 3 of the probe came 2.8-3.3 real periods after the start, and the real period
  //   was 0.40-1.43x the guessed one at tt and up to 2.59x (nor3_2) and 2.48x (a21oi_2) at ss
  //   -40 C 1.2 V, so rise 3 came by 7.3 guessed periods. 10 guessed periods (were 20) cover a
  //   ring 3.4x slower than the guess.
  // - measured: rise 6 (t_b) came 5.77-5.88 real periods after the start and the coarse period
  //   was 0.998-1.145x the measured one, so 7 coarse periods (were 9) end at least 6.99 real
  //   periods in. Its maximum step, reltol and rises are unchanged.
  // Together with `noopiter` (ring.sp), over the 52 points: 23629 -> 13794 Newton iterations per
  // point (1.71x), 10.21 -> 6.86 CPU-s (1.49x; 1.58x without the model load of 0.43 CPU-s per
  // process for inv_1 and 1.66 for nor3_2); f moved by at most 0.036 % and i_osc by 0.033 %. At the
  // check's 8 points per ring, half the maximum step moves f by up to 0.34 % (nor3_2) and a tenth of
  // reltol by 0.08 %; against a run at a quarter of the step and reltol 1e-4, f is within 0.38 %.
  // Stepping by truncation error instead (chgtol 1e-18, so that it sees the nodes' charge) did not
  // pay here: a ring always has an edge in flight, and at reltol 3e-5 trtol 1 the measured run took
  // 12-23x the points of the d/8 bound (f within 0.014 % of that reference); at reltol 1e-3 with a
  // maximum step of d/4 or d/2 it took 13-15 % more Newton iterations than d/8 (inv_1, 8 points)
  // and f was no closer to the reference (-0.34 % and -0.38 % against -0.14 %).
  const int coarse_periods = 10, measured_periods = 7;
  double cell_factor = r.cell == "xor2_1" || r.cell == "mux2i_1" ? 2 : r.cell == "nor3_2" ? 2.5 : r.cell == "a21oi_2" ? 1.6 : 1;
  for (size_t k = 0; k < temp_vdd.size(); ++k) {
    auto [t, v] = temp_vdd[k];
    double d_est = 60e-12 * std::pow(1.35 / std::max(v - 0.45, 0.2), 1.6) * cell_factor;
    double period = 2.0 * r.loopStages() * d_est;
    std::string id = fmt::format("p{}", k);
    b.points.push_back({id,
                        point.expand({{"point_id", id},
                                      {"temp_c", spiceNum(t)},
                                      {"vdd", spiceNum(v)},
                                      {"c_step", spiceNum(d_est / 2)},
                                      {"c_stop", spiceNum(coarse_periods * period)},
                                      {"c_periods", std::to_string(coarse_periods)},
                                      {"m_periods", std::to_string(measured_periods)},
                                      {"loop_stages", std::to_string(r.loopStages())},
                                      {"steps_per_delay", spiceNum(r.steps_per_delay)},
                                      {"probe", fmt::format("n{}", r.stages / 2)},
                                      {"v_mid", spiceNum(v / 2)}}),
                        {"i_leak", "c_a", "c_b", "t_a", "t_m", "t_b", "v_hi", "v_lo", "i_osc"}, 0, 0, {}});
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

std::vector<RingPoint> simulateRing(Runner& runner, const Pdk& pdk, const RingSpec& r,
                                    const std::vector<std::pair<double, double>>& temp_vdd) {
  Batch b = ringBatch(pdk, r, temp_vdd);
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
      "1/f = 2 N d, N = stages + 1, d = V (Kn / In_eff + Kp / Ip_eff), I_eff = (I_full + I_low) / 2 summed over the "
      "transistors gated by the stage input in the output's pull-down (n) and pull-up (p) networks, each alone at DC "
      "with source and body on its rail: full = |Vgs| V, |Vds| V/2; low = |Vgs| 0.75 V, |Vds| V; ln I bilinear in (T, V)";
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
  // 1. The stage drive currents at DC, every ring in one pool; the calibration pair from them.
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
  // 2. The calibration and held-out runs, every ring in one pool (each point sizes itself: a
  // coarse run then the measured one, so no run depends on the model it judges).
  std::vector<Batch> rb;
  std::vector<std::vector<std::pair<double, double>>> tvs(nr);
  for (size_t q = 0; q < nr; ++q) {
    tvs[q] = {cal[q].first, cal[q].second};
    tvs[q].insert(tvs[q].end(), run_set.begin(), run_set.end());
    rb.push_back(ringBatch(pdk, specs[q], tvs[q]));
  }
  auto rr = pool(rb);
  for (size_t q = 0; q < nr; ++q) {
    try {
      out[q].sim = ringResults(rb[q], rr[q], tvs[q]);
      out[q].model = calibrateRing(specs[q], out[q].model.cur, out[q].sim[0], out[q].sim[1]);
      out[q].held = ringErrors(out[q].model, {out[q].sim.begin() + 2, out[q].sim.end()});
    } catch (const Error& e) {
      failed(q, e);
    }
    // Served (when its gate passes) where it was held out and calibrated, at its own stage count.
    out[q].model.domain = ServedBox::span(tvs[q], specs[q].stages);
  }
  return out;
}

}  // namespace obtra
