#include "dev/analysis.hh"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <exception>
#include <limits>
#include <map>
#include <mutex>
#include <random>
#include <stdexcept>
#include <thread>

#include "spice/hash.hh"
#include "util/fs.hh"
#include "util/json_model.hh"

namespace obtra {
using nlohmann::json;

std::vector<FloorAtTemp> deviceFloor(const DeviceData& d) {
  const SweepGrid& g = d.grid;
  if (g.vgs.front() != 0) throw Error("floor needs Vgs = 0 on the sweep grid");
  std::vector<FloorAtTemp> out;
  for (size_t it = 0; it < g.temps_c.size(); ++it) {
    double fl = 0, ch = d.i_channel[d.index(it, 0, g.vds.size() - 1, 0)];
    for (size_t ib = 0; ib < g.vsb.size(); ++ib)
      for (size_t id = 0; id < g.vds.size(); ++id) fl = std::max(fl, std::fabs(d.i_body[d.index(it, ib, id, 0)]));
    out.push_back({g.temps_c[it], fl, d.gmin * (g.vds.back() + g.vsb.back()), ch});
  }
  return out;
}

double floorAt(const std::vector<FloorAtTemp>& f, double t) {
  if (f.size() == 1) return f[0].floor_a;
  size_t k = 0;
  while (k + 2 < f.size() && t > f[k + 1].temp_c) ++k;
  double u = (t - f[k].temp_c) / (f[k + 1].temp_c - f[k].temp_c);
  double a = std::log(std::max(f[k].floor_a, 1e-30)), b = std::log(std::max(f[k + 1].floor_a, 1e-30));
  return std::exp(a + u * (b - a));
}

std::string regionName(DeviceFit::Region r) {
  switch (r) {
    case DeviceFit::Region::strong: return "strong inversion";
    case DeviceFit::Region::subthreshold: return "subthreshold";
    case DeviceFit::Region::moderate: return "moderate inversion";
    case DeviceFit::Region::below_floor: return "below floor";
  }
  return "?";
}

const std::vector<double>& subMarginLadder() {
  static const std::vector<double> k = {4, 5, 6, 7, 8, 10, 12};
  return k;
}
const std::vector<double>& strongDeltaLadder() {
  static const std::vector<double> k = {0.10, 0.15, 0.20, 0.25, 0.30, 0.40, 0.50};
  return k;
}

double DeviceFit::subTop(double t, double vds, double vsb) const {
  return vthDomain(t, vds, vsb) - domains.sub_margin_nvt * sub.slope(t, vds, vsb) * thermalVoltage(toKelvin(t));
}

double DeviceFit::strongBottom(double t, double vds, double vsb) const {
  return vthDomain(t, vds, vsb) + domains.strong_delta_v;
}

DeviceFit::Region DeviceFit::region(double t, double vgs, double vds, double vsb, double i_measured) const {
  if (vgs >= strongBottom(t, vds, vsb)) return Region::strong;
  if (vgs > subTop(t, vds, vsb)) return Region::moderate;
  bool law_above = std::fabs(sub.current(t, vgs, vds, vsb)) >= domains.floor_bound_a;
  bool meas_above = std::isfinite(i_measured) && std::fabs(i_measured) >= domains.floor_bound_a;
  return law_above || meas_above ? Region::subthreshold : Region::below_floor;
}

double DeviceFit::modelCurrent(Region r, double t, double vgs, double vds, double vsb) const {
  return r == Region::strong ? strong.current(t, vgs, vds, vsb) : sub.current(t, vgs, vds, vsb);
}

double DeviceFit::bareCurrent(Region r, double t, double vgs, double vds, double vsb) const {
  return r == Region::strong ? bare_strong.current(t, vgs, vds, vsb) : bare_sub.current(t, vgs, vds, vsb);
}

namespace {

std::string biasWhere(double t, double vgs, double vds, double vsb) {
  return fmt::format("{:g} C, Vgs {:.3f}, Vds {:.3f}, Vsb {:.3f} V", t, vgs, vds, vsb);
}

// The fitted grid points at the grid's interior temperatures (the ends are reported apart, as the
// held-out replay at -40 and 125 C), each with what the domain rungs need.
struct GridPoint {
  double t, vgs, vds, vsb, i, vth_cc, nvt, sub, strong;
};
std::vector<GridPoint> interiorGrid(const DeviceData& d, const DeviceFit& f) {
  const SweepGrid& g = d.grid;
  std::vector<GridPoint> out;
  for (size_t it = 1; it + 1 < g.temps_c.size(); ++it)
    for (size_t ib = 0; ib < g.vsb.size(); ++ib)
      for (size_t id = 0; id < g.vds.size(); ++id) {
        double t = g.temps_c[it], vds = g.vds[id], vsb = g.vsb[ib];
        double vcc = f.vthDomain(t, vds, vsb), nvt = f.sub.slope(t, vds, vsb) * thermalVoltage(toKelvin(t));
        for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
          double vgs = g.vgs[ig];
          out.push_back({t, vgs, vds, vsb, d.i_channel[d.index(it, ib, id, ig)], vcc, nvt,
                         f.sub.current(t, vgs, vds, vsb), f.strong.current(t, vgs, vds, vsb)});
        }
      }
  return out;
}

// The law's errors over the grid points of one domain rung.
template <class InDomain>
DomainTry measureRung(const std::vector<GridPoint>& pts, double margin, InDomain in, bool strong) {
  std::vector<ErrorSample> s;
  for (auto& p : pts)
    if (in(p)) s.push_back({strong ? p.strong : p.sub, p.i, biasWhere(p.t, p.vgs, p.vds, p.vsb)});
  ErrorStats st = summarize(s);
  return {margin, st.n, st.median_abs, st.worst_signed, st.worst_where};
}

}  // namespace

