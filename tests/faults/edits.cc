#include "faults/edits.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <random>
#include <set>

#include "charz/arcs.hh"
#include "kit/logic.hh"
#include "kit/pdk.hh"
#include "liberty/parser.hh"
#include "report/gate.hh"
#include "util/fs.hh"

namespace obtra::fault {

namespace edit_detail {

const std::vector<std::string> kTimingTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::vector<std::string> kPowerTables = {"rise_power", "fall_power"};
const std::vector<std::string> kCapAttrs = {"capacitance", "rise_capacitance", "fall_capacitance"};

// The text before the library group (the writer's comment), kept as it was.
std::string leadingText(const std::string& text) {
  size_t i = 0;
  for (;;) {
    while (i < text.size() && std::isspace(static_cast<unsigned char>(text[i]))) ++i;
    if (text.compare(i, 2, "/*") != 0) break;
    size_t e = text.find("*/", i + 2);
    if (e == std::string::npos) break;
    i = e + 2;
  }
  // Keep the line break after the last comment.
  size_t nl = text.rfind('\n', i);
  return nl == std::string::npos ? std::string() : text.substr(0, nl + 1);
}

std::string num(double v) { return fmt::format("{:.10g}", v); }

std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t"), b = s.find_last_not_of(" \t");
  return a == std::string::npos ? std::string() : s.substr(a, b - a + 1);
}

// A quoted row "a, b, c" as its number texts.
std::vector<std::string> rowTokens(const std::string& quoted) {
  std::string s = unquote(quoted);
  std::vector<std::string> out;
  size_t start = 0;
  for (;;) {
    size_t c = s.find(',', start);
    out.push_back(trim(s.substr(start, c == std::string::npos ? std::string::npos : c - start)));
    if (c == std::string::npos) break;
    start = c + 1;
  }
  return out;
}

std::string rowText(const std::vector<std::string>& tokens) {
  std::string s;
  for (size_t k = 0; k < tokens.size(); ++k) s += (k ? ", " : "") + tokens[k];
  return "\"" + s + "\"";
}

double number(const std::string& text, const std::string& what) {
  try {
    size_t pos = 0;
    double v = std::stod(text, &pos);
    if (pos != text.size()) throw std::invalid_argument(text);
    return v;
  } catch (const std::exception&) {
    throw Error(fmt::format("{}: '{}' is not a number", what, text));
  }
}

std::string* simpleAttr(LibGroup& g, const std::string& name) {
  for (auto& [k, v] : g.simple)
    if (k == name) return &v;
  return nullptr;
}

LibGroup* subGroup(LibGroup& g, const std::string& type) {
  for (auto& s : g.groups)
    if (s.type == type) return &s;
  return nullptr;
}

std::vector<std::string>* valuesOf(LibGroup& table, const std::string& what) {
  for (auto& [k, args] : table.complex)
    if (k == "values") return &args;
  throw Error(what + " has no values");
}

LibGroup& findCell(LibGroup& lib, const std::string& cell) {
  if (cell.empty()) throw Error("--cell is required for this family");
  LibGroup* found = nullptr;
  for (auto& g : lib.groups) {
    if (g.type != "cell") continue;
    std::string n = g.name();
    bool short_match = n.size() > cell.size() + 2 && n.compare(n.size() - cell.size() - 2, std::string::npos, "__" + cell) == 0;
    if (n == cell) return g;
    if (short_match) {
      if (found) throw Error(fmt::format("--cell {} names both {} and {}: give the full name", cell, found->name(), n));
      found = &g;
    }
  }
  if (!found) throw Error(fmt::format("no cell {} in the library {}", cell, lib.name()));
  return *found;
}

struct TimingRef {
  LibGroup* pin;
  LibGroup* timing;
};

std::vector<TimingRef> timingGroups(LibGroup& cell) {
  std::vector<TimingRef> out;
  for (auto& p : cell.groups)
    if (p.type == "pin")
      for (auto& t : p.groups)
        if (t.type == "timing") out.push_back({&p, &t});
  return out;
}

std::string arcLabel(const TimingRef& r) {
  std::string s = r.timing->attrUnquoted("related_pin") + "->" + r.pin->name();
  std::string w = r.timing->attrUnquoted("when");
  if (!w.empty()) s += " when " + w;
  return s;
}

TimingRef arcAt(LibGroup& cell, int k) {
  auto all = timingGroups(cell);
  if (k < 0) throw Error("--arc K is required for this family (the K-th timing group of the cell, 0-based)");
  if (static_cast<size_t>(k) >= all.size())
    throw Error(fmt::format("cell {} has {} timing group(s): no arc {}", cell.name(), all.size(), k));
  return all[k];
}

std::string arcItem(const TimingRef& r, int k) { return fmt::format("timing[{}] {}", k, arcLabel(r)); }

// The internal_power group of the arc's output pin with its related_pin and `when`.
LibGroup* powerGroup(const TimingRef& r) {
  for (auto& g : r.pin->groups)
    if (g.type == "internal_power" && g.attrUnquoted("related_pin") == r.timing->attrUnquoted("related_pin") &&
        g.attrUnquoted("when") == r.timing->attrUnquoted("when"))
      return &g;
  return nullptr;
}

// The table kind of arc k, from its timing group or its internal_power group.
LibGroup& tableOf(LibGroup& cell, const TimingRef& r, int k, const std::string& kind) {
  bool timing = std::count(kTimingTables.begin(), kTimingTables.end(), kind) > 0;
  bool power = std::count(kPowerTables.begin(), kPowerTables.end(), kind) > 0;
  if (!timing && !power)
    throw Error(fmt::format("--table {}: expected one of cell_rise, cell_fall, rise_transition, fall_transition, "
                            "rise_power, fall_power",
                            kind.empty() ? "(none)" : kind));
  LibGroup* parent = r.timing;
  if (power) {
    parent = powerGroup(r);
    if (!parent)
      throw Error(fmt::format("cell {} {}: no internal_power group of pin {} related to {}", cell.name(),
                              arcItem(r, k), r.pin->name(), r.timing->attrUnquoted("related_pin")));
  }
  LibGroup* t = subGroup(*parent, kind);
  if (!t) throw Error(fmt::format("cell {} {} has no {} table", cell.name(), arcItem(r, k), kind));
  return *t;
}

std::vector<std::vector<double>> tableValues(LibGroup& t, const std::string& what) {
  std::vector<std::vector<double>> out;
  for (auto& row : *valuesOf(t, what)) {
    std::vector<double> r;
    for (auto& tok : rowTokens(row)) r.push_back(number(tok, what));
    out.push_back(r);
  }
  return out;
}

void requireFactor(const LibertyEdit& e) {
  if (!(e.factor > 0) || !std::isfinite(e.factor))
    throw Error(fmt::format("{}: --factor X is required, a finite number > 0", e.family));
  if (e.factor == 1) throw Error(fmt::format("{}: --factor 1 changes nothing", e.family));
}

// Options a family does not use are refused, so that a mistyped command never edits something else.
void refuseUnused(const LibertyEdit& e, bool arc, bool table, bool entry, bool factor, bool pin, bool when) {
  auto no = [&](bool given, bool used, const char* opt) {
    if (given && !used) throw Error(fmt::format("{} is not used by the family {}", opt, e.family));
  };
  no(e.arc >= 0, arc, "--arc");
  no(!e.table.empty(), table, "--table");
  no(e.entry_i >= 0 || e.entry_j >= 0, entry, "--entry");
  no(e.factor != 0, factor, "--factor");
  no(!e.pin.empty(), pin, "--pin");
  no(!e.when.empty(), when, "--when");
}

// A conjunction of one state: "A2&!B1".
std::string stateText(const std::vector<std::string>& pins, const std::map<std::string, bool>& s) {
  std::string out;
  for (auto& p : pins) out += (out.empty() ? "" : "&") + std::string(s.at(p) ? "" : "!") + p;
  return out;
}


EditResult finish(const std::string& text, const LibGroup& lib, const std::string& family, const std::string& cell,
                  const std::string& item, double factor, const std::string& change) {
  EditResult r;
  r.text = leadingText(text) + writeGroup(lib);
  r.cell = cell;
  r.item = item;
  r.factor = factor;
  r.description = fmt::format("{} cell {} item {} factor {:g}: {}", family, cell.empty() ? "-" : cell, item, factor, change);
  return r;
}

}  // namespace edit_detail

