#include <fmt/format.h>

#include <cmath>

#include "charz/ring.hh"
#include "cli/common.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {
struct PredictRingArgs {
  std::string lib = "hd", cell = "inv_1", netlist = "lod", corner = "tt", dir = "out/rings";
  double vdd = 1.8, temp_c = 25;
  int stages = 20;
  bool leak = false, stages_given = false;
};

}  // namespace

void setupPredictRing(CLI::App* cmd) {
  auto r = std::make_shared<PredictRingArgs>();
  auto* ring = cmd->add_subcommand("ring", "frequency of an enable-NAND ring from its calibrated model, Hz");
  ring->add_option("--lib", r->lib)->capture_default_str();
  ring->add_option("--cell", r->cell)->capture_default_str();
  ring->add_option("--vdd", r->vdd, "V")->required();
  ring->add_option("--temp", r->temp_c, "C")->required();
  ring->add_option("--stages", r->stages, "stages after the enable gate (N_leak ring: delay stages, default 5)")
      ->capture_default_str()
      ->each([r](const std::string&) { r->stages_given = true; });
  ring->add_option("--netlist", r->netlist)->capture_default_str();
  ring->add_option("--corner", r->corner)->capture_default_str();
  ring->add_flag("--leak", r->leak, "the N_leak leakage ring");
  ring->add_option("--dir", r->dir, "where obtra rings wrote its models")->capture_default_str();
  ring->callback([r]() {
    if (r->leak) {
      // The leakage ring: --stages counts its delay stages (default 5, as obtra rings builds it).
      LeakRingSpec ls;
      ls.corner = r->corner;
      int want = r->stages_given ? r->stages : ls.stages;
      std::string path;
      for (int n : {want, ls.stages}) {
        ls.stages = n;
        if (fileExists(leakModelPath(r->dir, ls))) {
          path = leakModelPath(r->dir, ls);
          break;
        }
      }
      if (path.empty())
        throw Error(fmt::format("no N_leak ring model in {} for corner {}: run 'obtra rings --kind leak --corner {}' first",
                                r->dir, r->corner, r->corner));
      LeakRingModel m = LeakRingModel::fromJson(readFile(path), path);
      double f = m.frequency(r->vdd, r->temp_c) * m.spec.stages / want;
      fmt::print("model {} (N_leak, calibrated with {} stages)\n{:.6e}\n", path, m.spec.stages, f);
      return;
    }
    RingSpec spec;
    spec.lib = parseCellLib(r->lib);
    spec.cell = r->cell;
    spec.variant = parseVariant(r->netlist);
    spec.corner = r->corner;
    // The model is calibrated per stage count; another count scales f with 1/(stages + 1).
    std::string path;
    for (int n : {r->stages, 20}) {
      spec.stages = n;
      if (fileExists(ringModelPath(r->dir, spec))) {
        path = ringModelPath(r->dir, spec);
        break;
      }
    }
    if (path.empty())
      throw Error(fmt::format("no ring model for {} {} at {}: run 'obtra rings --libs {} --cells {}' first", r->lib,
                              r->cell, r->dir, r->lib, r->cell));
    RingModel m = RingModel::fromJson(readFile(path), path);
    double f = m.frequency(r->vdd, r->temp_c) * m.spec.loopStages() / (r->stages + 1);
    fmt::print("model {} (calibrated with {} stages)\n{:.6e}\n", path, m.spec.stages, f);
  });
}

}  // namespace obtra::cli