namespace {

DeviceFit fitDeviceOnce(const DeviceData& d) {
  auto t0 = std::chrono::steady_clock::now();
  DeviceFit f;
  f.spec = d.spec;
  f.corner = d.corner;
  f.floor = deviceFloor(d);
  std::vector<double> fl;
  for (auto& x : f.floor) fl.push_back(x.floor_a);
  f.bare_sub = fitSubthresholdBare(d, fl, &f.sub_report);
  f.bare_strong = fitAlphaPowerBare(d, f.bare_sub, &f.bare_strong_report);

  DeviceDomains& dom = f.domains;
  const SweepGrid& g = d.grid;
  dom.vds_min = g.vds.front(), dom.vds_max = g.vds.back(), dom.vsb_max = g.vsb.back();
  f.sub = fitSubthreshold(d, kSourceFloorFactor * kSourceFloorStart_a, &f.sub_report);
  dom.source_floor_a = f.sub.junction(25, dom.vsb_max);
  dom.floor_bound_a = kSourceFloorFactor * dom.source_floor_a;
  f.strong = fitAlphaPower(d, f.sub, &f.strong_report);

  // Domains: the smallest rung of each ladder whose fitted-grid worst is within kDomainFitWorst;
  // when none is, the rung with the smallest worst (the first of equals), and the domain is marked
  // as not met.
  auto choose = [](std::vector<DomainTry>& tries, bool& met, double& value, auto measure,
                   const std::vector<double>& ladder) {
    met = false;
    double best = HUGE_VAL;
    for (double rung : ladder) {
      tries.push_back(measure(rung));
      double w = std::fabs(tries.back().worst);
      if (w <= kDomainFitWorst) {
        met = true, value = rung;
        return;
      }
      if (w < best - 1e-12) best = w, value = rung;
    }
  };
  const std::vector<GridPoint> grid = interiorGrid(d, f);
  choose(dom.sub_tries, dom.sub_met, dom.sub_margin_nvt, [&](double m) {
    return measureRung(grid, m, [&](const GridPoint& p) {
      return p.vgs <= p.vth_cc - m * p.nvt &&
             (std::fabs(p.i) >= dom.floor_bound_a || std::fabs(p.sub) >= dom.floor_bound_a);
    }, false);
  }, subMarginLadder());
  choose(dom.strong_tries, dom.strong_met, dom.strong_delta_v, [&](double delta) {
    return measureRung(grid, delta, [&](const GridPoint& p) { return p.vgs >= p.vth_cc + delta; }, true);
  }, strongDeltaLadder());
  f.fit_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return f;
}

// What a fit depends on: the device, corner, gmin, grid and every current of the sweep.
std::string fitKey(const DeviceData& d) {
  std::string s = fmt::format("{} {} {:.17g}\n", d.spec.key(), d.corner, d.gmin);
  for (const auto* ax : {&d.grid.temps_c, &d.grid.vsb, &d.grid.vds, &d.grid.vgs}) {
    s += std::to_string(ax->size()) + ":";
    s.append(reinterpret_cast<const char*>(ax->data()), ax->size() * sizeof(double));
  }
  for (const auto* v : {&d.i_channel, &d.i_body}) s.append(reinterpret_cast<const char*>(v->data()), v->size() * sizeof(double));
  return hash128Hex(s);
}

}  // namespace

