#pragma once
#include <string>
#include <vector>

#include "kit/netlist.hh"

namespace obtra {

// One transistor as Magic's .ext file states it: gate box corner, size and terminals (lambda units).
struct ExtDevice {
  std::string model, gate, bulk;
  long x = 0, y = 0, l = 0, w = 0;
  struct Term { std::string net; double area = 0, perim = 0; };
  std::vector<Term> terms;  // source/drain, in the file's order
  double sa = 0, sb = 0;    // length of diffusion to each side (lambda units), from ext LOD
};

// Read every "device msubckt" line of a .ext text.
std::vector<ExtDevice> readExtDevices(const std::string& ext_text, const std::string& origin);

// Length of diffusion per finger: gates in one row whose diffusion is shared (same model, row and
// width, neighbours that share a terminal net) form one strip; a finger's sa/sb run from its gate to
// the strip's outer edges. Outer edge lengths are the outer terminal's area / w (Magic splits shared
// areas between fingers, never an unshared one).
void computeLod(std::vector<ExtDevice>& devs);

// Give each FET of an extracted subckt the sa/sb of its layout finger (sd = the shared diffusion
// between fingers). Fingers with the same model, size and nets are parallel, so which of them takes
// which layout position does not change the circuit. The .ext's unit comes from each FET's l.
// junctions: also the finger's drain and source area and perimeter (ad/as/pd/ps), as Magic's
// ext2spice writes them for the same terminals.
void applyExtLod(Subckt& c, const std::vector<ExtDevice>& devs, const std::string& origin, bool junctions = false);

}  // namespace obtra
