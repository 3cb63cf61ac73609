#include "charz/ring.hh"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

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

}  // namespace

Batch ringBatch(const Pdk& pdk, const RingSpec& r, const std::vector<std::pair<double, double>>& temp_vdd) {
  if (r.stages < 2 || r.stages % 2) throw Error("a ring needs an even number (>= 2) of stages after the enable gate");
  LibraryRequest req;
  req.lib = r.lib;
  req.variant = r.variant;
  req.cond.corner = r.corner;
  req.cell_netlists = r.cell_netlists;
  CellSetup cs = makeSetup(pdk, req, r.cell), ns = makeSetup(pdk, req, "nand2_1");
  const LibGroup* cell = cs.shipped->cell(cs.fullName());
  if (!cell) throw Error("unknown cell " + r.cell + " in " + libName(r.lib));
  Subckt net = setupNetlist(cs), nand = setupNetlist(ns);
  Arc st = invertingArc(*cell);
  std::string ties;
  for (auto& [p, v] : st.side) ties += fmt::format("{}{}={}", ties.empty() ? "" : ", ", p, v ? 1 : 0);
  if (ties.empty()) ties = "none";
  // nand2_1 as the enable gate: A from the last stage, B the enable.
  std::string enable_ports;
  for (auto& p : nand.pins)
    enable_ports += (enable_ports.empty() ? "" : " ") +
                    (p == "A" ? fmt::format("n{}", r.stages) : p == "B" ? std::string("en") : p == "Y" ? std::string("n0")
                     : (p == "VPWR" || p == "VPB") ? std::string("vpwr") : std::string("vgnd"));
  Deck stage = Deck::fromTemplate("ring_stage.sp");
  auto outs = outputPins(*cell);
  std::string lines;
  for (int k = 1; k <= r.stages; ++k)
    lines += stage.expand({{"k", std::to_string(k)},
                           {"ports", portsFor(net, st, fmt::format("n{}", k - 1), fmt::format("n{}", k), outs)},
                           {"cell_full", cs.fullName()}});
  std::string subckts = nand.toSpice();
  if (r.cell != "nand2_1") subckts += "\n" + net.toSpice();
  Batch b{fmt::format("ring {} {} x{}", shortName(r.lib), r.cell, r.stages), Deck::fromTemplate("ring.sp"),
          {{"nand_full", ns.fullName()},
           {"stages", std::to_string(r.stages)},
           {"cell_full", cs.fullName()},
           {"netlist", variantName(r.variant)},
           {"corner", r.corner},
           {"ties", ties},
           {"model_lib", pdk.modelLib()},
           {"gmin", "1e-15"},
           {"subckts", subckts},
           {"enable_ports", enable_ports},
           {"stage_lines", lines}},
          {}};
  Deck point = Deck::fromTemplate("ring_point.sp");
  for (size_t k = 0; k < temp_vdd.size(); ++k) {
    auto [t, v] = temp_vdd[k];
    // A stage-delay guess sets the step and the window. Against the measured delay at 25 C 1.8 V
    // (docs/rings_report.md) the guess is 1.7-2.3x for nand2_1, inv_1, inv_8 and mux2i_1 and
    // 0.6-1.2x for nor3_2, a21oi_2 and xor2_1; the measures need the sixth rise of the probe.
    // The first four run 10 guessed periods (17 real ones or more), the others 20; a longer window
    // only costs time (20 periods gave the same digits for the first four) and one too short fails
    // the measure, never a number (10 periods were measured too short for hdll nor3_2 at 110 C 1.4 V).
    double d_est = 60e-12 * std::pow(1.35 / std::max(v - 0.45, 0.2), 1.6) * (r.cell == "xor2_1" || r.cell == "mux2i_1" ? 2 : 1);
    double period = 2.0 * r.loopStages() * d_est;
    bool generous = r.cell == "nand2_1" || r.cell == "inv_1" || r.cell == "inv_8" || r.cell == "mux2i_1";
    double window_periods = generous ? 10 : 20;
    std::string id = fmt::format("p{}", k);
    b.points.push_back({id,
                        point.expand({{"point_id", id},
                                      {"temp_c", spiceNum(t)},
                                      {"vdd", spiceNum(v)},
                                      {"t_step", spiceNum(d_est / 10)},
                                      {"t_stop", spiceNum(window_periods * period)},
                                      {"t_max", spiceNum(d_est / 10)},
                                      {"probe", fmt::format("n{}", r.stages / 2)},
                                      {"v_mid", spiceNum(v / 2)}}),
                        {"i_leak", "t_a", "t_b", "i_osc"}, 0, 0, {}});
  }
  b.min_points_per_deck = 1;  // seconds per point: one ring transient per deck is enough
  return b;
}

