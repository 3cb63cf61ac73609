#include "kit/ext_lod.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <tuple>
#include <map>
#include <set>
#include <sstream>

#include "util/fs.hh"

namespace obtra {

static std::string unquote(const std::string& s) {
  if (s.size() >= 2 && s.front() == '"' && s.back() == '"') return s.substr(1, s.size() - 2);
  return s;
}

std::vector<ExtDevice> readExtDevices(const std::string& text, const std::string& origin) {
  std::vector<ExtDevice> out;
  std::istringstream in(text);
  std::string line;
  int lineno = 0;
  while (std::getline(in, line)) {
    ++lineno;
    if (line.rfind("device ", 0) != 0) continue;
    std::istringstream ls(line);
    std::vector<std::string> w;
    for (std::string t; ls >> t;) w.push_back(t);
    // device msubckt MODEL llx lly urx ury l=L w=W "bulk" "gate" glen gattr "t1" len1 area,perim ...
    auto bad = [&] { return Error(fmt::format("malformed extraction {}:{}: '{}'", origin, lineno, line)); };
    if (w.size() < 13 || w[1] != "msubckt") throw bad();
    ExtDevice d;
    d.model = w[2];
    try {
      d.x = std::stol(w[3]), d.y = std::stol(w[4]);
      if (w[7].rfind("l=", 0) != 0 || w[8].rfind("w=", 0) != 0) throw bad();
      d.l = std::stol(w[7].substr(2)), d.w = std::stol(w[8].substr(2));
      d.bulk = unquote(w[9]);
      d.gate = unquote(w[10]);
      for (size_t i = 13; i + 2 < w.size(); i += 3) {
        ExtDevice::Term t;
        t.net = unquote(w[i]);
        size_t comma = w[i + 2].find(',');
        if (comma == std::string::npos) throw bad();
        t.area = std::stod(w[i + 2].substr(0, comma));
        t.perim = std::stod(w[i + 2].substr(comma + 1));
        d.terms.push_back(t);
      }
    } catch (const Error&) {
      throw;
    } catch (...) {
      throw bad();
    }
    if (d.terms.size() != 2 || d.l <= 0 || d.w <= 0) throw bad();
    out.push_back(std::move(d));
  }
  return out;
}

static bool shareNet(const ExtDevice& a, const ExtDevice& b) {
  for (auto& ta : a.terms)
    for (auto& tb : b.terms)
      if (ta.net == tb.net) return true;
  return false;
}

// Outer diffusion length of an end finger (units): Magic gives each finger half of a shared region,
// so of its two terminals the inner one measures gap/2 and the outer one is the other. Where both
// measure the same, either answer is the same length.
static double outerLength(const ExtDevice& d, double gap) {
  double a = d.terms[0].area / d.w, b = d.terms[1].area / d.w;
  return std::abs(a - gap / 2) >= std::abs(b - gap / 2) ? a : b;
}

void computeLod(std::vector<ExtDevice>& devs) {
  std::vector<size_t> idx(devs.size());
  for (size_t i = 0; i < idx.size(); ++i) idx[i] = i;
  std::sort(idx.begin(), idx.end(), [&](size_t a, size_t b) {
    auto& A = devs[a]; auto& B = devs[b];
    return std::tie(A.model, A.y, A.w, A.x) < std::tie(B.model, B.y, B.w, B.x);
  });
  size_t i = 0;
  while (i < idx.size()) {
    // Grow a strip while the next gate in the row shares a terminal and sits within one diffusion
    // gap (a contacted one is 0.27 um = 1.8 L in these cells; 6 L, 0.9 um, is beyond any shared one).
    // Relative to L so that no .ext unit is assumed.
    size_t j = i + 1;
    while (j < idx.size()) {
      auto& a = devs[idx[j - 1]]; auto& b = devs[idx[j]];
      bool same_row = a.model == b.model && a.y == b.y && a.w == b.w;
      long gap = b.x - (a.x + a.l);
      if (!same_row || gap < 0 || gap > 6 * a.l || !shareNet(a, b)) break;
      ++j;
    }
    auto& first = devs[idx[i]];
    auto& last = devs[idx[j - 1]];
    double lo, hi;
    if (j == i + 1) {
      lo = first.x - first.terms[0].area / first.w;
      hi = first.x + first.l + first.terms[1].area / first.w;
    } else {
      auto& second = devs[idx[i + 1]];
      auto& before_last = devs[idx[j - 2]];
      lo = first.x - outerLength(first, second.x - (first.x + first.l));
      hi = last.x + last.l + outerLength(last, last.x - (before_last.x + before_last.l));
    }
    for (size_t k = i; k < j; ++k) {
      auto& d = devs[idx[k]];
      d.sa = d.x - lo;
      d.sb = hi - (d.x + d.l);
    }
    i = j;
  }
}

namespace {

// Netlist FETs matched to layout devices: same model and w/l, and nets that agree under one
// mapping. Pins map to themselves; each internal layout net (Magic's a_123_47#) maps to one
// internal netlist net (the CDL's sndA1), found by a depth-first search. The map may merge: the hdll
// CDL writes a21oi_2's two series stacks as one m=2 pair sharing sndA1, the layout has two nodes.
// Interchangeable layout devices (same model, size and nets) are tried once per position, so
// parallel fingers cost no search.
struct LodMatcher {
  const Subckt& c;
  const std::vector<ExtDevice>& devs;
  std::set<std::string> pins;
  std::map<std::string, std::string> rev;  // layout net -> netlist net (internal only)
  std::vector<int> match;                  // per FET: layout device
  std::vector<int> drain_term;             // per FET: the layout terminal its drain is
  std::vector<bool> used;