DeviceFit fitDevice(const DeviceData& d) {
  // A fit depends on its data alone (fixed starts, fixed iteration counts), so one process fits
  // each sweep once: `obtra check` fits the twin devices for the replay and again for each ring.
  static std::mutex mu;
  static std::map<std::string, DeviceFit> done;
  const std::string key = fitKey(d);
  {
    std::lock_guard<std::mutex> lock(mu);
    if (auto it = done.find(key); it != done.end()) return it->second;
  }
  DeviceFit f = fitDeviceOnce(d);
  std::lock_guard<std::mutex> lock(mu);
  return done.emplace(key, std::move(f)).first->second;
}

// ---------------------------------------------------------------------------------------------
// JSON

static json polyJson(const Poly& p) { return json{{"x0", p.x0}, {"c", p.c}}; }
static Poly polyFrom(const json& j) { return Poly{j.at("x0").get<double>(), j.at("c").get<std::vector<double>>()}; }

std::string DeviceFit::toJson() const {
  json j;
  j["device"] = spec.model;
  j["w_um"] = spec.w_um;
  j["l_um"] = spec.l_um;
  j["note"] = spec.note;
  j["corner"] = corner;
  json refs = json::object();
  for (int k = 0; k < kSubRefCount; ++k) {
    const LawParam& lp = subRefinements()[k];
    refs[lp.name] = {{"value", sub.ref[k]}, {"unit", lp.unit}, {"meaning", lp.meaning}};
  }
  j["subthreshold"] = {
      {"form",
       "I = I0(T)*(1-exp(-A*Vds/vT))*(1+theta*Vds/vT)^p*exp((Vgs-Vth(T,Vsb)+lambda*Vds*n/n(T))/(n*vT))"
       "/exp(k*softplus(s*(x-xc)/(k*n*vT))) - Isj*(1-exp(-Vsb/vT)) - gmin*Vsb; I0 = i0_per_square_a*W/L*(T/300.15 K)^2; "
       "Vth(T,Vsb) = vth_v(T) + gamma(T)*2*sqrt(phi)*(sqrt(phi+Vsb)-sqrt(phi)); n(T,Vsb,Vds) = n(T) + the n_* terms; "
       "polynomials in T[K]-x0; t = (T-300.15 K)/100 K (see src/fit/subthreshold.hh)"},
      {"i0_per_square_a", kI0PerSquare_a},
      {"vth_v", polyJson(sub.vth_v)},
      {"n", polyJson(sub.n)},
      {"lambda", polyJson(sub.lambda)},
      {"gamma", polyJson(sub.gamma)},
      {"refinements", refs},
      {"gmin_s", sub.gmin_s}};
  json ap = json::object();
  for (int k = 0; k < kApCount; ++k) {
    const LawParam& lp = apParams()[k];
    ap[lp.name] = {{"value", strong.p[k]}, {"unit", lp.unit}, {"meaning", lp.meaning}};
  }
  j["alpha_power"] = {{"form", "see src/fit/alpha_power.hh (refined alpha-power law)"}, {"params", ap}};
  double bp[BareAlphaPowerModel::kParams];
  bare_strong.get(bp);
  j["bare"] = {{"subthreshold", {{"vth_v", polyJson(bare_sub.vth_v)},
                                 {"n", polyJson(bare_sub.n)},
                                 {"lambda", polyJson(bare_sub.lambda)},
                                 {"gamma", polyJson(bare_sub.gamma)}}},
               {"alpha_power", std::vector<double>(bp, bp + BareAlphaPowerModel::kParams)}};
  j["domains"] = {{"sub_margin_nvt", domains.sub_margin_nvt},
                  {"strong_delta_v", domains.strong_delta_v},
                  {"source_floor_a", domains.source_floor_a},
                  {"floor_bound_a", domains.floor_bound_a},
                  {"vds_min", domains.vds_min},
                  {"vds_max", domains.vds_max},
                  {"vsb_max", domains.vsb_max},
                  {"sub_met", domains.sub_met},
                  {"strong_met", domains.strong_met},
                  {"rule",
                   "subthreshold: Vgs <= Vth(T,Vsb,Vds) - sub_margin_nvt*n*vT and |I| >= floor_bound_a; strong: Vgs >= "
                   "Vth + strong_delta_v; moderate between (the LUT); Vth: where the alpha-power law reaches "
                   "I0(T) = i0_per_square_a*W/L*(T/300.15 K)^2; Vds vds_min..vds_max, Vsb 0..vsb_max, -40..125 C"}};
  json fl = json::array();
  for (auto& x : floor) fl.push_back({x.temp_c, x.floor_a, x.gmin_share_a, x.channel_at_vgs0_a});
  j["floor"] = fl;
  return j.dump(1);
}

