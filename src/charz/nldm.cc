#include "charz/nldm.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <tuple>

#include "fit/table_fit.hh"
#include "kit/logic.hh"

#include "util/fs.hh"

namespace obtra {

namespace {

// How long to wait for the output to settle after an input edge, from the load relative to the
// cell's largest characterised load (where the shipped output transition is about 1.5 ns).
constexpr double kSettleBase_s = 1e-9;
constexpr double kSettleAtMaxLoad_s = 10e-9;
constexpr double kFirstEdge_s = 50e-12;
// Time-step bound: a fraction of the input ramp, and never coarser than kMaxStep_s so that a fast
// output edge after a slow input ramp is still resolved.
constexpr double kStepsPerRamp = 20;
constexpr double kMaxStep_s = 2e-12;

std::string num(double v) { return fmt::format("{:.6g}", v); }

const LibGroup& shippedCell(const CellSetup& s) {
  const LibGroup* c = s.shipped->cell(s.fullName());
  if (!c) throw Error("unknown cell " + s.fullName() + " (not in " + s.shipped->path() + ")");
  return *c;
}

std::string dutPorts(const Subckt& net, const LibGroup& cell, const Arc& arc) {
  auto outs = outputPins(cell);
  std::string ports;
  for (auto& p : net.pins) {
    std::string node;
    if (p == arc.related_pin) node = "in";
    else if (p == arc.output_pin) node = "out";
    else if (auto it = arc.side.find(p); it != arc.side.end()) node = it->second ? "vpwr" : "vgnd";
    else if (std::find(outs.begin(), outs.end(), p) != outs.end()) node = "nc_" + p;
    else if (p == "VPWR" || p == "VPB") node = "vpwr";
    else if (p == "VGND" || p == "VNB") node = "vgnd";
    else throw Error("cell " + net.name + ": pin " + p + " is neither in the Liberty nor a supply");
    ports += (ports.empty() ? "" : " ") + node;
  }
  for (auto& pin : {arc.related_pin, arc.output_pin})
    if (!net.hasPin(pin)) throw Error("netlist of " + net.name + " has no pin " + pin);
  return ports;
}

}  // namespace

Flavour parseFlavour(const std::string& s) {
  if (s == "shipped" || s == "hvt") return Flavour::shipped;
  if (s == "svt") return Flavour::svt;
  if (s == "lvt") return Flavour::lvt;
  throw Error("unknown flavour '" + s + "' (expected shipped, svt or lvt)");
}

std::string flavourName(Flavour f) {
  switch (f) {
    case Flavour::shipped: return "shipped";
    case Flavour::svt: return "svt";
    case Flavour::lvt: return "lvt";
  }
  return "?";
}

void applyFlavour(Subckt& c, Flavour f) {
  for (auto& fet : c.fets) {
    if (f == Flavour::svt && fet.model == "sky130_fd_pr__pfet_01v8_hvt") fet.model = "sky130_fd_pr__pfet_01v8";
    if (f == Flavour::lvt && fet.model == "sky130_fd_pr__nfet_01v8") fet.model = "sky130_fd_pr__nfet_01v8_lvt";
  }
}

IndexGrid parseGrid(const std::string& s) {
  if (s == "shipped") return IndexGrid::shipped;
  if (s == "fine") return IndexGrid::fine;
  throw Error("unknown grid '" + s + "' (expected shipped or fine)");
}

std::string gridName(IndexGrid g) { return g == IndexGrid::fine ? "fine" : "shipped"; }

std::vector<double> refineGeometric(const std::vector<double>& ix) {
  std::vector<double> out;
  for (size_t k = 0; k < ix.size(); ++k) {
    if (k) out.push_back(ix[k - 1] > 0 ? std::sqrt(ix[k - 1] * ix[k]) : 0.5 * (ix[k - 1] + ix[k]));
    out.push_back(ix[k]);
  }
  return out;
}

std::string fineTemplateName(size_t n1, size_t n2) { return fmt::format("del_1_{}_{}", n1, n2); }

std::string CellSetup::libertyName() const {
  return flavour == Flavour::shipped ? fullName() : fullName() + "_obtra_" + flavourName(flavour);
}

Subckt setupNetlist(const CellSetup& s) {
  Subckt c = s.netlist_override ? *s.netlist_override : readCell(*s.pdk, s.lib, s.cell, s.variant);
  applyFlavour(c, s.flavour);
  return c;
}

std::pair<std::vector<double>, std::vector<double>> shippedGrid(const CellSetup& s, const Arc& arc,
                                                                std::string* template_name) {
  const LibGroup& cell = shippedCell(s);
  const LibGroup* pin = cell.group("pin", arc.output_pin);
  if (!pin) throw Error("cell " + s.fullName() + " has no output pin " + arc.output_pin);
  for (auto* t : pin->groupsOf("timing")) {
    if (!arc.matches(*t)) continue;
    const LibGroup* tab = t->group("cell_rise");
    if (!tab) tab = t->group("cell_fall");
    if (!tab) break;
    auto* i1 = tab->complexAttr("index_1");
    auto* i2 = tab->complexAttr("index_2");
    if (!i1 || !i2 || i1->empty() || i2->empty()) break;
    if (template_name) *template_name = tab->name();
    std::vector<double> slew = parseNumberList((*i1)[0]), load = parseNumberList((*i2)[0]);
    for (auto& v : slew) v *= s.shipped->timeUnit();
    for (auto& v : load) v *= s.shipped->capUnit();
    return {slew, load};
  }
  throw Error("no shipped delay table for " + s.fullName() + " " + arc.label());
}

Batch arcBatch(const CellSetup& s, const Arc& arc, const std::vector<ArcCondPoint>& pts) {
  const LibGroup& cell = shippedCell(s);
  Subckt net = setupNetlist(s);
  const ShippedLibrary& L = *s.shipped;
  const double derate = L.slewDerate();
  auto [grid_slew, grid_load] = shippedGrid(s, arc);
  const double max_load = grid_load.back();

  Batch b{fmt::format("{} {}{} {}", shortName(s.lib), s.cell,
                      s.flavour == Flavour::shipped ? "" : " " + flavourName(s.flavour), arc.label()),
          Deck::fromTemplate("tran_arc.sp"), {}, {}};
  b.params = {{"cell_full", s.fullName()},
              {"netlist", variantName(s.variant) + ", " + flavourName(s.flavour) + " devices"},
              {"arc", arc.label() + " (" + senseName(arc.sense) + ")"},
              {"corner", s.cond.corner},
              {"model_lib", s.pdk->modelLib()},
              {"gmin", num(s.gmin)},
              {"subckt", net.toSpice()},
              {"dut_ports", dutPorts(net, cell, arc)}};
  Deck point = Deck::fromTemplate("tran_arc_point.sp");

  // Output edge that follows each input edge.
  bool out_rises_on_in_rise = arc.sense == TimingSense::positive_unate;
  auto outEdge = [](bool rises) { return std::string(rises ? "rise" : "fall"); };

  for (size_t k = 0; k < pts.size(); ++k) {
    auto [slew, load, temp_c, vdd] = pts[k];
    if (slew <= 0 || load < 0 || vdd <= 0)
      throw Error(fmt::format("bad point: transition {} s, load {} F, supply {} V", slew, load, vdd));
    auto slewLevels = [&](bool out_rises) {
      double lo = vdd * L.slewLowerPct(out_rises) / 100, hi = vdd * L.slewUpperPct(out_rises) / 100;
      return out_rises ? std::pair{lo, hi} : std::pair{hi, lo};
    };
    // The index is the threshold-to-threshold time divided by the derate; the ramp is linear 0-100 %.
    double t_rise = slew * derate / ((L.slewUpperPct(true) - L.slewLowerPct(true)) / 100);
    double t_fall = slew * derate / ((L.slewUpperPct(false) - L.slewLowerPct(false)) / 100);
    // Low supplies slow the output: the settling window grows as 1/(V - 0.5 V) below 1.8 V.
    double slow = std::max(1.0, 1.3 / std::max(vdd - 0.5, 0.1));
    double settle = (kSettleBase_s + kSettleAtMaxLoad_s * std::max(load, 0.0) / max_load) * slow;
    double half_r = t_rise + settle, half_f = t_fall + settle;
    double t_f_start = kFirstEdge_s + half_r;
    double t_stop = t_f_start + half_f;
    double t_max = std::min(std::min(t_rise, t_fall) / kStepsPerRamp, kMaxStep_s);
    bool out_r = out_rises_on_in_rise, out_f = !out_rises_on_in_rise;
    auto [sl0_r, sl1_r] = slewLevels(out_r);
    auto [sl0_f, sl1_f] = slewLevels(out_f);
    std::string id = fmt::format("p{}", k);
    Deck::Params pp = {
        {"point_id", id},
        {"slew_lib", num(slew / L.timeUnit())},
        {"load_lib", num(load / L.capUnit())},
        {"temp_c", num(temp_c)},
        {"load", num(load)},
        {"vdd", num(vdd)},
        {"t_delay", num(kFirstEdge_s)},
        {"t_rise_end", num(kFirstEdge_s + t_rise)},
        {"t_fall_end", num(t_f_start + t_fall)},
        {"t_step", num(t_max)},
        {"t_stop", num(t_stop)},
        {"t_end", num(t_stop + 0.05 * settle)},
        {"t_max", num(t_max)},
        {"v_in_r", num(vdd * L.inputThresholdPct(true) / 100)},
        {"v_out_r", num(vdd * L.outputThresholdPct(out_r) / 100)},
        {"edge_r", outEdge(out_r)},
        {"v_sl0_r", num(sl0_r)},
        {"v_sl1_r", num(sl1_r)},
        {"t_r_end", num(t_f_start)},
        {"t_f_start", num(t_f_start)},
        {"v_in_f", num(vdd * L.inputThresholdPct(false) / 100)},
        {"v_out_f", num(vdd * L.outputThresholdPct(out_f) / 100)},
        {"edge_f", outEdge(out_f)},
        {"v_sl0_f", num(sl0_f)},
        {"v_sl1_f", num(sl1_f)},
    };
    PointSpec ps{id, point.expand(pp), {"dly_r", "sl_r", "q_r", "dly_f", "sl_f", "q_f"}, 0, t_stop, {}};
    // Second attempt (runner): half the max step, which the README's step study shows changes no
    // printed digit where both run.
    pp["t_step"] = pp["t_max"] = num(t_max / 2);
    ps.retry_text = point.expand(pp);
    b.points.push_back(std::move(ps));
  }
  return b;
}

std::vector<ArcPoint> arcResults(const CellSetup& s, const Arc& arc, const Batch& b, const std::vector<PointResult>& res,
                                 const std::vector<ArcCondPoint>& pts) {
  requireAllOk(res);
  const double derate = s.shipped->slewDerate();
  bool out_rises_on_in_rise = arc.sense == TimingSense::positive_unate;
  std::vector<ArcPoint> out;
  for (size_t k = 0; k < res.size(); ++k) {
    auto& v = res[k].values;
    const double vdd = pts[k].vdd;
    ArcPoint p;
    double d_r = v.at("dly_r"), d_f = v.at("dly_f");
    double s_r = v.at("sl_r") / derate, s_f = v.at("sl_f") / derate;
    // ngspice's source current is positive into the + node: charging the pin draws it negative.
    p.cap_rise = -v.at("q_r") / vdd;
    p.cap_fall = v.at("q_f") / vdd;
    if (out_rises_on_in_rise) {
      p.cell_rise = d_r, p.rise_transition = s_r, p.cell_fall = d_f, p.fall_transition = s_f;
    } else {
      p.cell_fall = d_r, p.fall_transition = s_r, p.cell_rise = d_f, p.rise_transition = s_f;
    }
    for (double x : {p.rise_transition, p.fall_transition, p.cap_rise, p.cap_fall})
      if (!(x > 0))
        throw Error(fmt::format("{}: point {} gave a non-positive transition or capacitance ({:g})", b.label,
                                b.points[k].id, x));
    out.push_back(p);
  }
  return out;
}

std::vector<ArcPoint> measureArc(Runner& runner, const CellSetup& s, const Arc& arc,
                                 const std::vector<std::pair<double, double>>& slew_load) {
  std::vector<ArcCondPoint> pts;
  for (auto [x, y] : slew_load) pts.push_back({x, y, s.cond.temp_c, s.cond.vdd});
  Batch b = arcBatch(s, arc, pts);
  return arcResults(s, arc, b, runner.run(b), pts);
}

static double median(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

namespace {

constexpr size_t kLeakInputs = 4;  // vin0..vin3 in dc_leak.sp

Batch leakageBatch(const CellSetup& s, std::vector<std::string>* whens) {
  const LibGroup& cell = shippedCell(s);
  Subckt net = setupNetlist(s);
  auto ins = inputPins(cell);
  if (ins.size() > kLeakInputs) throw Error(s.fullName() + ": more inputs than dc_leak.sp drives");
  auto outs = outputPins(cell);
  std::string ports;
  for (auto& p : net.pins) {
    std::string node;
    auto it = std::find(ins.begin(), ins.end(), p);
    if (it != ins.end()) node = fmt::format("in{}", it - ins.begin());
    else if (std::find(outs.begin(), outs.end(), p) != outs.end()) node = "nc_" + p;
    else if (p == "VPWR" || p == "VPB") node = "vpwr";
    else if (p == "VGND" || p == "VNB") node = "vgnd";
    else throw Error("cell " + net.name + ": pin " + p + " is neither in the Liberty nor a supply");
    ports += (ports.empty() ? "" : " ") + node;
  }
  Batch b{fmt::format("{} {}{} leakage", shortName(s.lib), s.cell,
                      s.flavour == Flavour::shipped ? "" : " " + flavourName(s.flavour)),
          Deck::fromTemplate("dc_leak.sp"),
          {{"cell_full", s.fullName()},
           {"netlist", variantName(s.variant) + ", " + flavourName(s.flavour) + " devices"},
           {"corner", s.cond.corner},
           {"model_lib", s.pdk->modelLib()},
           {"gmin", num(s.gmin)},
           {"subckt", net.toSpice()},
           {"dut_ports", ports}},
          {}};
  Deck point = Deck::fromTemplate("dc_leak_point.sp");
  // The states the shipped library lists (each a full minterm of the inputs).
  for (auto* lp : cell.groupsOf("leakage_power")) {
    std::string when = lp->attrUnquoted("when");
    BoolExpr w = BoolExpr::parse(when.empty() ? "1" : when);
    std::map<std::string, bool> state;
    bool found = false;
    for (size_t v = 0; v < (size_t{1} << ins.size()) && !found; ++v) {
      state.clear();
      for (size_t k = 0; k < ins.size(); ++k) state[ins[k]] = (v >> k) & 1;
      found = w.eval(state);
    }
    if (!found) throw Error(s.fullName() + ": leakage state '" + when + "' is never true");
    std::string id = fmt::format("s{}", b.points.size());
    Deck::Params pp = {{"point_id", id}, {"state", when}, {"temp_c", num(s.cond.temp_c)}, {"vdd", num(s.cond.vdd)}};
    for (size_t k = 0; k < kLeakInputs; ++k)
      pp[fmt::format("v{}", k)] = num(k < ins.size() && state[ins[k]] ? s.cond.vdd : 0.0);
    b.points.push_back({id, point.expand(pp), {"i_leak"}, 0, 0, {}});
    whens->push_back(when);
  }
  return b;
}

}  // namespace

std::vector<LeakageState> measureLeakage(Runner& runner, const CellSetup& s) {
  std::vector<std::string> whens;
  Batch b = leakageBatch(s, &whens);
  auto res = runner.run(b);
  requireAllOk(res);
  std::vector<LeakageState> out;
  for (size_t k = 0; k < res.size(); ++k) out.push_back({whens[k], s.cond.vdd * res[k].values.at("i_leak")});
  return out;
}

std::vector<CellTables> characteriseCells(Runner& runner, const std::vector<CellSetup>& setups) {
  struct ArcJob {
    size_t cell;
    Arc arc;       // with the side state this job simulates
    bool first;    // the arc's first side state (the others merge into it)
    std::string template_name;
    std::vector<double> slew, load;
    std::vector<ArcCondPoint> pts;
    Batch batch;
  };
  std::vector<ArcJob> jobs;
  std::vector<Batch> leak;
  std::vector<std::vector<std::string>> leak_whens(setups.size());
  for (size_t c = 0; c < setups.size(); ++c) {
    const CellSetup& s = setups[c];
    for (const Arc& arc : cellArcs(shippedCell(s))) {
      std::vector<std::map<std::string, bool>> sides = {arc.side};
      sides.insert(sides.end(), arc.other_sides.begin(), arc.other_sides.end());
      for (size_t k = 0; k < sides.size(); ++k) {
        ArcJob j{c, arc, k == 0, "", {}, {}, {}, Batch{"", Deck("", ""), {}, {}}};
        j.arc.side = sides[k];
        std::tie(j.slew, j.load) = shippedGrid(s, arc, &j.template_name);
        if (s.grid == IndexGrid::fine) {
          j.slew = refineGeometric(j.slew);
          j.load = refineGeometric(j.load);
          j.template_name = fineTemplateName(j.slew.size(), j.load.size());
        }
        for (double x : j.slew)
          for (double y : j.load) j.pts.push_back({x, y, s.cond.temp_c, s.cond.vdd});
        // Cell centres too: the table is fitted for its bilinear interpolation (fit/table_fit.hh).
        for (size_t a = 0; a + 1 < j.slew.size(); ++a)
          for (size_t e = 0; e + 1 < j.load.size(); ++e)
            j.pts.push_back({0.5 * (j.slew[a] + j.slew[a + 1]), 0.5 * (j.load[e] + j.load[e + 1]), s.cond.temp_c,
                             s.cond.vdd});
        j.batch = arcBatch(s, j.arc, j.pts);
        jobs.push_back(std::move(j));
      }
    }
    leak.push_back(leakageBatch(s, &leak_whens[c]));
  }
  std::vector<const Batch*> all;
  for (auto& j : jobs) all.push_back(&j.batch);
  for (auto& b : leak) all.push_back(&b);
  auto res = runner.runAll(all);

  std::vector<CellTables> out(setups.size());
  for (size_t c = 0; c < setups.size(); ++c) {
    out[c].cell_full = setups[c].fullName();
    out[c].liberty_name = setups[c].libertyName();
    const auto& lr = res[jobs.size() + c];
    requireAllOk(lr);
    double sum = 0;
    for (size_t k = 0; k < lr.size(); ++k) {
      double p = setups[c].cond.vdd * lr[k].values.at("i_leak");
      out[c].leakage.push_back({leak_whens[c][k], p});
      sum += p;
    }
    out[c].cell_leakage_w = lr.empty() ? 0 : sum / lr.size();
  }
  // Per arc: measured values at nodes and centres, merged over side states (worst), then fitted.
  using Grid = std::vector<std::vector<double>>;
  struct Samples {
    Grid node[4], centre[4];
    std::vector<double> cr, cf;
  };
  auto kindOf = [](const ArcPoint& p, int k) {
    return k == 0 ? p.cell_rise : k == 1 ? p.cell_fall : k == 2 ? p.rise_transition : p.fall_transition;
  };
  Samples cur;
  size_t first_job = 0;
  for (size_t k = 0; k < jobs.size(); ++k) {
    const ArcJob& j = jobs[k];
    if (j.first) first_job = k;
    auto meas = arcResults(setups[j.cell], j.arc, j.batch, res[k], j.pts);
    const size_t n1 = j.slew.size(), n2 = j.load.size();
    if (j.first) {
      cur = Samples{};
      for (int q = 0; q < 4; ++q) {
        cur.node[q].assign(n1, std::vector<double>(n2, -1e300));
        cur.centre[q].assign(n1 - 1, std::vector<double>(n2 - 1, -1e300));
      }
      for (size_t i = 0; i < n1 * n2; ++i) cur.cr.push_back(meas[i].cap_rise), cur.cf.push_back(meas[i].cap_fall);
    }
    // Another side state of the arc keeps the worst (largest) of each entry.
    for (int q = 0; q < 4; ++q) {
      for (size_t i = 0; i < n1; ++i)
        for (size_t l = 0; l < n2; ++l) cur.node[q][i][l] = std::max(cur.node[q][i][l], kindOf(meas[i * n2 + l], q));
      for (size_t i = 0; i + 1 < n1; ++i)
        for (size_t l = 0; l + 1 < n2; ++l)
          cur.centre[q][i][l] = std::max(cur.centre[q][i][l], kindOf(meas[n1 * n2 + i * (n2 - 1) + l], q));
    }
    bool last = k + 1 == jobs.size() || jobs[k + 1].first;
    if (!last) continue;
    ArcTables at;
    at.arc = jobs[first_job].arc;  // the arc's own side state (j's is the last one merged)
    at.template_name = j.template_name;
    Table2D* tabs[4] = {&at.cell_rise, &at.cell_fall, &at.rise_transition, &at.fall_transition};
    for (int q = 0; q < 4; ++q) *tabs[q] = fitTableToSamples(j.slew, j.load, cur.node[q], cur.centre[q]);
    at.cap_rise = median(cur.cr);
    at.cap_fall = median(cur.cf);
    out[j.cell].arcs.push_back(std::move(at));
  }
  return out;
}

CellTables characteriseCell(Runner& runner, const CellSetup& s) { return characteriseCells(runner, {s}).at(0); }

}  // namespace obtra
