#include <fmt/format.h>

#include <cmath>
#include <sstream>

#include "charz/scaling.hh"
#include "cli/common.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {
struct ScalingArgs {
  std::string libs = "hd,hdll", netlist = "lod", flavours = "shipped", corner = "tt", cells = "twins",
              out_dir = "out/scaling";
  double vmin = 1.2, vmax = 1.95, vstep = 0.05;
};
}  // namespace

void setupScaling(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<ScalingArgs>();
  auto* cmd = app.add_subcommand("scaling", "delay of every arc against supply and temperature; temperature inversion");
  cmd->add_option("--libs", a->libs)->capture_default_str();
  cmd->add_option("--netlist", a->netlist)->capture_default_str();
  cmd->add_option("--flavours", a->flavours, "shipped,svt,lvt")->capture_default_str();
  cmd->add_option("--corner", a->corner)->capture_default_str();
  cmd->add_option("--cells", a->cells)->capture_default_str();
  cmd->add_option("--vmin", a->vmin)->capture_default_str();
  cmd->add_option("--vmax", a->vmax)->capture_default_str();
  cmd->add_option("--vstep", a->vstep)->capture_default_str();
  cmd->add_option("--out-dir", a->out_dir)->capture_default_str();
  cmd->callback([a, &g]() {
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    std::vector<double> vdd, temps;
    for (int k = 0; a->vmin + k * a->vstep <= a->vmax + 1e-9; ++k) vdd.push_back(std::round((a->vmin + k * a->vstep) * 1e4) / 1e4);
    // -40..125 C every 15 C, plus two points outside the models' range (flagged, and not used
    // for the inversion slope).
    temps.push_back(-55);
    for (int t = -40; t <= 125; t += 15) temps.push_back(t);
    temps.push_back(150);
    std::vector<std::string> cells = cellList(a->cells);
    std::string md = fmt::format("# Delay scaling with supply and temperature ({} corner, {} netlist)\n\n"
                                 "Reference point per arc: the middle of its own 7x7 grid. Temperatures outside "
                                 "{}..{} C are EXTRAPOLATED (marked *) and take no part in the inversion slope.\n\n"
                                 "| lib | flavour | cell | arc | edge | delay 1.8 V 25 C (ps) | x at {:.2f} V | x at 125 C | "
                                 "inversion supply | how |\n|---|---|---|---|---|---|---|---|---|---|\n",
                                 a->corner, a->netlist, kModelTempMin_c, kModelTempMax_c, vdd.front());
    std::string csv = "lib,flavour,cell,arc,edge,vdd,temp_c,delay_s,extrapolated\n";
    for (auto& libname : splitList(a->libs))
      for (auto& fl : splitList(a->flavours)) {
        LibraryRequest req;
        req.lib = parseCellLib(libname);
        req.variant = parseVariant(a->netlist);
        req.flavour = parseFlavour(fl);
        req.cond.corner = a->corner;
        req.cells = cells;
        for (auto& s : scalingTables(runner, pdk, req, vdd, temps)) {
          auto at = [&](const std::vector<std::vector<double>>& d, double v, double t) {
            size_t i = 0, j = 0;
            for (size_t k = 0; k < vdd.size(); ++k) if (std::fabs(vdd[k] - v) < std::fabs(vdd[i] - v)) i = k;
            for (size_t k = 0; k < temps.size(); ++k) if (std::fabs(temps[k] - t) < std::fabs(temps[j] - t)) j = k;
            return d[i][j];
          };
          for (auto [edge, d] : {std::pair{"cell_rise", &s.rise}, std::pair{"cell_fall", &s.fall}}) {
            Inversion inv = temperatureInversion(vdd, temps, *d);
            double ref = at(*d, 1.8, 25);
            md += fmt::format("| {} | {} | {} | {} | {} | {:.1f} | {:.2f} | {:.2f} | {} | {} |\n", libname, fl, s.cell, s.arc,
                              edge, ref * 1e12, at(*d, vdd.front(), 25) / ref, at(*d, 1.8, 125) / ref,
                              inv.found ? fmt::format("{:.3f} V", inv.vdd) : "none in range", inv.how);
            for (size_t i = 0; i < vdd.size(); ++i)
              for (size_t j = 0; j < temps.size(); ++j)
                csv += fmt::format("{},{},{},\"{}\",{},{:g},{:g},{:.6e},{}\n", libname, fl, s.cell, s.arc, edge, vdd[i],
                                   temps[j], (*d)[i][j],
                                   temps[j] < kModelTempMin_c || temps[j] > kModelTempMax_c ? "yes" : "no");
          }
        }
      }
    writeFileAtomic(a->out_dir + "/scaling.md", md);
    writeFileAtomic(a->out_dir + "/scaling.csv", csv);
    printRunnerStats(runner);
    fmt::print("{}\nwrote {}/scaling.md and scaling.csv (every V, T point; extrapolated rows flagged)\n", md, a->out_dir);
  });
}

}  // namespace obtra::cli
