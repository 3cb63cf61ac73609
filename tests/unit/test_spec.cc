// The values the project uses, against their specification (issue 15, item 4):
//  (a) the thresholds and slew derate of a Liberty we write, against the shipped header of its library;
//  (b) max_transition, max_capacitance and default_max_transition of that file, against the header
//      of the shipped corner it is compared with;
//  (c) the path checks' input transition, load and clock in their .sdc files, against the values
//      `obtra check` states; the Tcl scripts state none of their own;
//  (d) the corner-RC pairs of the routed path, against the table stated here and the kit's files.
// Needs PDK_ROOT and ngspice (a missing kit is a failure, never a skip). Writes only under its own
// mkdtemp folder: the ngspice cache, decks and Magic's work folder (TMPDIR) all go there.
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <stdlib.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>

#include "charz/library.hh"
#include "charz/paths.hh"
#include "kit/pdk.hh"
#include "liberty/header.hh"
#include "liberty/parser.hh"
#include "report/sta.hh"
#include "util/fs.hh"

using namespace obtra;

#include "cases.hh"

namespace spec_test {

// What `obtra check` states for its path checks (src/cli/cmd_check.cc: pathChecks(..., 0.1 /*slew
// ns*/, 0.005 /*load pF*/, ...)), and the adder's clock as tcl/sta_time.tcl set it before the SDC.
constexpr double kCheckSlewNs = 0.1, kCheckLoadPf = 0.005, kAdderPeriodNs = 100;

// The corner-RC pairing of the routed path (README, Paths): slow devices with the slow
// interconnect, fast with fast, the skewed corners with the nominal rules.
const std::map<std::string, std::string> kCornerRc = {
    {"tt", "nom"}, {"ss", "max"}, {"ff", "min"}, {"sf", "nom"}, {"fs", "nom"}};

double number(const std::string& raw, const std::string& what) {
  std::string s = unquote(raw);
  try {
    size_t used = 0;
    double v = std::stod(s, &used);
    if (used == s.size()) return v;
  } catch (const std::exception&) {
  }
  throw Error(what + ": '" + raw + "' is not a number");
}

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

// hd inv_1 and hdll inv_1, LibraryRequest's defaults (tt 25 C 1.8 V, lod, shipped grid), built once.
struct Written {
  std::string error;  // non-empty: the kit is missing or the build failed
  std::string dir;
  std::map<CellLib, LibraryRequest> req;
  std::map<CellLib, LibGroup> lib;  // the written text, parsed
  ~Written() {  // the folder goes with the test run, unless it holds a failed build's decks
    if (error.empty() && !dir.empty()) std::filesystem::remove_all(dir);
  }
};

void buildWritten(Written& x) {
  const std::string root = pdkRootOrEmpty();
  if (root.empty()) {
    x.error = kNoPdkRoot;
    return;
  }
  const char* tmp = std::getenv("TMPDIR");
  const bool had_tmp = tmp != nullptr;
  const std::string old_tmp = had_tmp ? tmp : "";
  try {
    x.dir = tempDir("spec");
    Pdk pdk(root);
    RunnerOptions o;
    o.jobs = 3;
    o.progress = false;
    o.cache_dir = x.dir + "/cache";
    o.work_dir = x.dir + "/decks";
    Runner runner(o);
    makeDirs(x.dir + "/tmp");
    setenv("TMPDIR", (x.dir + "/tmp").c_str(), 1);  // Magic's work folder for the stress terms
    for (CellLib l : {CellLib::hd, CellLib::hdll}) {
      LibraryRequest r;
      r.lib = l;
      r.cells = {"inv_1"};
      LibraryResult res = buildLibrary(runner, pdk, r);
      std::string path = x.dir + "/" + res.library_name + ".lib";
      writeFileAtomic(path, res.liberty_text);
      x.req[l] = r;
      x.lib[l] = parseLiberty(readFile(path), path);
    }
  } catch (const std::exception& e) {
    x.error = e.what();
  }
  if (had_tmp) setenv("TMPDIR", old_tmp.c_str(), 1);
  else unsetenv("TMPDIR");
}

const Written& written() {
  static Written w;
  static const bool built = (buildWritten(w), true);
  (void)built;
  return w;
}

// The shipped file a written library is compared with (its header corner: `obtra liberty
// --reference`, `obtra compare`'s corner).
LibGroup shippedOf(CellLib l, const LibraryRequest& r) {
  return ShippedLibrary::load(Pdk(pdkRootOrEmpty()).shippedLiberty(l, r.header_corner))->root();
}

// One SDC file as the checks write it: each command with its words, comments and blank lines dropped.
std::multimap<std::string, std::vector<std::string>> parseSdc(const std::string& text) {
  std::multimap<std::string, std::vector<std::string>> cmds;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::vector<std::string> w;
    for (std::string s; words >> s;) w.push_back(s);
    if (w.empty() || w[0][0] == '#') continue;
    cmds.emplace(w[0], std::vector<std::string>(w.begin() + 1, w.end()));
  }
  return cmds;
}

