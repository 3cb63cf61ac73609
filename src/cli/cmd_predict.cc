#include <fmt/format.h>

#include <cmath>

#include "cli/common.hh"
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

  setupPredictRing(cmd);
}

}  // namespace obtra::cli
