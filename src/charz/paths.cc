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


std::string rcxRules() {
  const char* flow = std::getenv("FLOW_HOME");
  std::string path = std::string(flow && *flow ? flow : "/opt/orfs/flow") + "/platforms/sky130hd/rcx_patterns.rules";
  if (!fileExists(path)) throw Error("no OpenRCX rules for sky130 at " + path + " (set FLOW_HOME to OpenROAD-flow-scripts' flow/)");
  return path;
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
    int w = 0, e = 0, ec = 0;
    std::string tmp = r.spef_path + ".tmp";
    std::string log = runOpenroad("openroad_spef.tcl",
                                  {{"OBTRA_TLEF", pdk.techLef(req.lib)},
                                   {"OBTRA_LEF", pdk.cellLef(req.lib)},
                                   {"OBTRA_LIB", liberty_path},
                                   {"OBTRA_NETLIST", r.netlist_path},
                                   {"OBTRA_TOP", m.name},
                                   {"OBTRA_PITCH", spiceNum(kRoutedPitchUm)},
                                   {"OBTRA_RCX_RULES", rcxRules()},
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
  double ramp = slew_s * shipped->slewDerate() / ((shipped->slewUpperPct(true) - shipped->slewLowerPct(true)) / 100);
  double half = ramp + 5e-9;
  // The energy window ends with both edges settled, 0.25 ns before the transient does (see
  // PointSpec::t_complete on last-step aborts).
  const double t_delay = 100e-12, t_win = t_delay + 2 * half + 0.25e-9, t_stop = t_win + 0.25e-9;
  int ec = 0;
  r.sta_log = runSta("sta_path.tcl",
                     {{"OBTRA_LIB", liberty_path},
                      {"OBTRA_NETLIST", r.netlist_path},
                      {"OBTRA_TOP", m.name},
                      {"OBTRA_SDF", r.sdf_path},
                      {"OBTRA_SLEW", spiceNum(slew_s / shipped->timeUnit())},
                      {"OBTRA_LOAD", spiceNum(load_f / shipped->capUnit())},
                      {"OBTRA_SPEF", r.spef_path},
                      {"OBTRA_PERIOD", spiceNum((t_win - t_delay) / shipped->timeUnit())}},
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
  r.sta_internal_j = std::stod(pm[1]) * (t_win - t_delay);
  r.sta_switching_j = std::stod(pm[2]) * (t_win - t_delay);
  r.sta_energy_j = std::stod(pm[4]) * (t_win - t_delay);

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
