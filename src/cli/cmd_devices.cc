#include <fmt/format.h>

#include <atomic>
#include <chrono>
#include <exception>
#include <thread>
#include <cmath>
#include <sstream>

#include "cli/common.hh"
#include "dev/analysis.hh"
#include "dev/served.hh"
#include "report/gate.hh"
#include "report/plot.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct DevicesArgs {
  std::string devices, corner = "tt", temps, out_dir = "out/devices", report = "out/reports/devices.md";
  int held_out = 40;
  double vgs_step = 0, vds_step = 0;
};

std::string sci(double v) { return std::isfinite(v) ? fmt::format("{:.3g}", v) : std::string("-"); }
std::string volts(double v) { return std::isfinite(v) && v < 1e3 ? fmt::format("{:.3f}", v) : std::string("> 1000"); }
std::string pct2(double rel) { return std::isfinite(rel) ? fmt::format("{:.2f} %", rel * 100) : std::string("-"); }

// Vgs sweep at the largest Vds for each temperature: what the floor plot draws (channel, drain and
// body current at Vsb = 0), with the source current at the largest Vsb, where the source junction
// carries the floor, and the law's floor bound beside them.
std::string floorCsv(const DeviceData& d, const DeviceFit& f) {
  std::string s = "temp_c,vgs,i_channel_a,i_drain_a,i_body_a,i_channel_vsb_max_a,source_floor_a,floor_bound_a\n";
  const auto& g = d.grid;
  for (size_t it = 0; it < g.temps_c.size(); ++it)
    for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
      size_t i = d.index(it, 0, g.vds.size() - 1, ig), j = d.index(it, g.vsb.size() - 1, g.vds.size() - 1, ig);
      s += fmt::format("{:g},{:g},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e}\n", g.temps_c[it], g.vgs[ig], d.i_channel[i],
                       d.i_drain[i], d.i_body[i], d.i_channel[j], f.sub.junction(g.temps_c[it], g.vsb.back()),
                       f.domains.floor_bound_a);
    }
  return s;
}

// One row per device and model: served or not, the domain, what is left out, the held-out worst.
std::string servedTable(const std::vector<ServedDomain>& served) {
  std::string s =
      "| device | model | served | T (C) | region / floor | held-out worst | median | worst at | left out |\n"
      "|---|---|---|---|---|---|---|---|---|\n";
  auto esc = [](std::string x) {  // '|' inside a markdown cell
    for (size_t at = 0; (at = x.find('|', at)) != std::string::npos; at += 2) x.insert(at, "\\");
    return x;
  };
  for (auto& d : served)
    for (const ServedModel* m : {&d.sub, &d.strong, &d.lut}) {
      const ServedFigure* w = nullptr;
      for (auto& f : m->gates)
        if (!w || !(std::fabs(f.worst) <= std::fabs(w->worst))) w = &f;
      std::string dom = !m->served ? "-"
                        : m->name == kLutName
                            ? fmt::format("|I| > max({:g} x drain floor, {:.3g} A{})", m->floor_factor, m->floor_bound_a,
                                          m->raised_floor_a > 0 ? fmt::format(", raised {:.3g} A", m->raised_floor_a) : "")
                        : m->name == kSubLawName ? fmt::format("Vth - {:g} n vT, |I| >= {:.3g} A", m->sub_margin_nvt, m->floor_bound_a)
                                                 : fmt::format("Vth + {:.2f} V", m->strong_delta_v);
      s += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", d.spec.key(), m->name,
                       m->served ? (m->why.empty() ? "yes" : "in part") : "no",
                       m->served ? fmt::format("{:g}..{:g}", m->temp_lo, m->temp_hi) : "-", esc(dom),
                       w ? pct(w->worst) : "-", w ? pct2(w->median) : "-", w ? esc(w->where) : "-",
                       m->why.empty() ? "-" : esc(m->why));
    }
  return s;
}

const ReplayRow* findRow(const std::vector<ReplayRow>& rows, const std::string& what) {
  for (auto& r : rows)
    if (r.what == what) return &r;
  return nullptr;
}

