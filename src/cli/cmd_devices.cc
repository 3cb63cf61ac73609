#include <fmt/format.h>

#include <chrono>
#include <cmath>
#include <sstream>

#include "cli/common.hh"
#include "dev/analysis.hh"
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

// Vgs sweep at the largest Vds and Vsb = 0 for each temperature: what the floor plot draws.
std::string floorCsv(const DeviceData& d) {
  std::string s = "temp_c,vgs,i_channel_a,i_drain_a,i_body_a\n";
  const auto& g = d.grid;
  for (size_t it = 0; it < g.temps_c.size(); ++it)
    for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
      size_t i = d.index(it, 0, g.vds.size() - 1, ig);
      s += fmt::format("{:g},{:g},{:.6e},{:.6e},{:.6e}\n", g.temps_c[it], g.vgs[ig], d.i_channel[i], d.i_drain[i],
                       d.i_body[i]);
    }
  return s;
}

std::string deviceSection(const DeviceData& d, const DeviceFit& f, const ReplayResult& rp) {
  std::string s = fmt::format("## sky130_fd_pr__{} W={:g} um L={:g} um ({})\n\n", d.spec.model, d.spec.w_um,
                              d.spec.l_um, d.corner);
  if (!d.spec.note.empty()) s += "Note: " + d.spec.note + ".\n\n";
  s += "Held-out replay (direct ngspice runs at points no fit saw):\n\n| model | region | points | median | worst | worst at |\n|---|---|---|---|---|---|\n";
  for (auto& r : rp.rows)
    s += fmt::format("| {} | {} | {} | {:.2f} % | {} | {} |\n", r.what, r.region, r.stats.n, r.stats.median_abs * 100,
                     pct(r.stats.worst_signed), r.stats.worst_where);
  s += "\nSubthreshold fit per temperature (linear least squares in ln I):\n\n"
       "| T (C) | n | Vth (V) | lambda | gamma | rms ln I | points |\n|---|---|---|---|---|---|---|\n";
  for (auto& r : f.sub_report.per_temp)
    s += fmt::format("| {:g} | {:.4f} | {:.4f} | {:.4f} | {:.4f} | {:.4f} | {} |\n", r.temp_c, r.n, r.vth, r.lambda,
                     r.gamma, r.rms_ln, r.points);
  const Poly& v = f.sub.vth_v;
  s += fmt::format("\nVth(T) = {:.5f} {:+.4e}*(T-{:.2f} K) {:+.4e}*(T-{:.2f} K)^2, residual {:.2f} mV rms.\n",
                   v.c.at(0), v.c.size() > 1 ? v.c[1] : 0.0, v.x0, v.c.size() > 2 ? v.c[2] : 0.0, v.x0,
                   f.sub_report.vth_poly_rms_v * 1e3);
  const auto& a = f.strong;
  s += fmt::format("\nAlpha-power fit ({} points, rms ln I {:.4f}): vt0 {:.4f} V, vt1 {:.3e} V/K, gs {:.4f}, "
                   "alpha {:.4f} {:+.3e}/K, k = exp({:.4f})*(T/T0)^{:.3f} A/V^alpha, Vdsat = exp({:.4f})*Vov^(alpha/2), "
                   "lambda {:.4f} 1/V.\n",
                   f.strong_report.points, f.strong_report.rms_ln, a.vt0, a.vt1, a.gs, a.a0, a.a1, a.lk0, a.lk1, a.lpv,
                   a.lam);
  s += "\nCurrent floor (largest body current at Vgs = 0 over the Vds/Vsb grid: drain junction leakage, "
       "GIDL and gmin; gate tunnelling is off in the model card, igcmod = igbmod = 0):\n\n"
       "| T (C) | floor (A) | of which gmin at most (A) | channel at Vgs=0, Vds=max, Vsb=0 (A) |\n|---|---|---|---|\n";
  for (auto& x : f.floor)
    s += fmt::format("| {:g} | {} | {} | {} |\n", x.temp_c, sci(x.floor_a), sci(x.gmin_share_a), sci(x.channel_at_vgs0_a));
  s += fmt::format("\nPlot of the floor: {}_{}_floor.png (channel current at the source against the body "
                   "current at Vds max, Vsb 0, every temperature). The source current keeps following the law "
                   "below this floor at Vsb = 0: the floor is what a drain-terminal measurement would see.\n",
                   d.spec.key(), d.corner);
  s += "\nTaylor check, exp(x) against 1 + x with x = lambda*Vds/(n*vT): the Vds where they part by\n\n"
       "| T (C) | 1 % | 5 % | 10 % |\n|---|---|---|---|\n";
  for (auto& t : taylorCheck(f.sub, d.grid.temps_c))
    s += fmt::format("| {:g} | {} V | {} V | {} V |\n", t.temp_c, volts(t.vds_1pct), volts(t.vds_5pct), volts(t.vds_10pct));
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
  cmd->add_option("--held-out", a->held_out, "held-out bias points per held-out temperature")->capture_default_str();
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
    double t_sweep = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    const auto& data = run.data;
    const auto& fits = run.fits;
    for (size_t k = 0; k < specs.size(); ++k) {
      std::string base = a->out_dir + "/" + specs[k].key() + "_" + a->corner;
      writeFileAtomic(base + ".lut", run.luts[k].text());
      writeFileAtomic(base + ".fit.json", fits[k].toJson());
      writeFileAtomic(base + "_floor.csv", floorCsv(data[k]));
      runPlot({"floor", base + "_floor.csv", base + "_floor.png"});
    }

    std::string body, summary =
        "| device | W/L (um) | subthreshold law worst | alpha-power law worst | LUT worst (all regions) |\n|---|---|---|---|---|\n";
    int over = 0;
    for (size_t k = 0; k < specs.size(); ++k) {
      const ReplayResult& rp = run.replays[k];
      std::string sub = "-", strong = "-";
      double lut_worst = 0;
      std::string lut_where;
      for (auto& r : rp.rows) {
        std::string cell = fmt::format("{} (median {:.2f} %, n {})", pct(r.stats.worst_signed), r.stats.median_abs * 100, r.stats.n);
        if (r.what == "subthreshold law") sub = cell;
        if (r.what == "alpha-power law") strong = cell;
        if (r.what == "LUT" && r.stats.worst_abs > std::fabs(lut_worst)) lut_worst = r.stats.worst_signed;
        if (r.what != "LUT" && !(r.stats.worst_abs <= gate("device_law").bound)) ++over;
      }
      summary += fmt::format("| {} | {:g}/{:g} | {} | {} | {} |\n", specs[k].model, specs[k].w_um, specs[k].l_um, sub,
                             strong, pct(lut_worst));
      body += deviceSection(data[k], fits[k], rp);
    }
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    std::string md = fmt::format(
        "# Device sweeps and fits ({} corner)\n\nModels {} ({}), gmin {:g} S. Sweep: T {} C; Vsb {}..{} V; "
        "Vds {}..{} V ({} steps); Vgs {}..{} V ({} steps). Held-out: {} points at each of -13, 38, 71, 104 C, "
        "biases drawn off the grid. Tolerance {:.0f} % on the laws in their regions.\n\n"
        "Regions: strong inversion = Vgs >= Vth(T) - lambda*Vds + gamma*Vsb + {:.2f} V (subthreshold fit's threshold); "
        "subthreshold = channel current between {:g} x the floor and {:g} x I0(T) (I0 = {:g} A x W/L x (T/300.15 K)^2); "
        "between them moderate inversion, where only the LUT is claimed.\n\n"
        "Time: sweeps and held-out runs {:.1f} s ({} ngspice runs, {} points simulated, {} cache hits), whole job {:.1f} s.\n\n{}\n{}",
        a->corner, pdk.modelLib(), version, kDeviceGmin, fmt::join(grid.temps_c, ", "), grid.vsb.front(), grid.vsb.back(),
        grid.vds.front(), grid.vds.back(), grid.vds.size(), grid.vgs.front(), grid.vgs.back(), grid.vgs.size(),
        a->held_out, gate("device_law").bound * 100, kStrongOverdrive_v, kFloorFactor, kSubthresholdTop, kI0PerSquare_a, t_sweep,
        sweep_stats.ngspice_runs, sweep_stats.points_simulated, sweep_stats.cache_hits, wall, summary, body);
    writeFileAtomic(a->report, md);
    printRunnerStats(runner);
    fmt::print("{}\nreport {}; LUTs and fits in {}\n", summary, a->report, a->out_dir);
    if (over) fmt::print("{} law/region rows exceed {:.0f} %: see the report\n", over, gate("device_law").bound * 100);
  });
}

}  // namespace obtra::cli
