#include <fmt/format.h>

#include "cli/common.hh"
#include "kit/twins.hh"
#include "util/fs.hh"

namespace obtra::cli {

void setupCells(CLI::App& app, GlobalOptions&) {
  auto* cmd = app.add_subcommand("cells", "list cells read from the kit netlists");
  auto twins = std::make_shared<bool>(false);
  cmd->add_flag("--twins", *twins, "the seven hd/hdll twin cells: presence, pins, devices");
  cmd->callback([twins]() {
    Pdk pdk = Pdk::fromEnv();
    int missing = 0;
    for (auto& cell : twinCells()) {
      TwinInfo t = lookupTwin(pdk, cell);
      fmt::print("{}\n", cell);
      for (auto [lib, present, net] : {std::tuple{CellLib::hd, t.in_hd, &t.hd}, std::tuple{CellLib::hdll, t.in_hdll, &t.hdll}}) {
        if (!present) {
          fmt::print("  {:<5} MISSING from {}\n", shortName(lib), pdk.cellNetlist(lib));
          ++missing;
          continue;
        }
        std::string pins;
        for (auto& p : net->pins) pins += (pins.empty() ? "" : " ") + p;
        fmt::print("  {:<5} pins {}\n        {}\n", shortName(lib), pins, deviceSummary(*net));
      }
    }
    if (missing) throw obtra::Error(fmt::format("{} twin netlists missing", missing));
  });
}

}  // namespace obtra::cli
