#include "kit/netlist.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <mutex>
#include <sstream>

#include "kit/extract.hh"
#include "util/fs.hh"

namespace obtra {

static std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

static std::vector<std::string> splitWs(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> out;
  std::string w;
  while (in >> w) out.push_back(w);
  return out;
}

bool Fet::isNmos() const { return model.find("nfet") != std::string::npos; }

bool Subckt::hasPin(const std::string& p) const {
  return std::find(pins.begin(), pins.end(), p) != pins.end();
}

std::string Subckt::toSpice() const {
  std::string out = ".subckt " + name;
  for (auto& p : pins) out += " " + p;
  out += "\n";
  for (auto& f : fets) {
    out += fmt::format("X{} {} {} {} {} {} w={:g} l={:g}", f.name, f.d, f.g, f.s, f.b, f.model,
                       f.w_um, f.l_um);
    for (auto& [k, v] : f.extra) out += " " + k + "=" + v;
    if (f.m != 1) out += fmt::format(" m={:g}", f.m);
    out += "\n";
  }
  for (auto& l : other_lines) out += l + "\n";
  out += ".ends " + name + "\n";
  return out;
}

NetlistVariant parseVariant(const std::string& s) {
  if (s == "plain") return NetlistVariant::plain;
  if (s == "lod") return NetlistVariant::lod;
  if (s == "junction") return NetlistVariant::junction;
  if (s == "extracted") return NetlistVariant::extracted;
  throw Error("unknown netlist variant '" + s + "' (expected plain, lod, junction or extracted)");
}

std::string variantName(NetlistVariant v) {
  switch (v) {
    case NetlistVariant::plain: return "plain";
    case NetlistVariant::lod: return "lod";
    case NetlistVariant::junction: return "junction";
    case NetlistVariant::extracted: return "extracted";
  }
  return "?";
}

double spiceNumber(const std::string& text) {
  std::string s = lower(text);
  size_t pos = 0;
  double v;
  try {
    v = std::stod(s, &pos);
  } catch (...) {
    throw Error("not a number: '" + text + "'");
  }
  std::string suf = s.substr(pos);
  static const std::vector<std::pair<std::string, double>> kSuffix = {
      {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
      {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
  for (auto& [k, mult] : kSuffix)
    if (suf.compare(0, k.size(), k) == 0) return v * mult;
  return v;
}

// Join '+' continuation lines and drop comments.
static std::vector<std::string> logicalLines(const std::string& text, size_t from, size_t to) {
  std::vector<std::string> out;
  std::istringstream in(text.substr(from, to - from));
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '*') continue;
    if (line[0] == '+') {
      if (!out.empty()) out.back() += " " + line.substr(1);
      continue;
    }
    out.push_back(line);
  }
  return out;
}

std::vector<std::string> subcktNames(const std::string& text) {
  std::vector<std::string> names;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    auto w = splitWs(line);
    if (w.size() >= 2 && lower(w[0]) == ".subckt") names.push_back(w[1]);
  }
  return names;
}

static size_t findSubckt(const std::string& text, const std::string& name) {
  // Case-insensitive ".subckt NAME " at a line start.
  std::string low = lower(text);
  std::string key = ".subckt " + lower(name);
  size_t pos = 0;
  while ((pos = low.find(key, pos)) != std::string::npos) {
    bool line_start = pos == 0 || low[pos - 1] == '\n';
    size_t end = pos + key.size();
    bool word_end = end < low.size() && std::isspace(static_cast<unsigned char>(low[end]));
    if (line_start && word_end) return pos;
    pos = end;
  }
  return std::string::npos;
}

Subckt parseSubckt(const std::string& text, const std::string& name, bool cdl,
                   const std::string& origin) {
  size_t at = findSubckt(text, name);
  if (at == std::string::npos) throw Error("cell " + name + " not found in " + origin);
  size_t end = lower(text).find("\n.ends", at);
  if (end == std::string::npos) throw Error("malformed netlist " + origin + ": " + name + " has no .ends");
  auto lines = logicalLines(text, at, end);
  Subckt c;
  auto head = splitWs(lines.at(0));
  c.name = head.at(1);
  for (size_t i = 2; i < head.size(); ++i) c.pins.push_back(head[i]);
  for (size_t li = 1; li < lines.size(); ++li) {
    auto w = splitWs(lines[li]);
    if (w.empty()) continue;
    char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(w[0][0])));
    if (kind != 'X' && kind != 'M') {
      // Magic marks a capacitor to an unconnected node with a trailing "**floating", which ngspice
      // reads as a parameter.
      std::string l = lines[li];
      if (auto star = l.find(" **"); star != std::string::npos) l.erase(star);
      c.other_lines.push_back(l);
      continue;
    }
    if (w.size() < 6)
      throw Error(fmt::format("malformed netlist {}: device line '{}' in {}", origin, lines[li], name));
    Fet f;
    f.name = w[0].substr(1);
    f.d = w[1], f.g = w[2], f.s = w[3], f.b = w[4];
    f.model = w[5];
    if (cdl && f.model.rfind("sky130_fd_pr__", 0) != 0) f.model = "sky130_fd_pr__" + f.model;
    bool have_w = false, have_l = false;
    for (size_t i = 6; i < w.size(); ++i) {
      auto eq = w[i].find('=');
      if (eq == std::string::npos)
        throw Error(fmt::format("malformed netlist {}: '{}' in {}", origin, w[i], name));
      std::string k = lower(w[i].substr(0, eq)), v = w[i].substr(eq + 1);
      if (k == "w") f.w_um = spiceNumber(v), have_w = true;
      else if (k == "l") f.l_um = spiceNumber(v), have_l = true;
      else if (k == "m") f.m = spiceNumber(v);
      // CDL layout annotations ngspice's models do not take; mult duplicates m (always 1 in the kit).
      else if (k == "topography" || k == "area" || k == "perim" || k == "mult") continue;
      else f.extra.emplace_back(k, v);
    }
    if (!have_w || !have_l || f.w_um <= 0 || f.l_um <= 0)
      throw Error(fmt::format("malformed netlist {}: device {} of {} lacks w or l", origin, w[0], name));
    c.fets.push_back(std::move(f));
  }
  if (c.fets.empty()) throw Error("malformed netlist " + origin + ": " + name + " has no transistors");
  return c;
}

