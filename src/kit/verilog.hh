#pragma once
#include <map>
#include <string>
#include <vector>

namespace obtra {

// A flat structural netlist: scalar nets, cell instances with named connections, 1'b0/1'b1 ties.
// Enough for Obtra's own path designs; anything else (buses, assigns, expressions) is an Error.
struct VerilogInstance {
  std::string cell, name;
  std::vector<std::pair<std::string, std::string>> pins;  // pin -> net ("1'b0", "1'b1" for ties)
};
struct VerilogModule {
  std::string name;
  std::vector<std::string> inputs, outputs;
  std::vector<VerilogInstance> instances;
};

VerilogModule parseStructuralVerilog(const std::string& text, const std::string& origin);

}  // namespace obtra