DeviceFit DeviceFit::fromJson(const std::string& text, const std::string& origin) {
  return readJsonModel(text, "device fit", origin, [&](const json& j) {
    DeviceFit f;
    f.spec = DeviceSpec{j.at("device"), j.at("w_um"), j.at("l_um"), j.value("note", "")};
    f.corner = j.at("corner");
    f.sub.w_um = f.spec.w_um, f.sub.l_um = f.spec.l_um;
    auto& s = j.at("subthreshold");
    f.sub.vth_v = polyFrom(s.at("vth_v"));
    f.sub.n = polyFrom(s.at("n"));
    f.sub.lambda = polyFrom(s.at("lambda"));
    f.sub.gamma = polyFrom(s.at("gamma"));
    f.sub.gmin_s = s.value("gmin_s", 0.0);
    if (s.contains("refinements"))
      for (int k = 0; k < kSubRefCount; ++k) {
        const char* name = subRefinements()[k].name;
        if (s.at("refinements").contains(name)) f.sub.ref[k] = s.at("refinements").at(name).at("value").get<double>();
      }
    auto& ap = j.at("alpha_power").at("params");
    if (!ap.is_object())
      throw std::runtime_error("alpha_power params: a fit of an earlier form (re-run obtra devices / obtra rings)");
    for (int k = 0; k < kApCount; ++k) f.strong.p[k] = ap.at(apParams()[k].name).at("value").get<double>();
    f.bare_sub.w_um = f.spec.w_um, f.bare_sub.l_um = f.spec.l_um;
    if (j.contains("bare")) {
      auto& b = j.at("bare");
      auto& bs = b.at("subthreshold");
      f.bare_sub.vth_v = polyFrom(bs.at("vth_v"));
      f.bare_sub.n = polyFrom(bs.at("n"));
      f.bare_sub.lambda = polyFrom(bs.at("lambda"));
      f.bare_sub.gamma = polyFrom(bs.at("gamma"));
      auto bp = b.at("alpha_power").get<std::vector<double>>();
      if (bp.size() != BareAlphaPowerModel::kParams) throw std::runtime_error("bare alpha_power: wrong count");
      f.bare_strong.set(bp.data());
    }
    if (j.contains("domains")) {
      auto& d = j.at("domains");
      f.domains.sub_margin_nvt = d.at("sub_margin_nvt");
      f.domains.strong_delta_v = d.at("strong_delta_v");
      f.domains.source_floor_a = d.at("source_floor_a");
      f.domains.floor_bound_a = d.at("floor_bound_a");
      f.domains.vds_min = d.value("vds_min", 0.05);
      f.domains.vds_max = d.value("vds_max", 1.8);
      f.domains.vsb_max = d.value("vsb_max", 0.6);
      f.domains.sub_met = d.value("sub_met", true);
      f.domains.strong_met = d.value("strong_met", true);
    }
    for (auto& x : j.at("floor")) f.floor.push_back({x[0], x[1], x[2], x[3]});
    return f;
  });
}

// ---------------------------------------------------------------------------------------------
// Taylor check and the true Vds slope

std::vector<TaylorRow> taylorCheck(const SubthresholdModel& m, const std::vector<double>& temps_c) {
  // d(x) = 1 - (1 + x) e^-x is the relative shortfall of 1 + x; solve d(x) = level by bisection.
  auto xAt = [](double level) {
    double lo = 0, hi = 10;
    for (int k = 0; k < 200; ++k) {
      double mid = 0.5 * (lo + hi);
      (1 - (1 + mid) * std::exp(-mid) < level ? lo : hi) = mid;
    }
    return lo;
  };
  const double x1 = xAt(0.01), x5 = xAt(0.05), x10 = xAt(0.10);
  std::vector<TaylorRow> out;
  for (double t : temps_c) {
    double tk = toKelvin(t), scale = m.n(tk) * thermalVoltage(tk) / std::fabs(m.lambda(tk));
    out.push_back({t, x1 * scale, x5 * scale, x10 * scale});
  }
  return out;
}