using namespace edit_detail;

const std::vector<std::string>& libertyFamilies() {
  static const std::vector<std::string> f = {"swap_rise_fall", "time_unit", "wrong_sense", "swap_power",
                                             "scale_entry",    "scale_table", "move_when", "pin_cap"};
  return f;
}

double swapTolerance() { return gate("direct_worst").bound; }

EditResult applyLibertyEdit(const std::string& text, const std::string& origin, const LibertyEdit& e) {
  const auto& fams = libertyFamilies();
  if (std::find(fams.begin(), fams.end(), e.family) == fams.end())
    throw Error(fmt::format("unknown family '{}' (expected one of {})", e.family, fmt::join(fams, ", ")));
  LibGroup lib = parseLiberty(text, origin);
  if (lib.type != "library") throw Error(origin + ": the top group is " + lib.type + ", not library");

  if (e.family == "time_unit") {
    refuseUnused(e, false, false, false, false, false, false);
    if (!e.cell.empty()) throw Error("--cell is not used by the family time_unit (it edits the library)");
    std::string* tu = simpleAttr(lib, "time_unit");
    if (!tu) throw Error(origin + ": the library has no time_unit");
    if (unquote(*tu) != "1ns") throw Error(fmt::format("{}: time_unit is {}, not \"1ns\"", origin, *tu));
    std::string before = *tu;
    *tu = "\"1ps\"";
    return finish(text, lib, e.family, "", "time_unit", 1e-3,
                  fmt::format("library {} time_unit {} -> {}: every time value read 1000x too small", lib.name(), before, *tu));
  }

  LibGroup& cell = findCell(lib, e.cell);
  const std::string cname = cell.name();

  if (e.family == "pin_cap") {
    refuseUnused(e, false, false, false, true, true, false);
    requireFactor(e);
    if (e.pin.empty()) throw Error("pin_cap: --pin P is required");
    LibGroup* pin = nullptr;
    for (auto& p : cell.groups)
      if (p.type == "pin" && p.name() == e.pin) pin = &p;
    if (!pin) throw Error(fmt::format("cell {} has no pin {}", cname, e.pin));
    if (pin->attrUnquoted("direction") != "input")
      throw Error(fmt::format("cell {} pin {} is not an input (direction {})", cname, e.pin, pin->attrUnquoted("direction")));
    std::vector<std::string> changes;
    for (auto& a : kCapAttrs)
      if (std::string* v = simpleAttr(*pin, a)) {
        double x = number(*v, fmt::format("{} pin {} {}", cname, e.pin, a));
        std::string after = num(x * e.factor);
        changes.push_back(fmt::format("{} {} -> {}", a, *v, after));
        *v = after;
      }
    if (changes.empty()) throw Error(fmt::format("cell {} pin {} states no capacitance", cname, e.pin));
    return finish(text, lib, e.family, cname, "pin " + e.pin, e.factor, fmt::format("{}", fmt::join(changes, ", ")));
  }

  TimingRef r = arcAt(cell, e.arc);
  std::string item = arcItem(r, e.arc);

  if (e.family == "swap_rise_fall") {
    refuseUnused(e, true, false, false, false, false, false);
    LibGroup& rise = tableOf(cell, r, e.arc, "cell_rise");
    LibGroup& fall = tableOf(cell, r, e.arc, "cell_fall");
    auto vr = tableValues(rise, cname + " " + item + " cell_rise");
    auto vf = tableValues(fall, cname + " " + item + " cell_fall");
    double tol = swapTolerance(), most = 0;
    std::string at;
    for (size_t i = 0; i < vr.size() && i < vf.size(); ++i)
      for (size_t j = 0; j < vr[i].size() && j < vf[i].size(); ++j) {
        double lo = std::min(std::fabs(vr[i][j]), std::fabs(vf[i][j]));
        double d = lo > 0 ? std::fabs(vr[i][j] - vf[i][j]) / lo : INFINITY;
        if (d > most) most = d, at = fmt::format("[{},{}]", i, j);
      }
    if (!(most > tol))
      throw Error(fmt::format("cell {} {}: cell_rise and cell_fall differ by at most {:.2f} % (at {}), not more than the "
                              "{:g} % tolerance: a swap would not be a fault the gate can see",
                              cname, item, most * 100, at.empty() ? "no entry" : at, tol * 100));
    std::vector<std::string> swapped;
    for (auto& g : r.timing->groups) {
      std::string before = g.type;
      if (g.type == "cell_rise") g.type = "cell_fall";
      else if (g.type == "cell_fall") g.type = "cell_rise";
      else if (g.type == "rise_transition") g.type = "fall_transition";
      else if (g.type == "fall_transition") g.type = "rise_transition";
      else continue;
      if (before < g.type) swapped.push_back(before + "<->" + g.type);
    }
    return finish(text, lib, e.family, cname, item, 1,
                  fmt::format("{} swapped (cell_rise and cell_fall differ by up to {:.1f} %, at {})",
                              fmt::join(swapped, ", "), most * 100, at));
  }

  if (e.family == "wrong_sense") {
    refuseUnused(e, true, false, false, false, false, false);
    std::string* s = simpleAttr(*r.timing, "timing_sense");
    if (!s) throw Error(fmt::format("cell {} {} states no timing_sense", cname, item));
    std::string before = *s, u = unquote(*s);
    if (u == "negative_unate") *s = "\"positive_unate\"";
    else if (u == "positive_unate") *s = "\"negative_unate\"";
    else
      throw Error(fmt::format("cell {} {} is {}: it has no opposite sense to flip to (refused)", cname, item, before));
    return finish(text, lib, e.family, cname, item + " timing_sense", 1, fmt::format("timing_sense {} -> {}", before, *s));
  }

  if (e.family == "swap_power") {
    refuseUnused(e, true, false, false, false, false, false);
    LibGroup* ip = powerGroup(r);
    if (!ip) throw Error(fmt::format("cell {} {}: no internal_power group of pin {} with its related_pin and when", cname, item, r.pin->name()));
    if (!subGroup(*ip, "rise_power") || !subGroup(*ip, "fall_power"))
      throw Error(fmt::format("cell {} {}: its internal_power group lacks rise_power or fall_power", cname, item));
    for (auto& g : ip->groups)
      if (g.type == "rise_power") g.type = "fall_power";
      else if (g.type == "fall_power") g.type = "rise_power";
    return finish(text, lib, e.family, cname, item + " internal_power", 1, "rise_power<->fall_power swapped");
  }

  if (e.family == "scale_entry" || e.family == "scale_table") {
    bool entry = e.family == "scale_entry";
    refuseUnused(e, true, true, entry, true, false, false);
    requireFactor(e);
    LibGroup& t = tableOf(cell, r, e.arc, e.table);
    std::string what = fmt::format("cell {} {} {}", cname, item, e.table);
    auto* rows = valuesOf(t, what);
    if (entry) {
      if (e.entry_i < 0 || e.entry_j < 0) throw Error("scale_entry: --entry I,J is required");
      if (static_cast<size_t>(e.entry_i) >= rows->size())
        throw Error(fmt::format("{} has {} row(s): no entry [{},{}]", what, rows->size(), e.entry_i, e.entry_j));
      auto tok = rowTokens((*rows)[e.entry_i]);
      if (static_cast<size_t>(e.entry_j) >= tok.size())
        throw Error(fmt::format("{} has {} column(s): no entry [{},{}]", what, tok.size(), e.entry_i, e.entry_j));
      std::string before = tok[e.entry_j];
      tok[e.entry_j] = num(number(before, what) * e.factor);
      (*rows)[e.entry_i] = rowText(tok);
      return finish(text, lib, e.family, cname, fmt::format("{} {}[{},{}]", item, e.table, e.entry_i, e.entry_j),
                    e.factor, fmt::format("{} -> {}", before, tok[e.entry_j]));
    }
    size_t n = 0;
    for (auto& row : *rows) {
      auto tok = rowTokens(row);
      for (auto& x : tok) x = num(number(x, what) * e.factor), ++n;
      row = rowText(tok);
    }
    return finish(text, lib, e.family, cname, item + " " + e.table, e.factor,
                  fmt::format("all {} entries of {} ({} rows) times {:g}", n, e.table, rows->size(), e.factor));
  }

  // move_when
  refuseUnused(e, true, false, false, false, false, true);
  std::string related = r.timing->attrUnquoted("related_pin");
  std::vector<std::string> side;
  for (auto& p : inputPins(cell))
    if (p != related) side.push_back(p);
  std::string* cur = simpleAttr(*r.timing, "when");
  std::string current = cur ? unquote(*cur) : "";
  std::string target = e.when, why;
  if (!target.empty()) {
    BoolExpr::parse(target);  // malformed text is an Error
    if (target == current) throw Error(fmt::format("cell {} {}: its when is already \"{}\"", cname, item, current));
    why = "as asked";
  } else if (side.empty()) {
    target = related;
    why = fmt::format("the cell has no side input, so no other state: {} held at 1, a state in which {} cannot switch", related, related);
  } else {
    std::string fn = r.pin->attrUnquoted("function");
    if (fn.empty()) throw Error(fmt::format("cell {} pin {} has no function to find another state from", cname, r.pin->name()));
    BoolExpr f = BoolExpr::parse(fn);
    std::string sense = r.timing->attrUnquoted("timing_sense");
    for (auto& s : pinAssignments(side)) {
      auto lo = s, hi = s;
      lo[related] = false;
      hi[related] = true;
      if (!current.empty()) {
        if (BoolExpr::parse(current).eval(lo)) continue;
        why = fmt::format("the first state of {} that \"{}\" does not admit", fmt::join(side, ","), current);
      } else {
        bool y0 = f.eval(lo), y1 = f.eval(hi);
        bool switches = y0 != y1 && (sense.empty() || sense == "non_unate" ||
                                     sense == (y1 ? "positive_unate" : "negative_unate"));
        if (switches) continue;
        why = fmt::format("the first state of {} in which {} does not switch {}{}", fmt::join(side, ","), related,
                          r.pin->name(), sense.empty() ? "" : " " + sense);
      }
      target = stateText(side, s);
      break;
    }
    if (target.empty())
      throw Error(fmt::format("cell {} {}: every state of {} is one the group already names: no other state to move to",
                              cname, item, fmt::join(side, ",")));
  }
  std::string before = cur ? *cur : "(none)";
  if (cur) {
    *cur = "\"" + target + "\"";
  } else {
    auto& sim = r.timing->simple;
    auto it = std::find_if(sim.begin(), sim.end(), [](auto& kv) { return kv.first == "related_pin"; });
    sim.insert(it == sim.end() ? sim.end() : it + 1, {"when", "\"" + target + "\""});
  }
  return finish(text, lib, e.family, cname, item + " when moved", 1,
                fmt::format("when {} -> \"{}\" ({})", before, target, why));
}

