#pragma once
#include <string>
#include <vector>

namespace obtra {

// One `.lib NAME` ... `.endl NAME` section of a SPICE model library, written out on its own.
//
// ngspice reads every `.include` of every section of a library file, not only the section that a
// `.lib FILE NAME` line names: the kit's combined sky130.lib.spice took 4.3-6.2 s to load per
// process here, the tt section alone 0.17-0.43 s with the same measures to every printed digit
// (libs.tech/ngspice: 21.9 s and 4.7 s). So every deck loads a file that holds exactly the named
// section, its include paths made absolute (nested includes stay relative to their own files).
struct ModelSection {
  std::string library;  // the kit's library file
  std::string corner;   // the section's name (tt, ss, ...)
  std::string text;     // the section file's text: `.lib NAME` ... `.endl NAME`
  // XXH3-128 over the section's text and the content of every file it includes, recursively: a
  // kit update changes it, a moved cache folder does not.
  std::string content_hash;
  std::vector<std::string> files;  // every file the section reads, in the order first included
};

// Reads `corner`'s section of `library` (Error naming the file when it or an include is missing).
ModelSection readModelSection(const std::string& library, const std::string& corner);

// The content hash of everything `library` would read when loaded whole (every section).
std::string wholeLibraryHash(const std::string& library);

// The section written (atomically, once) as dir/<model set>_<corner>_<hash>.spice; returns its
// path. The name carries the content hash, so a kit update writes a new file beside the old one.
std::string writeModelSection(const ModelSection& s, const std::string& dir);

}  // namespace obtra
