#pragma once
#include <string>
#include <vector>

namespace obtra {

// Run scripts/plot.py (matplotlib) with these arguments. Plots are an extra: when the plotting
// Python is missing, say so once and go on. Python: $OBTRA_PYTHON, else /usr/bin/python3.
bool runPlot(const std::vector<std::string>& args);

}  // namespace obtra
