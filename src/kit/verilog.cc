#include "kit/verilog.hh"

#include <regex>

#include "util/fs.hh"

namespace obtra {

VerilogModule parseStructuralVerilog(const std::string& text, const std::string& origin) {
  // Strip comments, then read statement by statement (';'-terminated).
  std::string t = std::regex_replace(text, std::regex(R"(//[^\n]*)"), "");
  t = std::regex_replace(t, std::regex(R"(/\*[\s\S]*?\*/)"), "");
  VerilogModule m;
  static const std::regex kModule(R"(^\s*module\s+(\w+)\s*\(([^)]*)\)\s*$)");
  static const std::regex kDecl(R"(^\s*(input|output|wire)\s+([\w\s,]+)$)");
  static const std::regex kInst(R"(^\s*(\w+)\s+(\w+)\s*\(([\s\S]*)\)\s*$)");
  static const std::regex kConn(R"(\.(\w+)\s*\(\s*([\w']+)\s*\))");
  size_t pos = 0;
  bool ended = false;
  while (pos < t.size()) {
    size_t semi = t.find(';', pos);
    std::string stmt = t.substr(pos, semi == std::string::npos ? std::string::npos : semi - pos);
    pos = semi == std::string::npos ? t.size() : semi + 1;
    if (stmt.find("endmodule") != std::string::npos) {
      ended = true;
      break;
    }
    if (stmt.find_first_not_of(" \t\r\n") == std::string::npos) continue;
    std::smatch s;
    if (std::regex_match(stmt, s, kModule)) {
      m.name = s[1];
    } else if (std::regex_match(stmt, s, kDecl)) {
      std::string names = s[2];
      std::vector<std::string>* list = s[1] == "input" ? &m.inputs : s[1] == "output" ? &m.outputs : nullptr;
      static const std::regex kWord(R"(\w+)");
      if (list)
        for (auto it = std::sregex_iterator(names.begin(), names.end(), kWord); it != std::sregex_iterator(); ++it)
          list->push_back(it->str());
    } else if (std::regex_match(stmt, s, kInst)) {
      VerilogInstance inst{s[1], s[2], {}};
      std::string conns = s[3];
      for (auto it = std::sregex_iterator(conns.begin(), conns.end(), kConn); it != std::sregex_iterator(); ++it)
        inst.pins.emplace_back((*it)[1], (*it)[2]);
      if (inst.pins.empty()) throw Error("structural Verilog " + origin + ": instance " + inst.name + " has no named pins");
      m.instances.push_back(inst);
    } else {
      throw Error("structural Verilog " + origin + ": cannot read '" + stmt.substr(stmt.find_first_not_of(" \t\r\n"), 60) + "'");
    }
  }
  if (m.name.empty() || !ended) throw Error("structural Verilog " + origin + ": no complete module");
  return m;
}

}  // namespace obtra
