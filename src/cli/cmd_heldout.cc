#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <random>

#include "charz/heldout.hh"
#include "cli/common.hh"
#include "liberty/header.hh"
#include "report/gate.hh"
#include "report/stats.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct HeldOutArgs {
  LibraryArgs lib;
  int points = 8;
  unsigned seed = 7;
};

}  // namespace

void setupHeldOut(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<HeldOutArgs>();
  auto* cmd = app.add_subcommand("heldout", "our Liberty at one (corner, T, V): bilinear lookup at off-grid "
                                            "(slew, load) points against direct ngspice runs, every arc");
  a->lib.addTo(cmd);
  cmd->add_option("--points", a->points, "held-out points per arc")->capture_default_str();
  cmd->add_option("--seed", a->seed, "random seed of the points")->capture_default_str();
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    const LibraryRequest req = a->lib.request();
    LibraryResult lib = buildLibrary(runner, pdk, req);

    std::map<std::string, std::vector<ErrorSample>> by_kind;
    std::string rows;
    // Gated per cell and table kind, as `obtra check` gates its fine-grid tables:
    // direct_worst/<lib>/<netlist>/<condition>/<grid>/<cell>/<kind>.
    std::vector<GateResult> gated;
    for (auto& hc : heldOutErrors(runner, pdk, req, lib, a->points, a->seed)) {
      std::vector<std::string> kinds;
      for (auto& [kind, es] : hc.by_kind) kinds.push_back(kind);
      auto rs = evaluatePerKind(gate("direct_worst"),
                                a->lib.instancePrefix() + "/" + hc.liberty_name.substr(hc.liberty_name.find("__") + 2),
                                fmt::format("{} {{kind}} table vs direct runs, {} off-grid points per arc", hc.liberty_name,
                                            a->points),
                                relativeByKind(hc.by_kind), kinds);
      gated.insert(gated.end(), rs.begin(), rs.end());
      for (auto& [kind, es] : hc.by_kind) {
        ErrorStats st = summarize(es);
        rows += fmt::format("| {} | {} | {} | {:.2f} % | {} | {} |\n", hc.liberty_name, kind, st.n,
                            st.median_abs * 100, pct(st.worst_signed), st.worst_where);
        for (auto e : es) by_kind[kind].push_back({e.ours, e.ref, hc.liberty_name + " " + e.where});
      }
    }
    std::string summary;
    for (auto& [kind, es] : by_kind) {
      ErrorStats st = summarize(es);
      // The largest absolute miss too: a relative error is large where the delay itself nears 0.
      double abs_worst = 0;
      for (auto& e : es) abs_worst = std::max(abs_worst, std::fabs(e.ours - e.ref));
      bool energy = kind.find("power") != std::string::npos || kind.find("energy") != std::string::npos;
      std::string abs_text = energy ? fmt::format("{:.3f} fJ", abs_worst * 1e15) : fmt::format("{:.2f} ps", abs_worst * 1e12);
      summary += fmt::format("| {} | {} | {:.2f} % | {} | {} | {} |\n", kind, st.n, st.median_abs * 100, abs_text,
                             pct(st.worst_signed),
                             st.worst_where);
    }
    std::string md = fmt::format(
        "# Held-out (slew, load): {} at {} {:g} C {:g} V, {} netlist, {} grid\n\n"
        "{} points per arc, log-uniform over each table's span and at least 5 % from every index (seed {}); "
        "tables looked up bilinearly as STA does, against direct ngspice runs (worst over side states "
        "where the table keeps the worst; the mean where it keeps the mean, as internal power does). "
        "rise_power and fall_power errors are a share of the direct internal energy per output cycle "
        "(their sum), since each crosses zero.\n\n"
        "| table | points | median | largest abs error | worst | worst at |\n|---|---|---|---|---|---|\n{}\n"
        "| cell | table | points | median | worst | worst at |\n|---|---|---|---|---|---|\n{}",
        lib.library_name, a->lib.corner, a->lib.temp, a->lib.vdd, a->lib.netlist, a->lib.grid, a->points, a->seed, summary, rows);
    std::string out = fmt::format("out/reports/heldout_{}.md", lib.library_name);
    writeFileAtomic(out, md);
    printRunnerStats(runner);
    fmt::print("{}report {}\n", md, out);
    finishGated("heldout", gated);
  });
}

}  // namespace obtra::cli
