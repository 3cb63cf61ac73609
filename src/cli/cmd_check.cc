#include <fmt/format.h>

#include <chrono>
#include <cmath>
#include <map>
#include <random>
#include <tuple>

#include "charz/heldout.hh"
#include "charz/internal_power.hh"
#include "charz/library.hh"
#include "charz/ring.hh"
#include "cli/cmd_liberty.hh"
#include "cli/common.hh"
#include "cli/yosys_map.hh"
#include "dev/analysis.hh"
#include "dev/served.hh"
#include "charz/ship_gate.hh"
#include "charz/step_study.hh"
#include "liberty/compare.hh"
#include "liberty/verify.hh"
#include "report/gate.hh"
#include "report/sta.hh"
#include "util/fs.hh"
#include "util/source_dir.hh"

namespace obtra::cli {

namespace {

using ByKind = std::map<std::string, std::vector<ErrorSample>>;

// Internal power against the shipped tables, for information (docs/power_report.md).
void powerInfoRows(std::vector<CheckRow>& rows, const std::string& what, const CellTables& cell,
                   const ShippedLibrary& ref) {
  for (auto& tc : summarizeByTable(powerEntryErrors(cell, ref)))
    if (tc.kind == "internal energy/cycle")
      rows.push_back(infoRow(fmt::format("{} {} {} vs shipped, median", what, tc.arc, tc.kind),
                             fmt::format("{:.1f} % (worst {} at {})", tc.stats.median_abs * 100,
                                         pct(tc.stats.worst_signed), tc.stats.worst_where),
                             "the kit netlists carry no junction areas (ad/as/pd/ps), so lod and plain cells miss "
                             "the drains' own switched capacitance; no issue sets a bound on energy against the "
                             "kit's tables (docs/power_report.md)"));
}

// Every entry of our tables against the shipped ones, grouped per table kind.
ByKind shippedByKind(const CellTables& cell, const ShippedLibrary& ref) {
  ByKind by;
  for (auto& e : entryErrors(cell, ref)) by[e.kind].push_back(e.sample);
  return by;
}

void addAll(std::vector<CheckRow>& rows, const std::vector<GateResult>& results) {
  for (auto& r : results) rows.push_back(gatedRow(r));
}

}  // namespace

void setupCheck(CLI::App& app, GlobalOptions& g) {
  auto out_dir = std::make_shared<std::string>("out/check");
  auto full = std::make_shared<bool>(false);
  auto list_path = std::make_shared<std::string>(notYetMetPath());
  auto* cmd = app.add_subcommand("check", "acceptance run: characterise, read back, compare, replay");
  cmd->add_option("--out", *out_dir, "folder for what the check writes")->capture_default_str();
  cmd->add_option("--not-yet-met", *list_path, "the list of figures not yet met")->capture_default_str();
  // CI runs the check without --full (README, "CI time"): on 2 cores the hdll path's twin library
  // took about 250 s and the routed paths' extracted twin libraries with OpenROAD 502 s.
  cmd->add_flag("--full", *full,
                "also the hdll 8-cell path with its twin library and the routed paths (Magic-extracted twin "
                "libraries of hd and hdll, OpenROAD)");
  cmd->callback([out_dir, full, list_path, &g]() {
    auto t0 = std::chrono::steady_clock::now();
    // The list first: a malformed list fails before any simulation.
    std::vector<NotYetMet> listed = loadNotYetMet(*list_path);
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

    // Characterise, write under out_dir, and keep the path for the OpenSTA read-back at the end.
    auto build = [&](const LibraryRequest& q) {
      LibraryResult r = buildLibrary(runner, pdk, q);
      std::string path = *out_dir + "/" + r.library_name + ".lib";
      writeFileAtomic(path, r.liberty_text);
      libs.push_back(path);
      return r;
    };
    const std::vector<std::string> table_kinds = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

    for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
      const std::string ln = shortName(lib);
      LibraryRequest req;
      req.lib = lib;
      req.cells = {"inv_1"};
      LibraryResult r = build(req);
      auto ref = ShippedLibrary::load(pdk.shippedLiberty(lib, "tt_025C_1v80"));
      addAll(rows, evaluatePerKind(gate("shipped_median"), ln + "/lod/tt_025C_1v80/inv_1",
                                   ln + " inv_1 (lod, shipped grid) {kind} vs shipped tt_025C_1v80, every entry",
                                   relativeByKind(shippedByKind(r.cells[0], *ref)), table_kinds));
      powerInfoRows(rows, ln + " inv_1", r.cells[0], *ref);

      // The geometric centre of one mid-grid cell of the shipped 7x7 grid, where bilinear
      // interpolation of a curved surface sags most.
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
          rows.push_back(infoRow(fmt::format("{} inv_1 {} at a shipped-grid cell centre", ln, kind),
                                 fmt::format("{} at {}", pct(e.rel()), e.where),
                                 "the shipped 7x7 grid is not the default; the default fine grid is gated against "
                                 "direct runs below. Shown for the sag of bilinear interpolation between the kit's "
                                 "indices"));
        }
      }
      // The default Liberty (fine grid) against direct runs at off-grid points of every arc.
      {
        LibraryRequest fine = req;
        fine.grid = IndexGrid::fine;
        fine.cells = {"inv_1", "nand2_1"};
        LibraryResult rf = build(fine);
        ByKind by_kind;
        for (auto& hc : heldOutErrors(runner, pdk, fine, rf, 6, 2026))
          for (auto& [kind, es] : hc.by_kind)
            for (auto& e : es)
              by_kind[kind].push_back(
                  {e.ours, e.ref, hc.liberty_name.substr(hc.liberty_name.find("__") + 2) + " " + e.where});
        addAll(rows, evaluatePerKind(gate("direct_worst"), ln + "/lod/tt_025C_1v80/fine/inv_1+nand2_1",
                                     ln + " inv_1+nand2_1 fine-grid {kind} table vs direct runs, 6 off-grid points per arc",
                                     relativeByKind(by_kind),
                                     {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                      "internal energy/cycle", "rise_power", "fall_power"}));
      }
    }
    part("inv_1 shipped-grid medians, inv_1+nand2_1 fine-grid held-out");