// The value after a flag (-period 100), "" when absent.
std::string flag(const std::vector<std::string>& w, const std::string& f) {
  for (size_t k = 0; k + 1 < w.size(); ++k)
    if (w[k] == f) return w[k + 1];
  return "";
}

// Checks the input transition, load and units of one check's SDC; returns the commands.
std::multimap<std::string, std::vector<std::string>> checkCommon(const std::string& what, const std::string& text) {
  auto c = parseSdc(text);
  EXPECT_EQ(c.count("set_units"), 1u) << what << ": states its units once";
  if (auto it = c.find("set_units"); it != c.end()) {
    EXPECT_EQ(flag(it->second, "-time"), "ns") << what;
    EXPECT_EQ(flag(it->second, "-capacitance"), "pF") << what;
  }
  EXPECT_EQ(c.count("set_input_transition"), 1u) << what;
  if (auto it = c.find("set_input_transition"); it != c.end()) {
    EXPECT_EQ(it->second.size(), 2u) << what;
    EXPECT_PRED2(same, number(it->second.at(0), what), kCheckSlewNs)
        << what << ": set_input_transition must be obtra check's " << fmt::format("{:g}", kCheckSlewNs) << " ns";
    EXPECT_EQ(it->second.at(1), "[all_inputs]") << what;
  }
  EXPECT_EQ(c.count("set_load"), 1u) << what;
  if (auto it = c.find("set_load"); it != c.end()) {
    EXPECT_EQ(it->second.size(), 2u) << what;
    EXPECT_PRED2(same, number(it->second.at(0), what), kCheckLoadPf)
        << what << ": set_load must be obtra check's " << fmt::format("{:g}", kCheckLoadPf) << " pF";
    EXPECT_EQ(it->second.at(1), "[all_outputs]") << what;
  }
  EXPECT_EQ(c.count("create_clock"), 1u) << what << ": one clock";
  return c;
}

// The first row of "Metal 1 OVER 0" in an OpenRCX rules file: spacing, coupling C, other C, R.
std::vector<double> met1OverSubstrate(const std::string& path) {
  std::istringstream in(readFile(path));
  std::string line;
  while (std::getline(in, line))
    if (line == "Metal 1 OVER 0") {
      std::getline(in, line);  // DIST count ...
      std::getline(in, line);
      std::istringstream row(line);
      std::vector<double> v;
      for (double x; row >> x;) v.push_back(x);
      if (v.size() == 4) return v;
      break;
    }
  throw Error(path + ": no 'Metal 1 OVER 0' table");
}

// (a) The thresholds and derate the characterisation measures with and writes are the kit's.
TEST(Spec, WrittenThresholdsAndDerateAreTheShippedHeaders) {
  const Written& w = written();
  ASSERT_TRUE(w.error.empty()) << w.error;
  for (CellLib l : {CellLib::hd, CellLib::hdll}) {
    const LibGroup &ours = w.lib.at(l), shipped = shippedOf(l, w.req.at(l));
    ASSERT_EQ(w.req.at(l).header_corner, "tt_025C_1v80");
    for (const char* a : {"slew_derate_from_library", "input_threshold_pct_rise", "input_threshold_pct_fall",
                          "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                          "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                          "slew_upper_threshold_pct_fall"}) {
      const std::string what = shortName(l) + " " + a;
      const std::string *o = ours.attr(a), *s = shipped.attr(a);
      ASSERT_NE(s, nullptr) << what << ": not in the shipped header";
      ASSERT_NE(o, nullptr) << what << ": not in our Liberty";
      EXPECT_PRED2(same, number(*o, what), number(*s, what)) << what << ": ours " << *o << ", shipped " << *s;
    }
  }
  // The kit's own, as the README states them (hd 1.0, hdll 0.75; 20-80 % slews, 50 % delays).
  EXPECT_EQ(number(*w.lib.at(CellLib::hd).attr("slew_derate_from_library"), "hd"), 1.0);
  EXPECT_EQ(number(*w.lib.at(CellLib::hdll).attr("slew_derate_from_library"), "hdll"), 0.75);
}

