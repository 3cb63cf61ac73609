#include "report/sta.hh"

#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <sys/wait.h>

#include "util/fs.hh"

namespace obtra {

std::string tclDir() {
  if (const char* d = std::getenv("OBTRA_TCL"); d && *d) return d;
  return std::string(OBTRA_SOURCE_DIR) + "/tcl";
}

StaReadResult staReadLiberty(const std::vector<std::string>& libs) {
  std::string list;
  for (auto& l : libs) list += (list.empty() ? "" : " ") + l;
  std::string cmd = "OBTRA_LIBS='" + list + "' sta -no_init -no_splash -exit " + tclDir() + "/read_liberty.tcl 2>&1";
  FILE* p = popen(cmd.c_str(), "r");
  if (!p) throw Error("cannot run sta (OpenSTA)");
  StaReadResult r;
  char buf[4096];
  while (fgets(buf, sizeof buf, p)) r.log += buf;
  int st = pclose(p);
  r.exit_code = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  std::istringstream in(r.log);
  std::string line;
  while (std::getline(in, line)) {
    if (line.find("Warning") != std::string::npos) ++r.warnings;
    if (line.find("Error") != std::string::npos) ++r.errors;
  }
  if (r.exit_code == 127) throw Error("sta (OpenSTA) not found on PATH");
  return r;
}

}  // namespace obtra