std::string replayTable(const ReplayResult& rp) {
  std::string s = "| model | region | points | median | worst | worst at |\n|---|---|---|---|---|---|\n";
  auto add = [&](const std::vector<ReplayRow>& rows, const std::string& suffix) {
    for (auto& r : rows)
      s += fmt::format("| {}{} | {} | {} | {} | {} | {} |\n", r.what, suffix, r.region, r.stats.n,
                       pct2(r.stats.median_abs), pct(r.stats.worst_signed), r.stats.worst_where);
  };
  add(rp.rows, "");
  add(rp.bare_rows, " (mission's form)");
  add(rp.lut_more_rows, " (points drawn in the laws' domains; gated in obtra check)");
  return s;
}

std::string paramTable(const std::vector<std::tuple<std::string, double, std::string, std::string>>& rows) {
  std::string s = "| parameter | value | unit | meaning |\n|---|---|---|---|\n";
  for (auto& [name, v, unit, meaning] : rows) s += fmt::format("| {} | {:.6g} | {} | {} |\n", name, v, unit, meaning);
  return s;
}

std::string polyText(const Poly& p, const char* unit) {
  std::string s;
  for (size_t k = 0; k < p.c.size(); ++k)
    s += k == 0 ? fmt::format("{:.6g} {}", p.c[k], unit) : fmt::format(" {:+.6g}*(T-{:.2f} K)^{}", p.c[k], p.x0, k);
  return s;
}

std::string stageTable(const std::vector<FitStage>& st) {
  std::string s = "| stage | points | iterations | rms ln I | worst ln I |\n|---|---|---|---|---|\n";
  for (auto& x : st) s += fmt::format("| {} | {} | {} | {:.4f} | {:.3f} |\n", x.what, x.points, x.iterations, x.rms_ln, x.worst_ln);
  return s;
}

std::string ladderTable(const std::vector<DomainTry>& tries, const char* unit) {
  std::string s = fmt::format("| margin ({}) | grid points | median | worst | worst at |\n|---|---|---|---|---|\n", unit);
  for (auto& t : tries)
    s += fmt::format("| {:g} | {} | {} | {} | {} |\n", t.margin, t.points, pct2(t.median), pct(t.worst), t.where);
  return s;
}

// Domain boundaries at 25 C, Vsb = 0, at the smallest and largest Vds of the sweep.
struct Bounds {
  double vth, sub_top, strong_bottom;
};
Bounds boundsAt(const DeviceFit& f, double vds) {
  return {f.vthDomain(25, vds, 0), f.subTop(25, vds, 0), f.strongBottom(25, vds, 0)};
}