    // Magic-extracted inverters (parasitic C, each finger's sa/sb from the layout) against every
    // entry of the shipped tt 25 C tables, per table kind.
    for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
      LibraryRequest req;
      req.lib = lib;
      req.variant = NetlistVariant::extracted;
      req.cells = {"inv_1", "inv_8"};
      LibraryResult r = buildLibrary(runner, pdk, req);
      auto ref = ShippedLibrary::load(pdk.shippedLiberty(lib, "tt_025C_1v80"));
      // Written as `obtra liberty` writes it: only the cells whose tables pass (shipGate); the
      // figures below are measured on every cell characterised, the left-out ones included.
      {
        ShipGate sg = shipGate(r.cells, lib, req.variant, req.flavour, req.cond, *ref);
        std::string path = *out_dir + "/" + r.library_name + ".lib";
        writeFileAtomic(path, gatedLibertyText(pdk, req, r, sg));
        libs.push_back(path);
        rows.push_back(infoRow(fmt::format("{} extracted inv_1, inv_8 at tt 25 C 1.8 V: what ships", shortName(lib)),
                               fmt::format("{} cell(s) written, {} left out", sg.kept.size(), sg.rejected.size()), sg.why));
      }
      for (size_t c = 0; c < r.cells.size(); ++c) {
        const CellTables& cell = r.cells[c];
        addAll(rows, evaluatePerKind(gate("extracted_median"),
                                     fmt::format("{}/extracted/tt_025C_1v80/{}", shortName(lib), req.cells[c]),
                                     cell.liberty_name + " extracted {kind} vs shipped tt_025C_1v80, every entry",
                                     relativeByKind(shippedByKind(cell, *ref)), table_kinds));
        powerInfoRows(rows, cell.liberty_name + " extracted", cell, *ref);
      }
    }
    part("extracted inverters");

    // Every twin-cell FET swept, fitted and replayed at held-out biases as `obtra devices` does:
    // the LUT (as read back from its text) and the two laws in their regions.
    {
      DeviceRun dr = runDevices(runner, pdk, twinDevices(pdk), "tt", SweepGrid::standard(), 40);
      // The same gate instances `obtra devices` evaluates and serves by (src/dev/served.cc).
      for (size_t k = 0; k < dr.specs.size(); ++k) addAll(rows, deviceGateResults(dr, k, "tt"));
    }
    part("devices: 9 FETs swept, fitted, replayed");

    // The Liberty we wrote read back by file and checked against direct runs of the kit netlist by
    // the code `obtra verify` runs (src/liberty/verify.cc), hd and hdll: every table at 3 off-grid
    // points per arc and at each index point, pin capacitance, leakage, and the cell's pins, arcs
    // and states against the kit cell's, at the condition the file states.
    for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
      LibraryRequest req;
      req.lib = lib;
      req.cells = {"inv_1"};
      LibraryResult r = buildLibrary(runner, pdk, req);
      std::string path = *out_dir + "/readback_" + shortName(lib) + ".lib";
      writeFileAtomic(path, r.liberty_text);
      VerifyOptions vo;
      vo.points = 3;
      vo.seed = 2026;
      addAll(rows, verifyLiberty(runner, pdk, path, vo).results);
    }
    part("Liberty read back against direct runs");

    // The step study on a fixed sample (`obtra steps`, README "Time step"): hd and hdll inv_1 and
    // nand2_1 on the shipped grid at tt 25 C 1.8 V, every index point and cell centre of every arc
    // and side state again at half its maximum step and at a tenth of reltol, and each leakage state
    // at a tenth of reltol; the change per kind within step_converged's bound.
    for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
      LibraryRequest req;
      req.lib = lib;
      req.cells = {"inv_1", "nand2_1"};
      StepStudy st = runStepStudy(runner, pdk, req);
      addAll(rows, stepGates(st, shortName(lib) + "/lod/tt_025C_1v80/shipped/inv_1,nand2_1",
                             shortName(lib) + " inv_1+nand2_1 (shipped grid)"));
    }
    part("step study: half step and a tenth of reltol");

    // The N_leak ring: model calibrated at 20 and 80 C (1.8 V), replayed at temperatures and
    // supplies it never saw; the two-point temperature estimate from the same sweep. The rings report's 20 held-out points (seed 91) choose the served domain as
    // `obtra rings` does (servedLeakDomain); four fresh points inside it (seed 92), never used to
    // choose it, judge the model as served.
    {
      LeakRingSpec ls;
      const Gate& g = gate("nleak_model");
      std::vector<std::pair<double, double>> sweep, held = {{12.5, 1.8}, {37.5, 1.8}, {62.5, 1.8}, {92.5, 1.8}};
      auto report_set = leakHeldOut(20, 1.2, 1.95, 91);
      for (double t : tsenseTemps()) sweep.push_back({t, 1.8});
      Batch bs = leakRingBatch(pdk, ls, sweep), bh = leakRingBatch(pdk, ls, held), bv = leakRingBatch(pdk, ls, report_set);
      auto res = runner.runAll({&bs, &bh, &bv});
      auto ps = leakRingResults(bs, res[0], sweep), ph = leakRingResults(bh, res[1], held),
           pv = leakRingResults(bv, res[2], report_set);
      auto [fn, fp] = leakRingDeviceFits(runner, pdk, ls);
      auto at = [&](double t) {
        for (auto& p : ps)
          if (p.temp_c == t) return p;
        throw obtra::Error("check: no ring point at " + std::to_string(t));
      };
      LeakRingModel m = calibrateLeakRing(ls, fn, at(20), at(80));
      auto errors = [&](const std::vector<LeakRingPoint>& pts) {
        std::vector<ErrorSample> es;
        for (auto& p : pts) es.push_back({m.frequency(p.vdd, p.temp_c), p.freq_hz, fmt::format("{:g} C, {:.3f} V", p.temp_c, p.vdd)});
        return es;
      };
      rows.push_back(gatedRow(evaluate(g, leakGateId(ls, "1.8V"),
                                       "N_leak ring model vs direct runs, 4 held-out temperatures at 1.8 V", errors(ph))));
      rows.push_back(gatedRow(evaluate(g, leakGateId(ls, "1.2-1.95V"),
                                       "N_leak ring model vs direct runs at the report's held-out set (10..100 C x 1.2..1.95 V)",
                                       errors(pv))));
      // The served domain from the report's held-out set and the 1.8 V sweep, as `obtra rings` chooses it.
      std::vector<LeakRingPoint> judged = pv;
      for (auto& p : ps)
        if (p.temp_c != 20 && p.temp_c != 80) judged.push_back(p);
      m.domain = servedLeakDomain(m, judged, 1.8, g.bound);
      if (m.domain.v_lo > m.domain.v_hi) {
        rows.push_back(gatedRow(evaluate(g, leakGateId(ls, "served"), "N_leak ring model: no served domain", std::vector<ErrorSample>{})));
      } else {
        auto fresh = pointsInside(m.domain, 4, 92);
        Batch bf = leakRingBatch(pdk, ls, fresh);
        auto pf = leakRingResults(bf, runner.run(bf), fresh);
        rows.push_back(gatedRow(evaluate(g, leakGateId(ls, "served"),
                                         "N_leak ring model as served (" + m.domain.text() +
                                             ") vs direct runs at 4 fresh points inside it (seed 92)",
                                         errors(pf))));
        writeFileAtomic(leakModelPath(*out_dir, ls), m.toJson());
      }
      auto tsenseValues = [](const TsenseResult& tr) {
        std::vector<GateValue> v;
        for (auto& r : tr.rows) v.push_back({r.est_linear - r.temp_c, fmt::format("{:g} C", r.temp_c)});
        return v;
      };
      rows.push_back(gatedRow(evaluate(gate("tsense"), "tsense/tt/1.8V/estimate",
                                       "tsense ln F = a/T + b (20, 80 C) vs simulated T, 10..100 C every 5 C, tt 1.8 V",
                                       tsenseValues(estimateErrors(ps, 20, 80, nullptr, false)))));
    }
    part("N_leak ring, tsense");

    // The enable-NAND rings of the 14 twins (20 stages, the default lod netlists): drive currents
    // at DC, the calibration pair chosen from them, and the model against the rings report's fixed
    // sample of its held-out set (seed kRingHeldOutSeed): the plane's four corners and the first
    // two drawn points. `obtra rings` judges the whole set (24 points), on the plain netlists too.
    {
      std::vector<RingSpec> specs;
      for (auto& cell : cellList("twins"))
        for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
          RingSpec r;
          r.lib = lib, r.cell = cell;
          specs.push_back(r);
        }
      for (auto& run : runRings(runner, pdk, specs, ringHeldOut(20, kRingHeldOutSeed), 6))
        rows.push_back(gatedRow(ringGate(
            run, fmt::format("{} {} ring model vs direct runs at the plane's 4 corners and 2 drawn points (seed {})",
                             shortName(run.spec.lib), run.spec.cell, kRingHeldOutSeed),
            "sample6")));
    }
    part("cell rings: 14 twins");

    // Mapping, timing and SDF with every library, and an 8-cell path against ngspice.
    // At an off-grid point: no shipped corner and no characterised T/V of any other check.
    const std::vector<std::string> path_libs = *full ? std::vector<std::string>{"hd", "hdll"} : std::vector<std::string>{"hd"};
    for (auto& r : pathChecks(runner, pdk, path_libs, "lod", Condition{"tt", 47, 1.71}, 0.1, 0.005, *out_dir + "/paths"))
      rows.push_back(r);
    part(*full ? "paths (lod twin libraries, Yosys, OpenSTA)" : "hd path (lod twin library, Yosys, OpenSTA)");
    // The default twin library exactly as `obtra liberty --lib hd --cells twins` writes it (the twins
    // and the cells ABC needs; lod, fine grid) at the path's 47 C 1.71 V, mapped by Yosys as written:
    // tests/cases/mux_xor.v through read_liberty -lib, synth, abc -liberty (tcl/yosys_map.tcl).
    {
      LibertyArgs la;
      la.cells = "twins", la.temp_c = 47, la.vdd = 1.71;
      la.out = *out_dir + "/liberty/twins_hd.lib", la.report = *out_dir + "/liberty/twins_hd.md";
      LibertyRun lr = runLiberty(runner, pdk, la);
      libs.push_back(lr.out);
      addAll(rows, lr.gate.results);
      rows.push_back(infoRow("hd liberty --cells twins at tt 47 C 1.71 V (lod, fine grid): what ships",
                             fmt::format("{} cell(s) written, {} left out", lr.gate.kept.size(), lr.gate.rejected.size()),
                             lr.gate.why));
      const std::string id = "hd/lod/fine/tt_47C_1.71V/liberty twins", mapped = *out_dir + "/liberty/mux_xor_hd.v";
      std::remove(mapped.c_str());  // an earlier run's netlist must not stand in for this one's
      YosysMapRun y = yosysMap(sourceDir() + "/tests/cases/mux_xor.v", "mux_xor", lr.out, mapped);
      rows.push_back(gatedRow(evaluateOne(gate("tool_exit"), "tool_exit/yosys/mux_xor/" + id,
                                          "hd Yosys maps mux_xor with `obtra liberty --cells twins`'s file, exit code",
                                          y.exit_code)));
      rows.push_back(gatedRow(evaluateOne(gate("tool_messages"), "tool_messages/yosys/mux_xor/" + id + "/warnings",
                                          "hd Yosys maps mux_xor with `obtra liberty --cells twins`'s file, warnings",
                                          y.warnings)));
      if (y.exit_code != 0 || !fileExists(mapped)) {
        writeFileAtomic(*out_dir + "/liberty/mux_xor_hd_yosys.log", y.log);
        if (y.exit_code == 0)
          rows.push_back(gatedRow(evaluateOne(gate("tool_exit"), "tool_exit/yosys/mux_xor/" + id + "/netlist",
                                              "hd Yosys wrote the mapped mux_xor", 1, mapped + " missing")));
      }
      part("hd default twin library (liberty --cells twins, fine grid), Yosys maps mux_xor");
    }
    if (*full) {
      // The same path on Magic-extracted cells (hd from .mag, hdll from GDS; parasitic C, per-finger
      // stress) on both sides, placed, routed and extracted by OpenROAD: its SPEF read by OpenSTA,
      // simulated by ngspice.
      for (auto& r : pathChecks(runner, pdk, {"hd", "hdll"}, "extracted", Condition{"tt", 47, 1.71}, 0.1, 0.005,
                                *out_dir + "/paths_extracted", true))
        rows.push_back(r);
      part("routed paths (extracted twin libraries, OpenROAD)");
    }
    StaReadResult sta = staReadLiberty(libs);
    rows.push_back(gatedRow(evaluateOne(gate("tool_exit"), "tool_exit/sta/read_liberty", "OpenSTA reads every Liberty written, exit code",
                                        sta.exit_code)));
    rows.push_back(gatedRow(evaluateOne(gate("tool_messages"), "tool_messages/sta/read_liberty/warnings",
                                        "OpenSTA reads every Liberty written, warnings", sta.warnings)));
    rows.push_back(gatedRow(evaluateOne(gate("tool_messages"), "tool_messages/sta/read_liberty/errors",
                                        "OpenSTA reads every Liberty written, errors", sta.errors)));
    if (!sta.clean()) fmt::print(stderr, "{}", sta.log);
    part("OpenSTA read-back");

    // Verdicts: a failing gate passes the run only when the list holds it; a listed gate that
    // passes, or one this run did not measure, fails it.
    std::vector<GateResult> results = gateResults(rows);
    Reconciled rc = reconcile(results, listed);
    writeGateResults("check", results, rc);
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    std::string table = checkTable(rows, rc);
    std::string nym = notYetMetTable(results, listed);
    writeFileAtomic(*out_dir + "/check.md", table);
    writeFileAtomic(*out_dir + "/not_yet_met.md", nym);
    fmt::print("{}", table);
    fmt::print("\n| part of the check | wall | CPU of ngspice and tools | points simulated |\n|---|---|---|---|\n");
    for (auto& p : parts) fmt::print("{}\n", p);
    fmt::print("\n");
    printRunnerStats(runner);
    int info = 0, passed = 0, not_yet = 0;
    for (auto& r : rows) info += r.info();
    for (auto v : rc.verdicts) passed += v == Verdict::pass, not_yet += v == Verdict::not_yet_met;
    fmt::print("{} information rows; wall time {:.0f} s\n", info, wall);
    if (!*full)
      fmt::print("not run here (obtra check --full): the hdll 8-cell path and the routed paths of both libraries\n");
    fmt::print("\n{}\n", nym);
    fmt::print("{} figures not yet met (listed in {})\n", not_yet, *list_path);
    int failed = rc.failures();
    fmt::print("check: {} passed, {} failed\n", passed, failed);
    if (failed) throw obtra::Error(fmt::format("{} check(s) failed (see {}/check.md)", failed, *out_dir));
  });
}

}  // namespace obtra::cli
