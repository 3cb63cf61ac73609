#pragma once
#include <map>
#include <string>
#include <vector>

#include "charz/nldm.hh"

namespace obtra {

// Characterisation temperatures the kit's models are meant for; outside, results are flagged.
constexpr double kModelTempMin_c = -40, kModelTempMax_c = 125;

struct LibraryRequest {
  CellLib lib = CellLib::hd;
  NetlistVariant variant = NetlistVariant::lod;
  Flavour flavour = Flavour::shipped;
  Condition cond;
  IndexGrid grid = IndexGrid::shipped;
  std::vector<std::string> cells;
  std::string header_corner = "tt_025C_1v80";  // shipped file that gives the header facts
  // A SPICE file to characterise instead of the kit's netlist, per short cell name (`obtra liberty
  // --cell-netlist inv_1=FILE`): the file holds a .subckt of the kit cell's full name with the kit
  // cell's pins, used as written (no LOD or junction parameters are added to it).
  std::map<std::string, std::string> cell_netlists;
};

struct LibraryResult {
  std::string library_name;
  std::vector<CellTables> cells;
  std::shared_ptr<const ShippedLibrary> shipped;
  std::string liberty_text;
  std::vector<std::string> notes;
};

CellSetup makeSetup(const Pdk& pdk, const LibraryRequest& req, const std::string& cell);
LibraryResult buildLibrary(Runner& runner, const Pdk& pdk, const LibraryRequest& req);

}  // namespace obtra
