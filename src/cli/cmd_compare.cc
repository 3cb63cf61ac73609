#include <fmt/format.h>

#include <algorithm>
#include <map>
#include <sstream>

#include "charz/internal_power.hh"
#include "charz/library.hh"
#include "charz/ship_gate.hh"
#include "cli/common.hh"
#include "liberty/compare.hh"
#include "report/plot.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {

struct CompareArgs {
  std::string models = "combined";
  std::string libs = "hd,hdll", process = "tt", netlists = "plain,lod", cells = "twins", out_dir = "out/compare";
};

}  // namespace

void setupCompare(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<CompareArgs>();
  auto* cmd = app.add_subcommand("compare", "our Liberty at every shipped corner of a process, against the kit's tables; "
                                            "each corner's Liberty holds only the cells whose tables pass their gate "
                                            "(shipped_median; extracted_median for extracted cells), the others named "
                                            "in its header, compare.md and <out dir>/rejected/<library>_<models>.md");
  cmd->add_option("--libs", a->libs, "hd,hdll")->capture_default_str();
  cmd->add_option("--process", a->process, "shipped corners whose process is one of these (tt,ss,ff)")->capture_default_str();
  cmd->add_option("--netlists", a->netlists, "netlist variants, each compared (plain,lod,extracted)")->capture_default_str();
  cmd->add_option("--cells", a->cells, "cells, or 'twins'")->capture_default_str();
  cmd->add_option("--out-dir", a->out_dir, "CSV, report and histograms")->capture_default_str();
  cmd->add_option("--models", a->models, "model set: combined (default) or ngspice (libs.tech/ngspice)")
      ->capture_default_str();
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    pdk.setModelSet(a->models);
    Runner runner(runnerOptions(g));
    std::vector<std::string> cells = cellList(a->cells);
    auto procs = splitList(a->process);
    std::string csv = "lib,netlist,corner,cell,arc,kind,where,ours,shipped,rel\n";
    // (lib, netlist, corner, cell, kind) -> samples; and (lib, netlist, kind) over everything.
    std::map<std::vector<std::string>, std::vector<ErrorSample>> per_cell, per_lib;
    // Only what passes ships: each corner's Liberty holds the cells whose tables pass its gate.
    std::vector<GateResult> gated;
    std::string left_out;
    for (auto& libname : splitList(a->libs)) {
      CellLib lib = parseCellLib(libname);
      for (auto& corner : shippedCorners(pdk, lib)) {
        if (std::find(procs.begin(), procs.end(), corner.cond.corner) == procs.end()) continue;
        for (auto& nl : splitList(a->netlists)) {
          LibraryRequest req;
          req.lib = lib;
          req.variant = parseVariant(nl);
          req.cond = corner.cond;
          req.cells = cells;
          // Header facts and each cell's grid from the corner compared against: the kit's grids
          // differ between corners (hd tt_100C_1v80 has 3.51 fF where tt_025C_1v80 has 3.47 fF).
          req.header_corner = corner.name;
          fmt::print(stderr, "compare: {} {} at {}\n", libname, nl, corner.name);
          LibraryResult r = buildLibrary(runner, pdk, req);
          auto ref = ShippedLibrary::load(pdk.shippedLiberty(lib, corner.name));
          ShipGate sg = shipGate(r.cells, lib, req.variant, req.flavour, req.cond, *ref);
          gated.insert(gated.end(), sg.results.begin(), sg.results.end());
          const std::string stem = r.library_name + "_" + a->models, lib_path = a->out_dir + "/" + stem + ".lib";
          std::string rejected = writeRejected(a->out_dir, stem, r.library_name, sg);
          if (sg.kept.empty()) {
            // No empty library, and no earlier run's file with the tables that now miss.
            removeIfHoldsRejected(lib_path, sg);
            left_out += fmt::format("- {} {} at {}: every cell left out, no Liberty written ({})\n", libname, nl,
                                    corner.name, rejected);
          } else {
            writeFileAtomic(lib_path, gatedLibertyText(pdk, req, r, sg));
          }
          for (auto& c : sg.rejected)
            left_out += "- " + libname + " " + nl + " at " + corner.name + ": " + rejectedLine(c) + "\n";
          for (auto& ct : r.cells) {
            // Timing entries, and the internal energy per output cycle (rise_power + fall_power).
            std::vector<EntryError> entries = entryErrors(ct, *ref);
            for (auto& e : powerEntryErrors(ct, *ref))
              if (e.kind == "internal energy/cycle") entries.push_back(e);
            for (auto& e : entries) {
              csv += fmt::format("{},{},{},{},\"{}\",{},\"{}\",{:.6e},{:.6e},{:.6f}\n", libname, nl, corner.name, e.cell,
                                 e.arc, e.kind, e.sample.where, e.sample.ours, e.sample.ref, e.sample.rel());
              EntryError ee = e;
              ee.sample.where = corner.name + ", " + e.arc + ", " + e.sample.where;
              per_cell[{libname, nl, corner.name, e.cell, e.kind}].push_back(ee.sample);
              per_lib[{libname, nl, e.kind}].push_back(ee.sample);
            }
          }
        }
      }
    }
    writeFileAtomic(a->out_dir + "/errors.csv", csv);
    std::string md = "# Obtra against the shipped Liberty tables (" + a->models + " models)\n\nEvery table entry of every arc; relative error "
                     "(ours - shipped) / shipped. Per library, netlist variant and arc type:\n\n"
                     "| lib | netlist | table | entries | median abs | median signed | worst | worst at |\n|---|---|---|---|---|---|---|---|\n";
    for (auto& [k, s] : per_lib) {
      ErrorStats st = summarize(s);
      md += fmt::format("| {} | {} | {} | {} | {:.1f} % | {} | {} | {} |\n", k[0], k[1], k[2], st.n, st.median_abs * 100,
                        pct(st.median_signed), pct(st.worst_signed), st.worst_where);
    }
    md += "\nPer cell (every arc of the cell together):\n\n| lib | netlist | corner | cell | table | median abs | median signed | worst | worst at |\n|---|---|---|---|---|---|---|---|---|\n";
    for (auto& [k, s] : per_cell) {
      ErrorStats st = summarize(s);
      md += fmt::format("| {} | {} | {} | {} | {} | {:.1f} % | {} | {} | {} |\n", k[0], k[1], k[2], k[3], k[4],
                        st.median_abs * 100, pct(st.median_signed), pct(st.worst_signed), st.worst_where);
    }
    md += "\n## Left out of the Liberty files\n\nA cell with a table kind past its gate (shipped_median, or "
          "extracted_median for extracted cells, per cell and table kind at the corner) is left out of that corner's "
          "Liberty file, which names it in its header; the entries above still count it.\n\n" +
          (left_out.empty() ? std::string("None: every cell passed at every corner.\n") : left_out);
    writeFileAtomic(a->out_dir + "/compare.md", md);
    runPlot({"hist", a->out_dir + "/errors.csv", a->out_dir + "/histograms.png"});
    printRunnerStats(runner);
    fmt::print("{}\nwrote {}/compare.md, errors.csv, histograms.png\n", md.substr(0, md.find("\nPer cell")), a->out_dir);
    if (!left_out.empty()) fmt::print("left out of the Liberty files:\n{}", left_out);
    finishGated("compare", gated);
  });
}

}  // namespace obtra::cli
