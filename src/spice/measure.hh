#pragma once
#include <map>
#include <string>
#include <vector>

namespace obtra {

// What one point of a batched deck produced: its .measure values, or why not.
struct PointOutcome {
  std::map<std::string, double> values;
  std::vector<std::string> failed_measures;
  std::vector<std::string> sim_errors;  // ngspice lines that say the analysis itself failed
  double abort_time = -1;               // "Timestep too small; time = X": X, else -1
  bool seen = false;                    // the point's marker appeared in the log
  // Rows of a `print` table (Index, sweep, vectors...), index column dropped, in print order.
  std::vector<std::vector<double>> rows;
};

// Marker lines the point templates echo: "OBTRA_POINT <id>" before a point, "OBTRA_END" at the end.
struct BatchLog {
  std::map<std::string, PointOutcome> points;
  bool reached_end = false;
};

BatchLog parseBatchLog(const std::string& ngspice_stdout);

}  // namespace obtra
