#include "report/plot.hh"

#include <fmt/format.h>

#include <cstdio>
#include <cstdlib>
#include <sys/wait.h>
#include <unistd.h>

#include "util/fs.hh"
#include "util/source_dir.hh"

namespace obtra {

// Hang guard of the plot script, not a result gate: coreutils `timeout` stops it (TERM, then KILL
// 30 s later) only after 10 minutes, while a plot takes a few seconds. It exists so that a script
// that hangs (a matplotlib backend waiting for a display, say) cannot stall a run for ever; a
// script it stops is an Error naming the script and its log. Plots are pictures of numbers already
// written, so a script that merely fails (no matplotlib) is still only a warning.
constexpr int kPlotHangGuardS = 600;

bool runPlot(const std::vector<std::string>& args) {
  static bool warned = false;
  const char* py = std::getenv("OBTRA_PYTHON");
  const char* tmp = std::getenv("TMPDIR");
  // The script's stderr goes to a file of this run's own, not to a fixed name that runs share.
  std::string err = std::string(tmp && *tmp ? tmp : "/tmp") + "/obtra-plot-XXXXXX.err";
  int fd = mkstemps(err.data(), 4);
  if (fd < 0) throw Error("cannot create a log file for scripts/plot.py under " + dirName(err));
  close(fd);
  std::string cmd = fmt::format("timeout --verbose --kill-after=30 {} '{}' '{}/scripts/plot.py'", kPlotHangGuardS,
                                py && *py ? py : "/usr/bin/python3", sourceDir());
  for (auto& a : args) cmd += " '" + a + "'";
  cmd += " </dev/null 2>'" + err + "'";
  int rc = std::system(cmd.c_str());
  int code = rc != -1 && WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
  // timeout exits 124 when its TERM ended the script; 137 when it had to send KILL, which --verbose
  // says (137 without that line is a KILL from elsewhere, an ordinary failure).
  if (code == 124 || (code == 137 && readFile(err).find("timeout: sending signal KILL") != std::string::npos))
    throw Error(fmt::format("scripts/plot.py was stopped by its hang guard after {} s (a guard against a hung "
                            "script, not a result limit); log in {}",
                            kPlotHangGuardS, err));
  if (rc != 0 && !warned) {
    fmt::print(stderr, "obtra: plots skipped (scripts/plot.py failed, see {}; needs matplotlib)\n", err);
    warned = true;
  } else {
    std::remove(err.c_str());  // no message names it
  }
  return rc == 0;
}

}  // namespace obtra