// (b) Limits: copied from the header of the shipped corner the file is compared with, per input pin
// (max_transition), per output pin (max_capacitance) and the library default; no other pin limit
// (the shipped output max_transition is the largest transition of the kit's own tables, a number we
// did not measure). max_capacitance is also the largest load our tables hold.
TEST(Spec, WrittenLimitsAreTheComparedCornersHeader) {
  const Written& w = written();
  ASSERT_TRUE(w.error.empty()) << w.error;
  for (CellLib l : {CellLib::hd, CellLib::hdll}) {
    const LibGroup &ours = w.lib.at(l), shipped = shippedOf(l, w.req.at(l));
    const std::string lib = shortName(l) + " (" + w.req.at(l).header_corner + ")";
    ASSERT_NE(shipped.attr("default_max_transition"), nullptr) << lib;
    ASSERT_NE(ours.attr("default_max_transition"), nullptr) << lib << ": default_max_transition not written";
    EXPECT_PRED2(same, number(*ours.attr("default_max_transition"), lib),
                 number(*shipped.attr("default_max_transition"), lib))
        << lib << " default_max_transition";
    auto cells = ours.groupsOf("cell");
    ASSERT_EQ(cells.size(), 1u) << lib;
    for (const LibGroup* cell : cells) {
      const LibGroup* sc = shipped.group("cell", cell->name());
      ASSERT_NE(sc, nullptr) << lib << ": " << cell->name() << " not shipped";
      auto pins = cell->groupsOf("pin");
      ASSERT_EQ(pins.size(), sc->groupsOf("pin").size()) << lib << " " << cell->name();
      for (const LibGroup* pin : pins) {
        const LibGroup* sp = sc->group("pin", pin->name());
        ASSERT_NE(sp, nullptr) << lib << " " << cell->name() << "/" << pin->name();
        const std::string what = lib + " " + cell->name() + "/" + pin->name();
        const bool input = pin->attrUnquoted("direction") == "input";
        const char* limit = input ? "max_transition" : "max_capacitance";
        const char* other = input ? "max_capacitance" : "max_transition";
        ASSERT_NE(sp->attr(limit), nullptr) << what << ": the shipped pin has no " << limit;
        ASSERT_NE(pin->attr(limit), nullptr) << what << ": " << limit << " not written";
        EXPECT_PRED2(same, number(*pin->attr(limit), what), number(*sp->attr(limit), what))
            << what << " " << limit << ": ours " << *pin->attr(limit) << ", shipped " << *sp->attr(limit);
        EXPECT_EQ(pin->attr(other), nullptr) << what << ": " << other << " is not a header fact";
        if (input) continue;
        for (const LibGroup* t : pin->groupsOf("timing"))
          for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
            const LibGroup* g = t->group(kind);
            ASSERT_NE(g, nullptr) << what << " " << kind;
            std::vector<double> loads = parseNumberList(g->complexAttr("index_2")->at(0));
            EXPECT_PRED2(same, loads.back(), number(*pin->attr("max_capacitance"), what))
                << what << " " << kind << ": largest load of the table vs max_capacitance";
          }
      }
    }
  }
}

