#pragma once
#include <string>

namespace obtra {

// The source tree this binary was built from (templates/, tcl/, tests/gates.tsv, tests/cases/).
// Defined in one translation unit alone (CMakeLists.txt), so that every other unit compiles to the
// same object wherever the tree lies, and a copy of the tree built with ccache recompiles only what
// differs from it.
const std::string& sourceDir();

}  // namespace obtra
