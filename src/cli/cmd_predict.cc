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
  dev->add_flag("--lut", a->lut, "the look-up table's interpolated value instead of the fit");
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
    double i;
    if (a->lut) {
      DeviceLut lut = DeviceLut::parse(readFile(path), path);
      i = lut.current(a->temp_c, a->vgs, a->vds, a->vsb);
      fmt::print("source: LUT {}\n", path);
    } else {
      DeviceFit f = DeviceFit::fromJson(readFile(path), path);
      auto r = isStrongInversion(f.sub, a->temp_c, a->vgs, a->vds, a->vsb) ? DeviceFit::Region::strong
                                                                           : DeviceFit::Region::subthreshold;
      i = f.modelCurrent(r, a->temp_c, a->vgs, a->vds, a->vsb);
      if (r == DeviceFit::Region::subthreshold && i >= kSubthresholdTop * f.sub.i0(toKelvin(a->temp_c)))
        fmt::print("region: moderate inversion (subthreshold law, outside its fitted region)\n");
      else
        fmt::print("region: {} ({})\n", regionName(r), r == DeviceFit::Region::strong ? "alpha-power law" : "subthreshold law");
    }
    fmt::print("{:.6e}\n", i);
  });
}

}  // namespace obtra::cli