std::vector<RingPoint> ringResults(const std::vector<PointResult>& res, const std::vector<std::pair<double, double>>& temp_vdd) {
  requireAllOk(res);
  std::vector<RingPoint> out;
  for (size_t k = 0; k < res.size(); ++k) {
    auto& v = res[k].values;
    RingPoint p{temp_vdd[k].first, temp_vdd[k].second};
    p.freq_hz = 4.0 / (v.at("t_b") - v.at("t_a"));
    p.i_osc_a = -v.at("i_osc");
    p.i_leak_a = v.at("i_leak");
    out.push_back(p);
  }
  return out;
}

std::vector<RingPoint> simulateRing(Runner& runner, const Pdk& pdk, const RingSpec& r,
                                    const std::vector<std::pair<double, double>>& temp_vdd) {
  return ringResults(runner.run(ringBatch(pdk, r, temp_vdd)), temp_vdd);
}

static double onCurrent(const DeviceFit& f, double vdd, double temp_c) {
  double i = f.strong.current(temp_c, vdd, vdd, 0);
  if (!(i > 0)) throw Error(fmt::format("{}: alpha-power fit gives no current at {} V, {} C", f.spec.key(), vdd, temp_c));
  return i;
}

// 1/f = N K V (1/In + 1/Ip) + 2 N d0: the coefficients of K and d0 at one (V, T).
static std::pair<double, double> basis(const RingModel& m, double vdd, double temp_c) {
  double n = m.spec.loopStages();
  return {n * vdd * (1 / onCurrent(m.nfet, vdd, temp_c) + 1 / onCurrent(m.pfet, vdd, temp_c)), 2 * n};
}

double RingModel::frequency(double vdd, double temp_c) const {
  auto [x, y] = basis(*this, vdd, temp_c);
  return 1 / (x * k_f + y * d0_s);
}

RingModel calibrateRing(const RingSpec& spec, const DeviceFit& nfet, const DeviceFit& pfet, const RingPoint& p1,
                        const RingPoint& p2) {
  RingModel m{spec, nfet, pfet, 0, 0, {}};
  auto [a11, a12] = basis(m, p1.vdd, p1.temp_c);
  auto [a21, a22] = basis(m, p2.vdd, p2.temp_c);
  double det = a11 * a22 - a12 * a21;
  if (std::fabs(det) < 1e-12 * std::fabs(a11 * a22)) throw Error("ring calibration points are degenerate");
  m.k_f = (a22 / p1.freq_hz - a12 / p2.freq_hz) / det;
  m.d0_s = (a11 / p2.freq_hz - a21 / p1.freq_hz) / det;
  return m;
}

std::string RingModel::toJson() const {
  nlohmann::json j;
  j["lib"] = shortName(spec.lib);
  j["cell"] = spec.cell;
  j["netlist"] = variantName(spec.variant);
  j["corner"] = spec.corner;
  j["stages"] = spec.stages;
  j["form"] = "1/f = 2 N (K V (1/In + 1/Ip) / 2 + d0), N = stages + 1, I = alpha-power fits at |Vgs|=|Vds|=V";
  j["k_f"] = k_f;
  j["d0_s"] = d0_s;
  j["served_domain"] = domain.toJson();
  j["nfet"] = nlohmann::json::parse(nfet.toJson());
  j["pfet"] = nlohmann::json::parse(pfet.toJson());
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
    m.k_f = j.at("k_f");
    m.d0_s = j.at("d0_s");
    m.domain = ServedBox::fromJson(j.at("served_domain"));
    m.nfet = DeviceFit::fromJson(j.at("nfet").dump(), origin);
    m.pfet = DeviceFit::fromJson(j.at("pfet").dump(), origin);
    return m;
  });
}

