#include "charz/nldm.hh"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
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
// The settled state's supply current, for the leakage part of an edge's energy: averaged over this
// last share of the settling window.
constexpr double kLeakShare = 0.25;
// Time steps (README, "Time step"). ngspice's own truncation-error control places the steps on the
// output edges, wherever they fall: its charge tolerance chgtol, 1e-14 C by default, lies above
// the charge of every node of a cell (1 fF at 1.8 V holds 1.8e-15 C), so by default the control
// never acts and the maximum step alone sets the resolution, which is why a fixed 2 ps bound took
// 11,000 steps over a 22 ns window. With kTranChgtol, kTranTrtol and kTranReltol it acts. The
// maximum step bounds only what that control cannot see: the input ramp, a straight line, gets
// kStepsPerRamp steps (the shorter of the two ramps), and the last kLeakShare of each settling
// window, whose average current is measured, gets kStepsPerLeakWindow (with fewer, ngspice's `avg`
// found no points in the window on o21ai_4 at 1.5 ns, 3.8 fF). trtol 0.5, not 1: at 1 the delay of
// hd inv_8 at 1.5 ns and 14 fF (about 0 ps) moved by 0.07 ps at half the step, past the step
// study's 1 % of 5 ps. Measured with scripts/step_policy_study.py -j 2 on the 425 points of
// `obtra --keep-decks liberty --lib hd --cells o21ai_4 --grid shipped` at d11e28e, against a
// reference at a quarter of the step and a tenth of reltol: CPU 0.649 s per point with the old
// min(ramp/20, 2 ps) and default tolerances, 0.228 s so; worst change of an output transition
// 1.68 % before and 0.14 % so, of a delay (against 5 ps at least) 0.26 % and 0.37 %, of the
// energy per output cycle 0.49 % and 0.04 % (where the reference has values: it lacks 133 of its
// 1700 delays and transitions, its tighter settings having aborted points of one deck).
constexpr double kStepsPerRamp = 5;
constexpr double kStepsPerLeakWindow = 10;
constexpr double kTranReltol = 3e-5, kTranChgtol = 1e-18, kTranTrtol = 0.5;
// The leakage operating points converge far below the default abstol (templates/dc_leak.sp), at
// reltol 1e-5, whose tenth (the step study's run) converges too: at 1e-7 (a tenth of the 1e-6 used
// before) ngspice's gmin and source stepping failed on hd nand2_1 at tt 25 C 1.8 V and the next
// state's operating point came out 1000000 times too large with no message.
constexpr double kLeakReltol = 1e-5;


