#include "charz/ship_gate.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <map>
#include <regex>

#include "liberty/compare.hh"
#include "liberty/writer.hh"
#include "util/fs.hh"

namespace obtra {

namespace {

// process, "n" for a negative temperature, degrees, volts, hundredths: tt_025C_1v80, ss_n40C_1v28.
const std::regex kCornerAtEnd(R"((tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$)");

double cornerTemp(const std::smatch& m) { return std::stod(m[3]) * (m[2] == "n" ? -1 : 1); }
double cornerVdd(const std::smatch& m) { return std::stod(m[4]) + std::stod(m[5]) / 100; }

// Liberty comments and markdown both take this text: ASCII, no comment terminator.
std::string plainText(std::string s) {
  for (size_t at; (at = s.find("±")) != std::string::npos;) s.replace(at, std::string("±").size(), "+/-");
  for (size_t at; (at = s.find("*/")) != std::string::npos;) s.replace(at, 2, "* /");
  return s;
}

std::string shortCell(const std::string& full) {
  size_t at = full.find("__");
  return at == std::string::npos ? full : full.substr(at + 2);
}

}  // namespace

ShippedCondition shippedCondition(const ShippedLibrary& ref) {
  std::string file = std::filesystem::path(ref.path()).filename().string();
  for (const char* ext : {".gz", ".lib"})
    if (file.size() > std::strlen(ext) && file.compare(file.size() - std::strlen(ext), std::string::npos, ext) == 0)
      file.resize(file.size() - std::strlen(ext));
  std::smatch m;
  const std::string lib_name = ref.root().name();
  if (!std::regex_search(lib_name, m, kCornerAtEnd) && !std::regex_search(file, m, kCornerAtEnd))
    throw Error("cannot tell the process corner of " + ref.path() + ": neither its library name '" + lib_name +
                "' nor its file name ends in <process>_<T>C_<V> (tt_025C_1v80)");
  ShippedCondition s;
  s.name = m[0];
  s.cond.corner = m[1];
  s.cond.temp_c = cornerTemp(m);
  s.cond.vdd = cornerVdd(m);
  auto nom = [&](const char* attr, double& v) {
    std::string t = ref.root().attrUnquoted(attr);
    if (t.empty()) return;
    char* end = nullptr;
    double x = std::strtod(t.c_str(), &end);
    if (end == t.c_str() || !std::isfinite(x)) throw Error(ref.path() + ": " + attr + " '" + t + "' is not a number");
    v = x;
  };
  nom("nom_temperature", s.cond.temp_c);
  nom("nom_voltage", s.cond.vdd);
  return s;
}

std::vector<ShippedCondition> shippedCorners(const Pdk& pdk, CellLib lib) {
  std::string dir = dirName(pdk.shippedLiberty(lib, "x"));
  static const std::regex kFile(R"(__((tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d))\.lib(\.gz)?$)");
  std::vector<ShippedCondition> out;
  for (auto& e : std::filesystem::directory_iterator(dir)) {
    std::smatch m;
    std::string f = e.path().filename().string();
    if (!std::regex_search(f, m, kFile)) continue;  // ccsnoise variants end otherwise
    double t = std::stod(m[4]) * (m[3] == "n" ? -1 : 1);
    double v = std::stod(m[5]) + std::stod(m[6]) / 100;
    out.push_back({cornerName(m[2], t, v), Condition{m[2], t, v}});
  }
  std::sort(out.begin(), out.end(), [](auto& a, auto& b) { return a.name < b.name; });
  return out;
}

bool sameCondition(const Condition& a, const Condition& b) {
  return a.corner == b.corner && std::fabs(a.temp_c - b.temp_c) < 1e-3 && std::fabs(a.vdd - b.vdd) < 1e-6;
}

ShipGate shipGate(const std::vector<CellTables>& cells, CellLib lib, NetlistVariant variant, Flavour flavour,
                  const Condition& cond, const ShippedLibrary& ref) {
  ShipGate g;
  const ShippedCondition rc = shippedCondition(ref);
  g.reference = rc.name;
  auto at = [](const Condition& c) { return fmt::format("{} {:g} C {:g} V", c.corner, c.temp_c, c.vdd); };
  if (flavour != Flavour::shipped) {
    g.why = fmt::format("no gate: {} cells are derived (devices substituted), not the kit's; no shipped table "
                        "characterises them, so every cell is written unchecked against the kit's tables",
                        flavourName(flavour));
    g.kept = cells;
    return g;
  }
  if (!sameCondition(cond, rc.cond)) {
    g.why = fmt::format("no gate: characterised at {}, and the shipped reference {} is at {}: no shipped table at "
                        "this condition to gate against, so every cell is written unchecked against the kit's tables",
                        at(cond), rc.name, at(rc.cond));
    g.kept = cells;
    return g;
  }
  g.gate = &gate(variant == NetlistVariant::extracted ? "extracted_median" : "shipped_median");
  g.why = fmt::format("gate {} ({}, per cell and table kind, every entry of every arc) against the shipped {} ({}), "
                      "the condition characterised here",
                      g.gate->id, plainText(g.gate->boundText()), rc.name, at(rc.cond));
  const std::vector<std::string> kinds = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
  for (const CellTables& c : cells) {
    std::map<std::string, std::vector<ErrorSample>> by_kind;
    for (auto& e : entryErrors(c, ref))
      by_kind[e.kind].push_back({e.sample.ours, e.sample.ref, e.arc + ", " + e.sample.where});
    const std::string cell = shortCell(c.cell_full);
    std::vector<GateResult> rs = evaluatePerKind(
        *g.gate, fmt::format("{}/{}/{}/{}", shortName(lib), variantName(variant), rc.name, cell),
        fmt::format("{} {} {{kind}} vs shipped {}, every entry", c.liberty_name, variantName(variant), rc.name),
        relativeByKind(by_kind), kinds);
    RejectedCell rej{cell, c.liberty_name, {}};
    for (auto& r : rs)
      if (!r.pass) rej.misses.push_back(r);
    g.results.insert(g.results.end(), rs.begin(), rs.end());
    if (rej.misses.empty()) g.kept.push_back(c);
    else g.rejected.push_back(rej);
  }
  return g;
}

std::string rejectedLine(const RejectedCell& c) {
  std::vector<std::string> parts;
  for (auto& r : c.misses)
    parts.push_back(fmt::format("{} {} (bound: {})", r.instance, r.measured(), r.gate ? r.gate->boundText() : "-"));
  return plainText(fmt::format("{}: {}", c.liberty_name, fmt::join(parts, "; ")));
}

std::vector<std::string> ShipGate::notes() const {
  std::vector<std::string> n;
  if (!gated()) {
    n.push_back("NO GATE: " + plainText(why.substr(why.find(':') + 2)) + ".");
    return n;
  }
  std::vector<std::string> names;
  for (auto& c : kept) names.push_back(c.liberty_name);
  n.push_back(plainText(fmt::format("GATED: {}; {} cell(s) pass and are written: {}.", why, kept.size(),
                                    fmt::join(names, ", "))));
  if (!rejected.empty()) {
    n.push_back(fmt::format("LEFT OUT: {} cell(s) missed the gate; their tables are not in this file:", rejected.size()));
    for (auto& c : rejected) n.push_back("  " + rejectedLine(c));
  }
  return n;
}

std::string ShipGate::markdown() const {
  std::string md = "## What ships\n\n";
  if (!gated()) return md + plainText(fmt::format("No gate: {}.\n", why.substr(why.find(':') + 2)));
  std::vector<std::string> names;
  for (auto& c : kept) names.push_back(c.liberty_name);
  md += plainText(fmt::format("Gated: {}. Written: {}.\n", why, kept.empty() ? "nothing" : fmt::format("{}", fmt::join(names, ", "))));
  if (rejected.empty()) return md + "\nEvery cell passed; none left out.\n";
  md += fmt::format("\nLeft out ({} cell(s)): a table kind past the bound keeps the whole cell out of the Liberty "
                    "file, listed in tests/not_yet_met.tsv or not.\n\n"
                    "| cell | gate instance | measured | bound |\n|---|---|---|---|\n",
                    rejected.size());
  for (auto& c : rejected)
    for (auto& r : c.misses)
      md += plainText(fmt::format("| {} | {} | {} | {} |\n", c.liberty_name, r.instance, r.measured(), r.gate->boundText()));
  return md;
}

std::string gatedLibertyText(const LibertyInfo& info, const ShipGate& g) {
  if (g.kept.empty()) {
    std::vector<std::string> lines;
    for (auto& c : g.rejected) lines.push_back(rejectedLine(c));
    throw Error(fmt::format("every cell of {} missed {} against the shipped {}, no Liberty written: {}", info.library_name,
                            g.gate ? g.gate->id : "its gate", g.reference, fmt::join(lines, "; ")));
  }
  LibertyInfo with = info;
  for (auto& n : g.notes()) with.notes.push_back(n);
  return writeLiberty(with, g.kept);
}

std::string gatedLibertyText(const Pdk& pdk, const LibraryRequest& req, const LibraryResult& r, const ShipGate& g) {
  return gatedLibertyText(LibertyInfo{r.library_name, makeSetup(pdk, req, req.cells.front()), r.notes}, g);
}

bool removeIfHoldsRejected(const std::string& path, const ShipGate& g) {
  if (!fileExists(path)) return false;
  const std::string text = readFile(path);
  for (auto& c : g.rejected)
    if (text.find("cell (\"" + c.liberty_name + "\")") != std::string::npos) {
      std::error_code ec;
      return std::filesystem::remove(path, ec);
    }
  return false;
}

std::string writeRejected(const std::string& dir, const std::string& stem, const std::string& library_name,
                          const ShipGate& g) {
  std::string path = (dir.empty() ? std::string(".") : dir) + "/rejected/" + stem + ".md";
  if (g.rejected.empty()) {
    std::error_code ec;
    std::filesystem::remove(path, ec);  // an earlier run's list no longer holds
    return "";
  }
  std::string md = fmt::format("# Left out of {}\n\n{}\n", library_name, plainText(g.why));
  md += "\n| cell | gate instance | measured | bound |\n|---|---|---|---|\n";
  for (auto& c : g.rejected)
    for (auto& r : c.misses)
      md += plainText(fmt::format("| {} | {} | {} | {} |\n", c.liberty_name, r.instance, r.measured(), r.gate->boundText()));
  writeFileAtomic(path, md);
  return path;
}

}  // namespace obtra