std::pair<DeviceFit, DeviceFit> cellDeviceFits(Runner& runner, const Pdk& pdk, const RingSpec& r) {
  Subckt net = readCell(pdk, r.lib, r.cell, NetlistVariant::plain);
  const Fet *n = nullptr, *p = nullptr;
  for (auto& f : net.fets) {
    if (f.isNmos() && !n) n = &f;
    if (!f.isNmos() && !p) p = &f;
  }
  if (!n || !p) throw Error("cell " + r.cell + " lacks an nfet or a pfet");
  auto all = twinDevices(pdk);
  auto shortModel = [](const std::string& m) { return m.substr(m.rfind("__") + 2); };
  DeviceSpec dn = findDevice(all, shortModel(n->model), all.front().w_um, n->l_um);
  DeviceSpec dp{shortModel(p->model), 0, p->l_um, ""};
  for (auto& d : all)
    if (d.model == dp.model && std::fabs(d.l_um - dp.l_um) < 1e-9) dp = d;
  if (dp.w_um == 0) throw Error("no swept device for " + p->model);
  SweepGrid g = SweepGrid::standard();
  Batch bn = sweepBatch(pdk, dn, r.corner, g), bp = sweepBatch(pdk, dp, r.corner, g);
  auto res = runner.runAll({&bn, &bp});
  std::string v = Runner::ngspiceVersion(runner.options().ngspice);
  return {fitDevice(sweepResults(pdk, dn, r.corner, g, bn, res[0], v)),
          fitDevice(sweepResults(pdk, dp, r.corner, g, bp, res[1], v))};
}

const std::pair<double, double> kRingCal1 = {25, 1.8}, kRingCal2 = {110, 1.4};

std::vector<std::pair<double, double>> ringHeldOut(int n, unsigned seed) {
  std::mt19937 rng(seed);
  std::uniform_real_distribution<double> ut(-40, 125), uv(1.4, 1.95);
  std::vector<std::pair<double, double>> pts;
  while (static_cast<int>(pts.size()) < n) {
    double t = std::round(ut(rng) * 10) / 10, v = std::round(uv(rng) * 1000) / 1000;
    if (std::fabs(t - kRingCal1.first) < 3 && std::fabs(v - kRingCal1.second) < 0.03) continue;
    if (std::fabs(t - kRingCal2.first) < 3 && std::fabs(v - kRingCal2.second) < 0.03) continue;
    pts.push_back({t, v});
  }
  return pts;
}

std::vector<std::pair<double, double>> ringHeldOutCorners(const std::vector<std::pair<double, double>>& held) {
  if (held.empty()) throw Error("ringHeldOutCorners: no held-out points");
  // Distance in the plane normalised to its span: T over 165 C, V over 0.55 V.
  auto nearest = [&](double t, double v) {
    const std::pair<double, double>* best = &held[0];
    auto d = [&](const std::pair<double, double>& p) { return std::hypot((p.first - t) / 165, (p.second - v) / 0.55); };
    for (auto& p : held)
      if (d(p) < d(*best)) best = &p;
    return *best;
  };
  return {nearest(-40, 1.4), nearest(125, 1.95)};
}

std::vector<RingRun> runRings(Runner& runner, const Pdk& pdk, const std::vector<RingSpec>& specs,
                              const std::vector<std::pair<double, double>>& held_out) {
  std::vector<std::pair<double, double>> tv = {kRingCal1, kRingCal2};
  tv.insert(tv.end(), held_out.begin(), held_out.end());
  std::vector<Batch> batches;
  for (auto& r : specs) batches.push_back(ringBatch(pdk, r, tv));
  std::vector<const Batch*> ptrs;
  for (auto& b : batches) ptrs.push_back(&b);
  auto all = runner.runAll(ptrs);
  std::vector<RingRun> out;
  for (size_t q = 0; q < specs.size(); ++q) {
    RingRun run;
    run.spec = specs[q];
    auto [fn, fp] = cellDeviceFits(runner, pdk, specs[q]);
    run.sim = ringResults(all[q], tv);
    run.model = calibrateRing(specs[q], fn, fp, run.sim[0], run.sim[1]);
    for (size_t k = 2; k < run.sim.size(); ++k)
      run.held.push_back({run.model.frequency(run.sim[k].vdd, run.sim[k].temp_c), run.sim[k].freq_hz,
                          fmt::format("{:g} C, {:.3f} V", run.sim[k].temp_c, run.sim[k].vdd)});
    // Served (when its gate passes) where it was held out and calibrated, at its own stage count.
    run.model.domain = ServedBox::span(tv, specs[q].stages);
    out.push_back(std::move(run));
  }
  return out;
}

}  // namespace obtra
