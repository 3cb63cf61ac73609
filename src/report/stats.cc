#include "report/stats.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <limits>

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
  // Nothing measured, or a value that is not a number, is never a small error: NaN makes every
  // "<= bound" comparison false (src/report/gate.cc names the gate and the point).
  constexpr double nan = std::numeric_limits<double>::quiet_NaN();
  if (s.empty()) {
    st.worst_abs = st.median_abs = st.median_signed = st.worst_signed = nan;
    st.worst_where = "no values";
    return st;
  }
  std::vector<double> a, g;
  for (auto& e : s) {
    double r = e.rel();
    if (!std::isfinite(r)) {
      st.worst_abs = st.median_abs = st.median_signed = st.worst_signed = nan;
      st.worst_where = e.where;
      return st;
    }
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