// The kit netlists are large; read each once per process.
static const std::string& kitText(const std::string& path) {
  static std::mutex mu;
  static std::map<std::string, std::string> texts;
  std::lock_guard<std::mutex> lock(mu);
  auto it = texts.find(path);
  if (it == texts.end()) it = texts.emplace(path, readFile(path)).first;
  return it->second;
}

Subckt readCell(const Pdk& pdk, CellLib lib, const std::string& cell, NetlistVariant v) {
  std::string full = libName(lib) + "__" + cell;
  if (v == NetlistVariant::extracted) return extractCell(pdk, lib, cell);
  std::string path = pdk.cellNetlist(lib);
  Subckt c = parseSubckt(kitText(path), full, lib == CellLib::hdll, path);
  // Each finger takes its own sa/sb from the cell's layout (inner fingers of a shared strip sit far
  // from its edges): hd's .mag, hdll's GDS. The hdll CDL writes one device with m=8 and sa=sb=0.265
  // for all eight fingers, so its multi-finger devices are split into fingers first.
  if (v == NetlistVariant::lod || v == NetlistVariant::junction) {
    std::vector<Fet> fingers;
    for (auto& f : c.fets) {
      long n = std::lround(f.m);
      if (n < 1 || std::fabs(f.m - n) > 1e-9) throw Error(fmt::format("{}: device X{} has m={}, not a finger count", path, f.name, f.m));
      for (long k = 0; k < n; ++k) {
        Fet g = f;
        g.m = 1;
        if (n > 1) g.name += fmt::format("_f{}", k);
        fingers.push_back(g);
      }
    }
    c.fets = fingers;
    const CellLayout& lay = cellLayout(pdk, lib, cell);
    applyExtLod(c, lay.devices, lay.spice_origin, v == NetlistVariant::junction);
  }
  return c;
}

}  // namespace obtra
