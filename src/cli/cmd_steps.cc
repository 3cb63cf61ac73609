#include <fmt/format.h>

#include "charz/step_study.hh"
#include "cli/common.hh"
#include "report/ship.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct StepsArgs {
  std::string lib = "hd", cells = "twins", netlist = "lod", corner = "tt", flavour = "shipped", grid = "fine";
  double temp = 25, vdd = 1.8;
  std::string report;
};

}  // namespace

void setupSteps(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<StepsArgs>();
  auto* cmd = app.add_subcommand(
      "steps", "step study: every point of a characterisation's final grids again at half its maximum step and at "
               "a tenth of reltol; the change per table kind, gated (step_converged)");
  cmd->add_option("--lib", a->lib, "hd or hdll")->capture_default_str();
  cmd->add_option("--cells", a->cells, "short names, or 'twins'")->capture_default_str();
  cmd->add_option("--netlist", a->netlist, "plain, lod, junction or extracted")->capture_default_str();
  cmd->add_option("--flavour", a->flavour, "shipped, svt or lvt")->capture_default_str();
  cmd->add_option("--corner", a->corner)->capture_default_str();
  cmd->add_option("--temp", a->temp, "C")->capture_default_str();
  cmd->add_option("--vdd", a->vdd, "V")->capture_default_str();
  cmd->add_option("--grid", a->grid, "fine (the default of liberty) or shipped")->capture_default_str();
  cmd->add_option("--report", a->report, "markdown report (default out/reports/steps_<library>.md)");
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    LibraryRequest req;
    req.lib = parseCellLib(a->lib);
    req.variant = parseVariant(a->netlist);
    req.flavour = parseFlavour(a->flavour);
    req.cond = Condition{a->corner, a->temp, a->vdd};
    req.cells = cellList(a->cells);
    req.grid = parseGrid(a->grid);
    StepStudy st = runStepStudy(runner, pdk, req);
    const std::string netlist_tag =
        variantName(req.variant) + (req.flavour == Flavour::shipped ? "" : "_" + flavourName(req.flavour));
    auto gated = stepGates(st,
                           fmt::format("{}/{}/{}/{}/{}", shortName(req.lib), netlist_tag,
                                       cornerName(a->corner, a->temp, a->vdd), gridName(req.grid), a->cells),
                           fmt::format("{} {}", shortName(req.lib), a->cells));
    std::string md = "# Step study: " + st.library_name + "\n\n" + stepStudyMarkdown(st, gated);
    std::string out = a->report.empty() ? fmt::format("out/reports/steps_{}.md", st.library_name) : a->report;
    writeFileAtomic(out, md);
    printRunnerStats(runner);
    fmt::print("{}report {}\n", md, out);
    finishGated("steps", gated);
  });
}

}  // namespace obtra::cli