std::vector<SlopeRow> vdsSlope(const DeviceData& d, const DeviceFit& f, double temp_c, double vgs) {
  const SweepGrid& g = d.grid;
  size_t it = 0, ig = 0;
  for (size_t k = 0; k < g.temps_c.size(); ++k)
    if (std::fabs(g.temps_c[k] - temp_c) < std::fabs(g.temps_c[it] - temp_c)) it = k;
  for (size_t k = 0; k < g.vgs.size(); ++k)
    if (std::fabs(g.vgs[k] - vgs) < std::fabs(g.vgs[ig] - vgs)) ig = k;
  const double t = g.temps_c[it], v = g.vgs[ig];
  std::vector<SlopeRow> out;
  for (size_t id = 1; id + 1 < g.vds.size(); ++id) {
    const double lo = g.vds[id - 1], hi = g.vds[id + 1];
    double a = d.i_channel[d.index(it, 0, id - 1, ig)], b = d.i_channel[d.index(it, 0, id + 1, ig)];
    if (!(a > 0 && b > 0)) continue;
    // The laws on the same two nodes, so that the three columns are the same difference quotient.
    auto dln = [&](auto fn) { return (std::log(fn(hi)) - std::log(fn(lo))) / (hi - lo); };
    out.push_back({g.vds[id], (std::log(b) - std::log(a)) / (hi - lo),
                   dln([&](double y) { return f.bare_sub.current(t, v, y, 0); }),
                   dln([&](double y) { return f.sub.current(t, v, y, 0); })});
  }
  return out;
}

// ---------------------------------------------------------------------------------------------
// Held-out biases

const std::vector<double>& heldOutTemps() {
  static const std::vector<double> kTemps = {-13, 38, 71, 104};
  return kTemps;
}

std::vector<double> fittedEndTemps(const SweepGrid& g) { return {g.temps_c.front(), g.temps_c.back()}; }

namespace {

// A value in [lo, hi] at least 4 mV from every grid value of its axis, rounded to 0.1 mV; NaN when
// 1000 draws found none (a range narrower than the grid's exclusion zones).
double offGrid(std::mt19937& rng, const std::vector<double>& ax, double lo, double hi) {
  std::uniform_real_distribution<double> u(lo, hi);
  for (int attempt = 0; attempt < 1000; ++attempt) {
    double x = u(rng);
    bool near = false;
    for (double v : ax) near |= std::fabs(x - v) < 0.004;
    double r = std::round(x * 1e4) / 1e4;
    if (!near && r >= lo && r <= hi) return r;
  }
  return std::numeric_limits<double>::quiet_NaN();
}

// Draws forced into the first and the last interval of each axis, on top of the uniform draws
// (which alone left them to chance: a uniform Vgs draw lands in 1.775..1.8 V once in 72), from a
// stream of their own so that the uniform draws stay what they were. Fixed counts, fixed seeds.
constexpr int kDrawsPerEdge = 2;      // per temperature, axis (Vsb, Vds, Vgs) and end
constexpr int kDrawsPerTempEdge = 4;  // per end interval of the temperature axis, all axes uniform
constexpr int kDrawsHot = 4;          // T in the last interval, Vsb 0.2..0.3 V: uniform, and per region
constexpr unsigned kDrawEdgeStream = 0x0ED6E5u;

struct DrawRange {
  double lo, hi;
};
DrawRange drawFull(const std::vector<double>& ax) { return {ax.front(), ax.back()}; }
// end 0: the first interval, 1: the last.
DrawRange drawEnd(const std::vector<double>& ax, int end) {
  if (ax.size() < 2) return drawFull(ax);
  return end == 0 ? DrawRange{ax[0], ax[1]} : DrawRange{ax[ax.size() - 2], ax.back()};
}
// Vsb 0.2..0.3 V where the grid reaches it, else the grid's whole Vsb range. There (pfet_01v8_hvt
// W1 L0.18, Vgs 0.09 V) the stored source current changes sign between 25 and 50 C, and the v1
// table's interpolation was measured 16 to 33 % low at 104..120 C.
DrawRange drawHotVsb(const std::vector<double>& ax) {
  return ax.front() <= 0.2 && ax.back() >= 0.3 ? DrawRange{0.2, 0.3} : drawFull(ax);
}
// A temperature in (lo, hi) at least 2 C from both ends, rounded to 0.1 C (NaN if none).
double drawTempIn(std::mt19937& rng, DrawRange r) {
  if (!(r.hi - r.lo > 4.2)) return std::numeric_limits<double>::quiet_NaN();
  std::uniform_real_distribution<double> u(r.lo + 2, r.hi - 2);
  return std::round(u(rng) * 10) / 10;
}

Bias drawBias(std::mt19937& rng, const SweepGrid& g, double t, DrawRange vgs, DrawRange vds, DrawRange vsb) {
  Bias b;
  b.temp_c = t;
  b.vgs = offGrid(rng, g.vgs, vgs.lo, vgs.hi);
  b.vds = offGrid(rng, g.vds, vds.lo, vds.hi);
  b.vsb = offGrid(rng, g.vsb, vsb.lo, vsb.hi);
  return b;
}
// Forced draws in an interval narrower than offGrid's exclusion zones find no value: leave them out.
void drawKeepFinite(std::vector<Bias>& v, size_t from) {
  v.erase(std::remove_if(v.begin() + static_cast<long>(from), v.end(),
                         [](const Bias& b) {
                           return !std::isfinite(b.temp_c) || !std::isfinite(b.vgs) || !std::isfinite(b.vds) ||
                                  !std::isfinite(b.vsb);
                         }),
          v.end());
}

// The uniform draws at `temps`, then kDrawsPerEdge at each temperature for each end of each bias axis.
std::vector<Bias> drawWithEdges(const SweepGrid& g, const std::vector<double>& temps, int per_temp, unsigned seed) {
  std::mt19937 rng(seed);
  std::vector<Bias> out;
  for (double t : temps)
    for (int k = 0; k < per_temp; ++k)
      out.push_back(drawBias(rng, g, t, drawFull(g.vgs), drawFull(g.vds), drawFull(g.vsb)));
  const size_t uniform = out.size();
  std::mt19937 edge(seed ^ kDrawEdgeStream);
  for (double t : temps)
    for (int axis = 0; axis < 3; ++axis)
      for (int end = 0; end < 2; ++end)
        for (int k = 0; k < kDrawsPerEdge; ++k)
          out.push_back(drawBias(edge, g, t, axis == 2 ? drawEnd(g.vgs, end) : drawFull(g.vgs),
                                 axis == 1 ? drawEnd(g.vds, end) : drawFull(g.vds),
                                 axis == 0 ? drawEnd(g.vsb, end) : drawFull(g.vsb)));
  drawKeepFinite(out, uniform);
  return out;
}

}  // namespace

