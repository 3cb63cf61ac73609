#include "fit/subthreshold.hh"

#include <Eigen/Dense>
#include <fmt/format.h>

#include <array>

#include <cmath>

#include "util/fs.hh"

namespace obtra {

double SubthresholdModel::i0(double temp_k) const {
  return kI0PerSquare_a * (w_um / l_um) * std::pow(temp_k / kTref_k, 2);
}

double SubthresholdModel::vth(double temp_c) const { return vth_v(toKelvin(temp_c)); }

double SubthresholdModel::current(double temp_c, double vgs, double vds, double vsb) const {
  double tk = toKelvin(temp_c), vt = thermalVoltage(tk);
  double x = (vgs - vth_v(tk) + lambda(tk) * vds - gamma(tk) * vsb) / (n(tk) * vt);
  return i0(tk) * (1 - std::exp(-vds / vt)) * std::exp(x);
}

SubthresholdModel fitSubthreshold(const DeviceData& d, const std::vector<double>& floor_a, SubthresholdFitReport* rep) {
  const SweepGrid& g = d.grid;
  SubthresholdModel m;
  m.w_um = d.spec.w_um, m.l_um = d.spec.l_um;
  std::vector<double> tk_list, vth_list, n_list, lam_list, gam_list;
  for (size_t it = 0; it < g.temps_c.size(); ++it) {
    double tk = toKelvin(g.temps_c[it]), vt = thermalVoltage(tk);
    double i0 = m.i0(tk);
    // Per temperature, linear in the unknowns: y = a + b*Vgs + c*Vds + e*Vsb.
    std::vector<std::array<double, 5>> rows;
    for (size_t ib = 0; ib < g.vsb.size(); ++ib)
      for (size_t id = 0; id < g.vds.size(); ++id)
        for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
          double i = d.i_channel[d.index(it, ib, id, ig)];
          if (!(i > kFloorFactor * floor_a[it] && i < kSubthresholdTop * i0)) continue;
          double y = std::log(i / i0) - std::log1p(-std::exp(-g.vds[id] / vt));
          rows.push_back({y, 1.0, g.vgs[ig], g.vds[id], g.vsb[ib]});
        }
    if (rows.size() < 8)
      throw Error(fmt::format("{}: only {} subthreshold points at {} C, too few to fit", d.spec.key(), rows.size(),
                              g.temps_c[it]));
    Eigen::MatrixXd A(rows.size(), 4);
    Eigen::VectorXd y(rows.size());
    for (size_t k = 0; k < rows.size(); ++k) {
      y(k) = rows[k][0];
      for (int c = 0; c < 4; ++c) A(k, c) = rows[k][c + 1];
    }
    Eigen::VectorXd p = A.colPivHouseholderQr().solve(y);
    double b = p(1);
    double n = 1 / (b * vt), vth = -p(0) / b, lam = p(2) / b, gam = -p(3) / b;
    double rms = std::sqrt((A * p - y).squaredNorm() / rows.size());
    tk_list.push_back(tk), vth_list.push_back(vth), n_list.push_back(n), lam_list.push_back(lam),
        gam_list.push_back(gam);
    if (rep) rep->per_temp.push_back({g.temps_c[it], n, vth, lam, gam, rms, static_cast<int>(rows.size())});
  }
  double vth_rms = 0;
  int deg_vth = tk_list.size() >= 4 ? 2 : static_cast<int>(tk_list.size()) - 1;
  int deg_lin = tk_list.size() >= 2 ? 1 : 0;
  m.vth_v = fitPoly(tk_list, vth_list, deg_vth, kTref_k, &vth_rms);
  m.n = fitPoly(tk_list, n_list, deg_lin, kTref_k);
  m.lambda = fitPoly(tk_list, lam_list, deg_lin, kTref_k);
  m.gamma = fitPoly(tk_list, gam_list, deg_lin, kTref_k);
  if (rep) rep->vth_poly_rms_v = vth_rms;
  return m;
}

}  // namespace obtra
