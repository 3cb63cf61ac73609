#include <fmt/format.h>

#include <cerrno>
#include <cmath>
#include <cstdlib>

#include "cli/common.hh"
#include "dev/analysis.hh"
#include "dev/served.hh"
#include "spice/hash.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {
struct PredictDeviceArgs {
  std::string device = "nfet_01v8", corner = "tt", dir = "out/devices";
  // Numbers are read here, not by CLI11, so that NaN, inf and trailing text get one line each.
  std::string w, l, vgs, vds, vsb = "0", temp;
  bool lut = false;
};

// The kit's 1.8 V devices and the sweeps: no terminal voltage past 1.8 V (the last digit of a
// typed 1.8 may round), no temperature outside -40..125 C.
constexpr double kPredictMaxVolts = 1.8 + 1e-9;
constexpr double kPredictTempLo = -40, kPredictTempHi = 125;

double predictNumber(const std::string& text, const char* option) {
  const char* s = text.c_str();
  char* end = nullptr;
  errno = 0;
  double v = std::strtod(s, &end);
  if (text.empty() || end == s || *end != '\0')
    throw Error(fmt::format("{} '{}': not a number", option, text));
  if (!std::isfinite(v) || errno == ERANGE)
    throw Error(fmt::format("{} '{}': not a finite number", option, text));
  return v;
}

// Signs. nfet: Vgs = Vg - Vs, Vds = Vd - Vs, Vsb = Vs - Vb, all >= 0 in the swept domain (body at or
// below the source). pfet, source at the top: Vgs = Vg - Vs <= 0 and Vds = Vd - Vs <= 0 in
// conduction, Vsb = Vs - Vb <= 0 with the body (n-well) at or above the source (the junction
// reverse-biased); or the same as magnitudes Vsg, Vsd, Vbs >= 0. A pfet's three values are read as
// magnitudes when none is negative and as signed values when none is positive; zeros fit both.
struct PredictMagnitudes {
  double vgs, vds, vsb;
  std::string note;  // which reading was assumed (pfet)
};
PredictMagnitudes predictMagnitudes(bool pmos, double vgs, double vds, double vsb) {
  auto list = [&]() { return fmt::format("Vgs {:g}, Vds {:g}, Vsb {:g} V", vgs, vds, vsb); };
  bool neg = vgs < 0 || vds < 0 || vsb < 0, pos = vgs > 0 || vds > 0 || vsb > 0;
  if (!pmos) {
    if (neg)
      throw Error(fmt::format("nfet voltages are >= 0 (Vgs = Vg - Vs, Vds = Vd - Vs, Vsb = Vs - Vb with the body at or "
                              "below the source); given {}",
                              list()));
    return {vgs, vds, vsb, ""};
  }
  if (neg && pos)
    throw Error(fmt::format("pfet voltages mix signs ({}): give all three as magnitudes (Vsg, Vsd, Vbs >= 0) or all "
                            "signed (Vgs, Vds <= 0, Vsb = Vs - Vb <= 0)",
                            list()));
  if (neg)
    return {std::fabs(vgs), std::fabs(vds), std::fabs(vsb),
            "pfet voltages read as signed values (Vgs = Vg - Vs, Vds = Vd - Vs, Vsb = Vs - Vb, all <= 0)"};
  return {vgs, vds, vsb, "pfet voltages read as magnitudes (Vsg, Vsd, Vbs)"};
}

// A model file as the served-domain file names it, checked against the hash it was served with.
std::string predictServedModelText(const std::string& dir, const ServedModel& m, const std::string& served_path,
                            const std::string& rerun) {
  std::string path = dir + "/" + m.file;
  if (!fileExists(path))
    throw Error(fmt::format("no {} file at {} though {} serves it: re-run '{}'", m.name, path, served_path, rerun));
  std::string text = readFile(path);
  if (hash64Hex(text) != m.file_hash)
    throw Error(fmt::format("{} is not the file {} was written for (its hash differs): re-run '{}'", path, served_path,
                            rerun));
  return text;
}

std::string predictRefusedText(const ServedModel& m, const std::string& dir) {
  return fmt::format("the {} is not served: {}{}", m.name, m.why,
                     m.note.empty() ? std::string() : fmt::format(" ({}/{})", dir, m.note));
}
}  // namespace