std::string applyNetlistEdit(Subckt& c, const NetlistEdit& e) {
  if (e.param != "w" && e.param != "l") throw Error("--param " + e.param + ": expected w or l");
  if (!(e.factor > 0) || !std::isfinite(e.factor)) throw Error("--factor X is required, a finite number > 0");
  if (e.factor == 1) throw Error("--factor 1 changes nothing");
  std::vector<size_t> which;
  if (e.fet == "nfet" || e.fet == "pfet") {
    for (size_t k = 0; k < c.fets.size(); ++k)
      if (c.fets[k].isNmos() == (e.fet == "nfet")) which.push_back(k);
    if (which.empty()) throw Error(fmt::format("{} has no {}", c.name, e.fet));
  } else {
    size_t pos = 0;
    long k = -1;
    try {
      k = std::stol(e.fet, &pos);
    } catch (const std::exception&) {
      pos = 0;
    }
    if (pos != e.fet.size() || e.fet.empty() || k < 0)
      throw Error("--fet " + e.fet + ": expected an index (0-based), nfet or pfet");
    if (static_cast<size_t>(k) >= c.fets.size())
      throw Error(fmt::format("{} has {} transistor(s): no index {}", c.name, c.fets.size(), k));
    which.push_back(static_cast<size_t>(k));
  }
  std::vector<std::string> changes;
  for (size_t k : which) {
    Fet& f = c.fets[k];
    double& v = e.param == "w" ? f.w_um : f.l_um;
    double before = v;
    v *= e.factor;
    changes.push_back(fmt::format("fet {} X{} {} {} {:g} -> {:g} um", k, f.name, f.model, e.param, before, v));
  }
  return fmt::format("{}", fmt::join(changes, "; "));
}

