#include <fmt/format.h>

#include <sstream>

#include "charz/internal_power.hh"
#include "charz/library.hh"
#include "cli/common.hh"
#include "liberty/compare.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {
struct LibertyArgs {
  std::string models = "combined";
  std::string lib = "hd", corner = "tt", netlist = "lod", cells = "inv_1", flavour = "shipped", grid = "fine", out, report;
  std::string reference = "tt_025C_1v80";
  double temp_c = 25, vdd = 1.8;
};

}  // namespace

void setupLiberty(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<LibertyArgs>();
  auto* cmd = app.add_subcommand("liberty", "characterise cells into a Liberty (NLDM) file");
  cmd->add_option("--lib", a->lib, "hd or hdll")->capture_default_str();
  cmd->add_option("--corner", a->corner, "model corner: tt ss ff sf fs")->capture_default_str();
  cmd->add_option("--temp", a->temp_c, "temperature, C")->capture_default_str();
  cmd->add_option("--vdd", a->vdd, "supply, V")->capture_default_str();
  cmd->add_option("--cells", a->cells, "comma-separated short names (inv_1,nand2_1), or 'twins' for the seven twin cells")->capture_default_str();
  cmd->add_option("--netlist", a->netlist, "plain | lod | junction (lod + drain/source areas from the layout) | extracted")->capture_default_str();
  cmd->add_option("--flavour", a->flavour, "shipped | svt (pfet_01v8 for the hvt pfet) | lvt (nfet_01v8_lvt)")
      ->capture_default_str();
  cmd->add_option("--grid", a->grid, "table indices: fine (the shipped grid + the geometric midpoint of each interval, 13x13, split again where a cell centre misses 1 %) | shipped (the kit's 7x7)")
      ->capture_default_str();
  cmd->add_option("--out", a->out, "Liberty file to write (default out/lib/<library>.lib)");
  cmd->add_option("--report", a->report, "comparison report (default out/reports/<library>.md)");
  cmd->add_option("--reference", a->reference, "shipped corner compared against; its header and grids are used")->capture_default_str();
  cmd->add_option("--models", a->models, "model set: combined (default) or ngspice (libs.tech/ngspice)")
      ->capture_default_str();
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    pdk.setModelSet(a->models);
    LibraryRequest req;
    req.lib = parseCellLib(a->lib);
    req.variant = parseVariant(a->netlist);
    req.flavour = parseFlavour(a->flavour);
    req.cond = Condition{a->corner, a->temp_c, a->vdd};
    req.cells = cellList(a->cells);
    req.grid = parseGrid(a->grid);
    // Header facts and each cell's grid from the file compared against: the kit's grids differ
    // between corners (ss files run to 10 ns and 0.6 pF).
    req.header_corner = a->reference;
    Runner runner(runnerOptions(g));
    LibraryResult r = buildLibrary(runner, pdk, req);
    std::string out = a->out.empty() ? "out/lib/" + r.library_name + ".lib" : a->out;
    writeFileAtomic(out, r.liberty_text);

    auto ref = ShippedLibrary::load(pdk.shippedLiberty(req.lib, a->reference));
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
                                 r.library_name, a->netlist, a->corner, a->temp_c, a->vdd, a->reference, ref->path());
    for (auto& n : r.notes) md += "**" + n + "**\n\n";
    md += comparisonMarkdown(rows);
    std::string report = a->report.empty() ? "out/reports/" + r.library_name + ".md" : a->report;
    writeFileAtomic(report, md);
    printRunnerStats(runner);
    fmt::print("{}\nwrote {}\nreport {}\n", md, out, report);
  });
}

}  // namespace obtra::cli
