#include <fmt/format.h>

#include <cmath>
#include <cstdio>
#include <tuple>
#include <sstream>
#include <sys/wait.h>

#include "charz/paths.hh"
#include "cli/common.hh"
#include "cli/yosys_map.hh"
#include "report/gate.hh"
#include "report/sta.hh"
#include "report/stats.hh"
#include "util/fs.hh"
#include "util/source_dir.hh"

namespace obtra::cli {

namespace {

struct PathsArgs {
  std::string libs = "hd,hdll", netlist = "lod", corner = "tt", out_dir = "out/paths";
  double temp_c = 25, vdd = 1.8, slew_ns = 0.1, load_pf = 0.005;
  bool routed = false;
};


struct ToolRun {
  int exit_code = -1, warnings = 0;
  std::string log;
};

ToolRun runYosys(const std::vector<std::pair<std::string, std::string>>& env) {
  // Hang guard, not a result gate: coreutils `timeout` stops Yosys (TERM, then KILL 30 s later)
  // only after an hour, while mapping the adder takes seconds. It exists so that a Yosys (or its
  // ABC) that hangs cannot stall a run for ever; a Yosys it stops is an Error naming Yosys and its
  // log, never an exit code for the gates.
  constexpr int kYosysHangGuardS = 3600;
  std::string cmd = "TMPDIR=/tmp ";
  for (auto& [k, v] : env) cmd += k + "='" + v + "' ";
  cmd += fmt::format("timeout --verbose --kill-after=30 {} yosys -q -l /dev/stdout -c {}/yosys_map.tcl </dev/null 2>&1",
                     kYosysHangGuardS, tclDir());
  ToolRun r;
  FILE* p = popen(cmd.c_str(), "r");
  if (!p) throw Error("cannot run yosys");
  char buf[4096];
  while (fgets(buf, sizeof buf, p)) r.log += buf;
  int st = pclose(p);
  r.exit_code = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  // timeout exits 124 when its TERM ended Yosys; 137 when it had to send KILL, which --verbose
  // says (137 without that line is a KILL from elsewhere, an ordinary failure).
  if (r.exit_code == 124 || (r.exit_code == 137 && r.log.find("timeout: sending signal KILL") != std::string::npos)) {
    // The log goes where the caller keeps a failed Yosys's log: beside the mapped netlist
    // (out/paths/adder4_hd.v -> out/paths/adder4_hd_yosys.log).
    std::string log_path = "(not kept: no OBTRA_MAPPED)";
    for (auto& [k, v] : env)
      if (k == "OBTRA_MAPPED") {
        log_path = (v.size() > 2 && v.compare(v.size() - 2, 2, ".v") == 0 ? v.substr(0, v.size() - 2) : v) + "_yosys.log";
        writeFileAtomic(log_path, r.log);
      }
    throw Error(fmt::format("yosys was stopped by its hang guard after {} s running {}/yosys_map.tcl (a guard "
                            "against a hung tool, not a result limit); log in {}",
                            kYosysHangGuardS, tclDir(), log_path));
  }
  std::istringstream in(r.log);
  std::string line;
  while (std::getline(in, line))
    if (line.rfind("Warning:", 0) == 0) ++r.warnings;  // Yosys's own; ABC's "ABC: Warning: combinational" is chatter
  return r;
}

}  // namespace

YosysMapRun yosysMap(const std::string& design, const std::string& top, const std::string& liberty,
                     const std::string& mapped) {
  ToolRun t = runYosys({{"OBTRA_DESIGN", design}, {"OBTRA_TOP", top}, {"OBTRA_LIB", liberty}, {"OBTRA_MAPPED", mapped}});
  return {t.exit_code, t.warnings, t.log};
}

std::vector<CheckRow> pathChecks(Runner& runner, const Pdk& pdk, const std::vector<std::string>& libs,
                                 const std::string& netlist, const Condition& cond, double slew_ns, double load_pf,
                                 const std::string& out_dir, bool routed) {
  std::vector<CheckRow> rows;
  const Gate &exit_gate = gate("tool_exit"), &messages = gate("tool_messages");
  for (auto& libname : libs) {
    LibraryRequest req;
    req.lib = parseCellLib(libname);
    req.variant = parseVariant(netlist);
    req.cond = cond;
    // The twins plus buf_1: ABC's mappers (&nf, stime) crash on a library without a buffer.
    req.cells = {"nand2_1", "inv_1", "inv_8", "nor3_2", "a21oi_2", "xor2_1", "mux2i_1", "buf_1"};
    // The default grid of `obtra liberty` (fine), so that the path is timed with the tables the
    // default command writes and the check's mapping of that command's file finds them in the
    // cache; the routed paths' extracted libraries stay on the kit's grid (their cost is in
    // `check --full` only).
    if (!routed) req.grid = IndexGrid::fine;
    LibraryResult lib = buildLibrary(runner, pdk, req);
    std::string lib_path = out_dir + "/" + lib.library_name + ".lib";
    writeFileAtomic(lib_path, lib.liberty_text);
    const std::string id = fmt::format("{}/{}/{}{}_{:g}C_{:g}V", libname, netlist, routed ? "routed/" : "", cond.corner,
                                     cond.temp_c, cond.vdd);

    // Yosys maps the adder onto our cells; OpenSTA times the mapped netlist.
    std::string mapped = out_dir + "/adder4_" + libname + ".v";
    ToolRun y = runYosys({{"OBTRA_DESIGN", sourceDir() + "/tests/cases/adder4.v"},
                          {"OBTRA_TOP", "adder4"},
                          {"OBTRA_LIB", lib_path},
                          {"OBTRA_MAPPED", mapped}});
    rows.push_back(gatedRow(evaluateOne(exit_gate, "tool_exit/yosys/adder4/" + id,
                                        libname + " Yosys maps adder4 (abc -liberty), exit code", y.exit_code)));
    rows.push_back(gatedRow(evaluateOne(messages, "tool_messages/yosys/adder4/" + id + "/warnings",
                                        libname + " Yosys maps adder4, warnings", y.warnings)));
    if (y.exit_code != 0 || !fileExists(mapped)) {
      writeFileAtomic(out_dir + "/adder4_" + libname + "_yosys.log", y.log);
      if (y.exit_code == 0)  // exit 0 with no netlist is a failure all the same
        rows.push_back(gatedRow(evaluateOne(exit_gate, "tool_exit/yosys/adder4/" + id + "/netlist",
                                            libname + " Yosys wrote the mapped netlist", 1, mapped + " missing")));
      continue;
    }
    int w = 0, e = 0, ec = 0;
    // The check's clock, input transition and load: one SDC file beside its results.
    std::string sdc = out_dir + "/adder4_" + libname + ".sdc";
    writeFileAtomic(sdc, checkSdc("adder4_check.sdc", adderConstraints(slew_ns * 1e-9, load_pf * 1e-12)));
    std::string log = runSta("sta_time.tcl",
                             {{"OBTRA_LIB", lib_path},
                              {"OBTRA_NETLIST", mapped},
                              {"OBTRA_TOP", "adder4"},
                              {"OBTRA_SDF", out_dir + "/adder4_" + libname + ".sdf"},
                              {"OBTRA_SDC", sdc}},
                             &w, &e, &ec);
    writeFileAtomic(out_dir + "/adder4_" + libname + "_sta.log", log);
    const std::string sta_adder = libname + " OpenSTA times mapped adder4, writes and reads SDF";
    rows.push_back(gatedRow(evaluateOne(exit_gate, "tool_exit/sta/adder4/" + id, sta_adder + ", exit code", ec)));
    rows.push_back(gatedRow(evaluateOne(messages, "tool_messages/sta/adder4/" + id + "/warnings", sta_adder + ", warnings", w)));
    rows.push_back(gatedRow(evaluateOne(messages, "tool_messages/sta/adder4/" + id + "/errors", sta_adder + ", errors", e)));

    PathTiming p = timePath(runner, pdk, req, lib_path, slew_ns * 1e-9, load_pf * 1e-12, out_dir, routed);
    writeFileAtomic(out_dir + "/path8_" + libname + "_sta.log", p.sta_log);
    std::string path8 = routed ? "path8 routed" : "path8";
    const std::string sta_path =
        libname + (routed ? " OpenSTA path8 routed, SPEF read, SDF written and read" : " OpenSTA path8, SDF written and read");
    rows.push_back(gatedRow(evaluateOne(messages, "tool_messages/sta/path8/" + id + "/warnings", sta_path + ", warnings",
                                        p.sta_warnings)));
    rows.push_back(gatedRow(evaluateOne(messages, "tool_messages/sta/path8/" + id + "/errors", sta_path + ", errors",
                                        p.sta_errors)));
    for (auto [edge, sta, sp] : {std::tuple{"input rise", p.sta_rise_s, p.spice_rise_s},
                                 std::tuple{"input fall", p.sta_fall_s, p.spice_fall_s}})
      rows.push_back(gatedRow(evaluate(gate("path_delay"), "path_delay/path8/" + id + "/" + edge,
                                       fmt::format("{} {} (8 cells) {}: OpenSTA {:.1f} ps vs ngspice {:.1f} ps", libname,
                                                   path8, edge, sta * 1e12, sp * 1e12),
                                       std::vector<ErrorSample>{{sta, sp, edge}})));
    // Energy per input cycle: OpenSTA's report_power (our internal_power, pin capacitances and
    // leakage; two input transitions per cycle) against the supply energy of the same ngspice run.
    rows.push_back(gatedRow(evaluate(
        gate("path_energy"), "path_energy/path8/" + id + "/energy per cycle",
        fmt::format("{} {} energy per input cycle: OpenSTA {:.2f} fJ (internal {:.2f}, switching {:.2f}) vs ngspice {:.2f} fJ",
                    libname, path8, p.sta_energy_j * 1e15, p.sta_internal_j * 1e15, p.sta_switching_j * 1e15,
                    p.spice_energy_j * 1e15),
        std::vector<ErrorSample>{{p.sta_energy_j, p.spice_energy_j, "one input cycle"}})));
    if (routed)
      rows.push_back(infoRow(fmt::format("{} path8 routed, OpenRCX rules", libname),
                             fmt::format("{} ({} RC for process {})", p.rcx_rules, rcCorner(cond.corner), cond.corner),
                             "the corner-RC pair of the path's process corner (README, Paths); information"));
    if (routed)
      rows.push_back(infoRow(
          fmt::format("{} path8 routed, coupling C between nets in ngspice", libname),
          fmt::format("rise {:.1f} ps ({}), fall {:.1f} ps ({}) vs OpenSTA", p.coupled_rise_s * 1e12,
                      pct((p.sta_rise_s - p.coupled_rise_s) / p.coupled_rise_s), p.coupled_fall_s * 1e12,
                      pct((p.sta_fall_s - p.coupled_fall_s) / p.coupled_fall_s)),
          "crosstalk: OpenSTA grounds coupling capacitance without signal-integrity analysis, so this is what "
          "such an analysis would add, not an error of our tables"));
  }
  return rows;
}

void setupPaths(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<PathsArgs>();
  auto* cmd = app.add_subcommand("paths", "Yosys maps an adder with our libraries; OpenSTA times it and an 8-cell "
                                          "path, SDF out; the path against ngspice");
  cmd->add_option("--libs", a->libs)->capture_default_str();
  cmd->add_option("--netlist", a->netlist)->capture_default_str();
  cmd->add_option("--corner", a->corner)->capture_default_str();
  cmd->add_option("--temp", a->temp_c)->capture_default_str();
  cmd->add_option("--vdd", a->vdd)->capture_default_str();
  cmd->add_option("--slew", a->slew_ns, "input transition, ns")->capture_default_str();
  cmd->add_option("--load", a->load_pf, "output load, pF")->capture_default_str();
  cmd->add_option("--out-dir", a->out_dir)->capture_default_str();
  cmd->add_flag("--routed", a->routed,
                "place (cells 25 um apart), route and extract the path with OpenROAD; SPEF to OpenSTA and ngspice");
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    if (a->routed) {  // every LEF and the corner's OpenRCX rules present before any run
      for (auto& l : splitList(a->libs))
        for (auto& f : {pdk.techLef(parseCellLib(l)), pdk.cellLef(parseCellLib(l))})
          if (!fileExists(f)) throw Error("--routed needs " + f);
      rcxRules(pdk, a->corner);
    }
    Runner runner(runnerOptions(g));
    auto rows = pathChecks(runner, pdk, splitList(a->libs), a->netlist, Condition{a->corner, a->temp_c, a->vdd}, a->slew_ns,
                           a->load_pf, a->out_dir, a->routed);
    // The same verdicts as `obtra check`: a listed figure does not fail, a listed one that passes does.
    std::vector<GateResult> results = gateResults(rows);
    Reconciled rc = reconcile(results, loadNotYetMet(notYetMetPath()));
    rc.unmeasured.clear();  // this command measures only its own figures
    std::string md = checkTable(rows, rc);
    writeFileAtomic(a->out_dir + "/paths.md", md);
    printRunnerStats(runner);
    fmt::print("{}", md);
    if (int failed = rc.failures()) throw Error(fmt::format("{} path check(s) failed (see {}/paths.md)", failed, a->out_dir));
  });
}

}  // namespace obtra::cli