std::vector<Bias> offGridBiases(const SweepGrid& g, const std::vector<double>& temps, int per_temp, unsigned seed) {
  return drawWithEdges(g, temps, per_temp, seed);
}

std::vector<Bias> heldOutBiases(const SweepGrid& g, int per_temp, unsigned seed) {
  std::vector<Bias> out = drawWithEdges(g, heldOutTemps(), per_temp, seed);
  // The first and last temperature intervals (no held-out temperature lies in -40..-20 C): draws at
  // temperatures off the grid inside them, uniform and at each end of each bias axis; then the
  // last interval at Vsb 0.2..0.3 V.
  if (g.temps_c.size() < 2) return out;
  const size_t before = out.size();
  std::mt19937 rng((seed + 1) ^ kDrawEdgeStream);
  for (int tend = 0; tend < 2; ++tend) {
    const DrawRange tr = drawEnd(g.temps_c, tend);
    for (int k = 0; k < kDrawsPerTempEdge; ++k)
      out.push_back(drawBias(rng, g, drawTempIn(rng, tr), drawFull(g.vgs), drawFull(g.vds), drawFull(g.vsb)));
    for (int axis = 0; axis < 3; ++axis)
      for (int end = 0; end < 2; ++end)
        for (int k = 0; k < kDrawsPerEdge; ++k)
          out.push_back(drawBias(rng, g, drawTempIn(rng, tr), axis == 2 ? drawEnd(g.vgs, end) : drawFull(g.vgs),
                                 axis == 1 ? drawEnd(g.vds, end) : drawFull(g.vds),
                                 axis == 0 ? drawEnd(g.vsb, end) : drawFull(g.vsb)));
  }
  for (int k = 0; k < kDrawsHot; ++k)
    out.push_back(drawBias(rng, g, drawTempIn(rng, drawEnd(g.temps_c, 1)), drawFull(g.vgs), drawFull(g.vds),
                           drawHotVsb(g.vsb)));
  drawKeepFinite(out, before);
  return out;
}

