#include "report/sta.hh"

#include <fmt/format.h>

#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

#include "util/fs.hh"
#include "util/source_dir.hh"

namespace obtra {

std::string tclDir() {
  if (const char* d = std::getenv("OBTRA_TCL"); d && *d) return d;
  return sourceDir() + "/tcl";
}

// Hang guard of OpenSTA and OpenROAD runs, not a result gate: coreutils `timeout` stops the tool
// (TERM, then KILL 30 s later) only after an hour, while every script here takes seconds to a few
// minutes. It exists so that a tool that hangs cannot stall a run for ever; a tool it stops is an
// Error naming the tool and its log, never a value.
constexpr int kTclToolHangGuardS = 3600;

static std::string runTcl(const std::string& tool, const std::string& tool_cmd, const std::string& script,
                          const std::vector<std::pair<std::string, std::string>>& env, int* warnings,
                          int* errors, int* exit_code) {
  std::string cmd;
  for (auto& [k, v] : env) cmd += k + "='" + v + "' ";
  cmd += fmt::format("timeout --verbose --kill-after=30 {} ", kTclToolHangGuardS) + tool_cmd + " " + tclDir() + "/" +
         script + " </dev/null 2>&1";
  FILE* p = popen(cmd.c_str(), "r");
  if (!p) throw Error("cannot run " + tool);
  std::string log;
  char buf[4096];
  while (fgets(buf, sizeof buf, p)) log += buf;
  int st = pclose(p);
  *exit_code = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  // timeout exits 124 when its TERM ended the tool; 137 when it had to send KILL, which --verbose
  // says (137 without that line is a KILL from elsewhere, an ordinary failure).
  if (*exit_code == 124 || (*exit_code == 137 && log.find("timeout: sending signal KILL") != std::string::npos)) {
    const char* base = std::getenv("TMPDIR");
    std::string path =
        std::string(base && *base ? base : "/tmp") + "/obtra-" + tool_cmd.substr(0, tool_cmd.find(' ')) + "-XXXXXX.log";
    int fd = mkstemps(path.data(), 4);
    if (fd >= 0) {
      close(fd);
      writeFileAtomic(path, log);
    } else {
      path = "(not written)";
    }
    throw Error(fmt::format("{} was stopped by its hang guard after {} s running {}/{} (a guard against a hung "
                            "tool, not a result limit); log in {}",
                            tool, kTclToolHangGuardS, tclDir(), script, path));
  }
  if (*exit_code == 127) throw Error(tool + " not found on PATH: " + log.substr(0, log.find('\n')));
  *warnings = *errors = 0;
  std::istringstream in(log);
  std::string line;
  while (std::getline(in, line)) {
    if (line.find("Warning") != std::string::npos) ++*warnings;
    if (line.find("Error") != std::string::npos) ++*errors;
  }
  return log;
}

std::string runSta(const std::string& script, const std::vector<std::pair<std::string, std::string>>& env,
                   int* warnings, int* errors, int* exit_code) {
  return runTcl("sta (OpenSTA)", "sta -no_init -no_splash -exit", script, env, warnings, errors, exit_code);
}

std::string runOpenroad(const std::string& script, const std::vector<std::pair<std::string, std::string>>& env,
                        int* warnings, int* errors, int* exit_code) {
  return runTcl("openroad", "openroad -no_init -no_splash -exit", script, env, warnings, errors, exit_code);
}

StaReadResult staReadLiberty(const std::vector<std::string>& libs) {
  std::string list;
  for (auto& l : libs) list += (list.empty() ? "" : " ") + l;
  StaReadResult r;
  r.log = runSta("read_liberty.tcl", {{"OBTRA_LIBS", list}}, &r.warnings, &r.errors, &r.exit_code);
  return r;
}

}  // namespace obtra
