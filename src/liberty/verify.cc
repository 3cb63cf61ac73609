#include "liberty/verify.hh"

#include <fmt/format.h>

#include <cmath>
#include <map>
#include <functional>
#include <random>

#include "charz/internal_power.hh"
#include "kit/netlist.hh"
#include "liberty/compare.hh"
#include "util/fs.hh"

namespace obtra {

std::vector<VerifyRow> verifyAgainstDirect(Runner& runner, const Pdk& pdk, const std::string& liberty_path,
                                           const LibraryRequest& req, int points, unsigned seed) {
  // Read the file fresh (not memoised: another file may reuse a path).
  LibGroup lib = parseLiberty(readFile(liberty_path), liberty_path);
  // The file's own units; a missing one is an Error naming the file and attribute, never a default.
  double time_unit = libertyUnit(lib, "time_unit", "s", liberty_path);
  double cap_unit = libertyCapUnit(lib, liberty_path);
  double volt_unit = libertyUnit(lib, "voltage_unit", "V", liberty_path);
  double energy_unit = volt_unit * volt_unit * cap_unit;  // internal_power tables

  std::mt19937 rng(seed);
  std::vector<VerifyRow> rows;
  std::string prefix = libName(req.lib) + "__";
  for (auto& cg : lib.groups) {
    if (cg.type != "cell") continue;
    std::string name = cg.name();
    std::string shortc = name.substr(prefix.size());
    if (auto k = shortc.find("_obtra_"); k != std::string::npos) shortc = shortc.substr(0, k);
    LibraryRequest ref = req;
    ref.cell_netlists.clear();  // always against the kit netlist
    CellSetup s = makeSetup(pdk, ref, shortc);
    auto true_arcs = cellArcs(*s.shipped->cell(s.fullName()));
    std::map<std::string, int> seen;  // (related_pin|when) -> how many of ours matched so far
    for (auto& pin : cg.groups) {
      if (pin.type != "pin" || pin.attrUnquoted("direction") != "output") continue;
      std::map<std::string, int> groups_of_key;
      for (auto& t : pin.groups)
        if (t.type == "timing") ++groups_of_key[t.attrUnquoted("related_pin") + "|" + t.attrUnquoted("when")];
      for (auto& t : pin.groups) {
        if (t.type != "timing") continue;
        std::string key = t.attrUnquoted("related_pin") + "|" + t.attrUnquoted("when");
        int nth = seen[key]++;
        const Arc* arc = nullptr;
        for (auto& a : true_arcs)
          if (a.related_pin + "|" + a.when == key && nth-- == 0) arc = &a;
        if (!arc) throw Error(fmt::format("{}: {} has a timing group for {} the cell does not have", liberty_path, name, key));
        bool says_positive = t.attrUnquoted("timing_sense") == "positive_unate";
        auto table = [&](const LibGroup& parent, const char* kind, double value_unit) {
          const LibGroup* g = parent.group(kind);
          if (!g) throw Error(fmt::format("{}: {} {} has no {}", liberty_path, name, arc->label(), kind));
          return readTable(*g, time_unit, cap_unit, value_unit, liberty_path);
        };
        // The grid the check draws from is the shipped grid of the arc (units of the kit), so a
        // wrong unit in the file under test cannot hide by moving the points with it.
        auto [gs, gl] = shippedGrid(s, *arc);
        std::uniform_real_distribution<double> us(std::log(gs.front()), std::log(gs.back()));
        std::uniform_real_distribution<double> ul(std::log(gl.front()), std::log(gl.back()));
        std::vector<std::pair<double, double>> pts;
        for (int k = 0; k < points; ++k) pts.emplace_back(std::exp(us(rng)), std::exp(ul(rng)));
        auto direct = measureArc(runner, s, *arc, pts);
        // What the Liberty claims for an input rise and an input fall, by its own sense; the direct
        // run knows the true edges.
        bool true_positive = arc->sense == TimingSense::positive_unate;
        std::vector<std::pair<const char*, std::function<double(const ArcPoint&)>>> claims = {
            {says_positive ? "cell_rise" : "cell_fall",
             [&](const ArcPoint& p) { return true_positive ? p.cell_rise : p.cell_fall; }},
            {says_positive ? "rise_transition" : "fall_transition",
             [&](const ArcPoint& p) { return true_positive ? p.rise_transition : p.fall_transition; }},
            {says_positive ? "cell_fall" : "cell_rise",
             [&](const ArcPoint& p) { return true_positive ? p.cell_fall : p.cell_rise; }},
            {says_positive ? "fall_transition" : "rise_transition",
             [&](const ArcPoint& p) { return true_positive ? p.fall_transition : p.rise_transition; }}};
        auto where = [&](size_t k) {
          return fmt::format("slew {:.1f} ps, load {:.2f} fF", pts[k].first * 1e12, pts[k].second * 1e15);
        };
        for (auto& [kind, measured] : claims) {
          Table2D tab = table(t, kind, time_unit);
          std::vector<ErrorSample> es;
          for (size_t k = 0; k < pts.size(); ++k)
            es.push_back({tab.lookup(pts[k].first, pts[k].second), measured(direct[k]), where(k)});
          rows.push_back({name, arc->label(), kind, summarize(es), es});
        }
        // The internal_power group of the same pin and `when`, where this arc alone stands behind
        // it (one side state, one timing group of that key): the energy per output cycle, and each
        // edge as a share of it. The edges follow the output, so the file's sense does not enter.
        const LibGroup* ip = nullptr;
        for (auto& g : pin.groups)
          if (g.type == "internal_power" && g.attrUnquoted("related_pin") == arc->related_pin &&
              g.attrUnquoted("when") == arc->when)
            ip = &g;
        if (ip && arc->other_sides.empty() && groups_of_key[key] == 1) {
          Table2D tr = table(*ip, "rise_power", energy_unit), tf = table(*ip, "fall_power", energy_unit);
          std::vector<ErrorSample> cyc, er, ef;
          for (size_t k = 0; k < pts.size(); ++k) {
            double r = tr.lookup(pts[k].first, pts[k].second), f = tf.lookup(pts[k].first, pts[k].second);
            double dc = direct[k].rise_power + direct[k].fall_power;
            cyc.push_back({r + f, dc, where(k)});
            er.push_back(shareOfCycle(r, direct[k].rise_power, dc, where(k)));
            ef.push_back(shareOfCycle(f, direct[k].fall_power, dc, where(k)));
          }
          rows.push_back({name, arc->label(), "internal energy/cycle", summarize(cyc), cyc});
          rows.push_back({name, arc->label(), "rise_power", summarize(er), er});
          rows.push_back({name, arc->label(), "fall_power", summarize(ef), ef});
        }
      }
    }
  }
  return rows;
}

}  // namespace obtra