// The timing of one point's transient: input ramps (0-100 %), the settling window after each,
// the falling input's start and the time by which every measure is complete.
struct EdgeTimes {
  double t_rise, t_fall, settle, t_f_start, t_stop;
};
EdgeTimes edgeTimes(const ShippedLibrary& L, const ArcCondPoint& p, double max_load) {
  EdgeTimes e;
  // The index is the threshold-to-threshold time divided by the derate; the ramp is linear 0-100 %.
  e.t_rise = p.slew * L.slewDerate() / ((L.slewUpperPct(true) - L.slewLowerPct(true)) / 100);
  e.t_fall = p.slew * L.slewDerate() / ((L.slewUpperPct(false) - L.slewLowerPct(false)) / 100);
  // Low supplies slow the output: the settling window grows as 1/(V - 0.5 V) below 1.8 V.
  double slow = std::max(1.0, 1.3 / std::max(p.vdd - 0.5, 0.1));
  e.settle = (kSettleBase_s + kSettleAtMaxLoad_s * std::max(p.load, 0.0) / max_load) * slow;
  e.t_f_start = kFirstEdge_s + e.t_rise + e.settle;
  e.t_stop = e.t_f_start + e.t_fall + e.settle;
  return e;
}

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
  Subckt c;
  if (s.netlist_file.empty()) {
    c = readCell(*s.pdk, s.lib, s.cell, s.variant);
  } else {
    if (!fileExists(s.netlist_file)) throw Error("cell netlist " + s.netlist_file + " does not exist");
    c = parseSubckt(readFile(s.netlist_file), s.fullName(), false, s.netlist_file);
    Subckt kit = readCell(*s.pdk, s.lib, s.cell, NetlistVariant::plain);
    if (c.pins != kit.pins)
      throw Error(fmt::format("{}: .subckt {} has pins {} where the kit cell has {}", s.netlist_file, s.fullName(),
                              fmt::join(c.pins, " "), fmt::join(kit.pins, " ")));
    if (c.fets.empty()) throw Error(s.netlist_file + ": .subckt " + s.fullName() + " has no transistors");
  }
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
  const double max_load = shippedGrid(s, arc).second.back();

  Batch b{fmt::format("{} {}{} {}", shortName(s.lib), s.cell,
                      s.flavour == Flavour::shipped ? "" : " " + flavourName(s.flavour), arc.label()),
          Deck::fromTemplate("tran_arc.sp"), {}, {}};
  b.params = {{"cell_full", s.fullName()},
              {"netlist", variantName(s.variant) + ", " + flavourName(s.flavour) + " devices"},
              {"arc", arc.label() + " (" + senseName(arc.sense) + ")"},
              {"corner", s.cond.corner},
              {"model_lib", s.pdk->modelLib()},
              {"gmin", spiceNum(s.gmin)},
              {"reltol", spiceNum(kTranReltol * s.numerics.reltol_scale)},
              {"chgtol", spiceNum(kTranChgtol)},
              {"trtol", spiceNum(kTranTrtol)},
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
    EdgeTimes et = edgeTimes(L, pts[k], max_load);
    const double t_rise = et.t_rise, t_fall = et.t_fall, settle = et.settle, t_f_start = et.t_f_start,
                 t_stop = et.t_stop;
    double t_max = std::min(std::min(t_rise, t_fall) / kStepsPerRamp, kLeakShare * settle / kStepsPerLeakWindow) *
                   s.numerics.step_scale;
    bool out_r = out_rises_on_in_rise, out_f = !out_rises_on_in_rise;
    auto [sl0_r, sl1_r] = slewLevels(out_r);
    auto [sl0_f, sl1_f] = slewLevels(out_f);
    std::string id = fmt::format("p{}", k);
    Deck::Params pp = {
        {"point_id", id},
        {"slew_lib", spiceNum(slew / L.timeUnit())},
        {"load_lib", spiceNum(load / L.capUnit())},
        {"temp_c", spiceNum(temp_c)},
        {"load", spiceNum(load)},
        {"vdd", spiceNum(vdd)},
        {"t_delay", spiceNum(kFirstEdge_s)},
        {"t_rise_end", spiceNum(kFirstEdge_s + t_rise)},
        {"t_fall_end", spiceNum(t_f_start + t_fall)},
        {"t_step", spiceNum(t_max)},
        {"t_stop", spiceNum(t_stop)},
        {"t_end", spiceNum(t_stop + 0.05 * settle)},
        {"t_max", spiceNum(t_max)},
        {"v_in_r", spiceNum(vdd * L.inputThresholdPct(true) / 100)},
        {"v_out_r", spiceNum(vdd * L.outputThresholdPct(out_r) / 100)},
        {"edge_r", outEdge(out_r)},
        {"v_sl0_r", spiceNum(sl0_r)},
        {"v_sl1_r", spiceNum(sl1_r)},
        {"t_r_end", spiceNum(t_f_start)},
        {"t_rq", spiceNum(t_f_start - kLeakShare * settle)},
        {"t_fq", spiceNum(t_stop - kLeakShare * settle)},
        {"t_f_start", spiceNum(t_f_start)},
        {"v_in_f", spiceNum(vdd * L.inputThresholdPct(false) / 100)},
        {"v_out_f", spiceNum(vdd * L.outputThresholdPct(out_f) / 100)},
        {"edge_f", outEdge(out_f)},
        {"v_sl0_f", spiceNum(sl0_f)},
        {"v_sl1_f", spiceNum(sl1_f)},
    };
    PointSpec ps{id, point.expand(pp), {"dly_r", "sl_r", "q_r", "dly_f", "sl_f", "q_f", "e_r", "iq_r", "e_f", "iq_f", "x_r", "ix_r", "x_f", "ix_f",
                  "vo0_r", "vo1_r", "vo1_f"}, 0, t_stop, {}};
    // Second attempt (runner): half the max step, within the step study's bound of this one
    // (`obtra steps`, README "Time step").
    pp["t_step"] = pp["t_max"] = spiceNum(t_max / 2);
    ps.retry_text = point.expand(pp);
    b.points.push_back(std::move(ps));
  }
  return b;
}