std::vector<Bias> heldOutRegionBiases(const DeviceFit& fit, const SweepGrid& g, const std::vector<double>& temps,
                                      int per_region, unsigned seed) {
  // One draw in a region, Vds and Vsb within the given ranges and Vgs within the region's range
  // cut to `vgs`; false after 200 attempts found none.
  auto draw = [&](std::mt19937& rng, double t, int region, DrawRange vgs, DrawRange vds, DrawRange vsb, Bias& b) {
    for (int attempt = 0; attempt < 200; ++attempt) {
      b.temp_c = t;
      b.vds = offGrid(rng, g.vds, vds.lo, vds.hi);
      b.vsb = offGrid(rng, g.vsb, vsb.lo, vsb.hi);
      double lo = region == 0 ? g.vgs.front() : std::max(g.vgs.front(), fit.strongBottom(t, b.vds, b.vsb));
      double hi = region == 0 ? std::min(g.vgs.back(), fit.subTop(t, b.vds, b.vsb)) : g.vgs.back();
      lo = std::max(lo, vgs.lo), hi = std::min(hi, vgs.hi);
      if (!(hi > lo + 0.002)) continue;
      b.vgs = offGrid(rng, g.vgs, lo, hi);
      if (!std::isfinite(b.vgs)) continue;
      if (region == 0 && fit.region(t, b.vgs, b.vds, b.vsb) != DeviceFit::Region::subthreshold) continue;
      return true;
    }
    return false;
  };
  std::mt19937 rng(seed);
  std::vector<Bias> out;
  Bias b;
  for (double t : temps)
    for (int region = 0; region < 2; ++region)
      for (int k = 0; k < per_region; ++k)
        if (draw(rng, t, region, drawFull(g.vgs), drawFull(g.vds), drawFull(g.vsb), b)) out.push_back(b);
  // Each end of each bias axis in each region (where a region does not reach an end, e.g.
  // subthreshold and the last Vgs interval, 200 attempts find none and nothing is added); then, at
  // temperatures in the last interval, Vsb 0.2..0.3 V.
  std::mt19937 edge(seed ^ kDrawEdgeStream);
  for (double t : temps)
    for (int region = 0; region < 2; ++region) {
      for (int axis = 0; axis < 3; ++axis)
        for (int end = 0; end < 2; ++end)
          for (int k = 0; k < kDrawsPerEdge; ++k)
            if (draw(edge, t, region, axis == 2 ? drawEnd(g.vgs, end) : drawFull(g.vgs),
                     axis == 1 ? drawEnd(g.vds, end) : drawFull(g.vds),
                     axis == 0 ? drawEnd(g.vsb, end) : drawFull(g.vsb), b))
              out.push_back(b);
      if (g.temps_c.size() >= 2 && t >= g.temps_c[g.temps_c.size() - 2] && t <= g.temps_c.back())
        for (int k = 0; k < kDrawsHot; ++k)
          if (draw(edge, t, region, drawFull(g.vgs), drawFull(g.vds), drawHotVsb(g.vsb), b)) out.push_back(b);
    }
  return out;
}

// ---------------------------------------------------------------------------------------------
// Replay

ReplayResult replay(const DeviceFit& fit, const DeviceLut& lut, const std::vector<Bias>& biases,
                    const std::vector<BiasCurrents>& direct, size_t lut_points) {
  std::map<std::pair<std::string, std::string>, std::vector<ErrorSample>> groups, bare, lut_more;
  for (size_t k = 0; k < biases.size(); ++k) {
    const Bias& b = biases[k];
    double i = direct[k].i_channel;
    auto r = fit.region(b.temp_c, b.vgs, b.vds, b.vsb, i);
    std::string where = biasWhere(b.temp_c, b.vgs, b.vds, b.vsb);
    if (r == DeviceFit::Region::below_floor) continue;
    if (r != DeviceFit::Region::moderate) {
      std::string law = r == DeviceFit::Region::strong ? "alpha-power law" : "subthreshold law";
      groups[{law, regionName(r)}].push_back({fit.modelCurrent(r, b.temp_c, b.vgs, b.vds, b.vsb), i, where});
      bare[{"bare " + law, regionName(r)}].push_back({fit.bareCurrent(r, b.temp_c, b.vgs, b.vds, b.vsb), i, where});
    }
    // The LUT is claimed where the current is above kFloorFactor x the drain-side floor of that
    // temperature: below, source-junction current reverses the sign of the source current between
    // neighbouring Vsb nodes and the interpolation of asinh(I) has nothing to follow.
    if (std::fabs(i) > kFloorFactor * floorAt(fit.floor, b.temp_c))
      (k < lut_points ? groups : lut_more)[{"LUT", regionName(r)}].push_back(
          {lut.current(b.temp_c, b.vgs, b.vds, b.vsb), i, where});
  }
  ReplayResult out;
  out.points = static_cast<int>(biases.size());
  for (auto& [key, s] : groups) out.rows.push_back({key.first, key.second, summarize(s), s});
  for (auto& [key, s] : bare) out.bare_rows.push_back({key.first, key.second, summarize(s), s});
  for (auto& [key, s] : lut_more) out.lut_more_rows.push_back({key.first, key.second, summarize(s), s});
  return out;
}

