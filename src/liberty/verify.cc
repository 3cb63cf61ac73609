#include "liberty/verify.hh"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <cstdlib>
#include <functional>
#include <map>
#include <optional>
#include <random>
#include <regex>
#include <set>

#include "charz/internal_power.hh"
#include "charz/ship_gate.hh"
#include "kit/logic.hh"
#include "kit/netlist.hh"
#include "liberty/header.hh"
#include "util/fs.hh"

namespace obtra {

namespace {

using VerifyPt = std::pair<double, double>;  // (input transition s, load F)

// The file's condition against each other statement of it: sameCondition's tolerances.
constexpr double kVerifySameTemp_c = 1e-3, kVerifySameVdd_v = 1e-6;
// A written index value is the characterisation's value to 10 decimals of ns or pF: 7 to 10
// significant digits. Within this relative distance it is taken as that value (verifySnap).
constexpr double kVerifySnapRel = 1e-6;
// SI to the units the report prints.
constexpr double kVerifyPs = 1e-12, kVerifyFf = 1e-15, kVerifyFj = 1e-15, kVerifyPw = 1e-12;

// <process>_<T>C_<V> as cornerName spells it: tt_025C_1v80, ss_n40C_1v28, tt_47p5C_1v715.
const std::regex kVerifyConditionToken(R"((?:^|_)(tt|ss|ff|sf|fs)_(n?)([0-9]+(?:p[0-9]+)?)C_([0-9]+)v([0-9]+)(?:_|$))");

struct VerifyNamedCondition {
  bool found = false;
  Condition cond;
};
VerifyNamedCondition verifyConditionInName(const std::string& name) {
  VerifyNamedCondition n;
  std::smatch m;
  if (!std::regex_search(name, m, kVerifyConditionToken)) return n;
  n.found = true;
  n.cond.corner = m[1];
  std::string t = m[3];
  std::replace(t.begin(), t.end(), 'p', '.');
  n.cond.temp_c = std::stod(t) * (m[2] == "n" ? -1 : 1);
  n.cond.vdd = std::stod(std::string(m[4]) + "." + std::string(m[5]));
  return n;
}

// A number attribute: absent -> false; present and not a number -> Error naming file and attribute.
bool verifyNumberAttr(const LibGroup& g, const std::string& attr, const std::string& path, double* v) {
  std::string t = g.attrUnquoted(attr);
  if (t.empty()) return false;
  char* end = nullptr;
  double x = std::strtod(t.c_str(), &end);
  while (end && *end == ' ') ++end;
  if (end == t.c_str() || *end != '\0' || !std::isfinite(x))
    throw Error(fmt::format("{}: {} '{}' is not a number", path, attr, t));
  *v = x;
  return true;
}

const char* const kVerifyHd = "sky130_fd_sc_hd__";
const char* const kVerifyHdll = "sky130_fd_sc_hdll__";

bool verifyStartsWith(const std::string& s, const std::string& p) { return s.compare(0, p.size(), p) == 0; }

// The kit arcs of one cell: what runs and what the direct values are.
// Lists (one batch per side state each, so that a list's point ids are its own):
//   0  the index points of the first table on the characterisation's first-pass grid, row-major
//   1  every other index point, row-major
//   2  the arc's own off-grid draws
//   3  off-grid points of another arc behind the same internal_power group
constexpr int kVerifyLists = 4;
struct VerifyArcWork {
  size_t cell;  // index into the verified cells
  Arc arc;
  std::vector<VerifyPt> lists[kVerifyLists];
  std::set<VerifyPt> have;
  bool drawn = false;
  std::vector<VerifyPt> off;        // list 2, in draw order
  std::vector<VerifyPt> cap_nodes;  // the index points of the arc's timing table: where its capacitance is taken
  bool in_file = false;
  std::map<VerifyPt, ArcPoint> direct;  // timing: worst over side states; power: mean; capacitance: own state

