#pragma once
#include <string>
#include <vector>

namespace obtra {

// One compared value: ours against a reference, with where it sits.
struct ErrorSample {
  double ours, ref;
  std::string where;
  double rel() const { return (ours - ref) / ref; }
};

// Errors as the reports state them: worst and median of |relative error|, the worst's point, and
// the signed median (bias).
struct ErrorStats {
  int n = 0;
  double worst_abs = 0, median_abs = 0, median_signed = 0;
  std::string worst_where;
  double worst_signed = 0;
};

ErrorStats summarize(const std::vector<ErrorSample>& s);
std::string pct(double rel);  // "+12.3 %"

}  // namespace obtra
