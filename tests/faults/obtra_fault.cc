// obtra_fault: the test-owned tool that plants faults in COPIES of data (issue 26). It is not part
// of the product: the `obtra` binary knows nothing of it. Each edit writes its output through a
// temporary file and a rename, prints one line saying exactly what changed, and exits 1 with a
// one-line error when the edit cannot be applied.
//
//   obtra_fault liberty IN.lib OUT.lib --family F --cell CELL [--arc K] [--table KIND] [--entry I,J]
//                       [--factor X] [--pin P] [--when STATE]
//   obtra_fault netlist --lib hd|hdll --cell CELL --fet IDX|nfet|pfet --param w|l --factor X
//                       --out FILE.spice [--netlist lod]
//   obtra_fault draw --seed N --count K --lib hd=A.lib [--lib hdll=B.lib] [--out-dir D]
#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "faults/edits.hh"
#include "kit/netlist.hh"
#include "kit/pdk.hh"
#include "util/fs.hh"

using namespace obtra;
using namespace obtra::fault;

namespace {

struct LibertyArgs {
  std::string in, out, entry;
  LibertyEdit e;
};

struct NetlistArgs {
  std::string lib, cell, out, netlist = "lod";
  NetlistEdit e;
};

struct DrawArgs {
  unsigned seed = 0;
  int count = 0;
  std::vector<std::string> libs;
  std::string out_dir = ".";
};

void runLiberty(LibertyArgs& a) {
  if (!a.entry.empty()) {
    auto comma = a.entry.find(',');
    try {
      size_t p1 = 0, p2 = 0;
      if (comma == std::string::npos) throw std::invalid_argument(a.entry);
      a.e.entry_i = std::stoi(a.entry.substr(0, comma), &p1);
      a.e.entry_j = std::stoi(a.entry.substr(comma + 1), &p2);
      if (p1 != comma || p2 != a.entry.size() - comma - 1 || a.e.entry_i < 0 || a.e.entry_j < 0)
        throw std::invalid_argument(a.entry);
    } catch (const std::exception&) {
      throw Error("--entry " + a.entry + ": expected I,J (0-based row along index_1, column along index_2)");
    }
  }
  EditResult r = applyLibertyEdit(readFile(a.in), a.in, a.e);
  writeFileAtomic(a.out, r.text);
  fmt::print("{}; wrote {}\n", r.description, a.out);
}

void runNetlist(const NetlistArgs& a) {
  Pdk pdk = Pdk::fromEnv();
  CellLib lib = parseCellLib(a.lib);
  NetlistVariant v = parseVariant(a.netlist);
  if (v == NetlistVariant::extracted) throw Error("--netlist extracted: only plain, lod or junction netlists are edited");
  Subckt c = readCell(pdk, lib, a.cell, v);
  NetlistEdit e = a.e;
  std::string change = applyNetlistEdit(c, e);
  std::string text = fmt::format(
      "* {} ({} netlist of the kit) with a planted fault written by obtra_fault, a test tool: {}\n"
      "* Not the kit's cell: characterise it with obtra liberty --cell-netlist {}={}\n",
      c.name, a.netlist, change, a.cell, a.out);
  writeFileAtomic(a.out, text + c.toSpice());
  fmt::print("netlist cell {} item fet {} {} factor {:g}: {}; wrote {}\n", c.name, e.fet, e.param, e.factor, change, a.out);
}

void runDraw(const DrawArgs& a) {
  std::vector<DrawLibrary> libs;
  for (auto& spec : a.libs) {
    auto eq = spec.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 1 == spec.size())
      throw Error("--lib " + spec + ": expected hd=FILE.lib or hdll=FILE.lib");
    DrawLibrary l{spec.substr(0, eq), spec.substr(eq + 1), ""};
    parseCellLib(l.lib);  // hd or hdll, else an Error
    for (auto& o : libs)
      if (o.lib == l.lib) throw Error("--lib names " + l.lib + " twice");
    l.text = readFile(l.path);
    libs.push_back(l);
  }
  std::unique_ptr<Pdk> pdk;
  FetLister fets = [&](const std::string& lib, const std::string& cell) {
    if (!pdk) pdk = std::make_unique<Pdk>(Pdk::fromEnv());
    std::vector<std::string> names;
    for (auto& f : readCell(*pdk, parseCellLib(lib), cell, NetlistVariant::lod).fets) names.push_back("X" + f.name + " " + f.model);
    return names;
  };
  fmt::print("{}", drawTsv(drawFaults(a.seed, a.count, libs, fets, a.out_dir)));
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"obtra_fault: plants faults in copies of a Liberty file or of a kit cell's netlist, for the tests that "
               "prove the gates catch bugs (issue 26); not part of obtra"};
  app.require_subcommand(1);

  LibertyArgs la;
  auto* lib = app.add_subcommand("liberty", "edit one item of a Liberty file, written to a copy");
  lib->add_option("IN", la.in, "Liberty file read")->required();
  lib->add_option("OUT", la.out, "edited copy written (temporary file + rename)")->required();
  lib->add_option("--family", la.e.family,
                  "swap_rise_fall | time_unit | wrong_sense (non_unate refused) | swap_power | scale_entry | scale_table | "
                  "move_when | pin_cap")
      ->required();
  lib->add_option("--cell", la.e.cell, "Liberty cell name, or the kit cell's short name (inv_1); not with time_unit");
  lib->add_option("--arc", la.e.arc,
                  "K: the K-th timing group of the cell, 0-based in file order over its pins (not by related_pin); "
                  "its power tables are the internal_power group of the same pin, related_pin and when");
  lib->add_option("--table", la.e.table, "cell_rise | cell_fall | rise_transition | fall_transition | rise_power | fall_power");
  lib->add_option("--entry", la.entry, "I,J: row along index_1 (input slew), column along index_2 (load), 0-based");
  lib->add_option("--factor", la.e.factor, "multiplier (scale_entry, scale_table, pin_cap)");
  lib->add_option("--pin", la.e.pin, "input pin (pin_cap)");
  lib->add_option("--when", la.e.when,
                  "move_when: the state moved to (default: the first other state of the side inputs; the related pin "
                  "itself for a cell with no side input)");
  lib->callback([&] { runLiberty(la); });

  NetlistArgs na;
  auto* net = app.add_subcommand(
      "netlist", "write a kit cell's netlist (readCell, $PDK_ROOT) with one FET's, or every nfet's or pfet's, W or L "
                 "scaled, as a .subckt of the kit cell's full name for obtra liberty --cell-netlist CELL=FILE");
  net->add_option("--lib", na.lib, "hd or hdll")->required();
  net->add_option("--cell", na.cell, "short cell name (inv_1)")->required();
  net->add_option("--fet", na.e.fet, "IDX (0-based, in the order of the variant's netlist; lod: fingers split) | nfet | pfet")
      ->required();
  net->add_option("--param", na.e.param, "w or l")->required();
  net->add_option("--factor", na.e.factor, "multiplier")->required();
  net->add_option("--out", na.out, "SPICE file written")->required();
  net->add_option("--netlist", na.netlist, "plain | lod | junction")->capture_default_str();
  net->callback([&] { runNetlist(na); });

  DrawArgs da;
  auto* draw = app.add_subcommand("draw",
                                  "draw K faults (std::mt19937, the seed's raw stream: the same draw everywhere) from "
                                  "the families of issue 26; one TSV line each: id family lib cell item factor args");
  draw->add_option("--seed", da.seed, "seed")->required();
  draw->add_option("--count", da.count, "how many faults")->required();
  draw->add_option("--lib", da.libs, "hd=A.lib, hdll=B.lib: the baseline libraries drawn from (repeatable)")->required();
  draw->add_option("--out-dir", da.out_dir, "where the printed arguments write each fault's copy (<id>.lib, <id>.spice)")
      ->capture_default_str();
  draw->callback([&] { runDraw(da); });

  try {
    app.parse(argc, argv);
  } catch (const CLI::Success& e) {
    return app.exit(e);
  } catch (const CLI::ParseError& e) {
    fmt::print(stderr, "obtra_fault: error: {}\n", e.what());
    return 1;
  } catch (const std::exception& e) {
    fmt::print(stderr, "obtra_fault: error: {}\n", e.what());
    return 1;
  }
  return 0;
}