std::string deviceSection(const DeviceData& d, const DeviceFit& f, const ReplayResult& rp, const ReplayResult& ends) {
  const DeviceDomains& dom = f.domains;
  std::string s = fmt::format("## sky130_fd_pr__{} W={:g} um L={:g} um ({})\n\n", d.spec.model, d.spec.w_um,
                              d.spec.l_um, d.corner);
  if (!d.spec.note.empty()) s += "Note: " + d.spec.note + ".\n\n";
  s += "Held-out replay (direct ngspice runs at -13, 38, 71 and 104 C and at biases no fit saw; the laws in "
       "their domains, the bare laws on the same points):\n\n" +
       replayTable(rp);
  s += "\nThe fitted end temperatures, -40 and 125 C (off-grid biases; reported apart, not gated):\n\n" +
       replayTable(ends);

  Bounds lo = boundsAt(f, dom.vds_min), hi = boundsAt(f, dom.vds_max);
  s += fmt::format(
      "\nDomains (from the fitted constant-current threshold Vth(T, Vsb, Vds), where the alpha-power law reaches "
      "I0(T)): subthreshold Vgs <= Vth - {:g}*n*vT and |I| >= {} A (3 x the source floor {} A); strong inversion "
      "Vgs >= Vth + {:.2f} V; Vds {:g}..{:g} V, Vsb 0..{:g} V, -40..125 C. At 25 C, Vsb = 0: Vth {:.3f} V (Vds "
      "{:g} V) / {:.3f} V (Vds {:g} V); subthreshold up to {:.3f} / {:.3f} V; strong inversion from {:.3f} / {:.3f} "
      "V; moderate-inversion band {:.3f} / {:.3f} V wide (the LUT).{}{}\n\n",
      dom.sub_margin_nvt, sci(dom.floor_bound_a), sci(dom.source_floor_a), dom.strong_delta_v, dom.vds_min,
      dom.vds_max, dom.vsb_max, lo.vth, dom.vds_min, hi.vth, dom.vds_max, lo.sub_top, hi.sub_top, lo.strong_bottom,
      hi.strong_bottom, lo.strong_bottom - lo.sub_top, hi.strong_bottom - hi.sub_top,
      dom.sub_met ? "" : " The subthreshold ladder found no margin within 4 % on the fitted grid: the one with the smallest worst is used.",
      dom.strong_met ? "" : " The strong-inversion ladder found no margin within 4 % on the fitted grid: the one with the smallest worst is used.");
  s += "How the margins were chosen (the law against every fitted grid point at -20..100 C in that domain; the "
       "smallest margin within 4 % is taken):\n\n" +
       ladderTable(dom.sub_tries, "n*vT below Vth") + "\n" + ladderTable(dom.strong_tries, "V above Vth");

  // The refined subthreshold law.
  std::vector<std::tuple<std::string, double, std::string, std::string>> sp;
  auto polyRows = [&](const char* name, const Poly& p, const char* unit, const char* meaning) {
    for (size_t k = 0; k < p.c.size(); ++k)
      sp.push_back({fmt::format("{}[{}]", name, k), p.c[k], k == 0 ? unit : fmt::format("{}/K^{}", unit, k),
                    k == 0 ? fmt::format("{} at T0 = 300.15 K", meaning) : fmt::format("{}: T^{} coefficient", meaning, k)});
  };
  polyRows("vth", f.sub.vth_v, "V", "Vth(T) at Vsb = 0, Vds -> 0");
  polyRows("n", f.sub.n, "-", "slope factor n(T) at Vsb = Vds = 0");
  polyRows("lambda", f.sub.lambda, "-", "DIBL coefficient lambda(T)");
  polyRows("gamma", f.sub.gamma, "-", "body effect dVth/dVsb at Vsb = 0");
  for (int k = 0; k < kSubRefCount; ++k)
    sp.push_back({subRefinements()[k].name, f.sub.ref[k], subRefinements()[k].unit, subRefinements()[k].meaning});
  sp.push_back({"gmin", f.sub.gmin_s, "S", "the simulator's gmin across the source junction (not fitted)"});
  s += "\nRefined subthreshold law (t = (T - 300.15 K)/100 K; fitted on " +
       std::to_string(f.sub_report.stages.empty() ? 0 : f.sub_report.stages.back().points) + " grid points):\n\n" +
       paramTable(sp) + "\n" + stageTable(f.sub_report.stages);

  std::vector<std::tuple<std::string, double, std::string, std::string>> ap;
  for (int k = 0; k < kApCount; ++k) ap.push_back({apParams()[k].name, f.strong.p[k], apParams()[k].unit, apParams()[k].meaning});
  s += "\nRefined alpha-power law:\n\n" + paramTable(ap) + "\n" + stageTable(f.strong_report.stages);

  // The bare laws.
  s += "\nThe bare subthreshold law (the mission's form), linear least squares in ln I per temperature on "
       "10 x the drain floor < I < 0.1 I0:\n\n"
       "| T (C) | n | Vth (V) | lambda | gamma | rms ln I | points |\n|---|---|---|---|---|---|---|\n";
  for (auto& r : f.sub_report.per_temp)
    s += fmt::format("| {:g} | {:.4f} | {:.4f} | {:.4f} | {:.4f} | {:.4f} | {} |\n", r.temp_c, r.n, r.vth, r.lambda,
                     r.gamma, r.rms_ln, r.points);
  s += fmt::format("\nVth(T) = {}, residual {:.2f} mV rms. ", polyText(f.bare_sub.vth_v, "V"),
                   f.sub_report.vth_poly_rms_v * 1e3);
  const auto& a = f.bare_strong;
  s += fmt::format("The bare alpha-power law ({} points, rms ln I {:.4f}): vt0 {:.4f} V, vt1 {:.3e} V/K, gs {:.4f}, "
                   "alpha {:.4f} {:+.3e}/K, k = exp({:.4f})*(T/T0)^{:.3f} A/V^alpha, Vdsat = exp({:.4f})*Vov^(alpha/2), "
                   "lambda {:.4f} 1/V.\n",
                   f.bare_strong_report.points, f.bare_strong_report.rms_ln, a.vt0, a.vt1, a.gs, a.a0, a.a1, a.lk0,
                   a.lk1, a.lpv, a.lam);

  // The floor.
  s += "\nThe floor. Source side (what the laws model): the reverse-biased source junction, "
       "Isj*(1 - exp(-Vsb/vT)) + gmin*Vsb, fitted with the subthreshold law; at Vsb = 0 the source current "
       "follows the channel down to 1e-17 A and below. Drain side (what a drain-terminal measurement sees): the "
       "largest body current at Vgs = 0 over the Vds/Vsb grid, drain junction leakage, GIDL and gmin. Gate "
       "tunnelling is off in the model card (igcmod = igbmod = 0), so none of it is gate current.\n\n"
       "| T (C) | source floor at Vsb max (A) | drain floor (A) | of which gmin at most (A) | channel at Vgs=0, Vds=max, Vsb=0 (A) |\n"
       "|---|---|---|---|---|\n";
  for (auto& x : f.floor)
    s += fmt::format("| {:g} | {} | {} | {} | {} |\n", x.temp_c, sci(f.sub.junction(x.temp_c, dom.vsb_max)),
                     sci(x.floor_a), sci(x.gmin_share_a), sci(x.channel_at_vgs0_a));
  s += fmt::format("\nPlot: {}_{}_floor.png; its CSV also holds the source current at Vsb = {:g} V and the floor "
                   "bound. Below the bound the subthreshold law claims nothing (excluded by current, not by Vgs).\n",
                   d.spec.key(), d.corner, dom.vsb_max);

  // Taylor check and the true slope.
  s += "\nTaylor check of the bare law's Vds term, exp(x) against 1 + x with x = lambda*Vds/(n*vT): the Vds where "
       "they part by\n\n| T (C) | 1 % | 5 % | 10 % |\n|---|---|---|---|\n";
  for (auto& t : taylorCheck(f.bare_sub, d.grid.temps_c))
    s += fmt::format("| {:g} | {} V | {} V | {} V |\n", t.temp_c, volts(t.vds_1pct), volts(t.vds_5pct), volts(t.vds_10pct));
  double vgs = std::max(0.0, f.subTop(25, dom.vds_max, 0) - 0.05);
  auto slope = vdsSlope(d, f, 25, vgs);
  s += fmt::format("\nThe true d(ln I)/dVds (1/V) against Vds at 25 C, Vsb = 0, Vgs {:.3f} V (grid nearest to 50 mV "
                   "below the subthreshold domain's top), from the sweep by central differences between the "
                   "neighbouring Vds nodes, beside the bare law (its constant lambda/(n*vT) and drain factor) and the "
                   "refined law on the same nodes:\n\n"
                   "| Vds (V) | sweep | bare law | refined law |\n|---|---|---|---|\n",
                   vgs);
  for (auto& r : slope) {
    bool show = false;
    for (double v : {0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.75}) show |= std::fabs(r.vds - v) < 1e-6;
    if (show) s += fmt::format("| {:.2f} | {:.3f} | {:.3f} | {:.3f} |\n", r.vds, r.measured, r.bare, r.refined);
  }
  return s + "\n";
}

}  // namespace

