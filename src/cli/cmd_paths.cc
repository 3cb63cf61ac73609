#include <fmt/format.h>

#include <cmath>
#include <cstdio>
#include <tuple>
#include <sstream>
#include <sys/wait.h>

#include "charz/paths.hh"
#include "cli/common.hh"
#include "report/sta.hh"
#include "report/stats.hh"
#include "util/fs.hh"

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
  std::string cmd = "TMPDIR=/tmp ";
  for (auto& [k, v] : env) cmd += k + "='" + v + "' ";
  cmd += "yosys -q -l /dev/stdout -c " + tclDir() + "/yosys_map.tcl 2>&1";
  ToolRun r;
  FILE* p = popen(cmd.c_str(), "r");
  if (!p) throw Error("cannot run yosys");
  char buf[4096];
  while (fgets(buf, sizeof buf, p)) r.log += buf;
  int st = pclose(p);
  r.exit_code = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  std::istringstream in(r.log);
  std::string line;
  while (std::getline(in, line))
    if (line.rfind("Warning:", 0) == 0) ++r.warnings;  // Yosys's own; ABC's "ABC: Warning: combinational" is chatter
  return r;
}

}  // namespace

std::vector<PathCheckRow> pathChecks(Runner& runner, const Pdk& pdk, const std::vector<std::string>& libs,
                                     const std::string& netlist, const Condition& cond, double slew_ns, double load_pf,
                                     const std::string& out_dir, bool routed) {
  constexpr double kPathBound = 0.10;
  std::vector<PathCheckRow> rows;
  for (auto& libname : libs) {
    LibraryRequest req;
    req.lib = parseCellLib(libname);
    req.variant = parseVariant(netlist);
    req.cond = cond;
    // The twins plus buf_1: ABC's mappers (&nf, stime) crash on a library without a buffer.
    req.cells = {"nand2_1", "inv_1", "inv_8", "nor3_2", "a21oi_2", "xor2_1", "mux2i_1", "buf_1"};
    LibraryResult lib = buildLibrary(runner, pdk, req);
    std::string lib_path = out_dir + "/" + lib.library_name + ".lib";
    writeFileAtomic(lib_path, lib.liberty_text);

    // Yosys maps the adder onto our cells; OpenSTA times the mapped netlist.
    std::string mapped = out_dir + "/adder4_" + libname + ".v";
    ToolRun y = runYosys({{"OBTRA_DESIGN", std::string(OBTRA_SOURCE_DIR) + "/tests/cases/adder4.v"},
                          {"OBTRA_TOP", "adder4"},
                          {"OBTRA_LIB", lib_path},
                          {"OBTRA_MAPPED", mapped}});
    bool ok = y.exit_code == 0 && fileExists(mapped);
    rows.push_back({libname + " Yosys maps adder4 (abc -liberty)", fmt::format("exit {}, {} warnings", y.exit_code, y.warnings),
                    "exit 0", ok});
    if (!ok) {
      writeFileAtomic(out_dir + "/adder4_" + libname + "_yosys.log", y.log);
      continue;
    }
    int w = 0, e = 0, ec = 0;
    std::string log = runSta("sta_time.tcl",
                             {{"OBTRA_LIB", lib_path},
                              {"OBTRA_NETLIST", mapped},
                              {"OBTRA_TOP", "adder4"},
                              {"OBTRA_SDF", out_dir + "/adder4_" + libname + ".sdf"},
                              {"OBTRA_SLEW_NS", fmt::format("{}", slew_ns)},
                              {"OBTRA_LOAD_PF", fmt::format("{}", load_pf)}},
                             &w, &e, &ec);
    writeFileAtomic(out_dir + "/adder4_" + libname + "_sta.log", log);
    rows.push_back({libname + " OpenSTA times mapped adder4, writes and reads SDF",
                    fmt::format("exit {}, {} warnings, {} errors", ec, w, e), "0 warnings", ec == 0 && w == 0 && e == 0});

    PathTiming p = timePath(runner, pdk, req, lib_path, slew_ns * 1e-9, load_pf * 1e-12, out_dir, routed);
    writeFileAtomic(out_dir + "/path8_" + libname + "_sta.log", p.sta_log);
    std::string path8 = routed ? "path8 routed" : "path8";
    rows.push_back({libname + (routed ? " OpenSTA path8 routed, SPEF read, SDF written and read"
                                      : " OpenSTA path8, SDF written and read"), fmt::format("{} warnings, {} errors", p.sta_warnings, p.sta_errors),
                    "0 warnings", p.sta_warnings == 0 && p.sta_errors == 0});
    for (auto [edge, sta, sp] : {std::tuple{"input rise", p.sta_rise_s, p.spice_rise_s},
                                 std::tuple{"input fall", p.sta_fall_s, p.spice_fall_s}}) {
      double rel = (sta - sp) / sp;
      rows.push_back({fmt::format("{} {} (8 cells) {}: OpenSTA {:.1f} ps vs ngspice {:.1f} ps", libname, path8, edge, sta * 1e12,
                                  sp * 1e12),
                      pct(rel), "<= 10 %", std::fabs(rel) <= kPathBound});
    }
    // Energy per input cycle: OpenSTA's report_power (our internal_power, pin capacitances and
    // leakage; two input transitions per cycle) against the supply energy of the same ngspice run.
    // Held to the path-delay bound.
    double erel = (p.sta_energy_j - p.spice_energy_j) / p.spice_energy_j;
    rows.push_back({fmt::format("{} {} energy per input cycle: OpenSTA {:.2f} fJ (internal {:.2f}, switching {:.2f}) vs "
                                "ngspice {:.2f} fJ",
                                libname, path8, p.sta_energy_j * 1e15, p.sta_internal_j * 1e15, p.sta_switching_j * 1e15,
                                p.spice_energy_j * 1e15),
                    pct(erel), "<= 10 %", std::fabs(erel) <= kPathBound});
    if (routed)
      rows.push_back({fmt::format("{} path8 routed, coupling C between nets in ngspice (information: crosstalk, "
                                  "which OpenSTA grounds)", libname),
                      fmt::format("rise {:.1f} ps ({}), fall {:.1f} ps ({}) vs OpenSTA", p.coupled_rise_s * 1e12,
                                  pct((p.sta_rise_s - p.coupled_rise_s) / p.coupled_rise_s), p.coupled_fall_s * 1e12,
                                  pct((p.sta_fall_s - p.coupled_fall_s) / p.coupled_fall_s)),
                      "-", true});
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
    if (a->routed)  // every LEF present before any run
      for (auto& l : splitList(a->libs))
        for (auto& f : {pdk.techLef(parseCellLib(l)), pdk.cellLef(parseCellLib(l))})
          if (!fileExists(f)) throw Error("--routed needs " + f);
    Runner runner(runnerOptions(g));
    auto rows = pathChecks(runner, pdk, splitList(a->libs), a->netlist, Condition{a->corner, a->temp_c, a->vdd}, a->slew_ns,
                           a->load_pf, a->out_dir, a->routed);
    std::string md = "| check | measured | bound | result |\n|---|---|---|---|\n";
    int failed = 0;
    for (auto& r : rows) {
      md += fmt::format("| {} | {} | {} | {} |\n", r.check, r.measured, r.bound, r.bound == "-" ? "info" : r.pass ? "pass" : "FAIL");
      failed += !r.pass;
    }
    writeFileAtomic(a->out_dir + "/paths.md", md);
    printRunnerStats(runner);
    fmt::print("{}", md);
    if (failed) throw Error(fmt::format("{} path check(s) failed (see {}/paths.md)", failed, a->out_dir));
  });
}

}  // namespace obtra::cli
