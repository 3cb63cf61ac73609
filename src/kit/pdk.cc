#include "kit/pdk.hh"

#include <cstdlib>

#include "util/fs.hh"

namespace obtra {

CellLib parseCellLib(const std::string& s) {
  if (s == "hd" || s == "sky130_fd_sc_hd") return CellLib::hd;
  if (s == "hdll" || s == "sky130_fd_sc_hdll") return CellLib::hdll;
  throw Error("unknown cell library '" + s + "' (expected hd or hdll)");
}

std::string libName(CellLib lib) {
  return lib == CellLib::hd ? "sky130_fd_sc_hd" : "sky130_fd_sc_hdll";
}
std::string shortName(CellLib lib) { return lib == CellLib::hd ? "hd" : "hdll"; }

Pdk Pdk::fromEnv() {
  const char* r = std::getenv("PDK_ROOT");
  if (!r || !*r) throw Error("PDK_ROOT is not set (expected the folder holding sky130A)");
  return Pdk(r);
}

Pdk::Pdk(std::string root) : root_(std::move(root)) {
  if (!fileExists(modelLib()))
    throw Error("sky130 models not found at " + modelLib() + " (check PDK_ROOT)");
}

std::string Pdk::modelLib() const { return root_ + "/sky130A/libs.tech/" + model_set_ + "/sky130.lib.spice"; }

void Pdk::setModelSet(const std::string& name) {
  if (name != "combined" && name != "ngspice") throw Error("unknown model set '" + name + "' (combined or ngspice)");
  model_set_ = name;
  if (!fileExists(modelLib())) throw Error("model set " + name + " not found at " + modelLib());
}

std::string Pdk::cellNetlist(CellLib lib) const {
  if (lib == CellLib::hd)
    return root_ + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  return root_ + "/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl";
}

std::string Pdk::shippedLiberty(CellLib lib, const std::string& corner_name) const {
  if (lib == CellLib::hd)
    return root_ + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner_name + ".lib";
  return root_ + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__" + corner_name + ".lib.gz";
}

// hdll ships no technology LEF; its cells sit on hd's site (unithd) and metal stack, so hd's
// nominal tlef serves both.
std::string Pdk::techLef(CellLib) const {
  return root_ + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef";
}

std::string Pdk::cellLef(CellLib lib) const {
  return lib == CellLib::hd ? root_ + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
                            : root_ + "/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef";
}

std::string Pdk::magicrc() const { return root_ + "/sky130A/libs.tech/magic/sky130A.magicrc"; }

std::string Pdk::cellMag(CellLib lib, const std::string& cell) const {
  return root_ + "/sky130A/libs.ref/" + libName(lib) + "/mag/" + libName(lib) + "__" + cell + ".mag";
}

std::string Pdk::libraryGds(CellLib lib) const {
  return lib == CellLib::hd ? root_ + "/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
                            : root_ + "/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds";
}

std::string Pdk::openrcxRules(const std::string& rc) const {
  if (rc != "min" && rc != "nom" && rc != "max") throw Error("unknown RC corner '" + rc + "' (min, nom or max)");
  return root_ + "/sky130A/libs.tech/openlane/rules.openrcx.sky130A." + rc + ".calibre";
}

bool isModelCorner(const std::string& c) {
  return c == "tt" || c == "ss" || c == "ff" || c == "sf" || c == "fs";
}

}  // namespace obtra