std::vector<ArcPoint> arcResults(const CellSetup& s, const Arc& arc, const Batch& b, const std::vector<PointResult>& res,
                                 const std::vector<ArcCondPoint>& pts) {
  requireAllOk(res);
  const double derate = s.shipped->slewDerate();
  const double max_load = shippedGrid(s, arc).second.back();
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
    // Supply energy of each edge's window (the source current is negative while it delivers), less
    // the settled state's leakage over the window and half the load's C*V^2. Where the output
    // rises, the supply's charge is the cell's own (x_*, supply less load, and its settled
    // current ix_*) plus the load's, C times the output's swing over the window: integrated with
    // the rest, the load's charge moved by up to 5e-4 of itself with the step (hd inv_1, 181 fF),
    // 7 % of the internal energy per cycle there.
    EdgeTimes et = edgeTimes(*s.shipped, pts[k], max_load);
    const double half_cv2 = 0.5 * pts[k].load * vdd * vdd;
    const double w_r = et.t_f_start - kFirstEdge_s, w_f = et.t_stop - et.t_f_start;
    auto edgeEnergy = [&](bool out_rises, const char* e, const char* iq, const char* x, const char* ix, double window,
                          double swing) {
      if (!out_rises) return -vdd * (v.at(e) - v.at(iq) * window) - half_cv2;
      return -vdd * (v.at(x) - v.at(ix) * window) + vdd * pts[k].load * swing - half_cv2;
    };
    // The output's swing over each window: the rise window from its start to the fall window's
    // start, the fall window from there to t_stop.
    const double swing_r = std::fabs(v.at("vo1_r") - v.at("vo0_r")), swing_f = std::fabs(v.at("vo1_f") - v.at("vo1_r"));
    double e_r = edgeEnergy(out_rises_on_in_rise, "e_r", "iq_r", "x_r", "ix_r", w_r, swing_r);
    double e_f = edgeEnergy(!out_rises_on_in_rise, "e_f", "iq_f", "x_f", "ix_f", w_f, swing_f);
    if (out_rises_on_in_rise) {
      p.cell_rise = d_r, p.rise_transition = s_r, p.cell_fall = d_f, p.fall_transition = s_f;
      p.rise_power = e_r, p.fall_power = e_f;
    } else {
      p.cell_fall = d_r, p.fall_transition = s_r, p.cell_rise = d_f, p.rise_transition = s_f;
      p.fall_power = e_r, p.rise_power = e_f;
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
}  // namespace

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
           {"gmin", spiceNum(s.gmin)},
           {"reltol", spiceNum(kLeakReltol * s.numerics.reltol_scale)},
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
    Deck::Params pp = {{"point_id", id}, {"state", when}, {"temp_c", spiceNum(s.cond.temp_c)}, {"vdd", spiceNum(s.cond.vdd)}};
    for (size_t k = 0; k < kLeakInputs; ++k)
      pp[fmt::format("v{}", k)] = spiceNum(k < ins.size() && state[ins[k]] ? s.cond.vdd : 0.0);
    b.points.push_back({id, point.expand(pp), {"i_leak"}, 0, 0, {}});
    whens->push_back(when);
  }
  return b;
}


std::vector<LeakageState> measureLeakage(Runner& runner, const CellSetup& s) {
  std::vector<std::string> whens;
  Batch b = leakageBatch(s, &whens);
  auto res = runner.run(b);
  requireAllOk(res);
  std::vector<LeakageState> out;
  for (size_t k = 0; k < res.size(); ++k) out.push_back({whens[k], s.cond.vdd * res[k].values.at("i_leak")});
  return out;
}

namespace {

// Adaptive refinement of the fine grid: after the fit, a cell whose centre the fitted bilinear
// surface still misses by more than kRefineTol (relative, with the fit's floor) has its curved
// interval(s) split at the geometric midpoint, and only the new points are simulated. Bounded
// by kRefinePasses so that a surface that bends everywhere cannot grow the table without end.
constexpr double kRefineTol = 0.02;
constexpr int kRefinePasses = 2;
constexpr double kRefineAbs_s = 0.05e-12;

using Key = std::pair<double, double>;
// Table kinds 0-3 (cell_rise, cell_fall, rise_transition, fall_transition) keep the worst over side
// states, as default_arc_mode worst_edges reads them; 4-5 (rise_power, fall_power) the mean, the
// energy a toggle costs on average over the states.
constexpr int kTimingKinds = 4, kKinds = 6;
struct Sample {
  double v[kKinds];
  double cr, cf;  // input capacitance, the arc's own side state
  int sides = 0;
};

double kindOf(const ArcPoint& p, int k) {
  switch (k) {
    case 0: return p.cell_rise;
    case 1: return p.cell_fall;
    case 2: return p.rise_transition;
    case 3: return p.fall_transition;
    case 4: return p.rise_power;
    default: return p.fall_power;
  }
}

struct ArcWork {
  size_t cell;
  Arc arc;  // with its own side state
  std::vector<std::map<std::string, bool>> sides;
  std::string template_name;
  std::vector<double> slew, load;
  std::map<Key, Sample> samples;

