#include <fmt/format.h>

#include <cmath>

#include "cli/common.hh"
#include "charz/ring.hh"
#include "dev/analysis.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {
struct PredictDeviceArgs {
  std::string device = "nfet_01v8", corner = "tt", dir = "out/devices";
  double w_um = 0, l_um = 0, vgs = 0, vds = 0, vsb = 0, temp_c = 25;
  bool lut = false;
};
}  // namespace

struct PredictRingArgs {
  std::string lib = "hd", cell = "inv_1", netlist = "lod", corner = "tt", dir = "out/rings";
  double vdd = 1.8, temp_c = 25;
  int stages = 20;
  bool leak = false, stages_given = false;
};

void setupPredict(CLI::App& app, GlobalOptions&) {
  auto* cmd = app.add_subcommand("predict", "evaluate a fitted model at a point you name");
  cmd->require_subcommand(1);
  auto a = std::make_shared<PredictDeviceArgs>();
  auto* dev = cmd->add_subcommand("device", "channel current of a FET from its fit (or --lut table)");
  dev->add_option("--device", a->device, "nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt")->capture_default_str();
  dev->add_option("--w", a->w_um, "width, um (default: the twin cells' width for this polarity)");
  dev->add_option("--l", a->l_um, "length, um (default: 0.15, or the smallest legal L)");
  dev->add_option("--corner", a->corner)->capture_default_str();
  dev->add_option("--vgs", a->vgs, "V (magnitude for a pfet)")->required();
  dev->add_option("--vds", a->vds, "V (magnitude for a pfet)")->required();
  dev->add_option("--vsb", a->vsb, "V (magnitude for a pfet)")->capture_default_str();
  dev->add_option("--temp", a->temp_c, "C")->required();
  dev->add_flag("--lut", a->lut, "the look-up table's interpolated value instead of the fit (the model to use in moderate inversion)");
  dev->add_option("--dir", a->dir, "where obtra devices wrote fits and LUTs")->capture_default_str();
  dev->callback([a]() {
    // Unnamed W or L: the twin cells' size of that device (the first L in the kit netlists).
    DeviceSpec want{a->device, a->w_um, a->l_um, ""};
    if (a->w_um <= 0 || a->l_um <= 0) {
      bool found = false;
      for (auto& d : twinDevices(Pdk::fromEnv()))
        if (d.model == a->device && (a->l_um <= 0 || std::fabs(d.l_um - a->l_um) < 1e-9) && !found) {
          if (a->w_um <= 0) want.w_um = d.w_um;
          if (a->l_um <= 0) want.l_um = d.l_um;
          found = true;
        }
      if (!found) throw Error("unknown device " + a->device);
    }
    std::string base = fmt::format("{}/{}_{}", a->dir, want.key(), a->corner);
    std::string path = base + (a->lut ? ".lut" : ".fit.json");
    if (!fileExists(path))
      throw Error(fmt::format("no {} at {}: run 'obtra devices --devices {} --corner {}' first",
                              a->lut ? "LUT" : "fit", path, a->device, a->corner));
    // The region the point falls in, from the fit's domains (on stderr; the value is printed last).
    std::string fit_path = base + ".fit.json";
    const double t = a->temp_c, vgs = a->vgs, vds = a->vds, vsb = a->vsb;
    if (fileExists(fit_path)) {
      DeviceFit f = DeviceFit::fromJson(readFile(fit_path), fit_path);
      const DeviceDomains& dom = f.domains;
      auto r = f.region(t, vgs, vds, vsb);
      fmt::print(stderr,
                 "region: {}. Domains at {:g} C, Vds {:g} V, Vsb {:g} V: subthreshold Vgs <= {:.3f} V and |I| >= {:.3g} A; "
                 "strong inversion Vgs >= {:.3f} V; moderate inversion between (Vth {:.3f} V)\n",
                 regionName(r), t, vds, vsb, f.subTop(t, vds, vsb), dom.floor_bound_a, f.strongBottom(t, vds, vsb),
                 f.vthDomain(t, vds, vsb));
      if (vds < dom.vds_min - 1e-9 || vds > dom.vds_max + 1e-9 || vsb < -1e-9 || vsb > dom.vsb_max + 1e-9 || t < -40 ||
          t > 125)
        fmt::print(stderr, "warning: outside the fitted range (Vds {:g}..{:g} V, Vsb 0..{:g} V, -40..125 C): extrapolated\n",
                   dom.vds_min, dom.vds_max, dom.vsb_max);
      if (!a->lut) {
        if (r == DeviceFit::Region::moderate) {
          bool upper = vgs >= f.vthDomain(t, vds, vsb);
          fmt::print(stderr,
                     "warning: moderate inversion ({:.3f} V < Vgs < {:.3f} V): neither law holds here; the LUT (--lut) is "
                     "the model to use. Printing the {} law's value, outside its domain\n",
                     f.subTop(t, vds, vsb), f.strongBottom(t, vds, vsb), upper ? "alpha-power" : "subthreshold");
          fmt::print("{:.6e}\n", upper ? f.strong.current(t, vgs, vds, vsb) : f.sub.current(t, vgs, vds, vsb));
          return;
        }
        if (r == DeviceFit::Region::below_floor)
          fmt::print(stderr,
                     "warning: below the floor (|I| < {:.3g} A): the source junction and gmin carry a third or more of "
                     "the source current here; printing the subthreshold law's value (junction included), outside its domain\n",
                     dom.floor_bound_a);
        double i = r == DeviceFit::Region::strong ? f.strong.current(t, vgs, vds, vsb) : f.sub.current(t, vgs, vds, vsb);
        fmt::print(stderr, "source: {} ({})\n", fit_path,
                   r == DeviceFit::Region::strong ? "alpha-power law" : "subthreshold law");
        fmt::print("{:.6e}\n", i);
        return;
      }
    } else if (!a->lut) {
      throw Error(fmt::format("no fit at {}: run 'obtra devices --devices {} --corner {}' first", fit_path, a->device,
                              a->corner));
    }
    DeviceLut lut = DeviceLut::parse(readFile(path), path);
    fmt::print(stderr, "source: LUT {}\n", path);
    fmt::print("{:.6e}\n", lut.current(t, vgs, vds, vsb));
  });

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
