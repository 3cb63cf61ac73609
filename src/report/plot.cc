#include "report/plot.hh"

#include <fmt/format.h>

#include <cstdlib>

namespace obtra {

bool runPlot(const std::vector<std::string>& args) {
  static bool warned = false;
  const char* py = std::getenv("OBTRA_PYTHON");
  std::string cmd = fmt::format("'{}' '{}/scripts/plot.py'", py && *py ? py : "/usr/bin/python3", OBTRA_SOURCE_DIR);
  for (auto& a : args) cmd += " '" + a + "'";
  cmd += " 2>/tmp/obtra-plot.err";
  int rc = std::system(cmd.c_str());
  if (rc != 0 && !warned) {
    fmt::print(stderr, "obtra: plots skipped (scripts/plot.py failed, see /tmp/obtra-plot.err; needs matplotlib)\n");
    warned = true;
  }
  return rc == 0;
}

}  // namespace obtra
