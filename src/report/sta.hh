#pragma once
#include <string>
#include <vector>

namespace obtra {

struct StaReadResult {
  int exit_code = -1;
  int warnings = 0, errors = 0;
  std::string log;
  bool clean() const { return exit_code == 0 && warnings == 0 && errors == 0; }
};

// OpenSTA (sta) reads each file with tcl/read_liberty.tcl; warnings and errors are counted.
StaReadResult staReadLiberty(const std::vector<std::string>& libs);
std::string tclDir();  // $OBTRA_TCL, else the source tree's tcl/

}  // namespace obtra