namespace draw_detail {

// Integer and real choices from raw mt19937 output, the same on every platform.
class Stream {
 public:
  explicit Stream(unsigned seed) : g_(seed) {}
  size_t pick(size_t n) {
    if (n == 0) throw Error("nothing to choose from");
    const uint64_t span = uint64_t{1} << 32;
    const uint64_t limit = span - span % n;  // reject the incomplete last block: no modulo bias
    for (;;) {
      uint64_t x = g_();
      if (x < limit) return static_cast<size_t>(x % n);
    }
  }
  // Uniform in [lo, hi], to two decimals.
  double factor(double lo, double hi) {
    double u = static_cast<double>(g_()) / 4294967296.0;
    return std::round((lo + (hi - lo) * u) * 100) / 100;
  }

 private:
  std::mt19937 g_;
};

// The issue-26 ranges of each family's factor.
constexpr double kFetFactorMin = 1.3, kFetFactorMax = 3;
constexpr double kTableFactorMin = 1.1, kTableFactorMax = 3;
constexpr double kPinCapLow = 0.5, kPinCapHigh = 2;
constexpr int kMaxTries = 1000;

std::string g(double x) { return fmt::format("{:g}", x); }

}  // namespace draw_detail

std::vector<DrawnFault> drawFaults(unsigned seed, int count, const std::vector<DrawLibrary>& libs,
                                   const FetLister& fets, const std::string& out_dir) {
  using namespace draw_detail;
  if (libs.empty()) throw Error("draw: no library given (--lib hd=A.lib)");
  if (count < 1) throw Error("draw: --count must be at least 1");
  std::vector<LibGroup> parsed;
  for (auto& l : libs) {
    parsed.push_back(parseLiberty(l.text, l.path));
    if (parsed.back().groupsOf("cell").empty()) throw Error(l.path + " holds no cell");
  }
  const int width = static_cast<int>(std::to_string(count).size());
  Stream rng(seed);
  std::vector<DrawnFault> out;
  std::set<std::string> drawn;  // each fault's arguments but its output file: no fault twice
  for (int n = 1; n <= count; ++n) {
    DrawnFault d;
    d.id = fmt::format("f{:0{}}", n, width);
    bool done = false;
    for (int attempt = 0; attempt < kMaxTries && !done; ++attempt) {
      size_t family = rng.pick(6);
      size_t li = rng.pick(libs.size());
      const DrawLibrary& L = libs[li];
      LibGroup& lib = parsed[li];
      std::vector<LibGroup*> cells;
      for (auto& c : lib.groups)
        if (c.type == "cell") cells.push_back(&c);
      LibGroup& cell = *cells[rng.pick(cells.size())];
      const std::string full = cell.name(), prefix = libName(parseCellLib(L.lib)) + "__";
      if (full.rfind(prefix, 0) != 0) throw Error(fmt::format("{}: cell {} is not a {} cell", L.path, full, prefix));
      const std::string shortc = full.substr(prefix.size());
      d.lib = L.lib;
      d.cell = shortc;
      if (family == 0) {
        auto names = fets(L.lib, shortc);
        size_t k = rng.pick(names.size());
        std::string param = rng.pick(2) ? "l" : "w";
        d.factor = rng.factor(kFetFactorMin, kFetFactorMax);
        d.family = "netlist";
        d.item = fmt::format("fet {} {} {}", k, names[k], param);
        d.out = out_dir + "/" + d.id + ".spice";
        d.args = {"netlist", "--lib", L.lib, "--cell", shortc, "--fet", std::to_string(k), "--param", param,
                  "--factor", g(d.factor), "--out", d.out, "--netlist", "lod"};
        done = drawn.insert(fmt::format("{}", fmt::join(d.args.begin(), d.args.end() - 3, " "))).second;
        continue;
      }
      LibertyEdit e;
      e.cell = full;
      int arcs = static_cast<int>(timingGroups(cell).size());
      if (family == 5) {
        std::vector<std::string> ins = inputPins(cell);
        if (ins.empty()) continue;
        e.family = "pin_cap";
        e.pin = ins[rng.pick(ins.size())];
        e.factor = rng.pick(2) ? kPinCapHigh : kPinCapLow;
      } else {
        if (arcs == 0) continue;
        e.arc = static_cast<int>(rng.pick(static_cast<size_t>(arcs)));
        if (family == 1) {
          TimingRef r = timingGroups(cell)[e.arc];
          std::vector<std::string> kinds;
          for (auto& k : kTimingTables)
            if (subGroup(*r.timing, k)) kinds.push_back(k);
          if (LibGroup* ip = powerGroup(r))
            for (auto& k : kPowerTables)
              if (subGroup(*ip, k)) kinds.push_back(k);
          if (kinds.empty()) continue;
          e.table = kinds[rng.pick(kinds.size())];
          bool entry = rng.pick(2) == 0;
          e.factor = rng.factor(kTableFactorMin, kTableFactorMax);
          e.family = entry ? "scale_entry" : "scale_table";
          if (entry) {
            auto vals = tableValues(tableOf(cell, r, e.arc, e.table), full + " " + e.table);
            e.entry_i = static_cast<int>(rng.pick(vals.size()));
            e.entry_j = static_cast<int>(rng.pick(vals[e.entry_i].size()));
          }
        } else {
          e.family = family == 2 ? "swap_rise_fall" : family == 3 ? "wrong_sense" : "move_when";
        }
      }
      EditResult res;
      try {
        res = applyLibertyEdit(L.text, L.path, e);
      } catch (const Error&) {
        continue;  // refused (rise and fall within the tolerance, non_unate, ...): drawn again
      }
      d.family = e.family;
      d.item = res.item;
      d.factor = res.factor;
      d.out = out_dir + "/" + d.id + ".lib";
      d.args = {"liberty", L.path, d.out, "--family", e.family, "--cell", full};
      if (e.arc >= 0) d.args.insert(d.args.end(), {"--arc", std::to_string(e.arc)});
      if (!e.table.empty()) d.args.insert(d.args.end(), {"--table", e.table});
      if (e.entry_i >= 0) d.args.insert(d.args.end(), {"--entry", fmt::format("{},{}", e.entry_i, e.entry_j)});
      if (!e.pin.empty()) d.args.insert(d.args.end(), {"--pin", e.pin});
      if (e.factor != 0) d.args.insert(d.args.end(), {"--factor", g(e.factor)});
      std::vector<std::string> key = d.args;
      key.erase(key.begin() + 2);  // the output file
      done = drawn.insert(fmt::format("{}", fmt::join(key, " "))).second;
    }
    if (!done) throw Error(fmt::format("draw: no applicable fault found for {} in {} tries", d.id, kMaxTries));
    out.push_back(d);
  }
  return out;
}

std::string drawTsv(const std::vector<DrawnFault>& faults) {
  std::string s;
  for (auto& d : faults)
    s += fmt::format("{}\t{}\t{}\t{}\t{}\t{:g}\t{}\n", d.id, d.family, d.lib, d.cell, d.item, d.factor, fmt::join(d.args, " "));
  return s;
}

}  // namespace obtra::fault