  Key centre(size_t i, size_t l) const { return {0.5 * (slew[i] + slew[i + 1]), 0.5 * (load[l] + load[l + 1])}; }
  std::vector<Key> gridPoints() const {  // nodes, then cell centres (fit/table_fit.hh)
    std::vector<Key> k;
    for (double x : slew)
      for (double y : load) k.push_back({x, y});
    for (size_t i = 0; i + 1 < slew.size(); ++i)
      for (size_t l = 0; l + 1 < load.size(); ++l) k.push_back(centre(i, l));
    return k;
  }
  std::vector<std::vector<double>> nodes(int q) const {
    std::vector<std::vector<double>> node(slew.size(), std::vector<double>(load.size()));
    for (size_t i = 0; i < slew.size(); ++i)
      for (size_t l = 0; l < load.size(); ++l) node[i][l] = samples.at({slew[i], load[l]}).v[q];
    return node;
  }
  std::vector<std::vector<double>> centres(int q) const {
    std::vector<std::vector<double>> ctr(slew.size() - 1, std::vector<double>(load.size() - 1));
    for (size_t i = 0; i + 1 < slew.size(); ++i)
      for (size_t l = 0; l + 1 < load.size(); ++l) ctr[i][l] = samples.at(centre(i, l)).v[q];
    return ctr;
  }
  Table2D fit(int q) const { return fitTableToSamples(slew, load, nodes(q), centres(q)); }
  // Splits the curved interval(s) of every cell whose centre a fitted table misses; true if any.
  // why: the tables that missed and how many cells each.
  bool refine(std::string& why) {
    std::set<size_t> split_s, split_l;
    static const char* kNames[4] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    for (int q = 0; q < kTimingKinds; ++q) {
      auto miss = cellsMissingCentre(fit(q), nodes(q), centres(q), kRefineTol, kRefineAbs_s);
      for (const CentreMiss& m : miss) {
        if (m.split_1) split_s.insert(m.i);
        if (m.split_2) split_l.insert(m.j);
      }
      if (!miss.empty()) why += fmt::format("{}{} {} cells", why.empty() ? "" : ", ", kNames[q], miss.size());
    }
    auto split = [](std::vector<double>& ix, const std::set<size_t>& at) {
      std::vector<double> out;
      for (size_t k = 0; k < ix.size(); ++k) {
        out.push_back(ix[k]);
        if (at.count(k)) out.push_back(std::sqrt(ix[k] * ix[k + 1]));
      }
      ix = out;
    };
    split(slew, split_s);
    split(load, split_l);
    return !split_s.empty() || !split_l.empty();
  }
};

}  // namespace