  LodMatcher(const Subckt& c, const std::vector<ExtDevice>& d)
      : c(c), devs(d), pins(c.pins.begin(), c.pins.end()), match(c.fets.size(), -1), drain_term(c.fets.size(), 0), used(d.size(), false) {}

  // Map layout net b to netlist net a; record new entries in `added` for undo.
  bool bind(const std::string& a, const std::string& b, std::vector<std::string>& added) {
    if (pins.count(a) || pins.count(b)) return a == b;
    auto r = rev.find(b);
    if (r != rev.end()) return r->second == a;
    rev[b] = a, added.push_back(b);
    return true;
  }
  void unbind(std::vector<std::string>& added) {
    for (auto& b : added) rev.erase(b);
    added.clear();
  }
  static bool sameShape(const ExtDevice& x, const ExtDevice& y) {
    return x.model == y.model && x.gate == y.gate && x.bulk == y.bulk && x.w == y.w && x.l == y.l &&
           ((x.terms[0].net == y.terms[0].net && x.terms[1].net == y.terms[1].net) ||
            (x.terms[0].net == y.terms[1].net && x.terms[1].net == y.terms[0].net));
  }
  bool solve(size_t k) {
    if (k == c.fets.size()) return true;
    const Fet& f = c.fets[k];
    std::vector<const ExtDevice*> tried;
    for (size_t e = 0; e < devs.size(); ++e) {
      const ExtDevice& d = devs[e];
      if (used[e] || d.model != f.model || d.terms.size() != 2) continue;
      if (std::abs(d.w * f.l_um - d.l * f.w_um) > 1e-6 * d.l * f.w_um) continue;  // same w/l
      if (std::any_of(tried.begin(), tried.end(), [&](const ExtDevice* t) { return sameShape(*t, d); })) continue;
      tried.push_back(&d);
      for (int orient = 0; orient < 2; ++orient) {
        std::vector<std::string> added;
        const std::string& td = d.terms[orient].net;
        const std::string& ts = d.terms[1 - orient].net;
        if (bind(f.g, d.gate, added) && bind(f.b, d.bulk, added) && bind(f.d, td, added) && bind(f.s, ts, added)) {
          used[e] = true, match[k] = static_cast<int>(e), drain_term[k] = orient;
          if (solve(k + 1)) return true;
          used[e] = false, match[k] = -1;
        }
        unbind(added);
      }
    }
    return false;
  }
};

}  // namespace

void applyExtLod(Subckt& c, const std::vector<ExtDevice>& devs, const std::string& origin, bool junctions) {
  if (devs.size() != c.fets.size())
    throw Error(fmt::format("extraction {} lists {} devices, its netlist {}", origin, devs.size(),
                            c.fets.size()));
  LodMatcher m(c, devs);
  if (!m.solve(0))
    throw Error(fmt::format("extraction {}: no one-to-one match of the netlist's {} devices to the layout's "
                            "(model, w/l and nets; first device X{})",
                            origin, c.fets.size(), c.fets.empty() ? "" : c.fets[0].name));
  for (size_t k = 0; k < c.fets.size(); ++k) {
    Fet& f = c.fets[k];
    const ExtDevice* d = &devs[m.match[k]];
    // Lengths in the netlist (um) against the .ext's units, from this device's own l.
    double um = f.l_um / static_cast<double>(d->l);
    f.extra.erase(std::remove_if(f.extra.begin(), f.extra.end(),
                                 [&](auto& kv) {
                                   bool junction = kv.first == "ad" || kv.first == "as" || kv.first == "pd" || kv.first == "ps";
                                   return kv.first == "sa" || kv.first == "sb" || kv.first == "sd" || (junctions && junction);
                                 }),
                  f.extra.end());
    f.extra.emplace_back("sa", fmt::format("{:.4g}", d->sa * um));
    f.extra.emplace_back("sb", fmt::format("{:.4g}", d->sb * um));
    f.extra.emplace_back("sd", "0.28");  // as the hdll CDL writes it; BSIM4 reads sd only when nf > 1
    if (junctions) {
      const auto& dt = d->terms[m.drain_term[k]];
      const auto& st = d->terms[1 - m.drain_term[k]];
      f.extra.emplace_back("ad", fmt::format("{:.4g}", dt.area * um * um));
      f.extra.emplace_back("as", fmt::format("{:.4g}", st.area * um * um));
      f.extra.emplace_back("pd", fmt::format("{:.4g}", dt.perim * um));
      f.extra.emplace_back("ps", fmt::format("{:.4g}", st.perim * um));
    }
  }
}

}  // namespace obtra
