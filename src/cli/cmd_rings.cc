#include <fmt/format.h>

#include <chrono>
#include <cmath>

#include "charz/ring.hh"
#include "cli/common.hh"
#include "report/stats.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {
struct RingsArgs {
  std::string libs = "hd,hdll", cells = "twins", netlist = "lod,plain", corner = "tt", out_dir = "out/rings";
  std::string kind = "cells,leak";
  int stages = 20, held_out = 20, leak_stages = 5;
  unsigned seed = kRingHeldOutSeed;
  bool sensitivity = true;
};

std::string tvText(const std::pair<double, double>& tv) { return fmt::format("{:g} C {:.3f} V", tv.first, tv.second); }

// The ring's largest |relative change| of frequency over the plane's corners when its transient
// runs at half the step and at a tenth of reltol: the numerical part of every figure.
struct Sensitivity {
  double step = 0, reltol = 0;
  std::string step_at, reltol_at;
  bool run = false;
};
}  // namespace

std::string ringModelPath(const std::string& dir, const RingSpec& r) {
  return fmt::format("{}/{}_{}_{}_{}_x{}.json", dir, shortName(r.lib), r.cell, variantName(r.variant), r.corner, r.stages);
}

void setupRings(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<RingsArgs>();
  auto* cmd = app.add_subcommand("rings", "enable-NAND rings of the twin cells; f = 1/(2 N d), d = k1 C V / I");
  cmd->add_option("--libs", a->libs)->capture_default_str();
  cmd->add_option("--cells", a->cells)->capture_default_str();
  cmd->add_option("--stages", a->stages, "stages after the enable nand2_1 (even)")->capture_default_str();
  cmd->add_option("--netlist", a->netlist, "netlist variants, comma-separated (lod, plain, ...)")->capture_default_str();
  cmd->add_option("--corner", a->corner)->capture_default_str();
  cmd->add_option("--held-out", a->held_out, "held-out (V, T) points per ring drawn besides the plane's four corners")
      ->capture_default_str();
  cmd->add_option("--seed", a->seed, "seed of the held-out draw")->capture_default_str();
  cmd->add_flag("!--no-sensitivity", a->sensitivity,
                "skip the runs at half the step and a tenth of reltol at the plane's corners");
  cmd->add_option("--out-dir", a->out_dir)->capture_default_str();
  cmd->add_option("--kind", a->kind, "cells (enable-NAND rings of the twins), leak (N_leak and Standard rings)")
      ->capture_default_str();
  cmd->add_option("--leak-stages", a->leak_stages, "delay stages of the leakage ring")->capture_default_str();
  cmd->callback([a, &g]() {
    auto t0 = std::chrono::steady_clock::now();
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    auto kinds = splitList(a->kind);
    for (auto& k : kinds)
      if (k != "cells" && k != "leak") throw Error("unknown ring kind '" + k + "' (cells, leak)");
    if (a->held_out < 20) throw Error(fmt::format("--held-out {}: a ring is judged on 20 drawn points or more", a->held_out));
    std::vector<GateResult> gated;
    if (std::find(kinds.begin(), kinds.end(), "leak") != kinds.end()) {
      LeakRingRun lr = runLeakRings(runner, pdk, a->corner, a->leak_stages, a->held_out, a->out_dir);
      fmt::print("{}", lr.markdown);
      gated = lr.gated;
      if (std::find(kinds.begin(), kinds.end(), "cells") == kinds.end()) {
        finishGated("rings", gated);
        return;
      }
    }
    std::vector<std::string> cells = cellList(a->cells);
    const auto held = ringHeldOut(a->held_out, a->seed);
    // Every ring's points in one pool.
    std::vector<RingSpec> specs;
    for (auto& variant : splitList(a->netlist))
      for (auto& cell : cells)
        for (auto& libname : splitList(a->libs)) {
          RingSpec r;
          r.lib = parseCellLib(libname);
          r.cell = cell;
          r.variant = parseVariant(variant);
          r.corner = a->corner;
          r.stages = a->stages;
          specs.push_back(r);
        }
    auto runs = runRings(runner, pdk, specs, held);
    // The numerical settings varied at the plane's corners (the first four held-out points).
    std::vector<Sensitivity> sens(specs.size());
    int sens_runs = 0;
    if (a->sensitivity) {
      auto corners = ringCheckSample(held, 4);
      std::vector<Batch> bs;
      std::vector<size_t> judged;
      for (size_t q = 0; q < specs.size(); ++q) {
        if (runs[q].sim.size() != 2 + held.size()) continue;  // its runs failed: no base to compare with
        RingSpec half = specs[q], tight = specs[q];
        half.steps_per_delay *= 2;
        tight.reltol /= 10;
        bs.push_back(ringBatch(pdk, half, corners));
        bs.push_back(ringBatch(pdk, tight, corners));
        judged.push_back(q);
      }
      std::vector<const Batch*> ptrs;
      for (auto& b : bs) ptrs.push_back(&b);
      auto res = runner.runAll(ptrs);
      for (size_t i = 0; i < judged.size(); ++i) {
        size_t q = judged[i];
        auto half = ringResults(bs[2 * i], res[2 * i], corners), tight = ringResults(bs[2 * i + 1], res[2 * i + 1], corners);
        for (size_t k = 0; k < corners.size(); ++k) {
          const RingPoint& base = runs[q].sim[2 + k];  // the corners lead the held-out set
          double dh = half[k].freq_hz / base.freq_hz - 1, dt = tight[k].freq_hz / base.freq_hz - 1;
          if (std::fabs(dh) >= std::fabs(sens[q].step)) sens[q].step = dh, sens[q].step_at = tvText(corners[k]);
          if (std::fabs(dt) >= std::fabs(sens[q].reltol)) sens[q].reltol = dt, sens[q].reltol_at = tvText(corners[k]);
        }
        sens[q].run = true;
        sens_runs += static_cast<int>(2 * corners.size());
      }
    }
    std::string md = fmt::format(
        "# Enable-NAND rings ({} stages after the enable gate, {} corner)\n\n"
        "Model: f = 1/(2 N d), N = stages + 1, d = V (Kn / In_eff + Kp / Ip_eff) (the ring-oscillator paper by Yamaguchi et "
        "al., sections 2.1.1 and 2.2.1, with the delay split into the output's fall and rise). I_eff = (I_full + I_low) / 2 "
        "summed over the transistors gated by the stage input in the output's pull-down (n) and pull-up (p) networks of the "
        "cell's own netlist, each alone at DC with source and body on its rail: full = |Vgs| V, |Vds| V/2; low = |Vgs| "
        "0.75 V, |Vds| V; tabulated every 5 C and 25 mV, ln I bilinear between. Kn and Kp from two ring runs at the grid "
        "points (10 C and 50 mV inside the plane, off the held-out set) whose ln(In_eff / Ip_eff) differ most, chosen from "
        "the DC currents alone. Every ring run: a coarse transient sizes the measured one (maximum step 1/{} of the stage "
        "delay, 7 periods; the coarse run 10 guessed periods); the probe must swing below 10 % and above 90 % of the supply and the period over cycles 2..4 "
        "must match that over cycles 4..6 within 0.5 %.\n\n"
        "Held-out: the four corners of 1.2..1.95 V x -40..125 C and {} points drawn with seed {} ({} per ring), none used in "
        "calibration. Sensitivity: the largest change of f over the four corners at half the time step and at a tenth of "
        "reltol{}.\n\n"
        "| lib | cell | netlist | Kn (fF) | Kp (fF) | calibration | n | median | worst | worst at | step/2 | reltol/10 | model |\n"
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
        a->stages, a->corner, RingSpec{}.steps_per_delay, a->held_out, a->seed, held.size(),
        a->sensitivity ? "" : " (not run: --no-sensitivity)");
    int points = 0;
    std::string left_out;
    for (size_t q = 0; q < runs.size(); ++q) {
      const RingRun& run = runs[q];
      const RingSpec& r = run.spec;
      const RingModel& m = run.model;
      points += static_cast<int>(run.sim.size());
      // Only what passes ships: the model against its whole held-out set, the ring_model gate.
      GateResult gr = ringGate(run, fmt::format("{} {} {} ring model vs direct runs, {} held-out (T, V) points", shortName(r.lib),
                                                r.cell, variantName(r.variant), held.size()));
      gated.push_back(gr);
      const std::string what = fmt::format("ring model {} {} ({}, {}, {} stages)", shortName(r.lib), r.cell,
                                           variantName(r.variant), r.corner, r.stages);
      bool served = shipOrReject(ringModelPath(a->out_dir, r), run.error.empty() ? m.toJson() : std::string(), gr, what);
      if (!served)
        left_out += fmt::format("- {} {} {}: {} ({}; {})\n", shortName(r.lib), r.cell, variantName(r.variant), gr.measured(),
                                gr.instance, rejectedPath(ringModelPath(a->out_dir, r)));
      std::string csv = "temp_c,vdd,f_sim_hz,f_model_hz,i_osc_a,i_leak_a,v_lo,v_hi,ieff_n_a,ieff_p_a\n";
      for (auto& p : run.sim)
        csv += fmt::format("{:g},{:g},{:.6e},{},{:.6e},{:.6e},{:.4f},{:.4f},{:.6e},{:.6e}\n", p.temp_c, p.vdd, p.freq_hz,
                           run.error.empty() ? fmt::format("{:.6e}", m.frequency(p.vdd, p.temp_c)) : std::string("none"),
                           p.i_osc_a, p.i_leak_a, p.v_lo, p.v_hi,
                           m.cur.ieffN(p.vdd, p.temp_c), m.cur.ieffP(p.vdd, p.temp_c));
      const std::string stem = fmt::format("{}/{}_{}_{}", a->out_dir, shortName(r.lib), r.cell, variantName(r.variant));
      writeFileAtomic(stem + "_points.csv", csv);
      std::string net = "temp_c,vdd,n_full_a,n_low_a,p_full_a,p_low_a\n";
      for (size_t i = 0; i < m.cur.temps_c.size(); ++i)
        for (size_t j = 0; j < m.cur.vdds.size(); ++j)
          net += fmt::format("{:g},{:g},{:.6e},{:.6e},{:.6e},{:.6e}\n", m.cur.temps_c[i], m.cur.vdds[j], m.cur.tables[0][i][j],
                             m.cur.tables[1][i][j], m.cur.tables[2][i][j], m.cur.tables[3][i][j]);
      writeFileAtomic(stem + "_networks.csv", net);
      ErrorStats st = summarize(run.held);
      auto sensText = [&](double v, const std::string& at) {
        return sens[q].run ? fmt::format("{:+.2f} % ({})", v * 100, at) : std::string("not run");
      };
      md += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", shortName(r.lib), r.cell,
                        variantName(r.variant), run.error.empty() ? fmt::format("{:.3f}", m.k_n_f * 1e15) : "-",
                        run.error.empty() ? fmt::format("{:.3f}", m.k_p_f * 1e15) : "-",
                        tvText(run.cal.first) + ", " + tvText(run.cal.second),
                        run.held.size(), run.error.empty() ? fmt::format("{:.2f} %", st.median_abs * 100) : "-",
                        run.error.empty() ? pct(st.worst_signed) : "-", run.error.empty() ? st.worst_where : run.error,
                        sensText(sens[q].step, sens[q].step_at), sensText(sens[q].reltol, sens[q].reltol_at),
                        served ? "served (" + m.domain.text() + ")" : "**left out**");
    }
    md += left_out.empty() ? "\nEvery ring model passed its gate (worst within 5 % on the held-out set) and is served.\n"
                           : "\nLeft out (past 5 % somewhere on the held-out set, or no model; not written, `predict ring` "
                             "refuses them):\n\n" +
                                 left_out;
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    md += fmt::format("\nTime: {:.0f} s for {} ring points, {} runs of the sensitivity columns and the drive currents at DC, on {} "
                      "workers.\n",
                      wall, points, sens_runs, runner.options().jobs);
    writeFileAtomic(a->out_dir + "/rings.md", md);
    printRunnerStats(runner);
    fmt::print("{}", md);
    finishGated("rings", gated);
  });
}

}  // namespace obtra::cli