std::vector<CellTables> characteriseCells(Runner& runner, const std::vector<CellSetup>& setups) {
  std::vector<ArcWork> arcs;
  std::vector<Batch> leak;
  std::vector<std::vector<std::string>> leak_whens(setups.size());
  for (size_t c = 0; c < setups.size(); ++c) {
    const CellSetup& s = setups[c];
    for (const Arc& arc : cellArcs(shippedCell(s))) {
      ArcWork w{c, arc, {arc.side}, "", {}, {}, {}};
      w.sides.insert(w.sides.end(), arc.other_sides.begin(), arc.other_sides.end());
      std::tie(w.slew, w.load) = shippedGrid(s, arc, &w.template_name);
      if (s.grid == IndexGrid::fine) {
        w.slew = refineGeometric(w.slew);
        w.load = refineGeometric(w.load);
      }
      arcs.push_back(std::move(w));
    }
    leak.push_back(leakageBatch(s, &leak_whens[c]));
  }

  // Each pass simulates, for every arc still refining and each side state, the points not yet
  // measured; the first pass also runs the leakage batches.
  std::vector<std::vector<PointResult>> leak_res;
  std::vector<size_t> active(arcs.size());
  for (size_t k = 0; k < arcs.size(); ++k) active[k] = k;
  for (int pass = 0; !active.empty(); ++pass) {
    struct Job {
      size_t arc;
      bool own_side;
      Arc arc_side;
      std::vector<ArcCondPoint> pts;
      Batch batch;
    };
    std::vector<Job> jobs;
    for (size_t a : active) {
      const ArcWork& w = arcs[a];
      const CellSetup& s = setups[w.cell];
      std::vector<ArcCondPoint> pts;
      for (auto [x, y] : w.gridPoints())
        if (!w.samples.count({x, y})) pts.push_back({x, y, s.cond.temp_c, s.cond.vdd});
      for (size_t k = 0; k < w.sides.size(); ++k) {
        Arc arc = w.arc;
        arc.side = w.sides[k];
        Batch b = arcBatch(s, arc, pts);
        jobs.push_back({a, k == 0, arc, pts, std::move(b)});
      }
    }
    std::vector<const Batch*> all;
    for (auto& j : jobs) all.push_back(&j.batch);
    if (pass == 0)
      for (auto& b : leak) all.push_back(&b);
    auto res = runner.runAll(all);
    if (pass == 0) leak_res.assign(res.begin() + jobs.size(), res.end());

    for (size_t k = 0; k < jobs.size(); ++k) {
      const Job& j = jobs[k];
      ArcWork& w = arcs[j.arc];
      auto meas = arcResults(setups[w.cell], j.arc_side, j.batch, res[k], j.pts);
      for (size_t p = 0; p < meas.size(); ++p) {
        auto [it, fresh] = w.samples.try_emplace({j.pts[p].slew, j.pts[p].load});
        Sample& sm = it->second;
        ++sm.sides;
        for (int q = 0; q < kKinds; ++q) {
          double x = kindOf(meas[p], q);
          if (fresh) sm.v[q] = x;
          else if (q < kTimingKinds) sm.v[q] = std::max(sm.v[q], x);
          else sm.v[q] += (x - sm.v[q]) / sm.sides;
        }
        if (j.own_side) sm.cr = meas[p].cap_rise, sm.cf = meas[p].cap_fall;
      }
    }
    std::vector<size_t> next;
    std::string why;
    if (pass < kRefinePasses)
      for (size_t a : active) {
        std::string w;
        if (setups[arcs[a].cell].grid != IndexGrid::fine || !arcs[a].refine(w)) continue;
        next.push_back(a);
        why += fmt::format("\n  {} {}: {} -> {}x{}", setups[arcs[a].cell].cell, arcs[a].arc.label(), w,
                           arcs[a].slew.size(), arcs[a].load.size());
      }
    if (!next.empty() && runner.options().progress)
      fmt::print(stderr, "fine grid, pass {}: {} of {} arcs miss a cell centre by more than {} %; splitting those cells:{}\n",
                 pass + 1, next.size(), arcs.size(), 100 * kRefineTol, why);
    active.swap(next);
  }

  std::vector<CellTables> out(setups.size());
  for (size_t c = 0; c < setups.size(); ++c) {
    out[c].cell_full = setups[c].fullName();
    out[c].liberty_name = setups[c].libertyName();
    const auto& lr = leak_res.at(c);
    requireAllOk(lr);
    double sum = 0;
    for (size_t k = 0; k < lr.size(); ++k) {
      double p = setups[c].cond.vdd * lr[k].values.at("i_leak");
      out[c].leakage.push_back({leak_whens[c][k], p});
      sum += p;
    }
    out[c].cell_leakage_w = lr.empty() ? 0 : sum / lr.size();
  }
  for (const ArcWork& w : arcs) {
    ArcTables at;
    at.arc = w.arc;
    at.template_name = setups[w.cell].grid == IndexGrid::fine ? fineTemplateName(w.slew.size(), w.load.size())
                                                              : w.template_name;
    Table2D* tabs[kKinds] = {&at.cell_rise,       &at.cell_fall,  &at.rise_transition,
                             &at.fall_transition, &at.rise_power, &at.fall_power};
    for (int q = 0; q < kKinds; ++q) *tabs[q] = w.fit(q);
    std::vector<double> cr, cf;
    for (double x : w.slew)
      for (double y : w.load) cr.push_back(w.samples.at({x, y}).cr), cf.push_back(w.samples.at({x, y}).cf);
    at.cap_rise = median(cr);
    at.cap_fall = median(cf);
    out[w.cell].arcs.push_back(std::move(at));
  }
  return out;
}

CellTables characteriseCell(Runner& runner, const CellSetup& s) { return characteriseCells(runner, {s}).at(0); }

}  // namespace obtra
