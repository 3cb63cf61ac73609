#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cli/common.hh"
#include "report/gate.hh"
#include "util/fs.hh"

int main(int argc, char** argv) {
  CLI::App app{"obtra: sky130 device, ring and cell characterisation with ngspice"};
  app.require_subcommand(1);
  obtra::cli::GlobalOptions g;
  // No release while a figure is not yet met: the version says which this build is.
  app.set_version_flag("--version", [] {
    try {
      size_t n = obtra::loadNotYetMet(obtra::notYetMetPath()).size();
      if (n == 0) return std::string("obtra " OBTRA_VERSION " release");
      return fmt::format("obtra " OBTRA_VERSION " development: {} rows not yet met, figures missed and items not built ({}); no release while the "
                         "list holds a row", n, obtra::notYetMetPath());
    } catch (const obtra::Error& e) {
      return fmt::format("obtra " OBTRA_VERSION " development: {}", e.what());
    }
  });
  obtra::cli::addGlobalOptions(app, g);
  obtra::cli::setupCells(app, g);
  obtra::cli::setupLiberty(app, g);
  obtra::cli::setupVerify(app, g);
  obtra::cli::setupCheck(app, g);
  obtra::cli::setupDevices(app, g);
  obtra::cli::setupPredict(app, g);
  obtra::cli::setupCompare(app, g);
  obtra::cli::setupPaths(app, g);
  obtra::cli::setupScaling(app, g);
  obtra::cli::setupTvCheck(app, g);
  obtra::cli::setupHeldOut(app, g);
  obtra::cli::setupSteps(app, g);
  obtra::cli::setupRings(app, g);
  obtra::cli::setupTsense(app, g);
  obtra::cli::setupRunBatch(app, g);
  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& e) {
    return app.exit(e);
  } catch (const obtra::JobListWritten& e) {
    // Not a failure: the work is written out for other machines; the same command runs on later.
    fmt::print(stderr, "obtra: {}\n", e.what());
    return 3;
  } catch (const obtra::Error& e) {
    fmt::print(stderr, "obtra: error: {}\n", e.what());
    return 1;
  } catch (const std::exception& e) {
    fmt::print(stderr, "obtra: error: {}\n", e.what());
    return 1;
  }
  return 0;
}
