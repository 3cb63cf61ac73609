#include "cli/cmd_liberty.hh"

#include <fmt/format.h>

#include <algorithm>
#include <filesystem>

#include "charz/internal_power.hh"
#include "charz/library.hh"
#include "cli/common.hh"
#include "kit/twins.hh"
#include "liberty/compare.hh"
#include "util/fs.hh"

namespace obtra::cli {

LibertyRun runLiberty(Runner& runner, const Pdk& pdk, const LibertyArgs& a) {
  LibertyRun run;
  LibraryRequest& req = run.req;
  req.lib = parseCellLib(a.lib);
  req.variant = parseVariant(a.netlist);
  req.flavour = parseFlavour(a.flavour);
  req.cond = Condition{a.corner, a.temp_c, a.vdd};
  req.cells = libertyCellList(a.cells);
  req.grid = parseGrid(a.grid);
  for (auto& cn : a.cell_netlists) {
    auto eq = cn.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 1 == cn.size())
      throw Error("--cell-netlist '" + cn + "': expected CELL=FILE (inv_1=my_inv_1.spice)");
    std::string cell = cn.substr(0, eq);
    if (std::find(req.cells.begin(), req.cells.end(), cell) == req.cells.end())
      throw Error("--cell-netlist names " + cell + ", which --cells does not characterise");
    if (!req.cell_netlists.emplace(cell, cn.substr(eq + 1)).second) throw Error("--cell-netlist names " + cell + " twice");
  }
  // Header facts and each cell's grid from the file compared against: the kit's grids differ
  // between corners (ss files run to 10 ns and 0.6 pF).
  req.header_corner = a.reference;
  run.lib = buildLibrary(runner, pdk, req);
  const LibraryResult& r = run.lib;
  run.out = a.out.empty() ? "out/lib/" + r.library_name + ".lib" : a.out;
  run.report = a.report.empty() ? "out/reports/" + r.library_name + ".md" : a.report;

  auto ref = ShippedLibrary::load(pdk.shippedLiberty(req.lib, a.reference));
  run.gate = shipGate(r.cells, req.lib, req.variant, req.flavour, req.cond, *ref);
  std::string hint;
  if (!run.gate.gated() && req.flavour == Flavour::shipped)
    for (auto& sc : shippedCorners(pdk, req.lib))
      if (sameCondition(sc.cond, req.cond))
        hint = fmt::format(" The kit ships {} at this condition: --reference {} gates against it.", sc.name, sc.name);

  std::vector<TableComparison> rows;
  for (auto& c : r.cells) {
    auto t = compareWithShipped(c, *ref);
    auto cap = compareCapacitance(c, *ref);
    auto pw = summarizeByTable(powerEntryErrors(c, *ref));
    rows.insert(rows.end(), t.begin(), t.end());
    rows.insert(rows.end(), cap.begin(), cap.end());
    rows.insert(rows.end(), pw.begin(), pw.end());
  }
  std::string md = fmt::format("# {}\n\nOurs ({} netlist, {} {} C {} V) against the shipped {} ({}).\n"
                               "Relative error = (ours - shipped) / shipped over every table entry; rise_power "
                               "and fall_power as a share of the shipped internal energy per cycle (their sum) at "
                               "the entry, since each crosses zero.\n\n",
                               r.library_name, a.netlist, a.corner, a.temp_c, a.vdd, a.reference, ref->path());
  for (auto& n : r.notes) md += "**" + n + "**\n\n";
  md += run.gate.markdown() + (hint.empty() ? "" : "\n" + hint.substr(1) + "\n") +
        "\n## Every cell characterised against the shipped tables\n\n" +
        (run.gate.rejected.empty() ? "" : "Left-out cells included: these are the measurements that left them out.\n\n");
  md += comparisonMarkdown(rows);
  run.markdown = md;
  writeFileAtomic(run.report, md);
  std::string stem = std::filesystem::path(run.out).stem().string();  // out/lib/<library>.lib -> <library>
  run.rejected = writeRejected(dirName(run.out), stem, r.library_name, run.gate);
  if (run.gate.kept.empty()) {
    // Every cell left out: an Error, no empty library, and no earlier run's file of this name
    // serving the tables that now miss.
    bool removed = removeIfHoldsRejected(run.out, run.gate);
    try {
      gatedLibertyText(pdk, req, r, run.gate);
    } catch (const Error& e) {
      throw Error(fmt::format("{} (listed in {}{})", e.what(), run.rejected,
                              removed ? "; the earlier " + run.out + ", which held a left-out cell, removed" : ""));
    }
  }
  writeFileAtomic(run.out, gatedLibertyText(pdk, req, r, run.gate));
  return run;
}

