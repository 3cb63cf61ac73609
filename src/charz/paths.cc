#include "charz/paths.hh"

#include <fmt/format.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>
#include <sys/wait.h>

#include "kit/verilog.hh"
#include "report/spef.hh"
#include "report/sta.hh"
#include "util/fs.hh"

namespace obtra {

// Process corner -> RC corner. The kit's min, nom and max rules grow together in resistance and
// capacitance per length (met1 over the substrate at 0.17 um spacing: coupling C 6.9 / 8.0 / 9.1e-5,
// R 0.026 / 0.034 / 0.045 in the rules' units; tests/unit/test_spec.cc checks the order), so max is
// the slow interconnect and min the fast. The classic pairing puts the slow devices with the slow
// interconnect and the fast with the fast, so that ss and ff bound the path. sf and fs skew n against
// p: in every stage one edge speeds up and the other slows down, so neither RC extreme is the worse
// one for a path of both edges; they keep the nominal rules, as tt.
const std::vector<CornerRc>& cornerRcPairs() {
  static const std::vector<CornerRc> pairs = {
      {"tt", "nom", "typical devices, typical interconnect"},
      {"ss", "max", "slow devices with the slow interconnect: the slow bound"},
      {"ff", "min", "fast devices with the fast interconnect: the fast bound"},
      {"sf", "nom", "skewed devices (slow n, fast p): neither RC extreme is the worse for both edges"},
      {"fs", "nom", "skewed devices (fast n, slow p): neither RC extreme is the worse for both edges"},
  };
  return pairs;
}

std::string rcCorner(const std::string& process_corner) {
  for (auto& p : cornerRcPairs())
    if (process_corner == p.corner) return p.rc;
  throw Error("no RC corner paired with process corner '" + process_corner + "' (tt, ss, ff, sf, fs)");
}

std::string rcxRules(const Pdk& pdk, const std::string& process_corner) {
  std::string path = pdk.openrcxRules(rcCorner(process_corner));
  if (!fileExists(path))
    throw Error("no OpenRCX rules for process corner " + process_corner + ": " + path + " is missing");
  return path;
}

PathWindow pathWindow(const ShippedLibrary& shipped, double slew_s) {
  PathWindow w;
  w.ramp = slew_s * shipped.slewDerate() / ((shipped.slewUpperPct(true) - shipped.slewLowerPct(true)) / 100);
  w.half = w.ramp + 5e-9;
  // The energy window ends with both edges settled, 0.25 ns before the transient does (see
  // PointSpec::t_complete on last-step aborts).
  w.t_delay = 100e-12;
  w.t_win = w.t_delay + 2 * w.half + 0.25e-9;
  w.t_stop = w.t_win + 0.25e-9;
  return w;
}

std::string checkSdc(const std::string& sdc_template, const CheckConstraints& c) {
  std::string path = tclDir() + "/" + sdc_template;
  if (!fileExists(path)) throw Error("SDC template not found: " + path);
  // ns and pF, as set_units in the template states; 10 digits keep the period the energy's time base.
  auto num = [](double v) { return fmt::format("{:.10g}", v); };
  return Deck(sdc_template, readFile(path))
      .expand({{"clock", c.clock},
               {"period_ns", num(c.period_s / 1e-9)},
               {"slew_ns", num(c.slew_s / 1e-9)},
               {"load_pf", num(c.load_f / 1e-12)}});
}

CheckConstraints adderConstraints(double slew_s, double load_f) {
  return {"vclk", kAdderClockPeriodS, slew_s, load_f};
}

CheckConstraints pathConstraints(const ShippedLibrary& shipped, double slew_s, double load_f) {
  return {"obtra_cycle", pathWindow(shipped, slew_s).period(), slew_s, load_f};
}

PathTiming timePath(Runner& runner, const Pdk& pdk, const LibraryRequest& req, const std::string& liberty_path,
                    double slew_s, double load_f, const std::string& out_dir, bool routed) {
  PathTiming r;
  std::string prefix = libName(req.lib) + "__";
  std::string vtext = Deck::fromTemplate("path_chain.v").expand({{"prefix", prefix}});
  r.netlist_path = out_dir + "/path8_" + shortName(req.lib) + ".v";
  r.sdf_path = out_dir + "/path8_" + shortName(req.lib) + ".sdf";
  writeFileAtomic(r.netlist_path, vtext);
  VerilogModule m = parseStructuralVerilog(vtext, r.netlist_path);
  if (m.inputs.size() != 1 || m.outputs.size() != 1) throw Error("path design needs one input and one output");

  // Placed, routed and extracted by OpenROAD: the nets' R and C for both OpenSTA and ngspice.
  std::vector<SpefNet> spef;
  if (routed) {
    r.spef_path = out_dir + "/path8_" + shortName(req.lib) + ".spef";
    r.rcx_rules = rcxRules(pdk, req.cond.corner);
    int w = 0, e = 0, ec = 0;
    std::string tmp = r.spef_path + ".tmp";
    std::string log = runOpenroad("openroad_spef.tcl",
                                  {{"OBTRA_TLEF", pdk.techLef(req.lib)},
                                   {"OBTRA_LEF", pdk.cellLef(req.lib)},
                                   {"OBTRA_LIB", liberty_path},
                                   {"OBTRA_NETLIST", r.netlist_path},
                                   {"OBTRA_TOP", m.name},
                                   {"OBTRA_PITCH", spiceNum(kRoutedPitchUm)},
                                   {"OBTRA_RCX_RULES", r.rcx_rules},
                                   {"OBTRA_SPEF", tmp}},
                                  &w, &e, &ec);
    writeFileAtomic(out_dir + "/path8_" + shortName(req.lib) + "_openroad.log", log);
    if (ec != 0 || !fileExists(tmp))
      throw Error(fmt::format("OpenROAD could not place, route and extract {} (exit {}), log in {}/path8_{}_openroad.log",
                              r.netlist_path, ec, out_dir, shortName(req.lib)));
    std::rename(tmp.c_str(), r.spef_path.c_str());
    spef = readSpef(readFile(r.spef_path), r.spef_path);
  }

  // OpenSTA with our Liberty.
  auto shipped = ShippedLibrary::load(pdk.shippedLiberty(req.lib, req.header_corner));
  // The ngspice transient: the input rises, the path settles, the input falls, the path settles.
  const PathWindow win = pathWindow(*shipped, slew_s);
  const double ramp = win.ramp, half = win.half, t_delay = win.t_delay, t_win = win.t_win, t_stop = win.t_stop;
  // The check's constraints: input transition, output load and the cycle's clock, one SDC file.
  r.sdc_path = out_dir + "/path8_" + shortName(req.lib) + ".sdc";
  writeFileAtomic(r.sdc_path, checkSdc("path8_check.sdc", pathConstraints(*shipped, slew_s, load_f)));
  int ec = 0;
  r.sta_log = runSta("sta_path.tcl",
                     {{"OBTRA_LIB", liberty_path},
                      {"OBTRA_NETLIST", r.netlist_path},
                      {"OBTRA_TOP", m.name},
                      {"OBTRA_SDF", r.sdf_path},
                      {"OBTRA_SDC", r.sdc_path},
                      {"OBTRA_SPEF", r.spef_path}},
                     &r.sta_warnings, &r.sta_errors, &ec);
  static const std::regex kArrival(R"(([-0-9.]+)\s+data arrival time)");
  std::vector<double> arr;
  for (auto it = std::sregex_iterator(r.sta_log.begin(), r.sta_log.end(), kArrival); it != std::sregex_iterator(); ++it)
    arr.push_back(std::stod((*it)[1]) * shipped->timeUnit());
  if (ec != 0 || arr.size() < 2)
    throw Error(fmt::format("OpenSTA could not time {} (exit {}): {}", r.netlist_path, ec, r.sta_log.substr(0, 300)));
  r.sta_rise_s = arr[0], r.sta_fall_s = arr[1];
  static const std::regex kTotal(R"(\nTotal\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+))");
  std::smatch pm;
  if (!std::regex_search(r.sta_log, pm, kTotal))
    throw Error(fmt::format("OpenSTA reported no power for {}: {}", r.netlist_path, r.sta_log.substr(0, 300)));
  r.sta_internal_j = std::stod(pm[1]) * win.period();
  r.sta_switching_j = std::stod(pm[2]) * win.period();
  r.sta_energy_j = std::stod(pm[4]) * win.period();

  // ngspice on the kit netlists of the same cells, the same variant.
  std::set<std::string> cells;
  std::string subckts, instances;
  for (auto& inst : m.instances) {
    if (inst.cell.rfind(prefix, 0) != 0) throw Error("path cell " + inst.cell + " is not in " + libName(req.lib));
    std::string shortc = inst.cell.substr(prefix.size());
    Subckt c = readCell(pdk, req.lib, shortc, req.variant);
    if (cells.insert(shortc).second) subckts += c.toSpice() + "\n";
    std::string line = "X" + inst.name;
    for (auto& p : c.pins) {
      std::string net;
      for (auto& [pin, n] : inst.pins)
        if (pin == p) net = n;
      if (net.empty()) {
        if (p == "VPWR" || p == "VPB") net = "vpwr";
        else if (p == "VGND" || p == "VNB") net = "vgnd";
        else throw Error("instance " + inst.name + " leaves pin " + p + " unconnected");
      }
      if (net == "1'b1") net = "vpwr";
      if (net == "1'b0") net = "vgnd";
      // A routed net reaches this pin through its own SPEF node.
      for (auto& sn : spef)
        if (sn.name == net) net = spefNode(inst.name + ":" + p);
      line += " " + net;
    }
    instances += line + " " + inst.cell + "\n";
  }
  const double vdd = req.cond.vdd;
  Batch b{"path8 " + shortName(req.lib), Deck::fromTemplate("tran_path.sp"),
          {{"design", m.name},
           {"lib", libName(req.lib)},
           {"netlist", variantName(req.variant)},
           {"corner", req.cond.corner},
           {"temp_c", spiceNum(req.cond.temp_c)},
           {"vdd", spiceNum(vdd)},
           {"slew_lib", spiceNum(slew_s / shipped->timeUnit())},
           {"load", spiceNum(load_f)},
           {"model_lib", pdk.modelLib()},
           {"gmin", "1e-15"},
           {"subckts", subckts},
           {"instances", instances},
           {"parasitics", routed ? "* routed nets from " + r.spef_path + ", coupling grounded\n" + spefToSpice(spef, true)
                                 : "* no wires"},
           {"input", m.inputs[0]},
           {"output", m.outputs[0]},
           {"t_delay", spiceNum(t_delay)},
           {"t_rise_end", spiceNum(t_delay + ramp)},
           {"t_fall_start", spiceNum(t_delay + half)},
           {"t_fall_end", spiceNum(t_delay + half + ramp)}},
          {}};
  Deck point = Deck::fromTemplate("tran_path_point.sp");
  b.points.push_back({"path",
                      point.expand({{"input", m.inputs[0]},
                                    {"output", m.outputs[0]},
                                    {"t_step", "2p"},
                                    {"t_delay", spiceNum(t_delay)},
                                    {"t_stop", spiceNum(t_stop)},
                                    {"t_win", spiceNum(t_win)},
                                    {"t_max", spiceNum(std::min(ramp / 20, 2e-12))},
                                    {"v_mid", spiceNum(vdd * shipped->inputThresholdPct(true) / 100)},
                                    {"t_fall", spiceNum(t_delay + half)}}),
                      {"tpd_r", "tpd_f", "q_vdd"},
                      0,
                      t_win, {}});
  if (!routed) {
    auto res = runner.run(b);
    requireAllOk(res);
    r.spice_rise_s = res[0].values.at("tpd_r");
    r.spice_fall_s = res[0].values.at("tpd_f");
    r.spice_energy_j = -vdd * res[0].values.at("q_vdd");
    return r;
  }
  // The same routed path with its coupling capacitors between the nets, for the crosstalk's size.
  Batch cc = b;
  cc.label += " coupled";
  cc.params["parasitics"] = "* routed nets from " + r.spef_path + ", coupling kept\n" + spefToSpice(spef, false);
  auto res = runner.runAll({&b, &cc});
  requireAllOk(res[0]);
  requireAllOk(res[1]);
  r.spice_rise_s = res[0][0].values.at("tpd_r");
  r.spice_fall_s = res[0][0].values.at("tpd_f");
  r.spice_energy_j = -vdd * res[0][0].values.at("q_vdd");
  r.coupled_rise_s = res[1][0].values.at("tpd_r");
  r.coupled_fall_s = res[1][0].values.at("tpd_f");
  return r;
}

}  // namespace obtra
