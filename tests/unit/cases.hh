#pragma once
#include <gtest/gtest.h>
#include <stdlib.h>
#include <sys/wait.h>

#include <cerrno>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <cstdlib>
#include <cstring>
#include <stdexcept>
#include <string>

// The folder of test inputs the project writes (tests/cases/).
inline std::string cases() { return std::string(OBTRA_SOURCE_DIR) + "/tests/cases/"; }

// A fresh, empty folder of the calling test's own: <TMPDIR or /tmp>/obtra-<tag>-XXXXXX, made by
// mkdtemp, so that tests run in parallel (ctest -j) never share or clobber a path. Tests write
// only here, never into the working directory or a fixed /tmp name.
inline std::string tempDir(const std::string& tag) {
  const char* base = std::getenv("TMPDIR");
  std::string t = std::string(base && *base ? base : "/tmp") + "/obtra-" + tag + "-XXXXXX";
  if (!mkdtemp(t.data())) throw std::runtime_error("mkdtemp " + t + ": " + std::strerror(errno));
  return t;
}

// CI installs everything the tests need: a missing kit or tool is a test failure with a one-line
// reason, never a skip.
inline const char* const kNoPdkRoot = "PDK_ROOT is not set: the tests need sky130A and sky130_fd_sc_hdll";

// $PDK_ROOT, or "" when it is unset or empty.
inline std::string pdkRootOrEmpty() {
  const char* r = std::getenv("PDK_ROOT");
  return r && *r ? r : "";
}

// Declares `const std::string var` = $PDK_ROOT; stops the test (a fatal failure) when it is not set.
// Use in a test body or SetUp() (void functions).
#define REQUIRE_PDK_ROOT(var)               \
  const std::string var = pdkRootOrEmpty(); \
  if (var.empty()) FAIL() << kNoPdkRoot

// Stops the test (a fatal failure) when Magic is not on PATH.
#define REQUIRE_MAGIC()                                      \
  if (std::system("command -v magic >/dev/null 2>&1") != 0) \
  FAIL() << "magic is not on PATH: the layout tests need Magic (scripts/deps.sh installs it)"

// The obtra binary run by a test: exit status (-1 when it did not exit), stdout, and stderr (kept
// in <dir>/stderr.txt). With cd, run from inside dir (what it writes by default lands there).
struct CliRun {
  int status = -1;
  std::string out, err;
};
inline CliRun runObtraCli(const std::string& args, const std::string& dir, bool cd = false) {
  std::string err_path = dir + "/stderr.txt";
  std::string cmd = (cd ? "cd '" + dir + "' && " : std::string()) + "'" + std::string(OBTRA_BINARY) + "' " + args +
                    " 2>'" + err_path + "'";
  CliRun r;
  FILE* p = popen(cmd.c_str(), "r");
  if (!p) return r;
  char buf[512];
  while (fgets(buf, sizeof buf, p)) r.out += buf;
  int st = pclose(p);
  r.status = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  std::ifstream in(err_path);
  std::stringstream ss;
  ss << in.rdbuf();
  r.err = ss.str();
  return r;
}