void setupLiberty(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<LibertyArgs>();
  auto* cmd = app.add_subcommand(
      "liberty",
      "characterise cells into a Liberty (NLDM) file; at the reference corner's own condition only the cells "
      "whose tables pass their gate (shipped_median, extracted_median) are written, the others named in the "
      "file's header, the report and <out dir>/rejected/<out file's name>.md");
  cmd->add_option("--lib", a->lib, "hd or hdll")->capture_default_str();
  cmd->add_option("--corner", a->corner, "model corner: tt ss ff sf fs")->capture_default_str();
  cmd->add_option("--temp", a->temp_c, "temperature, C")->capture_default_str();
  cmd->add_option("--vdd", a->vdd, "supply, V")->capture_default_str();
  cmd->add_option("--cells", a->cells,
                  fmt::format("comma-separated short names (inv_1,nand2_1), or 'twins': the seven twin cells plus {} "
                              "(Yosys's abc -liberty stops with 'ABC failed with status B' on the twins alone: its "
                              "mappers need a buffer), so the library maps as written",
                              fmt::join(mappingCells(), ", ")))
      ->capture_default_str();
  cmd->add_option("--netlist", a->netlist, "plain | lod | junction (lod + drain/source areas from the layout) | extracted")->capture_default_str();
  cmd->add_option("--flavour", a->flavour, "shipped | svt (pfet_01v8 for the hvt pfet) | lvt (nfet_01v8_lvt)")
      ->capture_default_str();
  cmd->add_option("--grid", a->grid, "table indices: fine (the shipped grid + the geometric midpoint of each interval, 13x13, split again where a cell centre misses 1 %) | shipped (the kit's 7x7)")
      ->capture_default_str();
  cmd->add_option("--out", a->out, "Liberty file to write (default out/lib/<library>.lib)");
  cmd->add_option("--report", a->report, "comparison report (default out/reports/<library>.md)");
  cmd->add_option("--reference", a->reference,
                  "shipped corner compared against; its header and grids are used, and the cells are gated against "
                  "its tables when the condition characterised is its own")
      ->capture_default_str();
  cmd->add_option("--cell-netlist", a->cell_netlists,
                  "CELL=FILE: characterise CELL from the .subckt of the kit cell's full name in FILE (SPICE, the kit "
                  "cell's pins, used as written: no LOD or junction parameters added) instead of the kit's netlist; "
                  "repeatable. The report and the Liberty header name the file");
  cmd->add_option("--models", a->models, "model set: combined (default) or ngspice (libs.tech/ngspice)")
      ->capture_default_str();
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    pdk.setModelSet(a->models);
    Runner runner(runnerOptions(g));
    LibertyRun run = runLiberty(runner, pdk, *a);
    printRunnerStats(runner);
    fmt::print("{}\nwrote {}\nreport {}\n", run.markdown, run.out, run.report);
    if (!run.rejected.empty())
      fmt::print("left out {} cell(s), named in {} and the Liberty file's header\n", run.gate.rejected.size(), run.rejected);
    finishGated("liberty", run.gate.results);
  });
}

}  // namespace obtra::cli
