#include "dev/sweep.hh"

#include <fmt/format.h>

#include <cmath>

#include "util/fs.hh"

namespace obtra {

namespace {

std::vector<double> range(double a, double b, double step) {
  std::vector<double> v;
  for (int k = 0;; ++k) {
    double x = a + k * step;
    if (x > b + step * 1e-6) break;
    v.push_back(std::round(x * 1e6) / 1e6);
  }
  return v;
}


Batch deviceBatch(const Pdk& pdk, const DeviceSpec& d, const std::string& corner, const std::string& label) {
  if (!isModelCorner(corner)) throw Error("unknown corner '" + corner + "' (tt ss ff sf fs)");
  return Batch{label, Deck::fromTemplate("dc_fet.sp"),
               {{"model", d.model},
                {"w_um", spiceNum(d.w_um)},
                {"l_um", spiceNum(d.l_um)},
                {"corner", corner},
                {"polarity", d.pmos() ? "pmos" : "nmos"},
                {"model_lib", pdk.modelLib()},
                {"gmin", spiceNum(kDeviceGmin)}},
               {}};
}

}  // namespace

SweepGrid SweepGrid::standard() {
  SweepGrid g;
  g.temps_c = {-40, -20, 0, 25, 50, 75, 100, 125};
  g.vsb = range(0, 0.6, 0.1);
  g.vds = range(0.05, 1.8, 0.05);
  g.vgs = range(0, 1.8, 0.025);
  return g;
}

Batch sweepBatch(const Pdk& pdk, const DeviceSpec& d, const std::string& corner, const SweepGrid& grid) {
  auto uniformStep = [](const std::vector<double>& v, const char* name) {
    if (v.size() < 2) throw Error(std::string("sweep axis ") + name + " needs two or more values");
    double s = v[1] - v[0];
    for (size_t k = 1; k < v.size(); ++k)
      if (std::fabs(v[k] - v[k - 1] - s) > 1e-9) throw Error(std::string("sweep axis ") + name + " must be uniform");
    return s;
  };
  double sg = uniformStep(grid.vgs, "vgs"), sd = uniformStep(grid.vds, "vds");
  double pol = d.pmos() ? -1 : 1;
  Batch b = deviceBatch(pdk, d, corner, "sweep " + d.key() + " " + corner);
  Deck point = Deck::fromTemplate("dc_fet_sweep_point.sp");
  for (double t : grid.temps_c)
    for (double vsb : grid.vsb) {
      std::string id = fmt::format("t{}_vsb{}", spiceNum(t), spiceNum(vsb));
      b.points.push_back({id,
                          point.expand({{"point_id", id},
                                        {"temp_c", spiceNum(t)},
                                        {"vsb", spiceNum(vsb)},
                                        {"vb", spiceNum(-pol * vsb)},
                                        {"vg_start", spiceNum(pol * grid.vgs.front())},
                                        {"vg_stop", spiceNum(pol * grid.vgs.back())},
                                        {"vg_step", spiceNum(pol * sg)},
                                        {"vd_start", spiceNum(pol * grid.vds.front())},
                                        {"vd_stop", spiceNum(pol * grid.vds.back())},
                                        {"vd_step", spiceNum(pol * sd)}}),
                          {},
                          grid.vgs.size() * grid.vds.size()});
    }
  // The source current with no channel current (Vds = 0): the look-up table adds it back before
  // interpolating, so that the interpolated quantity keeps one sign (dev/lut.hh).
  Deck op = Deck::fromTemplate("op_fet_point.sp");
  for (double t : grid.temps_c)
    for (double vsb : grid.vsb) {
      std::string id = fmt::format("j_t{}_vsb{}", spiceNum(t), spiceNum(vsb));
      b.points.push_back({id,
                          op.expand({{"point_id", id},
                                     {"temp_c", spiceNum(t)},
                                     {"vgs", "0"},
                                     {"vds", "0"},
                                     {"vsb", spiceNum(vsb)},
                                     {"vg", "0"},
                                     {"vd", "0"},
                                     {"vb", spiceNum(-pol * vsb)}}),
                          {"i_s", "i_d", "i_b"}});
    }
  return b;
}

DeviceData sweepResults(const Pdk& pdk, const DeviceSpec& d, const std::string& corner, const SweepGrid& grid,
                        const Batch& b, const std::vector<PointResult>& res, const std::string& ngspice_version) {
  requireAllOk(res);
  double pol = d.pmos() ? -1 : 1;
  DeviceData out;
  out.spec = d;
  out.corner = corner;
  out.gmin = kDeviceGmin;
  out.model_lib = pdk.modelLib();
  out.ngspice_version = ngspice_version;
  out.grid = grid;
  size_t n = grid.size();
  out.i_channel.resize(n), out.i_drain.resize(n), out.i_body.resize(n);
  const size_t slices = grid.temps_c.size() * grid.vsb.size();
  if (res.size() != 2 * slices)
    throw Error(fmt::format("{}: {} results, expected {} (a sweep and a Vds = 0 point per temperature and Vsb)",
                            b.label, res.size(), 2 * slices));
  out.i_source_vds0.resize(slices);
  for (size_t k = 0; k < slices; ++k) out.i_source_vds0[k] = pol * res[slices + k].values.at("i_s");
  size_t p = 0;
  for (size_t it = 0; it < grid.temps_c.size(); ++it)
    for (size_t ib = 0; ib < grid.vsb.size(); ++ib, ++p) {
      const auto& rows = res[p].rows;
      for (size_t k = 0; k < rows.size(); ++k) {
        size_t id = k / grid.vgs.size(), ig = k % grid.vgs.size();
        const auto& r = rows[k];  // v-sweep, i(vs), i(vd), i(vb)
        if (r.size() != 4 || std::fabs(r[0] - pol * grid.vgs[ig]) > 1e-6)
          throw Error(fmt::format("{}: point {}: sweep row {} is not Vgs={} (deck order changed?)", b.label,
                                  b.points[p].id, k, grid.vgs[ig]));
        size_t i = out.index(it, ib, id, ig);
        // ngspice: a source's current is positive into its + node. Normal conduction of an nfet
        // flows from the source into vs (positive); of a pfet, out of it.
        out.i_channel[i] = pol * r[1];
        out.i_drain[i] = -pol * r[2];
        out.i_body[i] = pol * r[3];  // junction leakage and GIDL flow drain -> body: positive
      }
    }
  return out;
}

Batch biasBatch(const Pdk& pdk, const DeviceSpec& d, const std::string& corner, const std::vector<Bias>& biases) {
  double pol = d.pmos() ? -1 : 1;
  Batch b = deviceBatch(pdk, d, corner, "direct " + d.key() + " " + corner);
  Deck point = Deck::fromTemplate("op_fet_point.sp");
  for (size_t k = 0; k < biases.size(); ++k) {
    const Bias& x = biases[k];
    std::string id = fmt::format("b{}", k);
    b.points.push_back({id,
                        point.expand({{"point_id", id},
                                      {"temp_c", spiceNum(x.temp_c)},
                                      {"vgs", spiceNum(x.vgs)},
                                      {"vds", spiceNum(x.vds)},
                                      {"vsb", spiceNum(x.vsb)},
                                      {"vg", spiceNum(pol * x.vgs)},
                                      {"vd", spiceNum(pol * x.vds)},
                                      {"vb", spiceNum(-pol * x.vsb)}}),
                        {"i_s", "i_d", "i_b"}});
  }
  return b;
}

std::vector<BiasCurrents> biasResults(const DeviceSpec& d, const std::vector<PointResult>& res) {
  requireAllOk(res);
  double pol = d.pmos() ? -1 : 1;
  std::vector<BiasCurrents> out;
  for (auto& r : res) out.push_back({pol * r.values.at("i_s"), -pol * r.values.at("i_d"), pol * r.values.at("i_b")});
  return out;
}

}  // namespace obtra

namespace obtra {

DeviceData sweepDevice(Runner& runner, const Pdk& pdk, const DeviceSpec& d, const std::string& corner,
                       const SweepGrid& grid) {
  Batch b = sweepBatch(pdk, d, corner, grid);
  return sweepResults(pdk, d, corner, grid, b, runner.run(b), Runner::ngspiceVersion(runner.options().ngspice));
}

std::vector<BiasCurrents> measureBiases(Runner& runner, const Pdk& pdk, const DeviceSpec& d,
                                        const std::string& corner, const std::vector<Bias>& biases) {
  return biasResults(d, runner.run(biasBatch(pdk, d, corner, biases)));
}

}  // namespace obtra
