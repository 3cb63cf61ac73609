#include <fmt/format.h>

#include <chrono>
#include <cmath>
#include <map>
#include <random>
#include <tuple>

#include "charz/heldout.hh"
#include "charz/internal_power.hh"
#include "charz/library.hh"
#include "liberty/verify.hh"
#include "dev/analysis.hh"
#include "cli/common.hh"
#include "liberty/compare.hh"
#include "report/sta.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct CheckRow {
  std::string check, measured, bound;
  bool pass;
};

// Internal power against the shipped tables, for information: the issue sets no bound, and the
// kit netlists carry no junction areas (ad/as/pd/ps), so lod cells miss the drains' own switched
// capacitance that the extracted ones have (docs/power_report.md).
void powerInfoRows(std::vector<CheckRow>& rows, const std::string& what, const CellTables& cell,
                   const ShippedLibrary& ref) {
  for (auto& tc : summarizeByTable(powerEntryErrors(cell, ref)))
    if (tc.kind == "internal energy/cycle")
      rows.push_back({fmt::format("{} {} {} vs shipped, median (information)", what, tc.arc, tc.kind),
                      fmt::format("{:.1f} % (worst {} at {})", tc.stats.median_abs * 100, pct(tc.stats.worst_signed),
                                  tc.stats.worst_where),
                      "-", true});
}

}  // namespace

