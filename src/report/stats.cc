#include "report/stats.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>

namespace obtra {

static double median(std::vector<double> v) {
  if (v.empty()) return 0;
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

ErrorStats summarize(const std::vector<ErrorSample>& s) {
  ErrorStats st;
  st.n = static_cast<int>(s.size());
  std::vector<double> a, g;
  for (auto& e : s) {
    double r = e.rel();
    a.push_back(std::fabs(r));
    g.push_back(r);
    if (std::fabs(r) >= st.worst_abs) st.worst_abs = std::fabs(r), st.worst_signed = r, st.worst_where = e.where;
  }
  st.median_abs = median(a);
  st.median_signed = median(g);
  return st;
}

std::string pct(double rel) { return fmt::format("{:+.1f} %", rel * 100); }

}  // namespace obtra
