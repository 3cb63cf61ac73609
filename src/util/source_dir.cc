#include "util/source_dir.hh"

namespace obtra {

const std::string& sourceDir() {
  static const std::string dir = OBTRA_SOURCE_DIR;
  return dir;
}

}  // namespace obtra