void setupCheck(CLI::App& app, GlobalOptions& g) {
  auto out_dir = std::make_shared<std::string>("out/check");
  auto full = std::make_shared<bool>(false);
  auto* cmd = app.add_subcommand("check", "acceptance run: characterise, read back, compare, replay");
  cmd->add_option("--out", *out_dir, "folder for what the check writes")->capture_default_str();
  // CI runs the check without --full, to stay within 15 minutes on 2 cores (README, "CI time"):
  // on 2 cores the hdll path's twin library took about 250 s and the routed paths' extracted twin
  // libraries with OpenROAD 502 s of the full check's 1310 s.
  cmd->add_flag("--full", *full,
                "also the hdll 8-cell path with its twin library and the routed paths (Magic-extracted twin "
                "libraries of hd and hdll, OpenROAD): about 2x the CI check's time");
  cmd->callback([out_dir, full, &g]() {
    auto t0 = std::chrono::steady_clock::now();
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    std::vector<CheckRow> rows;
    std::vector<std::string> libs;
    // Each part's wall time, simulated points and CPU time of its child processes, for the summary.
    std::vector<std::string> parts;
    auto part_t0 = std::chrono::steady_clock::now();
    int part_points = 0;
    double part_cpu = childCpuSeconds();
    auto part = [&](const std::string& name) {
      auto now = std::chrono::steady_clock::now();
      double cpu = childCpuSeconds();
      parts.push_back(fmt::format("| {} | {:.0f} s | {:.0f} s | {} |", name,
                                  std::chrono::duration<double>(now - part_t0).count(), cpu - part_cpu,
                                  runner.stats().points_simulated - part_points));
      part_t0 = now, part_cpu = cpu, part_points = runner.stats().points_simulated;
    };
    // Median error bound against the shipped tables for plain/lod netlists (issue 2).
    constexpr double kShippedMedianBound = 0.25;
    // Direct ngspice runs against the interpolated table, worst case.
    constexpr double kDirectWorstBound = 0.05;
    // Two-point temperature estimate at tt 1.8 V: measured worst +0.20 C there and +0.74 C over
    // tt/ss/ff/sf x 1.2..1.95 V (docs/tsense_report.md); 1 C leaves room for neither.
    constexpr double kTsenseBoundC = 1.0;

    // Characterise, write under out_dir, and keep the path for the OpenSTA read-back at the end.
    auto build = [&](const LibraryRequest& q) {
      LibraryResult r = buildLibrary(runner, pdk, q);
      std::string path = *out_dir + "/" + r.library_name + ".lib";
      writeFileAtomic(path, r.liberty_text);
      libs.push_back(path);
      return r;
    };

    for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
      LibraryRequest req;
      req.lib = lib;
      req.cells = {"inv_1"};
      LibraryResult r = build(req);
      auto ref = ShippedLibrary::load(pdk.shippedLiberty(lib, "tt_025C_1v80"));
      for (auto& tc : compareWithShipped(r.cells[0], *ref))
        rows.push_back({fmt::format("{} inv_1 {} vs shipped, median", shortName(lib), tc.kind),
                        fmt::format("{:.1f} % (worst {} at {})", tc.stats.median_abs * 100, pct(tc.stats.worst_signed),
                                    tc.stats.worst_where),
                        fmt::format("<= {:.0f} %", kShippedMedianBound * 100), tc.stats.median_abs <= kShippedMedianBound});
      powerInfoRows(rows, fmt::format("{} inv_1", shortName(lib)), r.cells[0], *ref);

      // For information: the geometric centre of one mid-grid cell of the shipped 7x7 grid, where
      // bilinear interpolation of a curved surface sags most.
      {
        CellSetup s = makeSetup(pdk, req, "inv_1");
        const ArcTables& at = r.cells[0].arcs.at(0);
        const auto& i1 = at.cell_rise.index_1;
        const auto& i2 = at.cell_rise.index_2;
        std::pair<double, double> c{std::sqrt(i1[3] * i1[4]), std::sqrt(i2[2] * i2[3])};
        ArcPoint d = measureArc(runner, s, at.arc, {c}).at(0);
        for (auto [kind, tab, val] : {std::tuple{"cell_rise", &at.cell_rise, d.cell_rise},
                                      std::tuple{"rise_transition", &at.rise_transition, d.rise_transition},
                                      std::tuple{"cell_fall", &at.cell_fall, d.cell_fall},
                                      std::tuple{"fall_transition", &at.fall_transition, d.fall_transition}}) {
          ErrorSample e{tab->lookup(c.first, c.second), val,
                        fmt::format("slew {:.1f} ps, load {:.2f} fF", c.first * 1e12, c.second * 1e15)};
          rows.push_back({fmt::format("{} inv_1 {} at a shipped-grid cell centre (information)", shortName(lib), kind),
                          fmt::format("{} at {}", pct(e.rel()), e.where), "-", true});
        }
      }
      // The default Liberty (fine grid) against direct runs at off-grid points of every arc.
      {
        LibraryRequest fine = req;
        fine.grid = IndexGrid::fine;
        fine.cells = {"inv_1", "nand2_1"};
        LibraryResult rf = build(fine);
        std::map<std::string, std::vector<ErrorSample>> by_kind;
        for (auto& hc : heldOutErrors(runner, pdk, fine, rf, 6, 2026))
          for (auto& [kind, es] : hc.by_kind)
            for (auto& e : es) by_kind[kind].push_back({e.ours, e.ref, hc.liberty_name.substr(hc.liberty_name.find("__") + 2) + " " + e.where});
        for (auto& [kind, es] : by_kind) {
          ErrorStats st = summarize(es);
          rows.push_back({fmt::format("{} inv_1+nand2_1 {} fine-grid table vs direct runs, {} off-grid points",
                                      shortName(lib), kind, st.n),
                          fmt::format("worst {} at {}, median {:.2f} %", pct(st.worst_signed), st.worst_where,
                                      st.median_abs * 100),
                          fmt::format("<= {:.0f} %", kDirectWorstBound * 100), st.worst_abs <= kDirectWorstBound});
        }
      }
    }
    part("inv_1 shipped-grid medians, inv_1+nand2_1 fine-grid held-out");
    // Magic-extracted inverters (parasitic C, each finger's sa/sb from the layout) against every
    // entry of the shipped tt 25 C tables; the bound is a 10 % median for hd. hdll (from the
    // library GDS) is held to the same bound.
    for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
      constexpr double kExtractedMedianBound = 0.10;
      LibraryRequest req;
      req.lib = lib;
      req.variant = NetlistVariant::extracted;
      req.cells = {"inv_1", "inv_8"};
      LibraryResult r = build(req);
      auto ref = ShippedLibrary::load(pdk.shippedLiberty(lib, "tt_025C_1v80"));
      for (auto& cell : r.cells) {
        std::vector<ErrorSample> es;
        for (auto& e : entryErrors(cell, *ref)) es.push_back(e.sample);
        ErrorStats st = summarize(es);
        rows.push_back({fmt::format("{} extracted vs shipped, median of {} entries", cell.liberty_name, st.n),
                        fmt::format("{:.1f} % (worst {} at {})", st.median_abs * 100, pct(st.worst_signed), st.worst_where),
                        fmt::format("<= {:.0f} %", kExtractedMedianBound * 100), st.median_abs <= kExtractedMedianBound});
        powerInfoRows(rows, cell.liberty_name + " extracted", cell, *ref);
      }
    }

    part("extracted inverters");
    // A device played back: LUT and laws against direct runs at held-out points, and the LUT with
    // its currents scaled by 1000 (a planted fault) caught by the same replay.
    {
      DeviceSpec d = findDevice(twinDevices(pdk), "nfet_01v8", 0.65, 0.15);
      SweepGrid grid = SweepGrid::standard();
      grid.vgs.clear(), grid.vds.clear();
      for (int k = 0; k <= 36; ++k) grid.vgs.push_back(0.05 * k);
      for (int k = 1; k <= 18; ++k) grid.vds.push_back(0.1 * k);
      DeviceData data = sweepDevice(runner, pdk, d, "tt", grid);
      DeviceFit fit = fitDevice(data);
      auto biases = heldOutBiases(grid, 20, 2026);
      auto direct = measureBiases(runner, pdk, d, "tt", biases);
      DeviceLut lut = DeviceLut::fromData(data);
      DeviceLut planted = lut;
      for (auto& x : planted.i_channel) x *= 1000;
      auto worst = [](const ReplayResult& r, const std::string& what) {
        ErrorStats w;
        for (auto& row : r.rows)
          if (row.what == what && row.stats.worst_abs >= w.worst_abs) w = row.stats;
        return w;
      };
      ReplayResult good = replay(fit, lut, biases, direct), bad = replay(fit, planted, biases, direct);
      ErrorStats wl = worst(good, "LUT"), wb = worst(bad, "LUT");
      rows.push_back({"nfet_01v8 LUT vs direct runs, 80 held-out biases (-13/38/71/104 C)",
                      fmt::format("worst {} at {}", pct(wl.worst_signed), wl.worst_where), "<= 5 %",
                      wl.worst_abs <= kReplayTolerance});
      rows.push_back({"planted: nfet_01v8 LUT currents x1000 caught by replay",
                      fmt::format("worst {}", pct(wb.worst_signed)), "> 5 %", wb.worst_abs > kReplayTolerance});
      for (const char* law : {"subthreshold law", "alpha-power law"}) {
        ErrorStats w = worst(good, law);
        rows.push_back({fmt::format("nfet_01v8 {} vs direct runs (information)", law),
                        fmt::format("worst {} at {}, median {:.1f} %", pct(w.worst_signed), w.worst_where,
                                    w.median_abs * 100),
                        "-", true});
      }
    }

    part("nfet_01v8 LUT replay");
    // Planted faults in the Liberty we wrote, each caught by a value out of tolerance on that arc
    // when the file is checked against direct runs of the kit netlist.
    {
      LibraryRequest req;
      req.cells = {"inv_1"};
      LibraryResult r = buildLibrary(runner, pdk, req);
      const std::string cell = "sky130_fd_sc_hd__inv_1";
      auto verify = [&](const std::string& text, const std::string& name, const LibraryRequest& q) {
        std::string path = *out_dir + "/planted_" + name + ".lib";
        writeFileAtomic(path, text);
        double w = 0;
        std::string where;
        for (auto& row : verifyAgainstDirect(runner, pdk, path, q, 3, 2026))
          if (row.stats.worst_abs > w) w = row.stats.worst_abs, where = row.kind + " " + row.stats.worst_where;
        return std::pair{w, where};
      };
      auto [wc, wcw] = verify(r.liberty_text, "clean", req);
      rows.push_back({"hd inv_1 Liberty read back vs direct runs (3 points)", fmt::format("worst {:.1f} % ({})", wc * 100, wcw),
                      "<= 5 %", wc <= kDirectTolerance});
      for (auto [name, tag, text] :
           {std::tuple{"rise/fall swapped", "swap", plantSwapRiseFall(r.liberty_text, cell)},
            std::tuple{"time_unit 1ps (x1000)", "unit", plantTimeUnit(r.liberty_text)},
            std::tuple{"wrong timing_sense", "sense", plantWrongSense(r.liberty_text, cell)},
            std::tuple{"rise_power/fall_power swapped", "power", plantSwapPower(r.liberty_text, cell)}}) {
        auto [w, where] = verify(text, tag, req);
        rows.push_back({fmt::format("planted: hd inv_1 {} caught", name), fmt::format("worst {:.0f} % ({})", w * 100, where),
                        "> 5 %", w > kDirectTolerance});
      }
      LibraryRequest bad;
      bad.lib = CellLib::hdll;
      bad.cells = {"inv_1"};
      Subckt net = readCell(pdk, CellLib::hdll, "inv_1", NetlistVariant::lod);
      for (auto& f : net.fets)
        if (f.isNmos()) f.l_um *= 2;
      bad.netlist_override.emplace("inv_1", net);
      auto [wl, wlw] = verify(buildLibrary(runner, pdk, bad).liberty_text, "hdll_nfet_2l", bad);
      rows.push_back({"planted: hdll inv_1 nfet length doubled caught", fmt::format("worst {:.0f} % ({})", wl * 100, wlw),
                      "> 5 %", wl > kDirectTolerance});
    }

    part("planted Liberty faults");
    // The N_leak ring: model calibrated at 20 and 80 C (1.8 V), replayed at temperatures it never
    // saw; the two-point temperature estimate from the same sweep; Celsius for kelvin planted.
    {
      LeakRingSpec ls;
      std::vector<std::pair<double, double>> sweep, held = {{12.5, 1.8}, {37.5, 1.8}, {62.5, 1.8}, {92.5, 1.8}},
                                                    low_v = {{50, 1.3}};
      for (double t : tsenseTemps()) sweep.push_back({t, 1.8});
      Batch bs = leakRingBatch(pdk, ls, sweep), bh = leakRingBatch(pdk, ls, held), bl = leakRingBatch(pdk, ls, low_v);
      auto res = runner.runAll({&bs, &bh, &bl});
      auto ps = leakRingResults(bs, res[0], sweep), ph = leakRingResults(bh, res[1], held),
           pl = leakRingResults(bl, res[2], low_v);
      auto [fn, fp] = leakRingDeviceFits(runner, pdk, ls);
      auto at = [&](double t) {
        for (auto& p : ps)
          if (p.temp_c == t) return p;
        throw obtra::Error("check: no ring point at " + std::to_string(t));
      };
      LeakRingModel m = calibrateLeakRing(ls, fn, at(20), at(80));
      writeFileAtomic(leakModelPath(*out_dir, ls), m.toJson());
      std::vector<ErrorSample> es;
      for (auto& p : ph) es.push_back({m.frequency(p.vdd, p.temp_c), p.freq_hz, fmt::format("{:g} C", p.temp_c)});
      ErrorStats st = summarize(es);
      rows.push_back({"N_leak ring model vs direct runs, 4 held-out temperatures at 1.8 V",
                      fmt::format("worst {} ({}), median {:.2f} %", pct(st.worst_signed), st.worst_where, st.median_abs * 100),
                      "<= 5 %", st.worst_abs <= kDirectWorstBound});
      double lv = m.frequency(pl[0].vdd, pl[0].temp_c) / pl[0].freq_hz - 1;
      rows.push_back({"N_leak ring model at 50 C, 1.3 V (information: supply error, docs/leak_rings_report.md)",
                      pct(lv), "-", true});
      TsenseResult tr = estimateErrors(ps, 20, 80, true, nullptr, false);
      rows.push_back({"tsense ln F = a/T + b (20, 80 C) vs simulated T, 10..100 C every 5 C, tt 1.8 V",
                      fmt::format("worst {:+.2f} C at {:g} C, median {:.2f} C", tr.lin_worst, tr.lin_worst_at, tr.lin_median),
                      fmt::format("<= {:g} C", kTsenseBoundC), std::fabs(tr.lin_worst) <= kTsenseBoundC});
      TsenseResult bad = estimateErrors(ps, 20, 80, false, nullptr, false);
      rows.push_back({"planted: Celsius for kelvin in the ln F fit caught",
                      fmt::format("worst {:+.1f} C at {:g} C", bad.lin_worst, bad.lin_worst_at),
                      fmt::format("> {:g} C", kTsenseBoundC), std::fabs(bad.lin_worst) > kTsenseBoundC});
    }

    part("N_leak ring, tsense");
    // Mapping, timing and SDF with every library, and an 8-cell path against ngspice.
    // At an off-grid point: no shipped corner and no characterised T/V of any other check.
    const std::vector<std::string> path_libs = *full ? std::vector<std::string>{"hd", "hdll"} : std::vector<std::string>{"hd"};
    for (auto& pr : pathChecks(runner, pdk, path_libs, "lod", Condition{"tt", 47, 1.71}, 0.1, 0.005, *out_dir + "/paths"))
      rows.push_back({pr.check, pr.measured, pr.bound, pr.pass});
    part(*full ? "paths (lod twin libraries, Yosys, OpenSTA)" : "hd path (lod twin library, Yosys, OpenSTA)");
    if (*full) {
      // The same path on Magic-extracted cells (hd from .mag, hdll from GDS; parasitic C, per-finger
      // stress) on both sides,
      // placed, routed and extracted by OpenROAD: its SPEF read by OpenSTA, simulated by ngspice.
      for (auto& pr : pathChecks(runner, pdk, {"hd", "hdll"}, "extracted", Condition{"tt", 47, 1.71}, 0.1, 0.005,
                                 *out_dir + "/paths_extracted", true))
        rows.push_back({pr.check + " (extracted cells)", pr.measured, pr.bound, pr.pass});
      part("routed paths (extracted twin libraries, OpenROAD)");
    }
    StaReadResult sta = staReadLiberty(libs);
    rows.push_back({"OpenSTA reads every Liberty written",
                    fmt::format("exit {}, {} warnings, {} errors", sta.exit_code, sta.warnings, sta.errors),
                    "0 warnings, 0 errors", sta.clean()});
    if (!sta.clean()) fmt::print(stderr, "{}", sta.log);

    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    int failed = 0, info = 0;
    fmt::print("| check | measured | bound | result |\n|---|---|---|---|\n");
    for (auto& r : rows) {
      fmt::print("| {} | {} | {} | {} |\n", r.check, r.measured, r.bound, r.bound == "-" ? "info" : r.pass ? "pass" : "FAIL");
      failed += !r.pass;
      info += r.bound == "-";
    }
    part("OpenSTA read-back");
    fmt::print("\n| part of the check | wall | CPU of ngspice and tools | points simulated |\n|---|---|---|---|\n");
    for (auto& p : parts) fmt::print("{}\n", p);
    fmt::print("\n");
    printRunnerStats(runner);
    fmt::print("{} information rows; wall time {:.0f} s\n", info, wall);
    if (!*full)
      fmt::print("not run here (obtra check --full): the hdll 8-cell path and the routed paths of both libraries\n");
    fmt::print("check: {} passed, {} failed\n", rows.size() - failed - info, failed);
    if (failed) throw obtra::Error(fmt::format("{} check(s) failed", failed));
  });
}

}  // namespace obtra::cli
