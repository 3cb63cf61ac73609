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
  int stages = 0;  // 0: the model's own count (20 for the cell rings, 5 for the N_leak ring)
  bool leak = false;
};

// A model answers only inside the (T, V) box its held-out runs judged and at the stage count it
// was calibrated and held out with: f = 1/(2 N d) scaled to another N was never held out.
void requireInside(const ServedBox& d, double vdd, double temp_c, int stages, const std::string& what,
                   const std::string& path) {
  if (stages && stages != d.stages)
    throw Error(fmt::format("{} is served at {} stages only (calibrated and held out there; {}), not {}", what,
                            d.stages, path, stages));
  if (!d.contains(temp_c, vdd))
    throw Error(fmt::format("{} is served in {} only (its held-out runs span and passed there; {}): {:g} C, {:g} V is "
                            "outside",
                            what, d.text(), path, temp_c, vdd));
}

// Another stage count than the default, with no model of its own while the default one exists:
// the model answers at its own count only.
void requireOwnCount(const std::string& default_path, int stages, const std::string& what) {
  if (stages && fileExists(default_path))
    throw Error(fmt::format("no {}: a model is served at the stage count it was calibrated and held out with only, and "
                            "{} holds another count",
                            what, default_path));
}

void printFrequency(double f, const std::string& what) {
  if (!std::isfinite(f) || f <= 0) throw Error(fmt::format("{} gives no finite frequency here ({})", what, f));
  fmt::print("{:.6e}\n", f);
}
}  // namespace

void setupPredictRing(CLI::App* cmd) {
  auto r = std::make_shared<PredictRingArgs>();
  auto* ring = cmd->add_subcommand("ring", "frequency of an enable-NAND ring from its calibrated model, Hz");
  ring->add_option("--lib", r->lib)->capture_default_str();
  ring->add_option("--cell", r->cell)->capture_default_str();
  ring->add_option("--vdd", r->vdd, "V")->required();
  ring->add_option("--temp", r->temp_c, "C")->required();
  ring->add_option("--stages", r->stages,
                   "stages after the enable gate (the N_leak ring: delay stages); a model answers at its own count "
                   "only (default: that count)");
  ring->add_option("--netlist", r->netlist)->capture_default_str();
  ring->add_option("--corner", r->corner)->capture_default_str();
  ring->add_flag("--leak", r->leak, "the N_leak leakage ring");
  ring->add_option("--dir", r->dir, "where obtra rings wrote its models")->capture_default_str();
  ring->callback([r]() {
    if (!std::isfinite(r->vdd) || r->vdd <= 0) throw Error(fmt::format("--vdd {} is not a supply in volts", r->vdd));
    if (!std::isfinite(r->temp_c)) throw Error(fmt::format("--temp {} is not a temperature in C", r->temp_c));
    if (r->stages < 0) throw Error(fmt::format("--stages {} is not a stage count", r->stages));
    if (r->leak) {
      LeakRingSpec ls;
      ls.corner = r->corner;
      if (r->stages) ls.stages = r->stages;
      const std::string path = leakModelPath(r->dir, ls);
      const std::string what = fmt::format("N_leak ring model ({}, {} stages)", r->corner, ls.stages);
      if (!fileExists(path)) {
        requireOwnCount(leakModelPath(r->dir, LeakRingSpec{LeakConfig::n_leak, r->corner}), r->stages, what);
        refuseAbsentModel(path, what, "obtra rings --kind leak --corner " + r->corner);
      }
      LeakRingModel m = LeakRingModel::fromJson(readFile(path), path);
      requireInside(m.domain, r->vdd, r->temp_c, r->stages, what, path);
      fmt::print(stderr, "model {} (N_leak, served in {})\n", path, m.domain.text());
      printFrequency(m.frequency(r->vdd, r->temp_c), what);
      return;
    }
    RingSpec spec;
    spec.lib = parseCellLib(r->lib);
    spec.cell = r->cell;
    spec.variant = parseVariant(r->netlist);
    spec.corner = r->corner;
    if (r->stages) spec.stages = r->stages;
    const std::string path = ringModelPath(r->dir, spec);
    const std::string what = fmt::format("ring model {} {} ({}, {}, {} stages)", r->lib, r->cell, r->netlist, r->corner,
                                         spec.stages);
    if (!fileExists(path)) {
      RingSpec own = spec;
      own.stages = RingSpec{}.stages;
      requireOwnCount(ringModelPath(r->dir, own), r->stages, what);
      refuseAbsentModel(path, what, fmt::format("obtra rings --libs {} --cells {} --netlist {} --corner {}", r->lib, r->cell,
                                                r->netlist, r->corner));
    }
    RingModel m = RingModel::fromJson(readFile(path), path);
    requireInside(m.domain, r->vdd, r->temp_c, r->stages, what, path);
    fmt::print(stderr, "model {} (served in {})\n", path, m.domain.text());
    // What the frequency is made of: the constants and the stage's drive currents at this point.
    const auto& c = m.cur;
    fmt::print(stderr,
               "constants: Kn = {:.4f} fF, Kp = {:.4f} fF (calibrated at {:g} C {:g} V and {:g} C {:g} V), N = {}\n"
               "currents at {:g} C, {:g} V: In_eff = {:.4e} A (n_full {:.4e}, n_low {:.4e}), Ip_eff = {:.4e} A (p_full {:.4e}, "
               "p_low {:.4e}); stage delay d = V (Kn/In_eff + Kp/Ip_eff) = {:.4f} ps\n",
               m.k_n_f * 1e15, m.k_p_f * 1e15, m.cal1.first, m.cal1.second, m.cal2.first, m.cal2.second,
               m.spec.loopStages(), r->temp_c, r->vdd, c.ieffN(r->vdd, r->temp_c), c.current(0, r->vdd, r->temp_c),
               c.current(1, r->vdd, r->temp_c), c.ieffP(r->vdd, r->temp_c), c.current(2, r->vdd, r->temp_c),
               c.current(3, r->vdd, r->temp_c), m.delay(r->vdd, r->temp_c) * 1e12);
    printFrequency(m.frequency(r->vdd, r->temp_c), what);
  });
}

}  // namespace obtra::cli