DeviceRun runDevices(Runner& runner, const Pdk& pdk, const std::vector<DeviceSpec>& specs, const std::string& corner,
                     const SweepGrid& grid, int held_out_per_temp) {
  DeviceRun out;
  out.grid = grid, out.specs = specs;
  const size_t n = specs.size();
  std::string version = Runner::ngspiceVersion();
  std::vector<Batch> sweeps;
  for (auto& d : specs) sweeps.push_back(sweepBatch(pdk, d, corner, grid));
  std::vector<const Batch*> ptrs;
  for (auto& b : sweeps) ptrs.push_back(&b);
  auto res = runner.runAll(ptrs);
  for (size_t k = 0; k < n; ++k) out.data.push_back(sweepResults(pdk, specs[k], corner, grid, sweeps[k], res[k], version));

  // Fits: one device per thread, each fit on its own (the result does not depend on the threads).
  auto t0 = std::chrono::steady_clock::now();
  out.fits.resize(n), out.luts.resize(n);
  std::vector<std::exception_ptr> errors(n);
  std::atomic<size_t> next{0};
  auto worker = [&]() {
    for (size_t k; (k = next++) < n;) try {
        out.fits[k] = fitDevice(out.data[k]);
        // The table as written and read back: the replay judges the text that `obtra devices`
        // writes and `predict device --lut` reads, not the table in memory.
        out.luts[k] = DeviceLut::parse(DeviceLut::fromData(out.data[k]).text(), out.specs[k].key() + " LUT text");
      } catch (...) {
        errors[k] = std::current_exception();
      }
  };
  size_t threads = std::max<size_t>(1, std::min<size_t>(n, static_cast<size_t>(std::max(1, runner.options().jobs))));
  std::vector<std::thread> pool;
  for (size_t k = 1; k < threads; ++k) pool.emplace_back(worker);
  worker();
  for (auto& th : pool) th.join();
  for (auto& e : errors)
    if (e) std::rethrow_exception(e);
  out.fit_wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

  std::vector<Batch> direct;
  for (size_t k = 0; k < n; ++k) {
    const unsigned u = static_cast<unsigned>(k);
    auto b = heldOutBiases(grid, held_out_per_temp, 1000 + u);
    out.uniform_points.push_back(b.size());
    auto r = heldOutRegionBiases(out.fits[k], grid, heldOutTemps(), held_out_per_temp, 2000 + u);
    b.insert(b.end(), r.begin(), r.end());
    out.biases.push_back(b);
    auto e = offGridBiases(grid, fittedEndTemps(grid), held_out_per_temp, 3000 + u);
    out.end_uniform_points.push_back(e.size());
    auto er = heldOutRegionBiases(out.fits[k], grid, fittedEndTemps(grid), held_out_per_temp, 4000 + u);
    e.insert(e.end(), er.begin(), er.end());
    out.end_biases.push_back(e);
    direct.push_back(biasBatch(pdk, specs[k], corner, out.biases.back()));
    direct.push_back(biasBatch(pdk, specs[k], corner, out.end_biases.back()));
    direct.back().label += " (fitted end temperatures)";
  }
  ptrs.clear();
  for (auto& b : direct) ptrs.push_back(&b);
  auto dres = runner.runAll(ptrs);
  for (size_t k = 0; k < n; ++k) {
    out.direct.push_back(biasResults(specs[k], dres[2 * k]));
    out.end_direct.push_back(biasResults(specs[k], dres[2 * k + 1]));
    out.replays.push_back(replay(out.fits[k], out.luts[k], out.biases[k], out.direct[k], out.uniform_points[k]));
    out.ends.push_back(replay(out.fits[k], out.luts[k], out.end_biases[k], out.end_direct[k], out.end_uniform_points[k]));
  }
  return out;
}

}  // namespace obtra
