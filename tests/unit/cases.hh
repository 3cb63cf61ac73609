#pragma once
#include <string>

// The folder of test inputs the project writes (tests/cases/).
inline std::string cases() { return std::string(OBTRA_SOURCE_DIR) + "/tests/cases/"; }
