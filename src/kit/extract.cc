#include "kit/extract.hh"

#include <fmt/format.h>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <mutex>
#include <unistd.h>

#include "spice/deck.hh"
#include "util/fs.hh"

namespace obtra {
namespace fs = std::filesystem;

Subckt extractCell(const Pdk& pdk, CellLib lib, const std::string& cell) {
  static std::mutex mu;
  static std::map<std::string, Subckt> memo;
  std::string full = libName(lib) + "__" + cell;
  std::lock_guard<std::mutex> lock(mu);
  if (auto it = memo.find(full); it != memo.end()) return it->second;

  std::string mag = pdk.cellMag(lib, cell);
  if (!fileExists(mag)) throw Error("no layout for " + full + " at " + mag);
  std::string work = (fs::temp_directory_path() / fmt::format("obtra-magic-{}-{}", ::getpid(), full)).string();
  makeDirs(work);
  std::string out = work + "/" + full + ".spice";
  Deck script = Deck::fromTemplate("magic_extract.tcl");
  std::string mag_noext = mag.substr(0, mag.size() - 4);
  writeFileAtomic(work + "/extract.tcl",
                  script.expand({{"mag_path", mag_noext}, {"out_spice", out}}));
  std::string cmd = fmt::format(
      "cd '{}' && magic -dnull -noconsole -rcfile '{}' extract.tcl > magic.log 2>&1", work, pdk.magicrc());
  int rc = std::system(cmd.c_str());
  if (rc != 0 || !fileExists(out))
    throw Error(fmt::format("Magic extraction of {} failed (exit {}), log in {}/magic.log", full, rc, work));
  Subckt c = parseSubckt(readFile(out), full, false, out);
  applyLod(c, LodTerms{});
  fs::remove_all(work);
  memo.emplace(full, c);
  return c;
}

}  // namespace obtra
