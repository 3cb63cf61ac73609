#include "dev/lut.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <sstream>
#include <utility>

#include "util/fs.hh"

namespace obtra {

namespace {
constexpr double kAsinhScale_a = 1e-18;  // log-like above ~10 aA; linear (and signed) below
// v2 adds the source current at Vds = 0 per (temp_c, vsb) ("# vds0" rows); v1 tables lack it.
const char* kMagic = "# obtra device LUT v2";
const char* kLutMagicV1 = "# obtra device LUT v1";
// The last line: a table cut short anywhere, even inside its last number, reads as malformed.
const char* kLutEnd = "# end of table";

std::string axisLine(const char* name, const std::vector<double>& v) {
  std::string s = fmt::format("# axis {} {}", name, v.size());
  for (double x : v) s += fmt::format(" {:.17g}", x);
  return s + "\n";
}

// A row label (printed with 6 significant digits) against its axis value (printed with 17).
bool labelMatches(double label, double node) {
  return std::fabs(label - node) <= 1e-5 * std::max(std::fabs(node), 1e-3);
}

// Lagrange weights of the (up to) four nodes nearest x: cubic inside, shifted windows at the ends,
// lower order on short axes.
struct Stencil {
  size_t first = 0;
  int n = 1;
  double w[4] = {1, 0, 0, 0};
};
Stencil stencil(const std::vector<double>& ax, double x) {
  Stencil s;
  s.n = static_cast<int>(std::min<size_t>(4, ax.size()));
  size_t k = 0;
  double dir = ax.size() > 1 && ax[1] < ax[0] ? -1 : 1;  // works on falling axes too (1/T)
  while (k + 2 < ax.size() && (x - ax[k + 1]) * dir > 0) ++k;
  long first = static_cast<long>(k) - (s.n == 4 ? 1 : 0);
  first = std::max(0L, std::min(first, static_cast<long>(ax.size()) - s.n));
  s.first = static_cast<size_t>(first);
  for (int i = 0; i < s.n; ++i) {
    double w = 1;
    for (int j = 0; j < s.n; ++j)
      if (j != i) w *= (x - ax[s.first + j]) / (ax[s.first + i] - ax[s.first + j]);
    s.w[i] = w;
  }
  return s;
}
}  // namespace

DeviceLut DeviceLut::fromData(const DeviceData& d) {
  return DeviceLut{d.spec, d.corner, d.model_lib, d.ngspice_version, d.gmin, d.grid, d.i_channel, d.i_source_vds0};
}

std::string DeviceLut::text() const {
  std::string s = std::string(kMagic) + "\n";
  s += "# device sky130_fd_pr__" + spec.model + "\n";
  s += fmt::format("# w_um {:g}\n# l_um {:g}\n", spec.w_um, spec.l_um);
  if (!spec.note.empty()) s += "# note " + spec.note + "\n";
  s += "# corner " + corner + "\n# model_lib " + model_lib + "\n# ngspice " + ngspice_version + "\n";
  s += fmt::format("# gmin_s {:g}\n", gmin);
  s += "# units temp_c C, vsb vds vgs V (magnitudes, the device's own polarity), current A\n";
  s += "# current: channel current at the source terminal, positive in normal conduction\n";
  s += axisLine("temp_c", grid.temps_c) + axisLine("vsb", grid.vsb) + axisLine("vds", grid.vds) +
       axisLine("vgs", grid.vgs);
  s += "# source current at Vds = 0, Vgs = 0 (no channel current: the source junction and gmin), one row per\n"
       "# temp_c: '# vds0 temp_c' then the current at each vsb; the interpolation runs on the current minus it\n";
  for (size_t it = 0; it < grid.temps_c.size(); ++it) {
    s += fmt::format("# vds0 {:g}", grid.temps_c[it]);
    for (size_t ib = 0; ib < grid.vsb.size(); ++ib)
      s += fmt::format(" {:.6e}", i_source_vds0.empty() ? 0.0 : i_source_vds0.at(it * grid.vsb.size() + ib));
    s += "\n";
  }
  s += "# rows: temp_c vsb vds, then the current at each vgs\n";
  size_t k = 0;
  for (double t : grid.temps_c)
    for (double b : grid.vsb)
      for (double d : grid.vds) {
        s += fmt::format("{:g} {:g} {:g}", t, b, d);
        for (size_t g = 0; g < grid.vgs.size(); ++g) s += fmt::format(" {:.6e}", i_channel[k++]);
        s += "\n";
      }
  return s + kLutEnd + "\n";
}

DeviceLut DeviceLut::parse(const std::string& text, const std::string& origin) {
  std::istringstream in(text);
  std::string line;
  auto bad = [&](const std::string& why) { return Error("malformed device LUT " + origin + ": " + why); };
  if (!std::getline(in, line)) throw bad("empty");
  if (line == kLutMagicV1)
    throw bad("a v1 table, without the source current at Vds = 0 that the interpolation needs: re-run obtra devices");
  if (line != kMagic) throw bad("missing '" + std::string(kMagic) + "' header");
  DeviceLut L;
  std::vector<double> rows;
  std::vector<std::pair<double, std::vector<double>>> vds0;
  bool ended = false;
  while (std::getline(in, line)) {
    if (line.empty()) continue;
    if (ended) throw bad("text after '" + std::string(kLutEnd) + "'");
    if (line == kLutEnd) {
      ended = true;
      continue;
    }
    std::istringstream ls(line);
    if (line[0] == '#') {
      std::string hash, key;
      ls >> hash >> key;
      std::string rest;
      std::getline(ls, rest);
      if (!rest.empty() && rest[0] == ' ') rest.erase(0, 1);
      auto num = [&]() {
        std::istringstream ns(rest);
        double v;
        if (!(ns >> v) || !(ns >> std::ws).eof() || !std::isfinite(v)) throw bad("'" + key + "' is not a number: '" + rest + "'");
        return v;
      };
      if (key == "device") L.spec.model = rest.substr(rest.rfind("__") == std::string::npos ? 0 : rest.rfind("__") + 2);
      else if (key == "w_um") L.spec.w_um = num();
      else if (key == "l_um") L.spec.l_um = num();
      else if (key == "note") L.spec.note = rest;
      else if (key == "corner") L.corner = rest;
      else if (key == "model_lib") L.model_lib = rest;
      else if (key == "ngspice") L.ngspice_version = rest;
      else if (key == "gmin_s") L.gmin = num();
      else if (key == "axis") {
        std::istringstream as(rest);
        std::string name;
        size_t n;
        if (!(as >> name >> n) || n < 1 || n > 100000) throw bad("bad axis line");
        std::vector<double> v(n);
        for (auto& x : v)
          if (!(as >> x)) throw bad("axis " + name + " shorter than its count");
        for (size_t k = 0; k < n; ++k)
          if (!std::isfinite(v[k]) || (k > 0 && !(v[k] > v[k - 1]))) throw bad("axis " + name + " not rising");
        if (name == "temp_c") L.grid.temps_c = v;
        else if (name == "vsb") L.grid.vsb = v;
        else if (name == "vds") L.grid.vds = v;
        else if (name == "vgs") L.grid.vgs = v;
        else throw bad("unknown axis " + name);
      } else if (key == "vds0") {
        std::istringstream as(rest);
        double t, x;
        if (!(as >> t)) throw bad("bad vds0 line");
        std::vector<double> v;
        while (as >> x) v.push_back(x);
        if (!as.eof()) throw bad(fmt::format("vds0 row at {:g} C: not a number", t));
        vds0.push_back({t, v});
      }
      continue;
    }
    double t, b, d, x;
    if (!(ls >> t >> b >> d)) throw bad("bad data row '" + line.substr(0, 40) + "'");
    const SweepGrid& g = L.grid;
    if (g.vgs.empty() || g.vds.empty() || g.vsb.empty() || g.temps_c.empty())
      throw bad("a data row before the four axis lines");
    // Rows in the writer's order (temp_c, then vsb, then vds), labelled with their grid values.
    const size_t r = rows.size() / g.vgs.size();
    const size_t nbd = g.vsb.size() * g.vds.size();
    if (r >= g.temps_c.size() * nbd) throw bad("more data rows than the axes hold");
    const double want[3] = {g.temps_c[r / nbd], g.vsb[r / g.vds.size() % g.vsb.size()], g.vds[r % g.vds.size()]};
    const double got[3] = {t, b, d};
    for (int k = 0; k < 3; ++k)
      if (!labelMatches(got[k], want[k]))
        throw bad(fmt::format("data row {} is labelled '{:g} {:g} {:g}', expected '{:g} {:g} {:g}'", r + 1, t, b, d,
                              want[0], want[1], want[2]));
    size_t n = 0;
    while (ls >> x) rows.push_back(x), ++n;
    if (!ls.eof()) throw bad(fmt::format("row '{} {} {}': not a number after {} values", t, b, d, n));
    if (n != L.grid.vgs.size()) throw bad(fmt::format("row '{} {} {}' has {} values, expected {}", t, b, d, n, L.grid.vgs.size()));
  }
  if (!ended) throw bad("no '" + std::string(kLutEnd) + "' line: cut short");
  if (L.spec.model.empty() || L.grid.vgs.empty() || L.grid.vds.empty() || L.grid.vsb.empty() || L.grid.temps_c.empty())
    throw bad("header incomplete");
  if (rows.size() != L.grid.size()) throw bad(fmt::format("{} values, expected {}", rows.size(), L.grid.size()));
  if (vds0.size() != L.grid.temps_c.size())
    throw bad(fmt::format("{} vds0 rows, expected one per temperature ({})", vds0.size(), L.grid.temps_c.size()));
  for (size_t it = 0; it < vds0.size(); ++it) {
    if (!labelMatches(vds0[it].first, L.grid.temps_c[it]))
      throw bad(fmt::format("vds0 row {} is at {:g} C, expected {:g} C", it, vds0[it].first, L.grid.temps_c[it]));
    if (vds0[it].second.size() != L.grid.vsb.size())
      throw bad(fmt::format("vds0 row at {:g} C has {} values, expected {}", vds0[it].first, vds0[it].second.size(),
                            L.grid.vsb.size()));
    L.i_source_vds0.insert(L.i_source_vds0.end(), vds0[it].second.begin(), vds0[it].second.end());
  }
  for (double x : rows)
    if (!std::isfinite(x)) throw bad("a current that is not finite");
  for (double x : L.i_source_vds0)
    if (!std::isfinite(x)) throw bad("a vds0 current that is not finite");
  L.i_channel = std::move(rows);
  return L;
}

double DeviceLut::current(double temp_c, double vgs, double vds, double vsb) const {
  // Temperature enters the current mostly as exp(-E/kT): interpolate in 1/T.
  std::vector<double> inv_t;
  for (double t : grid.temps_c) inv_t.push_back(1 / toKelvin(t));
  Stencil st = stencil(inv_t, 1 / toKelvin(temp_c));
  // inv_t falls as T rises; the stencil only needs the nodes, not their order.
  Stencil sb = stencil(grid.vsb, vsb), sd = stencil(grid.vds, vds), sg = stencil(grid.vgs, vgs);
  const size_t nb = grid.vsb.size(), nd = grid.vds.size(), ng = grid.vgs.size();
  const bool offset = !i_source_vds0.empty();
  double acc = 0, off = 0;
  for (int a = 0; a < st.n; ++a)
    for (int b = 0; b < sb.n; ++b) {
      // The source current at Vds = 0 (negative: a reverse junction current) taken out, the
      // remainder is the channel current, >= 0 within rounding at every stored node.
      const double i0 = offset ? i_source_vds0.at((st.first + a) * nb + sb.first + b) : 0;
      off += st.w[a] * sb.w[b] * i0;
      for (int c = 0; c < sd.n; ++c)
        for (int e = 0; e < sg.n; ++e) {
          double w = st.w[a] * sb.w[b] * sd.w[c] * sg.w[e];
          size_t i = (((st.first + a) * nb + sb.first + b) * nd + sd.first + c) * ng + sg.first + e;
          acc += w * std::asinh((i_channel.at(i) - i0) / kAsinhScale_a);
        }
    }
  return kAsinhScale_a * std::sinh(acc) + off;
}

}  // namespace obtra