void setupPredict(CLI::App& app, GlobalOptions&) {
  auto* cmd = app.add_subcommand("predict", "evaluate a fitted model at a point you name");
  cmd->require_subcommand(1);
  auto a = std::make_shared<PredictDeviceArgs>();
  auto* dev = cmd->add_subcommand("device", "channel current of a FET from its fit (or --lut table), inside the served domain");
  dev->add_option("--device", a->device, "nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt")->capture_default_str();
  dev->add_option("--w", a->w, "width, um (default: the twin cells' width for this polarity)");
  dev->add_option("--l", a->l, "length, um (default: 0.15, or the smallest legal L)");
  dev->add_option("--corner", a->corner)->capture_default_str();
  dev->add_option("--vgs", a->vgs, "V; a pfet's as magnitude (Vsg) or signed (Vgs <= 0), the same reading for all three")
      ->required();
  dev->add_option("--vds", a->vds, "V; a pfet's as magnitude (Vsd) or signed (Vds <= 0)")->required();
  dev->add_option("--vsb", a->vsb, "V, Vs - Vb; a pfet's as magnitude (Vbs) or signed (Vsb <= 0)")->capture_default_str();
  dev->add_option("--temp", a->temp, "C, -40..125")->required();
  dev->add_flag("--lut", a->lut, "the look-up table's interpolated value instead of the fit (the model to use in moderate inversion)");
  dev->add_option("--dir", a->dir, "where obtra devices wrote fits, LUTs and served-domain files")->capture_default_str();
  dev->callback([a]() {
    // Bad input first, each with one line: numbers, ranges, signs.
    const double t = predictNumber(a->temp, "--temp");
    const double vgs_in = predictNumber(a->vgs, "--vgs"), vds_in = predictNumber(a->vds, "--vds"),
                 vsb_in = predictNumber(a->vsb, "--vsb");
    const char* models[] = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt"};
    bool known = false;
    for (auto* m : models) known |= a->device == m;
    if (!known) throw Error("unknown device " + a->device + " (nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt)");
    if (a->corner != "tt" && a->corner != "ss" && a->corner != "ff" && a->corner != "sf" && a->corner != "fs")
      throw Error("unknown corner " + a->corner + " (tt ss ff sf fs)");
    if (t < kPredictTempLo || t > kPredictTempHi)
      throw Error(fmt::format("--temp {:g} C is outside -40..125 C, the range the devices are swept and fitted over", t));
    for (auto [v, name] : {std::pair{vgs_in, "--vgs"}, std::pair{vds_in, "--vds"}, std::pair{vsb_in, "--vsb"}})
      if (std::fabs(v) > kPredictMaxVolts)
        throw Error(fmt::format("{} {:g} V: past 1.8 V, the kit's 1.8 V devices and the swept range", name, v));
    DeviceSpec want{a->device, 0, 0, ""};
    PredictMagnitudes mag = predictMagnitudes(want.pmos(), vgs_in, vds_in, vsb_in);
    const double vgs = mag.vgs, vds = mag.vds, vsb = mag.vsb;
    if (!a->w.empty()) want.w_um = predictNumber(a->w, "--w");
    if (!a->l.empty()) want.l_um = predictNumber(a->l, "--l");
    if ((!a->w.empty() && !(want.w_um > 0)) || (!a->l.empty() && !(want.l_um > 0)))
      throw Error(fmt::format("--w and --l are widths and lengths in um, > 0 (given W {} L {})", a->w.empty() ? "-" : a->w,
                              a->l.empty() ? "-" : a->l));

    // Unnamed W or L: the twin cells' size of that device (the first L in the kit netlists).
    if (a->w.empty() || a->l.empty()) {
      bool found = false;
      for (auto& d : twinDevices(Pdk::fromEnv()))
        if (d.model == a->device && (!a->l.empty() ? std::fabs(d.l_um - want.l_um) < 1e-9 : true) && !found) {
          if (a->w.empty()) want.w_um = d.w_um;
          if (a->l.empty()) want.l_um = d.l_um;
          found = true;
        }
      if (!found) throw Error(fmt::format("no twin-cell size of {} with L {}: name --w and --l", a->device, a->l));
    }

    // The served-domain file: what may be evaluated, and where.
    const std::string rerun = fmt::format("obtra devices --devices {} --corner {}", a->device, a->corner);
    const std::string served_path = servedPath(a->dir, want, a->corner);
    if (!fileExists(served_path))
      throw Error(fmt::format("no served-domain file at {}: '{}' writes it beside the fit and the LUT", served_path, rerun));
    ServedDomain sd = ServedDomain::fromJson(readFile(served_path), served_path);
    if (sd.spec.model != want.model || std::fabs(sd.spec.w_um - want.w_um) > 1e-9 ||
        std::fabs(sd.spec.l_um - want.l_um) > 1e-9 || sd.corner != a->corner)
      throw Error(fmt::format("malformed served-domain file {}: it is for {} at {}, not {} at {}", served_path,
                              sd.spec.key(), sd.corner, want.key(), a->corner));

    std::vector<std::string> notes;
    if (!mag.note.empty()) notes.push_back(mag.note);
    const std::string here = fmt::format("{:g} C, |Vgs| {:g}, |Vds| {:g}, |Vsb| {:g} V", t, vgs, vds, vsb);
    auto finish = [&](double i, const std::string& source) {
      if (!std::isfinite(i)) throw Error(fmt::format("the {} gives a value that is not a finite number at {}", source, here));
      std::fflush(stdout);
      for (auto& n : notes) fmt::print(stderr, "{}\n", n);
      fmt::print(stderr, "source: {}; current: channel current at the source, positive in normal conduction\n", source);
      fmt::print("{:.6e}\n", i);
    };

    // The region (from the fit, when one is served), for the laws and as a note for the LUT.
    const std::string fit_path = a->dir + "/" + want.key() + "_" + a->corner + ".fit.json";
    const ServedModel* law_ref = sd.sub.served ? &sd.sub : sd.strong.served ? &sd.strong : nullptr;

    if (a->lut) {
      const ServedModel& m = sd.lut;
      if (!m.served) throw Error(predictRefusedText(m, a->dir));
      if (std::string why = m.outside(t, vgs, vds, vsb); !why.empty()) throw Error(why);
      std::string path = a->dir + "/" + m.file;
      DeviceLut lut = DeviceLut::parse(predictServedModelText(a->dir, m, served_path, rerun), path);
      double i = lut.current(t, vgs, vds, vsb);
      if (!std::isfinite(i)) throw Error(fmt::format("the LUT {} gives a value that is not a finite number at {}", path, here));
      double floor = m.servedFloor(t);
      if (!(std::fabs(i) > floor))
        throw Error(fmt::format("below the LUT's served floor: |I| {:.3g} A <= {:.3g} A at {:g} C (its held-out replay "
                                "measured it only above; {})",
                                std::fabs(i), floor, t, m.region));
      if (law_ref) {
        DeviceFit f = DeviceFit::fromJson(predictServedModelText(a->dir, *law_ref, served_path, rerun), fit_path);
        notes.push_back("region: " + regionName(f.region(t, vgs, vds, vsb)));
      }
      finish(i, "LUT " + path);
      return;
    }

    if (!law_ref)
      throw Error(fmt::format("neither law of {} at {} is served ({}; {}){}", want.key(), a->corner,
                              predictRefusedText(sd.sub, a->dir), predictRefusedText(sd.strong, a->dir),
                              sd.lut.served ? "; the LUT is: add --lut" : ""));
    // The bias ranges first (the region is not computed outside every served law's ranges), then the
    // region, then the range of the law that holds there, temperature included.
    auto biasesInside = [&](const ServedModel& m) { return m.served && m.outside(m.temp_lo, vgs, vds, vsb).empty(); };
    if (!biasesInside(sd.sub) && !biasesInside(sd.strong)) throw Error(law_ref->outside(law_ref->temp_lo, vgs, vds, vsb));
    DeviceFit f = DeviceFit::fromJson(predictServedModelText(a->dir, *law_ref, served_path, rerun), fit_path);
    auto r = f.region(t, vgs, vds, vsb);
    const std::string lut_hint = sd.lut.served ? std::string("the LUT is the model there: add --lut")
                                               : "the LUT is not served either: " + sd.lut.why;
    if (r == DeviceFit::Region::moderate)
      throw Error(fmt::format("moderate inversion at {} (subthreshold up to |Vgs| {:.3f} V, strong inversion from {:.3f} V): "
                              "neither law is served there; {}",
                              here, f.subTop(t, vds, vsb), f.strongBottom(t, vds, vsb), lut_hint));
    if (r == DeviceFit::Region::below_floor)
      throw Error(fmt::format("below the subthreshold law's floor at {}: |I| < {:.3g} A, where the source junction and "
                              "gmin carry a third or more of the source current; nothing is served there",
                              here, f.domains.floor_bound_a));
    const ServedModel& m = r == DeviceFit::Region::strong ? sd.strong : sd.sub;
    if (!m.served) throw Error(fmt::format("{} at {}: {}", regionName(r), here, predictRefusedText(m, a->dir)));
    if (std::string why = m.outside(t, vgs, vds, vsb); !why.empty()) throw Error(why);
    notes.push_back(fmt::format("region: {}. Domains at {:g} C, |Vds| {:g} V, |Vsb| {:g} V: subthreshold |Vgs| <= {:.3f} V "
                                "and |I| >= {:.3g} A; strong inversion |Vgs| >= {:.3f} V; moderate inversion between (the LUT)",
                                regionName(r), t, vds, vsb, f.subTop(t, vds, vsb), f.domains.floor_bound_a,
                                f.strongBottom(t, vds, vsb)));
    double i = r == DeviceFit::Region::strong ? f.strong.current(t, vgs, vds, vsb) : f.sub.current(t, vgs, vds, vsb);
    finish(i, fmt::format("{} ({})", fit_path, m.name));
  });

  setupPredictRing(cmd);
}

}  // namespace obtra::cli
