#pragma once
#include <CLI/CLI.hpp>

#include <string>

#include "spice/runner.hh"

namespace obtra::cli {

// Options every simulating subcommand shares.
struct GlobalOptions {
  int jobs = 0;
  bool no_cache = false;
  std::string cache_dir;
  bool quiet = false;
  bool keep_decks = false;
};

void addGlobalOptions(CLI::App& app, GlobalOptions& g);
RunnerOptions runnerOptions(const GlobalOptions& g);
void printRunnerStats(const Runner& r);  // on stderr: runs, points, hits

void setupCells(CLI::App& app, GlobalOptions& g);
void setupLiberty(CLI::App& app, GlobalOptions& g);
void setupCheck(CLI::App& app, GlobalOptions& g);
void setupDevices(CLI::App& app, GlobalOptions& g);
void setupPredict(CLI::App& app, GlobalOptions& g);
void setupCompare(CLI::App& app, GlobalOptions& g);
void setupPaths(CLI::App& app, GlobalOptions& g);
void setupScaling(CLI::App& app, GlobalOptions& g);

}  // namespace obtra::cli
