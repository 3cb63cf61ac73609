#pragma once
#include <string>

namespace obtra {

enum class CellLib { hd, hdll };
CellLib parseCellLib(const std::string& s);  // "hd" | "hdll", else Error
std::string libName(CellLib lib);             // "sky130_fd_sc_hd" ...
std::string shortName(CellLib lib);           // "hd" ...

// Where the kit's files lie. Nothing is copied out of $PDK_ROOT.
class Pdk {
 public:
  static Pdk fromEnv();  // $PDK_ROOT, clear Error when missing or incomplete
  explicit Pdk(std::string root);

  const std::string& root() const { return root_; }
  // "combined" (libs.tech/combined, the default: loads several times faster) or "ngspice"
  // (libs.tech/ngspice, the per-size models, for comparison). Part of every deck, so of every key.
  void setModelSet(const std::string& name);
  const std::string& modelSet() const { return model_set_; }
  std::string modelLib() const;
  std::string cellNetlist(CellLib lib) const;
  // Shipped Liberty for a corner name such as "tt_025C_1v80".
  std::string shippedLiberty(CellLib lib, const std::string& corner_name) const;
  std::string magicrc() const;
  std::string techLef(CellLib lib) const;  // hd's nominal tlef (hdll uses the same site and stack)
  std::string cellLef(CellLib lib) const;
  std::string cellMag(CellLib lib, const std::string& cell) const;  // hd: the kit's .mag per cell
  std::string libraryGds(CellLib lib) const;  // hdll: the library's GDS (it ships no .mag)
  // OpenRCX extraction rules of the kit for an RC corner (min, nom, max; else Error): the Calibre-
  // derived set, libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre (not the spef_extractor ones).
  std::string openrcxRules(const std::string& rc_corner) const;

 private:
  std::string root_;
  std::string model_set_ = "combined";
};

// Corners the combined model library knows.
bool isModelCorner(const std::string& corner);

}  // namespace obtra
