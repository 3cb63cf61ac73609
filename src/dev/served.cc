#include "dev/served.hh"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <map>

#include "spice/hash.hh"
#include "util/fs.hh"
#include "util/json_model.hh"

namespace obtra {
using nlohmann::json;

namespace {

// Range ends compare with this much room: the axes are sums of steps (1.8 may be 1.8000000000000003).
constexpr double kSrvRangeTol = 1e-9;
constexpr double kSrvNaN = std::numeric_limits<double>::quiet_NaN();

std::string srvPct(double rel) { return std::isfinite(rel) ? fmt::format("{:+.1f} %", rel * 100) : std::string("not a number"); }
std::string srvPctAbs(double rel) { return std::isfinite(rel) ? fmt::format("{:.2f} %", rel * 100) : std::string("-"); }

std::string srvSlug(const std::string& model) {
  if (model == kSubLawName) return "subthreshold-law";
  if (model == kStrongLawName) return "alpha-power-law";
  if (model == kLutName) return "lut";
  throw Error("unknown device model '" + model + "'");
}

std::string srvWhere(DeviceFit::Region r, double t, double vgs, double vds, double vsb) {
  return fmt::format("{}, {:g} C, Vgs {:.3f}, Vds {:.3f}, Vsb {:.3f} V", regionName(r), t, vgs, vds, vsb);
}

ServedFigure srvFigureOf(const GateResult& r) {
  ServedFigure f;
  f.id = r.instance, f.pass = r.pass, f.n = r.n, f.worst = r.worst, f.median = r.median_abs, f.where = r.where;
  f.message = r.message;
  return f;
}

std::string srvFigureText(const ServedFigure& f) {
  if (!f.message.empty()) return f.message;
  return fmt::format("worst {} at {}, median {}, n {}", srvPct(f.worst), f.where, srvPctAbs(f.median), f.n);
}

// The biases (and their direct currents) of a list at one temperature.
struct SrvSubset {
  std::vector<Bias> biases;
  std::vector<BiasCurrents> direct;
};
SrvSubset srvAt(const std::vector<Bias>& b, const std::vector<BiasCurrents>& d, double t) {
  SrvSubset s;
  for (size_t k = 0; k < b.size() && k < d.size(); ++k)
    if (std::fabs(b[k].temp_c - t) < 1e-9) s.biases.push_back(b[k]), s.direct.push_back(d[k]);
  return s;
}

ServedEnd srvEndOf(double t, const std::vector<ErrorSample>& s, const Gate& g, const std::string& id) {
  ServedEnd e;
  e.temp_c = t;
  e.n = static_cast<int>(s.size());
  if (s.empty()) return e;  // nothing replayed there: not counted
  GateResult r = evaluate(g, id, id + " (a fitted end: off-grid biases; a miss there shortens the served range)", s);
  e.result = r;
  e.counted = r.pass, e.worst = r.worst, e.median = r.median_abs, e.where = r.where;
  if (!r.message.empty()) e.counted = false, e.where = r.message;
  return e;
}

std::string srvEndText(const ServedEnd& e) {
  if (e.n == 0) return fmt::format("{:g} C: no replayed point in the domain", e.temp_c);
  return fmt::format("{:g} C: worst {} at {}, median {}, n {}", e.temp_c, srvPct(e.worst), e.where, srvPctAbs(e.median), e.n);
}

// The temperature range of a served model: the grid's ends when their replay counted, else the
// lowest (highest) temperature of the held-out biases inside the grid.
void srvSetTempRange(ServedModel& m, const SweepGrid& g, const std::vector<Bias>& held, double bound) {
  double held_lo = g.temps_c.back(), held_hi = g.temps_c.front();
  for (auto& b : held)
    if (b.temp_c >= g.temps_c.front() && b.temp_c <= g.temps_c.back())
      held_lo = std::min(held_lo, b.temp_c), held_hi = std::max(held_hi, b.temp_c);
  m.temp_lo = held_lo, m.temp_hi = held_hi;
  std::vector<std::string> out;
  for (auto& e : m.ends) {
    bool low = std::fabs(e.temp_c - g.temps_c.front()) < 1e-9;
    if (e.counted) (low ? m.temp_lo : m.temp_hi) = e.temp_c;
    else
      out.push_back(low ? fmt::format("{:g}..{:g} C (replay at {})", e.temp_c, held_lo, srvEndText(e))
                        : fmt::format("{:g}..{:g} C (replay at {})", held_hi, e.temp_c, srvEndText(e)));
  }
  if (!out.empty())
    m.why = fmt::format("left out: {} past the {:g} % bound; served {:g}..{:g} C", fmt::join(out, "; "), bound * 100,
                        m.temp_lo, m.temp_hi);
}

void srvSetBiasRanges(ServedModel& m, const SweepGrid& g) {
  m.vgs_lo = g.vgs.front(), m.vgs_hi = g.vgs.back();
  m.vds_lo = g.vds.front(), m.vds_hi = g.vds.back();
  m.vsb_lo = g.vsb.front(), m.vsb_hi = g.vsb.back();
}

double srvLogInterp(const std::vector<std::pair<double, double>>& f, double t) {
  if (f.empty()) return 0;
  if (f.size() == 1) return f[0].second;
  size_t k = 0;
  while (k + 2 < f.size() && t > f[k + 1].first) ++k;
  double u = (t - f[k].first) / (f[k + 1].first - f[k].first);
  double a = std::log(std::max(f[k].second, 1e-30)), b = std::log(std::max(f[k + 1].second, 1e-30));
  return std::exp(a + u * (b - a));
}

}  // namespace

double ServedModel::servedFloor(double t) const {
  return std::max({floor_factor * srvLogInterp(drain_floor_a, t), floor_bound_a, raised_floor_a});
}

std::string ServedModel::outside(double t, double vgs, double vds, double vsb) const {
  auto check = [&](const char* what, double v, double lo, double hi, const char* unit) -> std::string {
    if (v >= lo - kSrvRangeTol && v <= hi + kSrvRangeTol) return "";
    return fmt::format("{} {:g} {} is outside the {}'s served range {:g}..{:g} {}", what, v, unit, name, lo, hi, unit);
  };
  for (auto s : {check("T", t, temp_lo, temp_hi, "C"), check("|Vgs|", vgs, vgs_lo, vgs_hi, "V"),
                 check("|Vds|", vds, vds_lo, vds_hi, "V"), check("|Vsb|", vsb, vsb_lo, vsb_hi, "V")})
    if (!s.empty()) return s;
  return "";
}

const ServedModel& ServedDomain::model(const std::string& name) const {
  if (name == kSubLawName) return sub;
  if (name == kStrongLawName) return strong;
  if (name == kLutName) return lut;
  throw Error("unknown device model '" + name + "'");
}

std::string servedPath(const std::string& dir, const DeviceSpec& spec, const std::string& corner) {
  return dir + "/" + spec.key() + "_" + corner + ".served.json";
}

std::string rejectedNotePath(const std::string& dir, const DeviceSpec& spec, const std::string& corner,
                             const std::string& model) {
  return dir + "/rejected/" + spec.key() + "_" + corner + "." + srvSlug(model) + ".md";
}

// ---------------------------------------------------------------------------------------------
// JSON

std::string ServedDomain::toJson() const {
  json j;
  j["what"] =
      "the domain each model of this device is served in: where its held-out replay against direct ngspice runs "
      "ran and passed its gate (written by obtra devices; obtra predict device refuses outside it)";
  j["device"] = spec.model;
  j["w_um"] = spec.w_um;
  j["l_um"] = spec.l_um;
  j["corner"] = corner;
  j["voltages"] = "magnitudes in the device's own polarity: nfet Vgs, Vds, Vsb; pfet Vsg, Vsd, Vbs";
  j["temperature_rule"] =
      "the held-out biases (temperatures between grid temperatures: -13, 38, 71, 104 C and any other the held-out "
      "lists draw) test T between grid nodes; the fitted ends (grid temperatures at off-grid biases, not gated) "
      "extend a model's range to that end only when its own replay there passes the same bound, else the range stops "
      "at the lowest or highest held-out temperature";
  json models = json::object();
  for (const ServedModel* m : {&sub, &strong, &lut}) {
    json x;
    x["served"] = m->served;
    x["why"] = m->why;
    x["note"] = m->note;
    json gs = json::array();
    for (auto& f : m->gates)
      gs.push_back({{"id", f.id}, {"pass", f.pass}, {"n", f.n}, {"worst", f.worst}, {"median_abs", f.median},
                    {"where", f.where}, {"message", f.message}});
    x["gates"] = gs;
    json es = json::array();
    for (auto& e : m->ends)
      es.push_back({{"temp_c", e.temp_c}, {"counted", e.counted}, {"n", e.n}, {"worst", e.worst},
                    {"median_abs", e.median}, {"where", e.where}});
    x["ends"] = es;
    if (m->served) {
      x["file"] = m->file;
      x["file_hash"] = m->file_hash;
      x["temp_c"] = {m->temp_lo, m->temp_hi};
      x["vgs"] = {m->vgs_lo, m->vgs_hi};
      x["vds"] = {m->vds_lo, m->vds_hi};
      x["vsb"] = {m->vsb_lo, m->vsb_hi};
      x["region"] = m->region;
      if (m->name == kSubLawName) x["sub_margin_nvt"] = m->sub_margin_nvt, x["floor_bound_a"] = m->floor_bound_a;
      if (m->name == kStrongLawName) x["strong_delta_v"] = m->strong_delta_v;
      if (m->name == kLutName) {
        json fl = json::array();
        for (auto& [t, a] : m->drain_floor_a) fl.push_back({t, a});
        x["floor"] = {{"factor", m->floor_factor},
                      {"floor_bound_a", m->floor_bound_a},
                      {"raised_floor_a", m->raised_floor_a},
                      {"drain_floor_a", fl},
                      {"rule", "served where |I| > max(factor x drain_floor_a(T) (log-interpolated in T), "
                               "floor_bound_a, raised_floor_a)"}};
        json at = json::array();
        for (auto& [t, a] : m->drain_floor_a) at.push_back({t, m->servedFloor(t)});
        x["served_floor_a"] = at;
      }
    }
    models[m->name] = x;
  }
  j["models"] = models;
  return j.dump(1);
}

ServedDomain ServedDomain::fromJson(const std::string& text, const std::string& origin) {
  return readJsonModel(text, "served-domain file", origin, [&](const json& j) {
    auto bad = [&](const std::string& why) { return Error("malformed served-domain file " + origin + ": " + why); };
    auto num = [&](const json& v, const std::string& what) {
      if (!v.is_number()) throw bad(what + " is not a number");
      double x = v.get<double>();
      if (!std::isfinite(x)) throw bad(what + " is not finite");
      return x;
    };
    auto range = [&](const json& x, const char* key, const std::string& what, double& lo, double& hi) {
      const json& r = x.at(key);
      if (!r.is_array() || r.size() != 2) throw bad(what + " " + key + ": not a [low, high] pair");
      lo = num(r[0], what + " " + key), hi = num(r[1], what + " " + key);
      if (lo > hi) throw bad(fmt::format("{} {}: {:g} > {:g}", what, key, lo, hi));
    };
    ServedDomain d;
    d.spec = DeviceSpec{j.at("device").get<std::string>(), num(j.at("w_um"), "w_um"), num(j.at("l_um"), "l_um"), ""};
    d.corner = j.at("corner").get<std::string>();
    const json& ms = j.at("models");
    for (ServedModel* m : {&d.sub, &d.strong, &d.lut}) {
      m->name = m == &d.sub ? kSubLawName : m == &d.strong ? kStrongLawName : kLutName;
      if (!ms.contains(m->name)) throw bad("no entry for the " + m->name);
      const json& x = ms.at(m->name);
      if (!x.at("served").is_boolean()) throw bad(m->name + " served: not true or false");
      m->served = x.at("served").get<bool>();
      m->why = x.at("why").get<std::string>();
      m->note = x.at("note").get<std::string>();
      for (auto& g : x.at("gates")) {
        ServedFigure f;
        f.id = g.at("id").get<std::string>(), f.pass = g.at("pass").get<bool>(), f.n = g.at("n").get<int>();
        f.where = g.at("where").get<std::string>(), f.message = g.at("message").get<std::string>();
        // A figure that could not be judged holds NaN, which JSON writes as null.
        f.worst = g.at("worst").is_null() ? kSrvNaN : g.at("worst").get<double>();
        f.median = g.at("median_abs").is_null() ? kSrvNaN : g.at("median_abs").get<double>();
        m->gates.push_back(f);
      }
      for (auto& e : x.at("ends")) {
        ServedEnd s;
        s.temp_c = num(e.at("temp_c"), m->name + " end temp_c"), s.counted = e.at("counted").get<bool>();
        s.n = e.at("n").get<int>(), s.where = e.at("where").get<std::string>();
        s.worst = e.at("worst").is_null() ? kSrvNaN : e.at("worst").get<double>();
        s.median = e.at("median_abs").is_null() ? kSrvNaN : e.at("median_abs").get<double>();
        m->ends.push_back(s);
      }
      if (!m->served) continue;
      m->file = x.at("file").get<std::string>();
      m->file_hash = x.at("file_hash").get<std::string>();
      if (m->file.empty() || m->file.find('/') != std::string::npos) throw bad(m->name + " file: '" + m->file + "'");
      range(x, "temp_c", m->name, m->temp_lo, m->temp_hi);
      range(x, "vgs", m->name, m->vgs_lo, m->vgs_hi);
      range(x, "vds", m->name, m->vds_lo, m->vds_hi);
      range(x, "vsb", m->name, m->vsb_lo, m->vsb_hi);
      m->region = x.at("region").get<std::string>();
      if (m == &d.sub) m->sub_margin_nvt = num(x.at("sub_margin_nvt"), "sub_margin_nvt"),
                       m->floor_bound_a = num(x.at("floor_bound_a"), "floor_bound_a");
      if (m == &d.strong) m->strong_delta_v = num(x.at("strong_delta_v"), "strong_delta_v");
      if (m == &d.lut) {
        const json& f = x.at("floor");
        m->floor_factor = num(f.at("factor"), "LUT floor factor");
        m->floor_bound_a = num(f.at("floor_bound_a"), "LUT floor_bound_a");
        m->raised_floor_a = num(f.at("raised_floor_a"), "LUT raised_floor_a");
        if (m->floor_factor <= 0 || m->floor_bound_a < 0 || m->raised_floor_a < 0) throw bad("LUT floor: a negative value");
        for (auto& p : f.at("drain_floor_a")) {
          if (!p.is_array() || p.size() != 2) throw bad("LUT drain_floor_a: not (temp_c, A) pairs");
          double t = num(p[0], "LUT drain_floor_a temp_c"), a = num(p[1], "LUT drain_floor_a");
          if (a < 0) throw bad("LUT drain_floor_a: a negative current");
          if (!m->drain_floor_a.empty() && !(t > m->drain_floor_a.back().first)) throw bad("LUT drain_floor_a: temperatures not rising");
          m->drain_floor_a.push_back({t, a});
        }
        if (m->drain_floor_a.empty()) throw bad("LUT drain_floor_a: empty");
      }
    }
    return d;
  });
}

// ---------------------------------------------------------------------------------------------
// Deciding

std::vector<GateResult> deviceGateResults(const DeviceRun& run, size_t k, const std::string& corner) {
  // The same samples, instance ids and labels as `obtra check` (src/cli/cmd_check.cc).
  const std::string key = run.specs.at(k).key();
  std::map<std::string, std::vector<ErrorSample>> laws, lut, lut_more;
  for (auto& row : run.replays.at(k).rows) {
    auto& dst = row.what == "LUT" ? lut["lut current"]
                : row.what == "subthreshold law" ? laws["subthreshold"]
                                                 : laws["alpha-power"];
    for (auto& e : row.samples) dst.push_back({e.ours, e.ref, row.region + ", " + e.where});
  }
  for (auto& row : run.replays.at(k).lut_more_rows)
    for (auto& e : row.samples) lut_more["lut current"].push_back({e.ours, e.ref, row.region + ", " + e.where});
  std::vector<GateResult> out;
  auto add = [&](std::vector<GateResult> v) { out.insert(out.end(), v.begin(), v.end()); };
  add(evaluatePerKind(gate("lut_replay"), corner + "/" + key,
                      key + " LUT vs direct runs, held-out biases at -13/38/71/104 C, every region", relativeByKind(lut)));
  add(evaluatePerKind(gate("lut_replay"), corner + "/" + key + "/law-domain draws",
                      key + " LUT vs direct runs, the held-out biases drawn in the laws' domains",
                      relativeByKind(lut_more)));
  add(evaluatePerKind(gate("device_law"), corner + "/" + key,
                      key + " {kind} law vs direct runs, held-out biases in its region", relativeByKind(laws)));
  return out;
}

std::vector<LutPoint> lutPoints(const DeviceFit& fit, const DeviceLut& lut, const std::vector<Bias>& biases,
                                const std::vector<BiasCurrents>& direct) {
  // The same choice as replay() (src/dev/analysis.cc): not below the laws' floor, and above
  // kFloorFactor x the drain-side floor of that temperature.
  std::vector<LutPoint> out;
  for (size_t k = 0; k < biases.size() && k < direct.size(); ++k) {
    const Bias& b = biases[k];
    double i = direct[k].i_channel;
    auto r = fit.region(b.temp_c, b.vgs, b.vds, b.vsb, i);
    if (r == DeviceFit::Region::below_floor) continue;
    if (!(std::fabs(i) > kFloorFactor * floorAt(fit.floor, b.temp_c))) continue;
    out.push_back({b.temp_c, i, lut.current(b.temp_c, b.vgs, b.vds, b.vsb), r, srvWhere(r, b.temp_c, b.vgs, b.vds, b.vsb)});
  }
  return out;
}

ServedDomain decideServed(const DeviceRun& run, size_t k, const std::string& corner, const std::vector<GateResult>& gates) {
  const DeviceFit& fit = run.fits.at(k);
  const DeviceLut& lut = run.luts.at(k);
  const SweepGrid& g = run.grid;
  const Gate& law_gate = gate("device_law");
  const Gate& lut_gate = gate("lut_replay");
  ServedDomain d;
  d.spec = run.specs.at(k), d.corner = corner;
  const std::string key = d.spec.key(), prefix = corner + "/" + key;
  auto figure = [&](const std::string& id) {
    for (auto& r : gates)
      if (r.instance == id) return srvFigureOf(r);
    ServedFigure f;
    f.id = id, f.message = "not evaluated";
    return f;
  };
  const std::vector<double> ends = fittedEndTemps(g);

  // The laws: served whole when the held-out replay passes the gate; the ends set the T range.
  for (ServedModel* m : {&d.sub, &d.strong}) {
    bool sub = m == &d.sub;
    m->name = sub ? kSubLawName : kStrongLawName;
    m->gates = {figure(law_gate.id + "/" + prefix + (sub ? "/subthreshold" : "/alpha-power"))};
    m->served = m->gates[0].pass;
    for (double t : ends) {
      SrvSubset s = srvAt(run.end_biases.at(k), run.end_direct.at(k), t);
      ReplayResult rp = replay(fit, lut, s.biases, s.direct);
      std::vector<ErrorSample> samples;
      for (auto& row : rp.rows)
        if (row.what == m->name) samples = row.samples;
      m->ends.push_back(srvEndOf(t, samples, law_gate, m->gates[0].id + fmt::format(" at {:g} C", t)));
    }
    if (!m->served) {
      m->why = fmt::format("not served: its held-out replay missed the {} gate ({}): {}", law_gate.id,
                           law_gate.boundText(), srvFigureText(m->gates[0]));
      continue;
    }
    m->file = key + "_" + corner + ".fit.json";
    srvSetBiasRanges(*m, g);
    srvSetTempRange(*m, g, run.biases.at(k), law_gate.bound);
    if (sub) {
      m->sub_margin_nvt = fit.domains.sub_margin_nvt, m->floor_bound_a = fit.domains.floor_bound_a;
      m->region = fmt::format("subthreshold: Vgs <= Vth(T, Vsb, Vds) - {:g}*n*vT and |I| >= {:.3g} A (the .fit.json's domains)",
                              m->sub_margin_nvt, m->floor_bound_a);
    } else {
      m->strong_delta_v = fit.domains.strong_delta_v;
      m->region = fmt::format("strong inversion: Vgs >= Vth(T, Vsb, Vds) + {:.2f} V (the .fit.json's domains)", m->strong_delta_v);
    }
  }

  // The LUT: both held-out figures (uniform draws, draws in the laws' domains) over every point.
  ServedModel& L = d.lut;
  L.name = kLutName;
  L.gates = {figure(lut_gate.id + "/" + prefix + "/lut current"),
             figure(lut_gate.id + "/" + prefix + "/law-domain draws/lut current")};
  L.floor_factor = kFloorFactor, L.floor_bound_a = fit.domains.floor_bound_a;
  for (auto& x : fit.floor) L.drain_floor_a.push_back({x.temp_c, x.floor_a});
  std::vector<LutPoint> pts = lutPoints(fit, lut, run.biases.at(k), run.direct.at(k));
  const double bound = lut_gate.bound;
  auto missed = [&](const LutPoint& p) { return !(std::fabs(p.rel()) <= bound); };
  std::vector<const LutPoint*> fails;
  for (auto& p : pts)
    if (missed(p)) fails.push_back(&p);
  bool gates_pass = L.gates[0].pass && L.gates[1].pass;
  std::string refuse;
  if (pts.empty()) {
    refuse = "not served: its held-out replay measured no point above the floor";
  } else if (fails.empty() && !gates_pass) {
    // The figures and the points are the same samples; a figure that fails with no point past the
    // bound could not be judged (its message says why).
    refuse = fmt::format("not served: {}", srvFigureText(L.gates[0].pass ? L.gates[1] : L.gates[0]));
  } else if (!fails.empty()) {
    double raised = 0;
    bool finite = true;
    const LutPoint* worst = fails[0];
    for (auto* p : fails) {
      finite &= std::isfinite(p->lut) && std::isfinite(p->i);
      raised = std::max({raised, std::fabs(p->i), std::fabs(p->lut)});
      if (!(std::fabs(p->rel()) <= std::fabs(worst->rel()))) worst = p;
    }
    const LutPoint* cut = nullptr;
    for (auto& p : pts)
      if ((p.region == DeviceFit::Region::moderate || p.region == DeviceFit::Region::strong) && std::fabs(p.i) <= raised)
        if (!cut || std::fabs(p.i) > std::fabs(cut->i)) cut = &p;
    std::string failed = fmt::format("{} of {} held-out points past {:g} %, worst {} at {}", fails.size(), pts.size(),
                                     bound * 100, srvPct(worst->rel()), worst->where);
    if (!finite)
      refuse = "not served: " + failed + " (a value that is not a number)";
    else if (cut)
      refuse = fmt::format("not served: {}; the misses reach {:.3g} A, a current that {} reaches at {} ({:.3g} A): a "
                           "floor above them would cut into the domain the LUT is served for",
                           failed, raised, regionName(cut->region), cut->where, std::fabs(cut->i));
    else {
      L.raised_floor_a = raised;
      int kept = 0;
      for (auto& p : pts) kept += std::max(std::fabs(p.i), std::fabs(p.lut)) > raised;
      L.why = fmt::format("left out: |I| <= {:.3g} A (the floor raised above every point that missed: {}); {} of the "
                          "{} held-out points lie above it, all within {:g} %",
                          raised, failed, kept, pts.size(), bound * 100);
    }
  }
  if (!refuse.empty()) {
    L.served = false, L.why = refuse;
    L.drain_floor_a.clear();
  } else {
    L.served = true;
    L.file = key + "_" + corner + ".lut";
    srvSetBiasRanges(L, g);
    for (double t : ends) {
      SrvSubset s = srvAt(run.end_biases.at(k), run.end_direct.at(k), t);
      std::vector<ErrorSample> samples;
      for (auto& p : lutPoints(fit, lut, s.biases, s.direct))
        if (std::max(std::fabs(p.i), std::fabs(p.lut)) > L.servedFloor(t)) samples.push_back({p.lut, p.i, p.where});
      L.ends.push_back(srvEndOf(t, samples, lut_gate, L.gates[0].id + fmt::format(" at {:g} C", t)));
    }
    std::string floor_why = L.why;
    L.why.clear();
    srvSetTempRange(L, g, run.biases.at(k), bound);
    if (!floor_why.empty()) L.why = L.why.empty() ? floor_why : floor_why + "; " + L.why;
    L.region = fmt::format("every region, where |I| > max({:g} x the drain-side floor at T, {:.3g} A{})", L.floor_factor,
                           L.floor_bound_a, L.raised_floor_a > 0 ? fmt::format(", {:.3g} A raised", L.raised_floor_a) : "");
  }
  for (ServedModel* m : {&d.sub, &d.strong, &d.lut})
    if (!m->why.empty()) m->note = "rejected/" + key + "_" + corner + "." + srvSlug(m->name) + ".md";
  return d;
}

std::string rejectedNote(const ServedDomain& d, const ServedModel& m, const std::vector<NotYetMet>& listed) {
  std::string s = fmt::format("# {} ({}): the {} {}\n\nWritten by `obtra devices` from its held-out replay against direct "
                              "ngspice runs.\n\n{}\n\n",
                              d.spec.key(), d.corner, m.name, m.served ? "served in part" : "not served", m.why);
  s += "| gate instance | points | worst | at | median | result | not-yet-met row |\n|---|---|---|---|---|---|---|\n";
  for (auto& f : m.gates) {
    bool row = false;
    for (auto& n : listed) row |= n.id == f.id;
    s += fmt::format("| {} | {} | {} | {} | {} | {} | {} |\n", f.id, f.n, srvPct(f.worst), f.message.empty() ? f.where : f.message,
                     srvPctAbs(f.median), f.pass ? "passed" : "missed",
                     row ? "listed (tests/not_yet_met.tsv)" : f.pass ? "-" : "not listed: obtra devices exits 1");
  }
  if (!m.ends.empty()) {
    s += "\nThe fitted ends (off-grid biases; not gated: they extend the served temperature range when they pass):\n\n"
         "| T (C) | points | worst | at | median | counted |\n|---|---|---|---|---|---|\n";
    for (auto& e : m.ends)
      s += fmt::format("| {:g} | {} | {} | {} | {} | {} |\n", e.temp_c, e.n, e.n ? srvPct(e.worst) : "-",
                       e.n ? e.where : "no point", e.n ? srvPctAbs(e.median) : "-", e.counted ? "yes" : "no");
  }
  if (!m.served) {
    if (m.name == kLutName)
      s += "\nThe LUT file is not written (a file of an earlier run is removed); `obtra predict device --lut` refuses it.\n";
    else if (d.sub.served || d.strong.served)
      s += "\nThe .fit.json stays for the other law, which is served: both laws' domains are stated from the alpha-power "
           "law's threshold. `obtra predict device` refuses this law.\n";
    else
      s += "\nNeither law is served: the .fit.json is not written (a file of an earlier run is removed).\n";
  }
  return s;
}

void writeServedDevice(const std::string& dir, ServedDomain& d, const std::string& lut_text, const std::string& fit_text,
                       const std::vector<NotYetMet>& listed) {
  auto removeStale = [](const std::string& path) {
    std::error_code ec;
    std::filesystem::remove(path, ec);
    if (ec) throw Error("cannot remove " + path + ": " + ec.message());
  };
  const std::string base = dir + "/" + d.spec.key() + "_" + d.corner;
  if (d.lut.served) {
    writeFileAtomic(base + ".lut", lut_text);
    d.lut.file_hash = hash64Hex(lut_text);
  } else {
    removeStale(base + ".lut");
  }
  if (d.sub.served || d.strong.served) {
    writeFileAtomic(base + ".fit.json", fit_text);
    for (ServedModel* m : {&d.sub, &d.strong})
      if (m->served) m->file_hash = hash64Hex(fit_text);
  } else {
    removeStale(base + ".fit.json");
  }
  for (const ServedModel* m : {&d.sub, &d.strong, &d.lut}) {
    std::string note = rejectedNotePath(dir, d.spec, d.corner, m->name);
    if (m->note.empty()) removeStale(note);
    else writeFileAtomic(note, rejectedNote(d, *m, listed));
  }
  writeFileAtomic(servedPath(dir, d.spec, d.corner), d.toJson());
}

}  // namespace obtra
