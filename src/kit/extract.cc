#include "kit/extract.hh"

#include <fmt/format.h>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <mutex>
#include <sstream>
#include <tuple>
#include <algorithm>
#include <sys/wait.h>
#include <unistd.h>

#include "spice/deck.hh"
#include "util/fs.hh"

namespace obtra {
namespace fs = std::filesystem;

const CellLayout& cellLayout(const Pdk& pdk, CellLib lib, const std::string& cell) {
  static std::mutex mu;
  static std::map<std::string, CellLayout> memo;
  std::string full = libName(lib) + "__" + cell;
  std::lock_guard<std::mutex> lock(mu);
  if (auto it = memo.find(full); it != memo.end()) return it->second;

  // The cell's .mag where the kit has one (hd), else the library's GDS (hdll).
  std::string mag = pdk.cellMag(lib, cell), gds = pdk.libraryGds(lib), source;
  std::string work = (fs::temp_directory_path() / fmt::format("obtra-magic-{}-{}", ::getpid(), full)).string();
  std::string out = work + "/" + full + ".spice";
  std::string load;
  if (fileExists(mag)) {
    source = mag;
    load = Deck::fromTemplate("magic_load_mag.tcl").expand({{"mag_path", mag.substr(0, mag.size() - 4)}});
  } else if (fileExists(gds)) {
    source = gds + " (cell " + full + ")";
    load = Deck::fromTemplate("magic_load_gds.tcl").expand({{"gds_path", gds}, {"cell", full}});
  } else {
    throw Error("no layout for " + full + ": neither " + mag + " nor " + gds);
  }
  std::string script =
      Deck::fromTemplate("magic_extract.tcl").expand({{"load", load}, {"work_dir", work}, {"out_spice", out}});
  makeDirs(work);
  writeFileAtomic(work + "/extract.tcl", script);
  // Hang guard, not a result gate: coreutils `timeout` stops Magic (TERM, then KILL 30 s later)
  // only after an hour, while a cell's extraction takes seconds (the hdll GDS is read in under a
  // minute). It exists so that a Magic that hangs cannot stall a run for ever; a Magic it stops is
  // an Error naming Magic and its log, never a layout.
  constexpr int kMagicHangGuardS = 3600;
  std::string cmd = fmt::format(
      "cd '{}' && timeout --verbose --kill-after=30 {} magic -dnull -noconsole -rcfile '{}' extract.tcl </dev/null > magic.log 2>&1",
      work, kMagicHangGuardS, pdk.magicrc());
  int rc = std::system(cmd.c_str());
  int code = rc != -1 && WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
  std::string ext = work + "/" + full + ".ext";
  // timeout exits 124 when its TERM ended Magic; 137 when it had to send KILL, which --verbose
  // says (137 without that line is a KILL from elsewhere, an ordinary failure).
  if (code == 124 || (code == 137 && fileExists(work + "/magic.log") &&
                      readFile(work + "/magic.log").find("timeout: sending signal KILL") != std::string::npos))
    throw Error(fmt::format("Magic extraction of {} was stopped by its hang guard after {} s (a guard against a hung "
                            "tool, not a result limit), log in {}/magic.log",
                            full, kMagicHangGuardS, work));
  if (rc != 0 || !fileExists(out) || !fileExists(ext))
    throw Error(fmt::format("Magic extraction of {} failed (exit {}), log in {}/magic.log", full, code, work));
  CellLayout lay;
  lay.spice_text = readFile(out);
  lay.spice_origin = "Magic extraction of " + source;
  lay.devices = readExtDevices(readFile(ext), ext);
  if (lay.devices.empty()) throw Error("Magic found no transistors in the layout of " + full + " (" + source + ")");
  computeLod(lay.devices);
  fs::remove_all(work);
  return memo.emplace(full, std::move(lay)).first->second;
}

// Magic writes the parasitic capacitors in an order that changes from run to run; the deck text is
// the cache key, so they are put in one order (nodes sorted within and across lines) and renumbered.
static void canonicalCaps(Subckt& c, const std::string& origin) {
  std::vector<std::tuple<std::string, std::string, std::string>> caps;
  std::vector<std::string> rest;
  for (auto& l : c.other_lines) {
    std::istringstream in(l);
    std::string name, a, b, v, extra;
    if (l.empty() || (l[0] != 'C' && l[0] != 'c')) { rest.push_back(l); continue; }
    if (!(in >> name >> a >> b >> v) || (in >> extra))
      throw Error("malformed capacitor line in " + origin + ": '" + l + "'");
    if (b < a) std::swap(a, b);
    caps.emplace_back(a, b, v);
  }
  std::sort(caps.begin(), caps.end());
  c.other_lines = rest;
  for (size_t k = 0; k < caps.size(); ++k)
    c.other_lines.push_back(fmt::format("C{} {} {} {}", k, std::get<0>(caps[k]), std::get<1>(caps[k]), std::get<2>(caps[k])));
}

Subckt extractCell(const Pdk& pdk, CellLib lib, const std::string& cell) {
  const CellLayout& lay = cellLayout(pdk, lib, cell);
  std::string full = libName(lib) + "__" + cell;
  Subckt c = parseSubckt(lay.spice_text, full, false, lay.spice_origin);
  canonicalCaps(c, lay.spice_origin);
  // The hdll GDS labels some pins as plain text, not as pin shapes (nand2_1's A, nor3_2's Y), so
  // Magic names the net but leaves it out of the port list. Ports are matched by name: such a
  // pin of the kit netlist is added when a net of that name is there.
  Subckt kit = readCell(pdk, lib, cell, NetlistVariant::plain);
  for (auto& p : kit.pins) {
    if (c.hasPin(p)) continue;
    bool present = false;
    for (auto& f : c.fets) present |= f.d == p || f.g == p || f.s == p || f.b == p;
    if (!present) throw Error(fmt::format("{}: pin {} of the kit netlist is not a net of the layout", lay.spice_origin, p));
    c.pins.push_back(p);
  }
  applyExtLod(c, lay.devices, lay.spice_origin);
  return c;
}

}  // namespace obtra
