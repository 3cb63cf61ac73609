#include "dev/lut.hh"

#include <fmt/format.h>

#include <cmath>
#include <sstream>

#include "util/fs.hh"

namespace obtra {

namespace {
constexpr double kAsinhScale_a = 1e-18;  // log-like above ~10 aA; linear (and signed) below
const char* kMagic = "# obtra device LUT v1";

std::string axisLine(const char* name, const std::vector<double>& v) {
  std::string s = fmt::format("# axis {} {}", name, v.size());
  for (double x : v) s += fmt::format(" {:.17g}", x);
  return s + "\n";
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
  return DeviceLut{d.spec, d.corner, d.model_lib, d.ngspice_version, d.gmin, d.grid, d.i_channel};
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
  s += "# rows: temp_c vsb vds, then the current at each vgs\n";
  size_t k = 0;
  for (double t : grid.temps_c)
    for (double b : grid.vsb)
      for (double d : grid.vds) {
        s += fmt::format("{:g} {:g} {:g}", t, b, d);
        for (size_t g = 0; g < grid.vgs.size(); ++g) s += fmt::format(" {:.6e}", i_channel[k++]);
        s += "\n";
      }
  return s;
}

DeviceLut DeviceLut::parse(const std::string& text, const std::string& origin) {
  std::istringstream in(text);
  std::string line;
  auto bad = [&](const std::string& why) { return Error("malformed device LUT " + origin + ": " + why); };
  if (!std::getline(in, line) || line != kMagic) throw bad("missing '" + std::string(kMagic) + "' header");
  DeviceLut L;
  std::vector<double> rows;
  while (std::getline(in, line)) {
    if (line.empty()) continue;
    std::istringstream ls(line);
    if (line[0] == '#') {
      std::string hash, key;
      ls >> hash >> key;
      std::string rest;
      std::getline(ls, rest);
      if (!rest.empty() && rest[0] == ' ') rest.erase(0, 1);
      if (key == "device") L.spec.model = rest.substr(rest.rfind("__") == std::string::npos ? 0 : rest.rfind("__") + 2);
      else if (key == "w_um") L.spec.w_um = std::stod(rest);
      else if (key == "l_um") L.spec.l_um = std::stod(rest);
      else if (key == "note") L.spec.note = rest;
      else if (key == "corner") L.corner = rest;
      else if (key == "model_lib") L.model_lib = rest;
      else if (key == "ngspice") L.ngspice_version = rest;
      else if (key == "gmin_s") L.gmin = std::stod(rest);
      else if (key == "axis") {
        std::istringstream as(rest);
        std::string name;
        size_t n;
        if (!(as >> name >> n)) throw bad("bad axis line");
        std::vector<double> v(n);
        for (auto& x : v)
          if (!(as >> x)) throw bad("axis " + name + " shorter than its count");
        if (name == "temp_c") L.grid.temps_c = v;
        else if (name == "vsb") L.grid.vsb = v;
        else if (name == "vds") L.grid.vds = v;
        else if (name == "vgs") L.grid.vgs = v;
        else throw bad("unknown axis " + name);
      }
      continue;
    }
    double t, b, d, x;
    if (!(ls >> t >> b >> d)) throw bad("bad data row '" + line.substr(0, 40) + "'");
    size_t n = 0;
    while (ls >> x) rows.push_back(x), ++n;
    if (n != L.grid.vgs.size()) throw bad(fmt::format("row '{} {} {}' has {} values, expected {}", t, b, d, n, L.grid.vgs.size()));
  }
  if (L.spec.model.empty() || L.grid.vgs.empty() || L.grid.vds.empty() || L.grid.vsb.empty() || L.grid.temps_c.empty())
    throw bad("header incomplete");
  if (rows.size() != L.grid.size()) throw bad(fmt::format("{} values, expected {}", rows.size(), L.grid.size()));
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
  double acc = 0;
  for (int a = 0; a < st.n; ++a)
    for (int b = 0; b < sb.n; ++b)
      for (int c = 0; c < sd.n; ++c)
        for (int e = 0; e < sg.n; ++e) {
          double w = st.w[a] * sb.w[b] * sd.w[c] * sg.w[e];
          size_t i = (((st.first + a) * nb + sb.first + b) * nd + sd.first + c) * ng + sg.first + e;
          acc += w * std::asinh(i_channel.at(i) / kAsinhScale_a);
        }
  return kAsinhScale_a * std::sinh(acc);
}

}  // namespace obtra
