#include <fmt/format.h>

#include "charz/step_study.hh"
#include "cli/common.hh"
#include "report/ship.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct StepsArgs {
  LibraryArgs lib;
  std::string report, runs;
};

}  // namespace

void setupSteps(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<StepsArgs>();
  auto* cmd = app.add_subcommand(
      "steps", "step study: every point of a characterisation's final grids again at half its maximum step and at "
               "a tenth of reltol; the change per table kind, gated (step_converged)");
  a->lib.addTo(cmd);
  cmd->add_option("--runs", a->runs, "step_half, reltol_tenth (comma-separated; default both)");
  cmd->add_option("--report", a->report, "markdown report (default out/reports/steps_<library>.md)");
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    LibraryRequest req = a->lib.request();
    StepStudy st = runStepStudy(runner, pdk, req, splitList(a->runs));
    auto gated = stepGates(st, a->lib.instancePrefix() + "/" + a->lib.cells, fmt::format("{} {}", shortName(req.lib), a->lib.cells));
    std::string md = "# Step study: " + st.library_name + "\n\n" + stepStudyMarkdown(st, gated);
    std::string out = a->report.empty() ? fmt::format("out/reports/steps_{}.md", st.library_name) : a->report;
    writeFileAtomic(out, md);
    printRunnerStats(runner);
    fmt::print("{}report {}\n", md, out);
    finishGated("steps", gated);
  });
}

}  // namespace obtra::cli
