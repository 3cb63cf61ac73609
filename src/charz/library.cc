#include "charz/library.hh"

#include <algorithm>

#include <fmt/format.h>

#include "liberty/writer.hh"
#include "util/fs.hh"

namespace obtra {

CellSetup makeSetup(const Pdk& pdk, const LibraryRequest& req, const std::string& cell) {
  CellSetup s;
  s.pdk = &pdk;
  s.lib = req.lib;
  s.cell = cell;
  s.variant = req.variant;
  s.flavour = req.flavour;
  s.cond = req.cond;
  s.grid = req.grid;
  s.shipped = ShippedLibrary::load(pdk.shippedLiberty(req.lib, req.header_corner));
  if (auto it = req.cell_netlists.find(cell); it != req.cell_netlists.end()) s.netlist_file = it->second;
  return s;
}

LibraryResult buildLibrary(Runner& runner, const Pdk& pdk, const LibraryRequest& req) {
  if (!isModelCorner(req.cond.corner)) throw Error("unknown corner '" + req.cond.corner + "' (tt ss ff sf fs)");
  if (req.cells.empty()) throw Error("no cells requested");
  LibraryResult r;
  r.shipped = ShippedLibrary::load(pdk.shippedLiberty(req.lib, req.header_corner));
  for (auto& c : req.cells)
    if (!r.shipped->cell(libName(req.lib) + "__" + c))
      throw Error("unknown cell " + c + " in " + libName(req.lib) + " (not in " + r.shipped->path() + ")");
  r.library_name = fmt::format("obtra_{}__{}_{}{}{}", libName(req.lib),
                               cornerName(req.cond.corner, req.cond.temp_c, req.cond.vdd), variantName(req.variant),
                               req.flavour == Flavour::shipped ? "" : "_" + flavourName(req.flavour),
                               req.grid == IndexGrid::shipped ? "" : "_" + gridName(req.grid));
  if (req.cond.temp_c < kModelTempMin_c || req.cond.temp_c > kModelTempMax_c)
    r.notes.push_back(fmt::format("EXTRAPOLATED: {} C is outside {}..{} C, the range the models are qualified for.",
                                  req.cond.temp_c, kModelTempMin_c, kModelTempMax_c));
  for (auto& [cell, file] : req.cell_netlists) {
    if (std::find(req.cells.begin(), req.cells.end(), cell) == req.cells.end())
      throw Error("a cell netlist is given for " + cell + ", which is not characterised");
    r.notes.push_back(fmt::format("NETLIST FILE: {} characterised from {}, not the kit's netlist.", cell, file));
  }
  std::vector<CellSetup> setups;
  for (auto& c : req.cells) setups.push_back(makeSetup(pdk, req, c));
  r.cells = characteriseCells(runner, setups);
  LibertyInfo info{r.library_name, makeSetup(pdk, req, req.cells.front()), r.notes};
  r.liberty_text = writeLiberty(info, r.cells);
  return r;
}

}  // namespace obtra