  void add(int list, const VerifyPt& p) {
    if (have.insert(p).second) lists[list].push_back(p);
  }
};

// The values the characterisation computed, where a value read back is one of them to its printed
// precision: the shipped index, its geometric refinement (the fine grid) and the geometric midpoints
// of two such values (the fine grid's further splits). A deck prints 6 digits, and a value read back
// from 10 decimals (7 digits for a 0.78 fF load in pF) could round the other way there; so the
// direct runs use the characterisation's own value. Any other value is used as written.
// A table whose indices reach past ten times the kit's grid of the arc (either way) is not run at
// its own index points: such a table is a unit off or from another kit, and its points would be
// absurd transients (1000x a time unit: 0.01 ps input ramps, hours of ngspice). It counts as a
// mismatch; its off-grid points, drawn inside the kit's grid, still compare its values.
constexpr double kVerifyRangeFactor = 10;
std::string verifyOutOfRange(const std::vector<double>& ix, const std::vector<double>& kit, const char* what) {
  if (ix.empty() || kit.empty()) return "";
  auto [lo, hi] = std::minmax_element(ix.begin(), ix.end());
  if (*lo >= kit.front() / kVerifyRangeFactor && *hi <= kit.back() * kVerifyRangeFactor) return "";
  return fmt::format("{} indices {:g}..{:g} past {:g} times the kit's {:g}..{:g} (not run at its index points)", what,
                     *lo, *hi, kVerifyRangeFactor, kit.front(), kit.back());
}

std::vector<double> verifySnap(const std::vector<double>& file_ix, const std::vector<double>& shipped) {
  std::vector<double> known = shipped, fine = refineGeometric(shipped);
  known.insert(known.end(), fine.begin(), fine.end());
  auto near = [](double a, double b) { return std::fabs(a - b) <= kVerifySnapRel * std::fabs(b); };
  std::vector<double> out = file_ix;
  std::vector<bool> done(file_ix.size(), false);
  for (size_t i = 0; i < file_ix.size(); ++i)
    for (double k : known)
      if (!done[i] && near(file_ix[i], k)) out[i] = k, done[i] = true;
  for (bool changed = true; changed;) {
    changed = false;
    for (size_t i = 0; i < file_ix.size(); ++i) {
      if (done[i]) continue;
      for (size_t a = 0; a < out.size() && !done[i]; ++a)
        for (size_t b = a + 1; b < out.size() && !done[i]; ++b) {
          if (!done[a] || !done[b]) continue;
          double c = std::sqrt(out[a] * out[b]);
          if (near(file_ix[i], c)) out[i] = c, done[i] = true, changed = true;
        }
    }
  }
  return out;
}

bool verifyContainsAll(const std::vector<double>& big, const std::vector<double>& small) {
  for (double v : small)
    if (std::find(big.begin(), big.end(), v) == big.end()) return false;
  return true;
}

// Adds the index points of a table read back. The first grid of an arc goes in the order the
// characterisation ran it, so that a file Obtra wrote from the same netlist finds its runs in the
// cache: a point's cache key is the deck that runs it alone, and that deck names the point by its
// place in its batch ("point p12"). measureArc at the table's own points, row-major, would give
// different decks for every point after the first whose place differs. characteriseCells runs
// the first-pass grid (the shipped grid, or its geometric refinement for the fine grid) row-major,
// then the cell centres; each refinement pass the new index points row-major, then the new centres.
// So list 0 holds the first-pass grid row-major (the same places), list 1 the points the passes
// added (row-major: the same places where one pass added them, not where two did); the values are
// snapped (verifySnap). Measured on `obtra liberty --lib hd --cells inv_1,nand2_1` (fine grid, tt
// 25 C 1.8 V): measureArc at each table's own points, row-major as read, found 468 of the 520 in
// the cache and simulated 52 (inv_1's refinement added a slew row, so its last two rows sit at
// other places in the batch; nand2_1's 0.81 fF column reads back as 0.0008113415 pF and its deck
// prints 8.11342e-16 where the characterisation's printed 8.11341e-16); so, 520 of 520 (hdll: 468
// and 520 likewise).
void verifyAddGrid(VerifyArcWork& w, const std::vector<double>& sx, const std::vector<double>& sy, const std::vector<double>& ship_s,
             const std::vector<double>& ship_l) {
  std::vector<double> g0s, g0l;
  if (w.lists[0].empty() && w.lists[1].empty()) {
    auto rs = refineGeometric(ship_s), rl = refineGeometric(ship_l);
    if (verifyContainsAll(sx, rs) && verifyContainsAll(sy, rl)) g0s = rs, g0l = rl;
    else if (verifyContainsAll(sx, ship_s) && verifyContainsAll(sy, ship_l)) g0s = ship_s, g0l = ship_l;
    for (double x : g0s)
      for (double y : g0l) w.add(0, {x, y});
  }
  for (double x : sx)
    for (double y : sy) w.add(1, {x, y});
}

// The timing tables of one file group, their index points snapped.
struct VerifyTable {
  Table2D t;
  std::vector<double> sx, sy;  // index as run
};

std::string verifyPs(double s) { return fmt::format("{:.2f} ps", s / kVerifyPs); }
std::string verifyPoint(const VerifyPt& p) { return fmt::format("slew {:.1f} ps, load {:.2f} fF", p.first / kVerifyPs, p.second / kVerifyFf); }

// Kinds in the order the report and the gates list them.
const std::vector<std::string>& verifyKindOrder() {
  static const std::vector<std::string> k = {"cell_rise",        "cell_fall",          "rise_transition",
                                             "fall_transition",  "internal energy/cycle", "rise_power",
                                             "fall_power",       "capacitance",        "rise_capacitance",
                                             "fall_capacitance", "cell_leakage_power", "leakage_power"};
  return k;
}

std::string verifyShortName(const std::string& liberty_name, CellLib lib) {
  return liberty_name.substr(libName(lib).size() + 2);
}

}  // namespace

LibertyCondition readLibertyCondition(const Pdk& pdk, const LibGroup& lib, const std::string& path,
                                      const VerifyOptions& opt) {
  if (lib.type != "library") throw Error(fmt::format("{}: not a Liberty library (its top group is '{}')", path, lib.type));
  LibertyCondition c;
  c.library_name = lib.name();
  // The cell library, from the cells' names.
  std::set<std::string> libs;
  for (auto* cg : lib.groupsOf("cell")) {
    std::string n = cg->name();
    if (verifyStartsWith(n, kVerifyHdll)) libs.insert("hdll");
    else if (verifyStartsWith(n, kVerifyHd)) libs.insert("hd");
    else
      throw Error(fmt::format("{}: cell {} is not a cell of sky130_fd_sc_hd or sky130_fd_sc_hdll (its name does not "
                              "start {} or {})",
                              path, n, kVerifyHd, kVerifyHdll));
  }
  if (libs.empty()) throw Error(path + ": the library holds no cell");
  if (libs.size() > 1) throw Error(path + ": the library mixes sky130_fd_sc_hd and sky130_fd_sc_hdll cells");
  c.lib = parseCellLib(*libs.begin());

  // Every statement of the condition: the library's name, the operating_conditions named by
  // default_operating_conditions (else each one) with its name, temperature and voltage.
  std::vector<const LibGroup*> ocs;
  std::string default_oc = lib.attrUnquoted("default_operating_conditions");
  if (!default_oc.empty()) {
    const LibGroup* g = lib.group("operating_conditions", default_oc);
    if (!g)
      throw Error(fmt::format("{}: default_operating_conditions names '{}', which the file does not define", path,
                              default_oc));
    ocs.push_back(g);
  } else {
    ocs = lib.groupsOf("operating_conditions");
  }
  struct Statement {
    std::string what;
    double v;
  };
  std::vector<std::pair<std::string, std::string>> corners;  // (where, process)
  std::vector<Statement> temps, vdds;
  VerifyNamedCondition in_name = verifyConditionInName(c.library_name);
  if (in_name.found) {
    std::string where = fmt::format("the library name '{}'", c.library_name);
    corners.push_back({where, in_name.cond.corner});
    temps.push_back({where, in_name.cond.temp_c});
    vdds.push_back({where, in_name.cond.vdd});
  }
  for (auto* oc : ocs) {
    std::string where = fmt::format("operating_conditions '{}'", oc->name());
    VerifyNamedCondition n = verifyConditionInName(oc->name());
    if (n.found) {
      corners.push_back({where + " (its name)", n.cond.corner});
      temps.push_back({where + " (its name)", n.cond.temp_c});
      vdds.push_back({where + " (its name)", n.cond.vdd});
    }
    double v = 0;
    if (verifyNumberAttr(*oc, "temperature", path, &v)) temps.push_back({where + " temperature", v});
    if (verifyNumberAttr(*oc, "voltage", path, &v)) vdds.push_back({where + " voltage", v});
  }

  std::vector<std::string> sources;
  // The process corner: every statement agrees; none, and --corner stands in.
  if (corners.empty()) {
    if (opt.corner.empty())
      throw Error(fmt::format("{}: no process corner: neither the library name '{}' nor an operating_conditions name "
                              "holds <process>_<T>C_<V> (tt_025C_1v80); --corner gives it",
                              path, c.library_name));
    c.cond.corner = opt.corner;
    sources.push_back("corner " + opt.corner + " from --corner (the file states none)");
  } else {
    c.cond.corner = corners[0].second;
    for (auto& [where, p] : corners)
      if (p != c.cond.corner)
        throw Error(fmt::format("{}: {} says process {} where {} says {}", path, where, p, corners[0].first,
                                c.cond.corner));
    if (!opt.corner.empty() && opt.corner != c.cond.corner)
      throw Error(fmt::format("{}: {} says process {}; --corner {} disagrees (verify runs at the file's own condition)",
                              path, corners[0].first, c.cond.corner, opt.corner));
    sources.push_back("corner " + c.cond.corner + " from " + corners[0].first);
  }
  if (!isModelCorner(c.cond.corner)) throw Error(fmt::format("{}: unknown corner '{}' (tt ss ff sf fs)", path, c.cond.corner));

  // Temperature and supply: nom_temperature and nom_voltage, each other statement agreeing.
  auto fact = [&](const char* attr, const char* unit, const char* option, double override_v, double tol,
                  const std::vector<Statement>& others) {
    double v = 0;
    bool stated = verifyNumberAttr(lib, attr, path, &v);
    if (!stated) {
      if (std::isnan(override_v))
        throw Error(fmt::format("{}: no {} (the condition the file is characterised at; {} gives it for a file that "
                                "states none)",
                                path, attr, option));
      v = override_v;
      sources.push_back(fmt::format("{:g} {} from {} (the file states no {})", v, unit, option, attr));
    } else {
      if (!std::isnan(override_v) && std::fabs(override_v - v) > tol)
        throw Error(fmt::format("{}: {} is {:g} {}; {} {:g} disagrees (verify runs at the file's own condition)", path,
                                attr, v, unit, option, override_v));
      sources.push_back(fmt::format("{:g} {} from {}", v, unit, attr));
    }
    for (auto& s : others)
      if (std::fabs(s.v - v) > tol)
        throw Error(fmt::format("{}: {} is {:g} {} where {} says {:g} {}", path, stated ? attr : option, v, unit, s.what,
                                s.v, unit));
    return v;
  };
  c.cond.temp_c = fact("nom_temperature", "C", "--temp", opt.temp_c, kVerifySameTemp_c, temps);
  c.cond.vdd = fact("nom_voltage", "V", "--vdd", opt.vdd, kVerifySameVdd_v, vdds);
  if (!(c.cond.vdd > 0)) throw Error(fmt::format("{}: nom_voltage {:g} V is not a supply", path, c.cond.vdd));
  if (!temps.empty() || !vdds.empty()) {
    std::vector<std::string> w;
    for (auto& s : temps) w.push_back(s.what);
    for (auto& s : vdds) w.push_back(s.what);
    std::sort(w.begin(), w.end());
    w.erase(std::unique(w.begin(), w.end()), w.end());
    sources.push_back("agreeing with " + fmt::format("{}", fmt::join(w, ", ")));
  }
  c.sources = fmt::format("{}", fmt::join(sources, "; "));

  // Header facts (thresholds, derate, each arc's grid and settling window) from the kit's file at
  // this condition where it ships one, as `obtra compare` characterises each shipped corner; else
  // from tt_025C_1v80, `obtra liberty`'s default --reference.
  c.header_corner = "tt_025C_1v80";
  for (auto& sc : shippedCorners(pdk, c.lib))
    if (sameCondition(sc.cond, c.cond)) c.header_corner = sc.name;
  return c;
}

VerifyResult verifyLiberty(Runner& runner, const Pdk& pdk, const std::string& path, const VerifyOptions& opt) {
  if (opt.points < 0) throw Error("--points must not be negative");
  if (!fileExists(path)) throw Error("no Liberty file " + path);
  // Read fresh (not memoised: another file may reuse a path).
  LibGroup lib = parseLiberty(readFile(path), path);
  VerifyResult r;
  r.path = path;
  r.opt = opt;
  r.cond = readLibertyCondition(pdk, lib, path, opt);
  const LibertyCondition& lc = r.cond;
  // The file's own units; a missing one is an Error naming the file and attribute, never a default.
  const double time_unit = libertyUnit(lib, "time_unit", "s", path);
  const double cap_unit = libertyCapUnit(lib, path);
  const double volt_unit = libertyUnit(lib, "voltage_unit", "V", path);
  const double energy_unit = volt_unit * volt_unit * cap_unit;  // internal_power tables
  double leak_unit = 0;                                         // read where the file holds leakage

  LibraryRequest req;
  req.lib = lc.lib;
  req.variant = opt.variant;
  req.cond = lc.cond;
  req.header_corner = lc.header_corner;
  auto header = ShippedLibrary::load(pdk.shippedLiberty(lc.lib, lc.header_corner));
  // The direct runs measure at the kit's thresholds and derate: a file that states others means
  // other numbers by the same names.
  for (const char* a : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"}) {
    double f = 0, k = 0;
    bool hf = verifyNumberAttr(lib, a, path, &f), hk = verifyNumberAttr(header->root(), a, header->path(), &k);
    if (hf != hk || (hf && std::fabs(f - k) > 1e-9 * std::max(1.0, std::fabs(k))))
      throw Error(fmt::format("{}: {} is {} where the direct runs measure at {} (the kit's {})", path, a,
                              hf ? fmt::format("{:g}", f) : "absent", hk ? fmt::format("{:g}", k) : "absent",
                              header->path()));
  }

  // The cells verified, each with its setup; --cells must name cells the file holds.
  std::vector<const LibGroup*> cell_groups;
  std::vector<CellSetup> setups;
  std::set<std::string> asked(opt.cells.begin(), opt.cells.end()), found;
  for (auto* cg : lib.groupsOf("cell")) {
    std::string name = cg->name();
    std::string shortc = verifyShortName(name, lc.lib);
    Flavour flavour = Flavour::shipped;
    std::string kit_short = shortc;
    if (auto k = shortc.find("_obtra_"); k != std::string::npos) {
      kit_short = shortc.substr(0, k);
      try {
        flavour = parseFlavour(shortc.substr(k + 7));
      } catch (const Error& e) {
        throw Error(fmt::format("{}: cell {}: {}", path, name, e.what()));
      }
    }
    if (!asked.empty() && !asked.count(shortc) && !asked.count(kit_short)) continue;
    found.insert(shortc), found.insert(kit_short);
    const LibGroup* kc = header->cell(libName(lc.lib) + "__" + kit_short);
    if (!kc)
      throw Error(fmt::format("{}: unknown cell {} (not in the kit's {})", path, name, header->path()));
    // Combinational cells only: the characterisation has no sequential or three-state arcs.
    for (const char* seq : {"ff", "latch", "statetable", "ff_bank", "latch_bank"})
      if (kc->group(seq))
        throw Error(fmt::format("{}: {} is a sequential cell (its kit cell has a {} group); obtra verify checks "
                                "combinational cells (--cells leaves it out)",
                                path, name, seq));
    for (auto* p : kc->groupsOf("pin"))
      for (auto* t : p->groupsOf("timing")) {
        std::string tt = t->attrUnquoted("timing_type");
        if (!tt.empty() && tt != "combinational")
          throw Error(fmt::format("{}: {} has {} timing in the kit; obtra verify checks combinational cells (--cells "
                                  "leaves it out)",
                                  path, name, tt));
      }
    LibraryRequest rq = req;
    rq.flavour = flavour;
    cell_groups.push_back(cg);
    setups.push_back(makeSetup(pdk, rq, kit_short));
  }
  for (auto& a : asked)
    if (!found.count(a)) throw Error(fmt::format("--cells names {}, which {} does not hold", a, path));
  if (setups.empty()) throw Error(path + ": no cell to verify");

  std::mt19937 rng(opt.seed);
  std::vector<VerifyArcWork> work;
  std::vector<std::vector<size_t>> cell_arcs(setups.size());  // indices into work
  std::vector<std::function<void()>> compare;                 // run once the direct values are in
  std::vector<std::optional<Batch>> leak_batches(setups.size());
  std::vector<std::vector<std::string>> leak_whens(setups.size());
  std::vector<std::vector<PointResult>> leak_res(setups.size());
  r.cells.resize(setups.size());

  for (size_t c = 0; c < setups.size(); ++c) {
    const CellSetup& s = setups[c];
    const LibGroup& cg = *cell_groups[c];
    const LibGroup& kc = *header->cell(s.fullName());
    VerifyCell& vc = r.cells[c];
    vc.liberty_name = cg.name();
    vc.name = verifyShortName(vc.liberty_name, lc.lib);
    if (vc.liberty_name != s.libertyName())
      vc.mismatches.push_back(fmt::format("named {} where the kit cell with {} devices is {}", vc.liberty_name,
                                          flavourName(s.flavour), s.libertyName()));
    for (const Arc& a : cellArcs(kc)) {
      cell_arcs[c].push_back(work.size());
      work.push_back(VerifyArcWork{c, a, {}, {}, false, {}, {}, false, {}});
    }
    auto entry = [&r, c](const std::string& kind, ErrorSample e, bool on_grid) {
      r.cells[c].entries.push_back({kind, std::move(e), on_grid});
    };

    // Pins: the file's against the kit cell's, by name and direction.
    for (auto* kp : kc.groupsOf("pin"))
      if (!cg.group("pin", kp->name())) vc.mismatches.push_back("kit pin " + kp->name() + " missing");
    for (auto* fp : cg.groupsOf("pin")) {
      const LibGroup* kp = kc.group("pin", fp->name());
      if (!kp) {
        vc.mismatches.push_back("pin " + fp->name() + " the kit cell does not have");
        continue;
      }
      if (fp->attrUnquoted("direction") != kp->attrUnquoted("direction"))
        vc.mismatches.push_back(fmt::format("pin {} direction '{}' where the kit's is '{}'", fp->name(),
                                            fp->attrUnquoted("direction"), kp->attrUnquoted("direction")));
    }

    // Timing groups, each matched to the kit arc of the same output, related_pin and `when` (the
    // n-th group of a key to the n-th kit arc of it: xor2 lists A twice, by sense).
    std::map<std::string, int> seen;
    for (auto* fp : cg.groupsOf("pin")) {
      const std::string out = fp->name();
      for (auto* t : fp->groupsOf("timing")) {
        std::string related = t->attrUnquoted("related_pin"), when = t->attrUnquoted("when");
        std::string tt = t->attrUnquoted("timing_type");
        std::string what = fmt::format("timing group {}->{}{}", related, out, when.empty() ? "" : " when " + when);
        if (!tt.empty() && tt != "combinational") {
          vc.mismatches.push_back(fmt::format("{} of type {} the kit cell does not have", what, tt));
          continue;
        }
        std::string key = out + "|" + related + "|" + when;
        int nth = seen[key]++;
        VerifyArcWork* w = nullptr;
        for (size_t ai : cell_arcs[c]) {
          const Arc& a = work[ai].arc;
          if (a.output_pin == out && a.related_pin == related && a.when == when && nth-- == 0) w = &work[ai];
        }
        if (!w) {
          vc.mismatches.push_back(what + (seen[key] > 1 ? " (once more than the kit has it)" : "") +
                                  " the kit cell does not have");
          continue;
        }
        w->in_file = true;
        const size_t wi = static_cast<size_t>(w - work.data());
        const Arc arc = w->arc;
        auto [gs, gl] = shippedGrid(s, arc);
        auto table = [&](const LibGroup& parent, const char* kind, double value_unit) {
          const LibGroup* g = parent.group(kind);
          if (!g) throw Error(fmt::format("{}: {} {} has no {}", path, vc.liberty_name, arc.label(), kind));
          VerifyTable rt{readTable(*g, time_unit, cap_unit, value_unit, path), {}, {}};
          std::string far = verifyOutOfRange(rt.t.index_1, gs, "index_1 (s)") + verifyOutOfRange(rt.t.index_2, gl, "index_2 (F)");
          if (!far.empty()) {
            vc.mismatches.push_back(fmt::format("{} {}: {}", arc.label(), kind, far));
            return rt;  // no index points to run
          }
          rt.sx = verifySnap(rt.t.index_1, gs);
          rt.sy = verifySnap(rt.t.index_2, gl);
          return rt;
        };
        bool says_positive = t->attrUnquoted("timing_sense") == "positive_unate";
        bool true_positive = arc.sense == TimingSense::positive_unate;
        // What the file claims for an input rise and an input fall, by its own sense; the direct run
        // knows the true edges.
        struct Claim {
          std::string kind;
          double ArcPoint::*direct;
        };
        std::vector<Claim> claims = {
            {says_positive ? "cell_rise" : "cell_fall", true_positive ? &ArcPoint::cell_rise : &ArcPoint::cell_fall},
            {says_positive ? "rise_transition" : "fall_transition",
             true_positive ? &ArcPoint::rise_transition : &ArcPoint::fall_transition},
            {says_positive ? "cell_fall" : "cell_rise", true_positive ? &ArcPoint::cell_fall : &ArcPoint::cell_rise},
            {says_positive ? "fall_transition" : "rise_transition",
             true_positive ? &ArcPoint::fall_transition : &ArcPoint::rise_transition}};
        std::vector<VerifyTable> tabs;
        for (auto& cl : claims) tabs.push_back(table(*t, cl.kind.c_str(), time_unit));
        // The index points: cell_rise's (the table the characterisation's grid is read from) first.
        for (int pass = 0; pass < 2; ++pass)
          for (size_t k = 0; k < claims.size(); ++k)
            if ((claims[k].kind == "cell_rise") == (pass == 0)) verifyAddGrid(*w, tabs[k].sx, tabs[k].sy, gs, gl);
        // (A table not run at its own points leaves them to the kit's grid: input pin capacitance.)
        if (w->cap_nodes.empty())
          for (double x : tabs[0].sx)
            for (double y : tabs[0].sy) w->cap_nodes.push_back({x, y});
        // Off-grid: log-uniform inside the arc's shipped grid (units of the kit), so that a wrong
        // unit in the file under test cannot hide by moving the points with it.
        if (!w->drawn) {
          std::uniform_real_distribution<double> us(std::log(gs.front()), std::log(gs.back()));
          std::uniform_real_distribution<double> ul(std::log(gl.front()), std::log(gl.back()));
          for (int k = 0; k < opt.points; ++k) {
            double x = std::exp(us(rng));
            w->off.push_back({x, std::exp(ul(rng))});
          }
          for (auto& p : w->off) w->add(2, p);
          w->drawn = true;
        }
        compare.push_back([&work, wi, claims, tabs, entry]() {
          const VerifyArcWork& aw = work[wi];
          const std::string label = aw.arc.label();
          for (size_t k = 0; k < claims.size(); ++k) {
            const VerifyTable& rt = tabs[k];
            for (auto& p : aw.off) {
              double t = rt.t.lookup(p.first, p.second), d = aw.direct.at(p).*claims[k].direct;
              entry(claims[k].kind,
                    {t, d, fmt::format("{} off-grid {} (table {}, direct {})", label, verifyPoint(p), verifyPs(t), verifyPs(d))},
                    false);
            }
            for (size_t i = 0; i < rt.sx.size(); ++i)
              for (size_t j = 0; j < rt.sy.size(); ++j) {
                VerifyPt p{rt.sx[i], rt.sy[j]};
                double t = rt.t.values.at(i).at(j), d = aw.direct.at(p).*claims[k].direct;
                entry(claims[k].kind,
                      {t, d, fmt::format("{} on-grid {} (table {}, direct {})", label, verifyPoint(p), verifyPs(t), verifyPs(d))},
                      true);
              }
          }
        });
      }
    }
    for (size_t ai : cell_arcs[c])
      if (!work[ai].in_file) vc.mismatches.push_back("kit arc " + work[ai].arc.label() + " missing");

    // internal_power groups of output pins: the kit arcs behind each (its `when`'s arc; without a
    // `when`, every arc of that related pin without one: pinPowerTables), the mean over them.
    for (auto* fp : cg.groupsOf("pin")) {
      const std::string out = fp->name();
      for (auto* ip : fp->groupsOf("internal_power")) {
        std::string related = ip->attrUnquoted("related_pin"), when = ip->attrUnquoted("when");
        std::string what = fmt::format("internal_power {}->{}{}", related, out, when.empty() ? "" : " when " + when);
        const LibGroup* kp = kc.group("pin", out);
        if (related.empty()) {
          // An input pin's own internal power (power_inputs_1: the energy of an input edge that does
          // not switch the output): nothing in the characterisation measures it.
          bool kit_has = false;
          if (kp)
            for (auto* kip : kp->groupsOf("internal_power")) kit_has |= kip->attrUnquoted("related_pin").empty();
          if (!kit_has) vc.mismatches.push_back(what + " the kit cell does not have");
          else vc.not_compared.push_back(fmt::format("internal_power of input pin {} (no run measures it)", out));
          continue;
        }
        std::vector<size_t> members;
        for (size_t ai : cell_arcs[c]) {
          const Arc& a = work[ai].arc;
          if (a.output_pin == out && a.related_pin == related && a.when == when) members.push_back(ai);
        }
        if (members.empty()) {
          vc.mismatches.push_back(what + " the kit cell does not have");
          continue;
        }
        auto [gs, gl] = shippedGrid(s, work[members[0]].arc);
        auto ptab = [&](const char* kind) {
          const LibGroup* g = ip->group(kind);
          if (!g) throw Error(fmt::format("{}: {} {} has no {}", path, vc.liberty_name, what, kind));
          VerifyTable rt{readTable(*g, time_unit, cap_unit, energy_unit, path), {}, {}};
          std::string far = verifyOutOfRange(rt.t.index_1, gs, "index_1 (s)") + verifyOutOfRange(rt.t.index_2, gl, "index_2 (F)");
          if (!far.empty()) {
            vc.mismatches.push_back(fmt::format("{} {}: {}", what, kind, far));
            return rt;  // no index points to run
          }
          rt.sx = verifySnap(rt.t.index_1, gs);
          rt.sy = verifySnap(rt.t.index_2, gl);
          return rt;
        };
        VerifyTable tr = ptab("rise_power"), tf = ptab("fall_power");
        // Off-grid: the first arc's draws (drawn here if its timing group is not in the file).
        VerifyArcWork& first = work[members[0]];
        if (!first.drawn) {
          std::uniform_real_distribution<double> us(std::log(gs.front()), std::log(gs.back()));
          std::uniform_real_distribution<double> ul(std::log(gl.front()), std::log(gl.back()));
          for (int k = 0; k < opt.points; ++k) {
            double x = std::exp(us(rng));
            first.off.push_back({x, std::exp(ul(rng))});
          }
          for (auto& p : first.off) first.add(2, p);
          first.drawn = true;
        }
        std::vector<VerifyPt> off = first.off;
        for (size_t m : members) {
          for (auto& p : off) work[m].add(3, p);
          for (const VerifyTable* rt : {&tr, &tf}) verifyAddGrid(work[m], rt->sx, rt->sy, gs, gl);
        }
        compare.push_back([&work, members, off, tr, tf, what, entry]() {
          auto at = [&](const VerifyPt& p) {
            double rp = 0, fp = 0;
            for (size_t m : members) rp += work[m].direct.at(p).rise_power, fp += work[m].direct.at(p).fall_power;
            return std::pair{rp / members.size(), fp / members.size()};
          };
          auto one = [&](const VerifyPt& p, double r_t, double f_t, bool on_grid) {
            auto [r_d, f_d] = at(p);
            double cyc = r_d + f_d;
            std::string where = fmt::format("{} {} {} (table {:.3f}/{:.3f} fJ, direct {:.3f}/{:.3f} fJ)", what,
                                            on_grid ? "on-grid" : "off-grid", verifyPoint(p), r_t / kVerifyFj, f_t / kVerifyFj,
                                            r_d / kVerifyFj, f_d / kVerifyFj);
            entry("internal energy/cycle", {r_t + f_t, cyc, where}, on_grid);
            entry("rise_power", shareOfCycle(r_t, r_d, cyc, where), on_grid);
            entry("fall_power", shareOfCycle(f_t, f_d, cyc, where), on_grid);
          };
          for (auto& p : off) one(p, tr.t.lookup(p.first, p.second), tf.t.lookup(p.first, p.second), false);
          // Each index point of rise_power; fall_power's value there (its own grid, as a rule the same).
          for (size_t i = 0; i < tr.sx.size(); ++i)
            for (size_t j = 0; j < tr.sy.size(); ++j)
              one({tr.sx[i], tr.sy[j]}, tr.t.values.at(i).at(j), tf.t.lookup(tr.t.index_1[i], tr.t.index_2[j]), true);
          if (tf.t.index_1 != tr.t.index_1 || tf.t.index_2 != tr.t.index_2)
            for (size_t i = 0; i < tf.sx.size(); ++i)
              for (size_t j = 0; j < tf.sy.size(); ++j)
                one({tf.sx[i], tf.sy[j]}, tr.t.lookup(tf.t.index_1[i], tf.t.index_2[j]), tf.t.values.at(i).at(j), true);
        });
      }
    }

    // Input pin capacitance: per arc the median over its table's index points (the arc's own side
    // state), the mean over the arcs the pin drives, as src/liberty/writer.cc writes it.
    for (auto* fp : cg.groupsOf("pin")) {
      if (fp->attrUnquoted("direction") != "input") continue;
      const std::string pin = fp->name();
      std::vector<size_t> arcs;
      for (size_t ai : cell_arcs[c])
        if (work[ai].arc.related_pin == pin && work[ai].in_file) arcs.push_back(ai);
      std::vector<std::pair<std::string, double>> stated;
      for (const char* a : {"capacitance", "rise_capacitance", "fall_capacitance"}) {
        double v = 0;
        if (verifyNumberAttr(*fp, a, path, &v)) stated.push_back({a, v * cap_unit});
      }
      if (stated.empty()) continue;
      // An arc whose tables are not run at their own points (indices far outside the kit's grid,
      // counted above): its shipped grid stands in for them.
      for (size_t ai : arcs) {
        VerifyArcWork& aw = work[ai];
        if (!aw.cap_nodes.empty()) continue;
        auto [gs, gl] = shippedGrid(s, aw.arc);
        for (double x : gs)
          for (double y : gl) aw.cap_nodes.push_back({x, y}), aw.add(1, {x, y});
      }
      if (arcs.empty()) {
        // No timing group of the file starts at the pin (each missing arc is counted above): the
        // kit arcs' own shipped grids stand in for the tables' index points.
        for (size_t ai : cell_arcs[c]) {
          VerifyArcWork& aw = work[ai];
          if (aw.arc.related_pin != pin) continue;
          arcs.push_back(ai);
          if (!aw.cap_nodes.empty()) continue;
          auto [gs, gl] = shippedGrid(s, aw.arc);
          for (double x : gs)
            for (double y : gl) aw.cap_nodes.push_back({x, y}), aw.add(1, {x, y});
        }
        if (arcs.empty()) {
          vc.mismatches.push_back(fmt::format("pin {} states a capacitance, and no kit arc starts at it", pin));
          continue;
        }
      }
      compare.push_back([&work, arcs, stated, pin, entry]() {
        auto median = [](std::vector<double> v) {
          if (v.empty()) return std::numeric_limits<double>::quiet_NaN();  // fails its gate, named
          std::sort(v.begin(), v.end());
          size_t n = v.size();
          return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
        };
        double cr = 0, cf = 0;
        for (size_t ai : arcs) {
          std::vector<double> r_, f_;
          for (auto& p : work[ai].cap_nodes) r_.push_back(work[ai].direct.at(p).cap_rise), f_.push_back(work[ai].direct.at(p).cap_fall);
          cr += median(r_) / arcs.size();
          cf += median(f_) / arcs.size();
        }
        for (auto& [attr, v] : stated) {
          double d = attr == "capacitance" ? 0.5 * (cr + cf) : attr == "rise_capacitance" ? cr : cf;
          entry(attr, {v, d, fmt::format("pin {} (file {:.4f} fF, direct {:.4f} fF, median over {} arc(s)' index points)",
                                         pin, v / kVerifyFf, d / kVerifyFf, arcs.size())},
                false);
        }
      });
    }

    // Leakage: each leakage_power's `when` matched to the kit state it names (the same input
    // states, however spelled), cell_leakage_power against the mean over the kit's states.
    auto fls = cg.groupsOf("leakage_power");
    double cell_leak = 0;
    bool has_cell_leak = verifyNumberAttr(cg, "cell_leakage_power", path, &cell_leak);
    if (fls.empty() && !has_cell_leak) continue;
    leak_unit = libertyUnit(lib, "leakage_power_unit", "W", path);
    leak_batches[c] = leakageBatch(s, &leak_whens[c]);
    const auto inputs = inputPins(kc);
    auto states = [&](const std::string& when, std::set<size_t>* minterms) {
      BoolExpr e = BoolExpr::parse(when.empty() ? "1" : when);
      for (auto& v : e.variables())
        if (std::find(inputs.begin(), inputs.end(), v) == inputs.end()) return false;
      for (size_t m = 0; m < (size_t{1} << inputs.size()); ++m) {
        std::map<std::string, bool> st;
        for (size_t k = 0; k < inputs.size(); ++k) st[inputs[k]] = (m >> k) & 1;
        if (e.eval(st)) minterms->insert(m);
      }
      return true;
    };
    std::vector<std::set<size_t>> kit_states;
    for (auto& w : leak_whens[c]) {
      std::set<size_t> m;
      states(w, &m);
      kit_states.push_back(m);
    }
    std::vector<int> used(kit_states.size(), 0);
    std::vector<std::pair<size_t, double>> leak_cmp;  // kit state, the file's value (W)
    for (auto* lp : fls) {
      std::string when = lp->attrUnquoted("when");
      double v = 0;
      if (!verifyNumberAttr(*lp, "value", path, &v))
        throw Error(fmt::format("{}: {} leakage_power{} has no value", path, vc.liberty_name,
                                when.empty() ? "" : " when " + when));
      std::set<size_t> m;
      std::string what = "leakage state '" + when + "'";
      bool ok = false;
      try {
        ok = states(when, &m);
      } catch (const Error& e) {
        throw Error(fmt::format("{}: {} leakage_power when '{}': {}", path, vc.liberty_name, when, e.what()));
      }
      size_t k = 0;
      while (ok && k < kit_states.size() && kit_states[k] != m) ++k;
      if (!ok || k == kit_states.size()) {
        vc.mismatches.push_back(what + " the kit cell does not have");
        continue;
      }
      if (used[k]++) {
        vc.mismatches.push_back(what + " twice");
        continue;
      }
      leak_cmp.push_back({k, v * leak_unit});
    }
    if (!fls.empty())
      for (size_t k = 0; k < kit_states.size(); ++k)
        if (!used[k]) vc.mismatches.push_back("kit leakage state '" + leak_whens[c][k] + "' missing");
    const double vdd = s.cond.vdd;
    compare.push_back([&leak_res, &leak_whens, c, leak_cmp, has_cell_leak, cell_leak, leak_unit, vdd, entry]() {
      const auto& lr = leak_res[c];
      std::vector<double> p;
      for (auto& x : lr) p.push_back(vdd * x.values.at("i_leak"));
      for (auto& [k, v] : leak_cmp)
        entry("leakage_power",
              {v, p.at(k), fmt::format("when {} (file {:.4g} pW, direct {:.4g} pW)", leak_whens[c][k], v / kVerifyPw, p[k] / kVerifyPw)},
              false);
      if (has_cell_leak && !p.empty()) {
        double mean = 0;
        for (double x : p) mean += x / p.size();
        double v = cell_leak * leak_unit;
        entry("cell_leakage_power",
              {v, mean, fmt::format("mean over {} states (file {:.4g} pW, direct {:.4g} pW)", p.size(), v / kVerifyPw, mean / kVerifyPw)},
              false);
      }
    });
  }

  // Every batch in one pool: each list of each arc at each side state, and the leakage.
  struct Job {
    size_t arc;
    int list;
    size_t side;
    Arc arc_side;
    std::vector<ArcCondPoint> pts;
    Batch batch;
  };
  std::vector<Job> jobs;
  for (size_t a = 0; a < work.size(); ++a) {
    const VerifyArcWork& w = work[a];
    std::vector<std::map<std::string, bool>> sides = {w.arc.side};
    sides.insert(sides.end(), w.arc.other_sides.begin(), w.arc.other_sides.end());
    for (int l = 0; l < kVerifyLists; ++l) {
      if (w.lists[l].empty()) continue;
      std::vector<ArcCondPoint> pts;
      for (auto& p : w.lists[l]) pts.push_back({p.first, p.second, lc.cond.temp_c, lc.cond.vdd});
      for (size_t k = 0; k < sides.size(); ++k) {
        Arc as = w.arc;
        as.side = sides[k];
        Batch b = arcBatch(setups[w.cell], as, pts);
        jobs.push_back({a, l, k, as, pts, std::move(b)});
      }
    }
  }
  std::vector<const Batch*> all;
  for (auto& j : jobs) all.push_back(&j.batch);
  std::vector<size_t> leak_index(setups.size(), SIZE_MAX);
  for (size_t c = 0; c < setups.size(); ++c)
    if (leak_batches[c] && !leak_batches[c]->points.empty()) leak_index[c] = all.size(), all.push_back(&*leak_batches[c]);
  auto res = runner.runAll(all);

  std::map<std::pair<size_t, VerifyPt>, int> sides_seen;
  for (size_t k = 0; k < jobs.size(); ++k) {
    const Job& j = jobs[k];
    VerifyArcWork& w = work[j.arc];
    auto meas = arcResults(setups[w.cell], j.arc_side, j.batch, res[k], j.pts);
    for (size_t p = 0; p < meas.size(); ++p) {
      bool hit = res[k][p].from_cache;
      if (j.list < 2) r.counts.on_grid++, r.counts.on_grid_hits += hit;
      else r.counts.off_grid++, r.counts.off_grid_hits += hit;
      VerifyPt pt{j.pts[p].slew, j.pts[p].load};
      // As characteriseCells keeps them: timing the worst over side states, power the mean, the
      // input charge the arc's own state.
      int n = ++sides_seen[{j.arc, pt}];
      auto [it, fresh] = w.direct.try_emplace(pt, meas[p]);
      if (fresh) continue;
      ArcPoint& d = it->second;
      d.cell_rise = std::max(d.cell_rise, meas[p].cell_rise);
      d.cell_fall = std::max(d.cell_fall, meas[p].cell_fall);
      d.rise_transition = std::max(d.rise_transition, meas[p].rise_transition);
      d.fall_transition = std::max(d.fall_transition, meas[p].fall_transition);
      d.rise_power += (meas[p].rise_power - d.rise_power) / n;
      d.fall_power += (meas[p].fall_power - d.fall_power) / n;
      if (j.side == 0) d.cap_rise = meas[p].cap_rise, d.cap_fall = meas[p].cap_fall;
    }
  }
  for (size_t c = 0; c < setups.size(); ++c) {
    if (leak_index[c] == SIZE_MAX) continue;
    leak_res[c] = res[leak_index[c]];
    requireAllOk(leak_res[c]);
    for (auto& p : leak_res[c]) r.counts.leakage++, r.counts.leakage_hits += p.from_cache;
  }
  for (auto& f : compare) f();

  // Gates per cell and kind the file holds, and the structure count.
  const std::string what = fmt::format("{} {:g} C {:g} V, {} netlist", lc.cond.corner, lc.cond.temp_c, lc.cond.vdd,
                                       variantName(opt.variant));
  for (auto& vc : r.cells) {
    std::map<std::string, std::vector<ErrorSample>> by;
    for (auto& e : vc.entries) by[e.kind].push_back(e.sample);
    std::vector<std::string> kinds;
    for (auto& k : verifyKindOrder())
      if (by.count(k)) kinds.push_back(k);
    auto rs = evaluatePerKind(gate("direct_worst"), "verify/" + lc.library_name + "/" + vc.name,
                              fmt::format("{} {{kind}} vs direct runs ({}; {} off-grid points per arc and every index point)",
                                          vc.name, what, opt.points),
                              relativeByKind(by), kinds);
    r.results.insert(r.results.end(), rs.begin(), rs.end());
    r.results.push_back(evaluateOne(gate("liberty_arcs"), "liberty_arcs/verify/" + lc.library_name + "/" + vc.name + "/mismatches",
                                    vc.name + " pins, arcs and states against the kit cell's",
                                    static_cast<double>(vc.mismatches.size()),
                                    fmt::format("{}", fmt::join(vc.mismatches, "; "))));
  }
  return r;
}

std::string VerifyResult::markdown() const {
  std::string md = fmt::format("# obtra verify {}\n\n", path);
  md += fmt::format(
      "Library `{}`: {} cells, {}. Direct ngspice runs of the kit netlists ({} netlist) at that condition, header "
      "facts (thresholds, derate) and each arc's shipped grid from the kit's {}.\n\n",
      cond.library_name, libName(cond.lib), cond.sources, variantName(opt.variant), cond.header_corner);
  md += fmt::format(
      "Each table at {} off-grid (slew, load) points per arc (log-uniform inside the arc's shipped grid, seed {}; looked "
      "up bilinearly as STA does) and at every index point of the table itself (its own entry). The table compared is "
      "the one the file's timing_sense selects; the direct value is the worst over side states where the table keeps "
      "the worst, the mean for internal power. rise_power and fall_power as a share of the direct internal energy per "
      "output cycle (each crosses zero). Pin capacitance: per arc the median of the input charge / VDD over the "
      "table's index points, the mean over the pin's arcs. Leakage: each `when` against the DC leakage of that input "
      "state, cell_leakage_power against the mean over the kit's states. Relative error (file - direct) / direct; the "
      "gate is `direct_worst` (worst within 5 %) per cell and kind, `liberty_arcs` (no mismatch) per cell.\n\n",
      opt.points, opt.seed);
  md += "| cell | kind | n | worst | worst at | median | off-grid worst | on-grid worst | gate |\n"
        "|---|---|---|---|---|---|---|---|---|\n";
  for (auto& vc : cells) {
    for (auto& k : verifyKindOrder()) {
      std::vector<ErrorSample> all, off, on;
      for (auto& e : vc.entries) {
        if (e.kind != k) continue;
        all.push_back(e.sample);
        (e.on_grid ? on : off).push_back(e.sample);
      }
      if (all.empty()) continue;
      ErrorStats st = summarize(all);
      std::string verdict = "-";
      for (auto& g : results)
        if (g.instance == "direct_worst/verify/" + cond.library_name + "/" + vc.name + "/" + k) verdict = g.pass ? "pass" : "MISS";
      auto worst = [](const std::vector<ErrorSample>& v) { return v.empty() ? std::string("-") : pct(summarize(v).worst_signed); };
      md += fmt::format("| {} | {} | {} | {} | {} | {:.2f} % | {} | {} | {} |\n", vc.name, k, st.n, pct(st.worst_signed),
                        st.worst_where, st.median_abs * 100, worst(off), worst(on), verdict);
    }
  }
  md += "\n## Structure: pins, arcs and states against the kit cell's\n\n";
  for (auto& vc : cells) {
    md += fmt::format("- {}: {} mismatch(es){}{}\n", vc.name, vc.mismatches.size(),
                      vc.mismatches.empty() ? "" : ": " + fmt::format("{}", fmt::join(vc.mismatches, "; ")),
                      vc.not_compared.empty() ? "" : ". Not compared: " + fmt::format("{}", fmt::join(vc.not_compared, "; ")));
  }
  md += fmt::format(
      "\n## Runs\n\nPoints (each side state counted): on-grid {} ({} from the cache, {} simulated), off-grid {} ({} "
      "from the cache, {} simulated), leakage states {} ({} from the cache).\n",
      counts.on_grid, counts.on_grid_hits, counts.on_grid - counts.on_grid_hits, counts.off_grid, counts.off_grid_hits,
      counts.off_grid - counts.off_grid_hits, counts.leakage, counts.leakage_hits);
  return md;
}

}  // namespace obtra
