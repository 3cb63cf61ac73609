#include "spice/measure.hh"

#include <cctype>
#include <regex>
#include <sstream>

namespace obtra {

BatchLog parseBatchLog(const std::string& text) {
  BatchLog log;
  // ngspice prints a measure as "name = 1.234e-10 targ= ... trig= ..." (or "from= ... to=").
  static const std::regex kValue(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(\s|$))");
  static const std::regex kFailed(R"(^\s*meas\S*\s+\S+\s+([A-Za-z_][A-Za-z0-9_]*)\b.*failed!)");
  std::istringstream in(text);
  std::string line;
  PointOutcome* cur = nullptr;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.rfind("OBTRA_POINT ", 0) == 0) {
      cur = &log.points[line.substr(12)];
      cur->seen = true;
      continue;
    }
    if (line.rfind("OBTRA_END", 0) == 0) {
      log.reached_end = true;
      cur = nullptr;
      continue;
    }
    if (!cur) continue;
    std::smatch m;
    if (line.find("Transient op finished successfully") != std::string::npos) {
      // ngspice's last resort for the operating point solved it: the stepping failures before it
      // are not errors of the point.
      while (!cur->sim_errors.empty() && cur->sim_errors.back().find("stepping failed") != std::string::npos)
        cur->sim_errors.pop_back();
      continue;
    }
    if (std::regex_search(line, m, kFailed)) {
      cur->failed_measures.push_back(m[1]);
    } else if (line.find("Timestep too small") != std::string::npos ||
               line.find("simulation(s) aborted") != std::string::npos ||
               line.find("singular matrix") != std::string::npos ||
               line.find("Gmin stepping failed") != std::string::npos ||
               line.find("source stepping failed") != std::string::npos) {
      cur->sim_errors.push_back(line);
      static const std::regex kAbortTime(R"(Timestep too small; time = ([-+0-9.eE]+))");
      if (std::regex_search(line, m, kAbortTime)) cur->abort_time = std::stod(m[1]);
    } else if (std::regex_search(line, m, kValue)) {
      cur->values[m[1]] = std::stod(m[2]);
    } else if (!line.empty() && std::isdigit(static_cast<unsigned char>(line[0])) && line.find('\t') != std::string::npos) {
      // A `print` table row: "12\t1.2e+00\t3.4e-05\t..."
      std::istringstream row(line);
      std::vector<double> v;
      double x;
      row >> x;  // index
      while (row >> x) v.push_back(x);
      if (!v.empty()) cur->rows.push_back(std::move(v));
    }
  }
  return log;
}

}  // namespace obtra
