#include "dev/analysis.hh"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <random>
#include <stdexcept>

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

DeviceFit::Region DeviceFit::region(double t, double vgs, double vds, double vsb, double i) const {
  if (isStrongInversion(sub, t, vgs, vds, vsb)) return Region::strong;
  if (i <= kFloorFactor * floorAt(floor, t)) return Region::below_floor;
  if (i < kSubthresholdTop * sub.i0(toKelvin(t))) return Region::subthreshold;
  return Region::moderate;
}

double DeviceFit::modelCurrent(Region r, double t, double vgs, double vds, double vsb) const {
  return r == Region::strong ? strong.current(t, vgs, vds, vsb) : sub.current(t, vgs, vds, vsb);
}

DeviceFit fitDevice(const DeviceData& d) {
  DeviceFit f;
  f.spec = d.spec;
  f.corner = d.corner;
  f.floor = deviceFloor(d);
  std::vector<double> fl;
  for (auto& x : f.floor) fl.push_back(x.floor_a);
  f.sub = fitSubthreshold(d, fl, &f.sub_report);
  f.strong = fitAlphaPower(d, f.sub, &f.strong_report);
  return f;
}

static json polyJson(const Poly& p) { return json{{"x0", p.x0}, {"c", p.c}}; }
static Poly polyFrom(const json& j) { return Poly{j.at("x0").get<double>(), j.at("c").get<std::vector<double>>()}; }

std::string DeviceFit::toJson() const {
  json j;
  j["device"] = spec.model;
  j["w_um"] = spec.w_um;
  j["l_um"] = spec.l_um;
  j["note"] = spec.note;
  j["corner"] = corner;
  j["subthreshold"] = {{"form", "I0(T)*(1-exp(-Vds/vT))*exp((Vgs-Vth(T)+lambda*Vds-gamma*Vsb)/(n*vT)); "
                                "polynomials in T[K]-x0"},
                       {"i0_per_square_a", kI0PerSquare_a},
                       {"vth_v", polyJson(sub.vth_v)},
                       {"n", polyJson(sub.n)},
                       {"lambda", polyJson(sub.lambda)},
                       {"gamma", polyJson(sub.gamma)}};
  double p[AlphaPowerModel::kParams];
  strong.get(p);
  j["alpha_power"] = {{"form", "see fit/alpha_power.hh"},
                      {"params", std::vector<double>(p, p + AlphaPowerModel::kParams)}};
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
    auto p = j.at("alpha_power").at("params").get<std::vector<double>>();
    if (p.size() != AlphaPowerModel::kParams) throw std::runtime_error("alpha_power params: wrong count");
    f.strong.set(p.data());
    for (auto& x : j.at("floor")) f.floor.push_back({x[0], x[1], x[2], x[3]});
    return f;
  });
}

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

const std::vector<double>& heldOutTemps() {
  static const std::vector<double> kTemps = {-13, 38, 71, 104};
  return kTemps;
}

std::vector<Bias> heldOutBiases(const SweepGrid& g, int per_temp, unsigned seed) {
  std::mt19937 rng(seed);
  auto offGrid = [&](const std::vector<double>& ax, double lo, double hi) {
    std::uniform_real_distribution<double> u(lo, hi);
    for (;;) {
      double x = u(rng);
      bool near = false;
      for (double v : ax) near |= std::fabs(x - v) < 0.004;
      if (!near) return std::round(x * 1e4) / 1e4;
    }
  };
  std::vector<Bias> out;
  for (double t : heldOutTemps())
    for (int k = 0; k < per_temp; ++k) {
      Bias b;
      b.temp_c = t;
      b.vgs = offGrid(g.vgs, g.vgs.front(), g.vgs.back());
      b.vds = offGrid(g.vds, g.vds.front(), g.vds.back());
      b.vsb = offGrid(g.vsb, g.vsb.front(), g.vsb.back());
      out.push_back(b);
    }
  return out;
}

ReplayResult replay(const DeviceFit& fit, const DeviceLut& lut, const std::vector<Bias>& biases,
                    const std::vector<BiasCurrents>& direct) {
  std::map<std::pair<std::string, std::string>, std::vector<ErrorSample>> groups;
  for (size_t k = 0; k < biases.size(); ++k) {
    const Bias& b = biases[k];
    double i = direct[k].i_channel;
    auto r = fit.region(b.temp_c, b.vgs, b.vds, b.vsb, i);
    std::string where = fmt::format("{:g} C, Vgs {:.3f}, Vds {:.3f}, Vsb {:.3f} V", b.temp_c, b.vgs, b.vds, b.vsb);
    if (r == DeviceFit::Region::below_floor) continue;
    if (r != DeviceFit::Region::moderate) {
      std::string law = r == DeviceFit::Region::strong ? "alpha-power law" : "subthreshold law";
      groups[{law, regionName(r)}].push_back({fit.modelCurrent(r, b.temp_c, b.vgs, b.vds, b.vsb), i, where});
    }
    groups[{"LUT", regionName(r)}].push_back({lut.current(b.temp_c, b.vgs, b.vds, b.vsb), i, where});
  }
  ReplayResult out;
  out.points = static_cast<int>(biases.size());
  for (auto& [key, s] : groups) out.rows.push_back({key.first, key.second, summarize(s), s});
  return out;
}

DeviceRun runDevices(Runner& runner, const Pdk& pdk, const std::vector<DeviceSpec>& specs, const std::string& corner,
                     const SweepGrid& grid, int held_out_per_temp) {
  DeviceRun out;
  out.grid = grid, out.specs = specs;
  std::string version = Runner::ngspiceVersion();
  std::vector<Batch> sweeps;
  for (auto& d : specs) sweeps.push_back(sweepBatch(pdk, d, corner, grid));
  std::vector<const Batch*> ptrs;
  for (auto& b : sweeps) ptrs.push_back(&b);
  auto res = runner.runAll(ptrs);
  std::vector<Batch> direct;
  for (size_t k = 0; k < specs.size(); ++k) {
    out.data.push_back(sweepResults(pdk, specs[k], corner, grid, sweeps[k], res[k], version));
    out.fits.push_back(fitDevice(out.data.back()));
    out.luts.push_back(DeviceLut::fromData(out.data.back()));
    out.biases.push_back(heldOutBiases(grid, held_out_per_temp, 1000 + static_cast<unsigned>(k)));
    direct.push_back(biasBatch(pdk, specs[k], corner, out.biases.back()));
  }
  ptrs.clear();
  for (auto& b : direct) ptrs.push_back(&b);
  auto dres = runner.runAll(ptrs);
  for (size_t k = 0; k < specs.size(); ++k) {
    out.direct.push_back(biasResults(specs[k], dres[k]));
    out.replays.push_back(replay(out.fits[k], out.luts[k], out.biases[k], out.direct[k]));
  }
  return out;
}

}  // namespace obtra
