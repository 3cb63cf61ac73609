#pragma once
#include <string>
#include <utility>
#include <vector>

#include "kit/pdk.hh"

namespace obtra {

// One FET of a cell, in the terms ngspice sees after conversion.
struct Fet {
  std::string name;   // instance name without the leading X
  std::string model;  // full name, e.g. sky130_fd_pr__nfet_01v8
  std::string d, g, s, b;
  double w_um = 0, l_um = 0;
  double m = 1;       // multiplier (CDL carries multi-finger width here)
  std::vector<std::pair<std::string, std::string>> extra;  // sa, sb, sd, ... as written
  bool isNmos() const;
};

struct Subckt {
  std::string name;
  std::vector<std::string> pins;
  std::vector<Fet> fets;
  std::vector<std::string> other_lines;  // parasitic C and the like (extracted variant)
  std::string toSpice() const;            // .subckt ... .ends, ready for ngspice
  bool hasPin(const std::string& p) const;
};

// Netlist variants, named in every output header and part of every deck (so of every cache key).
// junction: lod plus each finger's drain/source area and perimeter (ad/as/pd/ps) from the layout;
// the kit netlists carry none, so BSIM4 leaves out the junction capacitance the extracted cells have.
enum class NetlistVariant { plain, lod, junction, extracted };
NetlistVariant parseVariant(const std::string& s);
std::string variantName(NetlistVariant v);

// Parse one subcircuit out of a kit netlist text. dialect_cdl: M lines with short model names.
Subckt parseSubckt(const std::string& file_text, const std::string& subckt_name, bool dialect_cdl,
                   const std::string& origin);
// Every subckt name present in a netlist text.
std::vector<std::string> subcktNames(const std::string& file_text);

// Spice number with engineering suffix ("650000u", "0.65", "1e+06u").
double spiceNumber(const std::string& s);


// Read a cell from the kit for a variant. cell is the short name ("inv_1").
Subckt readCell(const Pdk& pdk, CellLib lib, const std::string& cell, NetlistVariant v);

}  // namespace obtra