// (c) The checks' constraints as written into their .sdc files: obtra check's input transition and
// load, the adder's 100 ns clock with inputs and outputs at 0, and the 8-cell path's clock of one
// input cycle of its ngspice window (two edges, each ramp + 5 ns to settle, and 0.25 ns).
TEST(Spec, PathCheckSdcHoldsTheChecksValues) {
  REQUIRE_PDK_ROOT(root);
  Pdk pdk(root);
  for (CellLib l : {CellLib::hd, CellLib::hdll}) {
    auto shipped = ShippedLibrary::load(pdk.shippedLiberty(l, "tt_025C_1v80"));
    // The units the SDC files state are the library's.
    ASSERT_EQ(shipped->timeUnit(), 1e-9) << shortName(l);
    ASSERT_EQ(shipped->capUnit(), 1e-12) << shortName(l);

    const std::string adder_what = shortName(l) + " adder4_check.sdc";
    auto adder = checkCommon(adder_what,
                             checkSdc("adder4_check.sdc", adderConstraints(kCheckSlewNs * 1e-9, kCheckLoadPf * 1e-12)));
    if (auto it = adder.find("create_clock"); it != adder.end()) {
      EXPECT_PRED2(same, number(flag(it->second, "-period"), adder_what), kAdderPeriodNs) << adder_what << " clock";
      const std::string clk = flag(it->second, "-name");
      for (const char* d : {"set_input_delay", "set_output_delay"}) {
        ASSERT_EQ(adder.count(d), 1u) << adder_what << " " << d;
        auto& w = adder.find(d)->second;
        EXPECT_EQ(number(w.at(0), adder_what), 0.0) << adder_what << " " << d;
        EXPECT_EQ(flag(w, "-clock"), clk) << adder_what << " " << d;
      }
    }

    const std::string path_what = shortName(l) + " path8_check.sdc";
    auto path = checkCommon(path_what, checkSdc("path8_check.sdc",
                                                pathConstraints(*shipped, kCheckSlewNs * 1e-9, kCheckLoadPf * 1e-12)));
    const double ramp_ns = kCheckSlewNs * shipped->slewDerate() /
                           ((shipped->slewUpperPct(true) - shipped->slewLowerPct(true)) / 100);
    const double period_ns = 2 * (ramp_ns + 5) + 0.25;
    if (auto it = path.find("create_clock"); it != path.end()) {
      EXPECT_EQ(flag(it->second, "-name"), "obtra_cycle") << path_what;
      EXPECT_PRED2(same, number(flag(it->second, "-period"), path_what), period_ns)
          << path_what << ": the clock is one input cycle of the ngspice window";
    }
    // The ngspice window the energy is integrated over is the same cycle.
    PathWindow win = pathWindow(*shipped, kCheckSlewNs * 1e-9);
    EXPECT_PRED2(same, win.period(), period_ns * 1e-9) << path_what;
    EXPECT_EQ(path.count("set_input_delay") + path.count("set_output_delay"), 0u)
        << path_what << ": the path stays unconstrained";
  }
  EXPECT_NEAR(pathWindow(*ShippedLibrary::load(pdk.shippedLiberty(CellLib::hd, "tt_025C_1v80")), 0.1e-9).period(),
              10.583333333e-9, 1e-17);
}

// (c) The Tcl scripts take those values from the SDC only.
TEST(Spec, StaScriptsReadTheSdcAndStateNoValue) {
  for (const char* script : {"sta_path.tcl", "sta_time.tcl"}) {
    std::string text = readFile(tclDir() + "/" + script);
    EXPECT_NE(text.find("read_sdc $::env(OBTRA_SDC)"), std::string::npos) << script;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
      if (line.find('#') != std::string::npos) line = line.substr(0, line.find('#'));
      for (const char* cmd : {"set_input_transition", "set_load", "create_clock", "set_input_delay",
                              "set_output_delay", "OBTRA_SLEW", "OBTRA_LOAD", "OBTRA_PERIOD"})
        EXPECT_EQ(line.find(cmd), std::string::npos) << script << " states a value of its own: " << line;
    }
  }
}

// (d) The routed path's RC corner per process corner, and the kit's rules files they name.
TEST(Spec, RoutedPathCornerRcPairs) {
  REQUIRE_PDK_ROOT(root);
  Pdk pdk(root);
  std::map<std::string, std::string> table;
  for (auto& p : cornerRcPairs()) {
    EXPECT_TRUE(table.emplace(p.corner, p.rc).second) << "corner " << p.corner << " listed twice";
    EXPECT_TRUE(isModelCorner(p.corner)) << p.corner;
    EXPECT_NE(std::string(p.why), "") << p.corner;
  }
  EXPECT_EQ(table, kCornerRc);
  for (auto& [corner, rc] : kCornerRc) {
    EXPECT_EQ(rcCorner(corner), rc) << corner;
    const std::string want = root + "/sky130A/libs.tech/openlane/rules.openrcx.sky130A." + rc + ".calibre";
    EXPECT_EQ(rcxRules(pdk, corner), want) << corner;
    EXPECT_TRUE(fileExists(want)) << want;
  }
  EXPECT_THROW(rcCorner("xx"), Error);
  EXPECT_THROW(pdk.openrcxRules("typical"), Error);
  // The slow corner gets the slow interconnect: met1 over the substrate, coupling C, other C and R
  // per length grow from min through nom to max.
  auto mn = met1OverSubstrate(rcxRules(pdk, "ff")), nom = met1OverSubstrate(rcxRules(pdk, "tt")),
       mx = met1OverSubstrate(rcxRules(pdk, "ss"));
  const char* what[] = {"spacing", "coupling C", "other C", "R"};
  for (size_t k = 1; k < 4; ++k) {
    EXPECT_LT(mn[k], nom[k]) << "met1 over the substrate, " << what[k] << ": ff's rules (" << rcCorner("ff")
                             << ") against tt's (" << rcCorner("tt") << ")";
    EXPECT_LT(nom[k], mx[k]) << "met1 over the substrate, " << what[k] << ": tt's rules (" << rcCorner("tt")
                             << ") against ss's (" << rcCorner("ss") << ")";
  }
}

}  // namespace spec_test
