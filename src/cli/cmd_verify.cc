#include <fmt/format.h>

#include <cstring>
#include <filesystem>
#include <limits>

#include "cli/common.hh"
#include "kit/netlist.hh"
#include "liberty/verify.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct VerifyArgs {
  std::string file, netlist = "lod", cells, report, corner;
  int points = 6;
  unsigned seed = 2026;
  double temp_c = std::numeric_limits<double>::quiet_NaN(), vdd = std::numeric_limits<double>::quiet_NaN();
};

// out/reports/verify_<stem>.md: the file's name without .lib (and .gz).
std::string defaultReport(const std::string& file) {
  std::string stem = std::filesystem::path(file).filename().string();
  for (const char* ext : {".gz", ".lib"})
    if (stem.size() > std::strlen(ext) && stem.compare(stem.size() - std::strlen(ext), std::string::npos, ext) == 0)
      stem.resize(stem.size() - std::strlen(ext));
  return "out/reports/verify_" + stem + ".md";
}

}  // namespace

void setupVerify(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<VerifyArgs>();
  auto* cmd = app.add_subcommand(
      "verify",
      "check any Liberty file against direct ngspice runs of the kit netlists at the file's own corner, temperature "
      "and supply: every table at off-grid points and at each index point, pin capacitance, leakage, and its pins, "
      "arcs and states against the kit cell's; worst and median per cell and kind, non-zero exit on a miss");
  cmd->add_option("file", a->file, "the Liberty file (.lib or .lib.gz)")->required();
  cmd->add_option("--netlist", a->netlist, "the netlists the direct runs simulate: plain | lod | junction | extracted")
      ->capture_default_str();
  cmd->add_option("--points", a->points, "off-grid (slew, load) points per arc")->capture_default_str();
  cmd->add_option("--seed", a->seed, "random seed of the off-grid points")->capture_default_str();
  cmd->add_option("--cells", a->cells, "comma-separated short names (inv_1,nand2_1); default every cell in the file");
  cmd->add_option("--report", a->report, "markdown report (default out/reports/verify_<file stem>.md)");
  cmd->add_option("--corner", a->corner,
                  "process corner, only for a file that states none (in its library or operating_conditions name); "
                  "one that states another is an error");
  cmd->add_option("--temp", a->temp_c, "temperature, C, only for a file without nom_temperature (likewise)");
  cmd->add_option("--vdd", a->vdd, "supply, V, only for a file without nom_voltage (likewise)");
  cmd->callback([a, &g]() {
    VerifyOptions o;
    o.variant = parseVariant(a->netlist);
    o.points = a->points;
    o.seed = a->seed;
    o.cells = splitList(a->cells);
    o.corner = a->corner;
    o.temp_c = a->temp_c;
    o.vdd = a->vdd;
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    VerifyResult v = verifyLiberty(runner, pdk, a->file, o);
    printRunnerStats(runner);
    std::string report = a->report.empty() ? defaultReport(a->file) : a->report;
    std::string md = v.markdown();
    writeFileAtomic(report, md);
    fmt::print("{}\nreport {}\n", md, report);
    finishGated("verify", v.results);
  });
}

}  // namespace obtra::cli
