#include <fmt/format.h>

#include "cli/common.hh"

namespace obtra::cli {

// One line of a job list: the batch's deck run by ngspice, its points stored in the cache.
void setupRunBatch(CLI::App& app, GlobalOptions& g) {
  auto file = std::make_shared<std::string>();
  auto* cmd = app.add_subcommand("run-batch", "run one batch of a job list (--job-list) into the cache");
  cmd->add_option("file", *file, "the batch file a job-list line names")->required();
  cmd->callback([file, &g]() {
    RunnerOptions o = runnerOptions(g);
    o.job_list.clear();
    Runner runner(o);
    int failed = runner.runBatchFile(*file);
    if (!g.quiet)
      fmt::print(stderr, "{}: {} points stored in the cache, {} of them failures (the planning command reports them)\n",
                 *file, runner.stats().points_simulated, failed);
  });
}

}  // namespace obtra::cli