void setupDevices(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<DevicesArgs>();
  auto* cmd = app.add_subcommand("devices", "sweep and fit sky130_fd_pr FETs, write LUTs, replay held-out points");
  cmd->add_option("--devices", a->devices, "comma-separated models (default: all five at the twin-cell sizes)");
  cmd->add_option("--corner", a->corner, "model corner: tt ss ff sf fs")->capture_default_str();
  cmd->add_option("--temps", a->temps, "comma-separated sweep temperatures, C (default -40..125 in 8 steps)");
  cmd->add_option("--vgs-step", a->vgs_step, "Vgs step of the sweep, V (default 0.025)");
  cmd->add_option("--vds-step", a->vds_step, "Vds step of the sweep, V (default 0.05)");
  cmd->add_option("--held-out", a->held_out,
                  "held-out bias points per held-out temperature, uniform, and as many in each law's domain")
      ->capture_default_str();
  cmd->add_option("--out-dir", a->out_dir, "LUTs, fits and CSVs")->capture_default_str();
  cmd->add_option("--report", a->report, "markdown report")->capture_default_str();
  cmd->callback([a, &g]() {
    auto t0 = std::chrono::steady_clock::now();
    Pdk pdk = Pdk::fromEnv();
    std::vector<DeviceSpec> specs = twinDevices(pdk);
    if (!a->devices.empty()) {
      std::vector<DeviceSpec> keep;
      for (auto& name : splitList(a->devices)) {
        size_t before = keep.size();
        for (auto& d : specs)
          if (d.model == name) keep.push_back(d);
        if (keep.size() == before) throw Error("unknown device " + name + " (nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt)");
      }
      specs = keep;
    }
    SweepGrid grid = SweepGrid::standard();
    if (!a->temps.empty()) {
      grid.temps_c.clear();
      for (auto& t : splitList(a->temps)) grid.temps_c.push_back(std::stod(t));
    }
    auto axis = [](double from, double to, double step) {
      std::vector<double> v;
      for (int k = 0; from + k * step <= to + 1e-9; ++k) v.push_back(std::round((from + k * step) * 1e6) / 1e6);
      return v;
    };
    if (a->vgs_step > 0) grid.vgs = axis(0, 1.8, a->vgs_step);
    if (a->vds_step > 0) grid.vds = axis(a->vds_step, 1.8, a->vds_step);
    Runner runner(runnerOptions(g));
    std::string version = Runner::ngspiceVersion();
    DeviceRun run = runDevices(runner, pdk, specs, a->corner, grid, a->held_out);
    auto sweep_stats = runner.stats();
    const auto& data = run.data;
    const auto& fits = run.fits;
    std::vector<std::vector<std::string>> plots;
    // Only what passes ships: each model is written only when its held-out replay passed its gate,
    // and served only in the domain that replay covered (src/dev/served.hh says how the domain is
    // chosen: temperature range, bias ranges, the law's region, the LUT's floor). A model that is
    // refused or served in part gets a note under rejected/ (never the model file); a model file or
    // a note of an earlier run that no longer holds is removed. The served-domain file is written
    // last, with the hash of each file it serves.
    std::vector<GateResult> gated;
    std::vector<ServedDomain> served;
    const std::vector<NotYetMet> listed = loadNotYetMet(notYetMetPath());
    for (size_t k = 0; k < specs.size(); ++k) {
      std::string base = a->out_dir + "/" + specs[k].key() + "_" + a->corner;
      std::vector<GateResult> gr = deviceGateResults(run, k, a->corner);
      gated.insert(gated.end(), gr.begin(), gr.end());
      ServedDomain sd = decideServed(run, k, a->corner, gr);
      // The fitted ends too: a miss there is left out of the served range and must stand on the list.
      for (const ServedModel* m : {&sd.sub, &sd.strong, &sd.lut})
        for (auto& e : m->ends)
          if (e.n > 0) gated.push_back(e.result);
      writeServedDevice(a->out_dir, sd, run.luts[k].text(), fits[k].toJson(), listed);
      served.push_back(sd);
      writeFileAtomic(base + "_floor.csv", floorCsv(data[k], fits[k]));
      plots.push_back({"floor", base + "_floor.csv", base + "_floor.png"});
    }
    // A plot takes the script a few seconds: the first alone (when it fails, plotting is off and
    // runPlot has said why), the others side by side on the job count.
    if (!plots.empty() && runPlot(plots[0])) {
      std::atomic<size_t> next{1};
      std::vector<std::exception_ptr> errors(plots.size());
      auto worker = [&]() {
        for (size_t k; (k = next++) < plots.size();) try {
            runPlot(plots[k]);
          } catch (...) {
            errors[k] = std::current_exception();
          }
      };
      std::vector<std::thread> pool;
      for (int k = 0; k < std::max(1, runner.options().jobs); ++k) pool.emplace_back(worker);
      for (auto& th : pool) th.join();
      for (auto& e : errors)
        if (e) std::rethrow_exception(e);
    }
    const double bound = gate("device_law").bound;

    // Summary tables.
    std::string summary =
        "| device | W/L (um) | region | held-out n | refined median | refined worst | worst at | bare median | bare worst | LUT worst (gated sample) |\n"
        "|---|---|---|---|---|---|---|---|---|---|\n";
    std::string ends_table = "| device | W/L (um) | region | n | median | worst | worst at |\n|---|---|---|---|---|---|---|\n";
    std::string domain_table =
        "| device | W/L (um) | Vth (V), Vds 0.05 / 1.8 | subthreshold up to (V) | strong inversion from (V) | "
        "moderate band (V) | margins | floor bound (A) |\n|---|---|---|---|---|---|---|---|\n";
    std::string time_table = "| device | W/L (um) | fitDevice (s; one thread, the fits of this run side by side) | subthreshold points | alpha-power points |\n|---|---|---|---|---|\n";
    int over = 0;
    for (size_t k = 0; k < specs.size(); ++k) {
      const ReplayResult& rp = run.replays[k];
      const DeviceFit& f = fits[k];
      double lut_worst = 0;
      for (auto& r : rp.rows)
        if (r.what == "LUT" && r.stats.worst_abs > std::fabs(lut_worst)) lut_worst = r.stats.worst_signed;
      std::string wl = fmt::format("{:g}/{:g}", specs[k].w_um, specs[k].l_um);
      for (auto [law, region] : {std::pair{"subthreshold law", "subthreshold"}, std::pair{"alpha-power law", "strong inversion"}}) {
        const ReplayRow* r = findRow(rp.rows, law);
        const ReplayRow* b = findRow(rp.bare_rows, std::string("bare ") + law);
        if (!r || !(r->stats.worst_abs <= bound)) ++over;
        summary += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", specs[k].model, wl, region,
                               r ? r->stats.n : 0, r ? pct2(r->stats.median_abs) : "-", r ? pct(r->stats.worst_signed) : "-",
                               r ? r->stats.worst_where : "no point", b ? pct2(b->stats.median_abs) : "-",
                               b ? pct(b->stats.worst_signed) : "-", pct(lut_worst));
        const ReplayRow* e = findRow(run.ends[k].rows, law);
        ends_table += fmt::format("| {} | {} | {} | {} | {} | {} | {} |\n", specs[k].model, wl, region, e ? e->stats.n : 0,
                                  e ? pct2(e->stats.median_abs) : "-", e ? pct(e->stats.worst_signed) : "-",
                                  e ? e->stats.worst_where : "no point");
      }
      Bounds lo = boundsAt(f, f.domains.vds_min), hi = boundsAt(f, f.domains.vds_max);
      domain_table += fmt::format(
          "| {} | {} | {:.3f} / {:.3f} | {:.3f} / {:.3f} | {:.3f} / {:.3f} | {:.3f} / {:.3f} | {:g} n*vT{}, {:.2f} V{} | {} |\n",
          specs[k].model, wl, lo.vth, hi.vth, lo.sub_top, hi.sub_top, lo.strong_bottom, hi.strong_bottom,
          lo.strong_bottom - lo.sub_top, hi.strong_bottom - hi.sub_top, f.domains.sub_margin_nvt,
          f.domains.sub_met ? "" : " (not within 4 %)", f.domains.strong_delta_v,
          f.domains.strong_met ? "" : " (not within 4 %)", sci(f.domains.floor_bound_a));
      time_table += fmt::format("| {} | {} | {:.2f} | {} | {} |\n", specs[k].model, wl, f.fit_seconds,
                                f.sub_report.stages.empty() ? 0 : f.sub_report.stages.back().points,
                                f.strong_report.points);
    }

    std::string body;
    for (size_t k = 0; k < specs.size(); ++k) body += deviceSection(data[k], fits[k], run.replays[k], run.ends[k]);

    // Reading the figures: the extremes over the devices, from the tables above.
    auto extreme = [&](const std::vector<ReplayResult>& rr, bool bare, const std::string& law) {
      const ReplayRow* w = nullptr;
      std::string who;
      for (size_t k = 0; k < rr.size(); ++k)
        if (const ReplayRow* r = findRow(bare ? rr[k].bare_rows : rr[k].rows, (bare ? "bare " : "") + law))
          if (!w || r->stats.worst_abs > w->stats.worst_abs) w = r, who = specs[k].key();
      return w ? fmt::format("{} ({}, {})", pct(w->stats.worst_signed), who, w->stats.worst_where) : std::string("-");
    };
    std::string not_met;
    for (size_t k = 0; k < specs.size(); ++k) {
      if (!fits[k].domains.sub_met) not_met += " " + specs[k].key() + " (subthreshold)";
      if (!fits[k].domains.strong_met) not_met += " " + specs[k].key() + " (strong inversion)";
    }
    double isj_lo = 1e300, isj_hi = 0, drain_lo = 1e300, drain_hi = 0;
    for (auto& f : fits) {
      isj_lo = std::min(isj_lo, f.domains.source_floor_a), isj_hi = std::max(isj_hi, f.domains.source_floor_a);
      for (auto& x : f.floor) drain_lo = std::min(drain_lo, x.floor_a), drain_hi = std::max(drain_hi, x.floor_a);
    }
    std::string reading = fmt::format(
        "## Reading the figures\n\n"
        "- **Held-out, refined laws** (the gate): subthreshold worst {}; strong inversion worst {}. The bare laws "
        "on the same points: subthreshold worst {}, strong inversion worst {}.\n"
        "- **The fitted ends** (-40 and 125 C, not gated): subthreshold worst {}; strong inversion worst {}.\n"
        "- **Domains**: each margin is the smallest rung whose worst error on the fitted grid (-20..100 C) is "
        "within 4 %.{}\n"
        "- **Floor**: at Vsb > 0 the source junction, Isj*(1 - exp(-Vsb/vT)) + gmin*Vsb, carries {} to {} A at "
        "Vsb = 0.6 V (gmin = 1e-15 S carries 0.6e-15 A of it); the subthreshold law includes it and claims "
        "nothing below 3 x that, by current. The drain side sees {} to {} A (drain junction, GIDL, gmin), which "
        "the source current does not carry. Gate current is off in every card (igcmod = igbmod = 0).\n"
        "- **The Vds term**: the bare law's exp(lambda*Vds/(n*vT)) is one constant slope in ln I; the sweeps' "
        "d(ln I)/dVds falls several-fold from Vds = 0.1 V to 1.75 V (the per-device tables): the refined law's "
        "drain factor and (1 + theta*Vds/vT)^p follow it.\n\n",
        extreme(run.replays, false, "subthreshold law"), extreme(run.replays, false, "alpha-power law"),
        extreme(run.replays, true, "subthreshold law"), extreme(run.replays, true, "alpha-power law"),
        extreme(run.ends, false, "subthreshold law"), extreme(run.ends, false, "alpha-power law"),
        not_met.empty() ? std::string(" Every ladder found such a rung.")
                        : " No rung reached 4 % for" + not_met +
                              ": the rung with the smallest worst is used and the held-out replay is the test.",
        sci(isj_lo), sci(isj_hi), sci(drain_lo), sci(drain_hi));
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

    std::string laws = fmt::format(
        "## The laws\n\n"
        "Both are fitted globally over temperature, by least squares on ln I (Levenberg-Marquardt on Eigen, "
        "derivatives by forward-mode differentiation), in stages from the mission's form to the full law, each "
        "stage starting where the last ended; starting points and iteration counts are fixed (a step counts when "
        "it lowers the cost by more than 1e-5 of it), so a fit depends on its data alone. The fits see every other "
        "Vgs step (the alpha-power fit every fourth) and every other Vds step above 0.2 V; the domains are then "
        "measured on every grid point.\n\n"
        "- **Subthreshold**: I = I0(T)*(1 - exp(-A*Vds/vT))*(1 + theta*Vds/vT)^p*exp(u)/exp(k*softplus(s*(x - xc)/(k*n*vT))) "
        "- Isj*(1 - exp(-Vsb/vT)) - gmin*Vsb, with the core u = (Vgs - Vth(T, Vsb))/(n*vT) + lambda*Vds/(n(T)*vT) "
        "and x = u*n*vT; I0(T) = {:g} A x W/L x (T/300.15 K)^2 is fixed (a constant I0 and a Vth(T) are not "
        "separable); Vth(T, Vsb) = Vth(T) + gamma*2*sqrt(phi)*(sqrt(phi + Vsb) - sqrt(phi)); n(T, Vsb, Vds) = "
        "n(T) + terms in Vsb, Vsb^2, t*Vsb, Vds, Vsb*Vds, t*Vds. The factor (1 + theta*Vds/vT)^p is the DIBL that "
        "saturates; the softplus divisor is the onset of moderate inversion (the local slope factor goes from n "
        "to n/(1 - s) above xc); the last terms are the source junction that carries the floor at Vsb > 0. "
        "Fitted on {:g} x the source floor <= I <= {:g} x I0(T).\n"
        "- **Alpha-power**: Id = K(T)*Vgt^alpha(T)/(1 + theta*Vgt + theta2*Vgt^2)*u*(2 - u)*(1 + clm*(Vds - "
        "Vdseff)/(Vgt + 2 vT)), then Id/(1 + rs*Id/(Vgt + 2 vT)); Vgt = 2*ns*vT*ln(1 + exp((Vgs - Vth)/(2*ns*vT))), "
        "Vth with a square-root body effect and DIBL in Vds; u = Vdseff/Vdsat, Vdsat = Kv(T)*Vgt^beta/(1 + ab*Vsb). "
        "Fitted on the grid points at least {:.2f} V above the measured constant-current threshold of their sweep.\n"
        "- **Domains**: from the fitted constant-current threshold Vth(T, Vsb, Vds), where the alpha-power law "
        "reaches I0(T): subthreshold Vgs <= Vth - m*n*vT and |I| >= 3 x the source floor; strong inversion Vgs >= "
        "Vth + dSI; between them moderate inversion, where only the LUT is claimed. m (ladder {}) and dSI (ladder "
        "{} V) are the smallest rungs whose worst error on the fitted grid at -20..100 C is within {:.0f} %.\n"
        "- **The bare laws** (the mission's form, beside the refined ones): the subthreshold law fitted per "
        "temperature by linear least squares with polynomials in T after, and the Sakurai-Newton alpha-power law "
        "with channel-length modulation, on the old regions; replayed on the same held-out points and domains.\n\n",
        kI0PerSquare_a, kSourceFloorFactor, kSubFitTop, kStrongFitDelta_v, fmt::join(subMarginLadder(), ", "),
        fmt::join(strongDeltaLadder(), ", "), kDomainFitWorst * 100);

    std::string md = fmt::format(
        "# Device sweeps and fits ({} corner)\n\nModels {} ({}), gmin {:g} S. Sweep: T {} C; Vsb {}..{} V; "
        "Vds {}..{} V ({} steps); Vgs {}..{} V ({} steps). Held-out: at each of -13, 38, 71 and 104 C, {} biases "
        "drawn uniformly off the grid (seed 1000 + device) and {} in each law's domain (seed 2000 + device); the "
        "same at the fitted ends -40 and 125 C (seeds 3000, 4000), reported apart. Gate device_law: worst "
        "|error| <= {:.0f} % of each law in its domain at the held-out temperatures; the LUT gate takes the "
        "uniform draws above 10 x the drain floor, as before.\n\n"
        "Time: whole job {:.1f} s ({} ngspice runs, {} points simulated, {} cache hits; fits {:.1f} s on {} "
        "threads, one device each).\n\n"
        "## Held-out replay per device and region\n\n{}\n"
        "## The fitted ends (-40 and 125 C)\n\n{}\n"
        "## Domains at 25 C, Vsb = 0 (Vds 0.05 V / 1.8 V)\n\n{}\n"
        "## Fit time\n\n{}\n{}{}{}",
        a->corner, pdk.modelLib(), version, kDeviceGmin, fmt::join(grid.temps_c, ", "), grid.vsb.front(),
        grid.vsb.back(), grid.vds.front(), grid.vds.back(), grid.vds.size(), grid.vgs.front(), grid.vgs.back(),
        grid.vgs.size(), a->held_out, a->held_out, bound * 100, wall, sweep_stats.ngspice_runs,
        sweep_stats.points_simulated, sweep_stats.cache_hits, run.fit_wall_s, runner.options().jobs, summary,
        ends_table, domain_table, time_table, reading, laws, body);
    std::string served_table = servedTable(served);
    md += "## What is served\n\nEach model is served only where its held-out replay ran and passed (" +
          a->out_dir + "/<device>_" + a->corner + ".served.json; notes on what is left out in " + a->out_dir +
          "/rejected/):\n\n" + served_table + "\n";
    writeFileAtomic(a->report, md);
    printRunnerStats(runner);
    fmt::print("{}\nWhat is served:\n\n{}\nreport {}; LUTs, fits and served domains in {}\n", summary, served_table,
               a->report, a->out_dir);
    if (over) fmt::print("{} law/region rows exceed {:.0f} %: see the report\n", over, bound * 100);
    finishGated("devices", gated);
  });
}

}  // namespace obtra::cli
