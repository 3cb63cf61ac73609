#pragma once
#include <string>

namespace obtra::cli {

// Yosys maps a design onto one Liberty file with tcl/yosys_map.tcl (read_verilog, synth,
// read_liberty -lib, abc -liberty), under its hang guard: the exit code, the lines of Yosys's own
// that start with "Warning:", and the log. The mapped netlist goes to `mapped`.
struct YosysMapRun {
  int exit_code = -1, warnings = 0;
  std::string log;
};
YosysMapRun yosysMap(const std::string& design, const std::string& top, const std::string& liberty,
                     const std::string& mapped);

}  // namespace obtra::cli
