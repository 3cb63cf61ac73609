#include "report/ship.hh"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <cstdio>

#include "util/fs.hh"

namespace obtra {

std::string rejectedPath(const std::string& model_path) {
  size_t slash = model_path.rfind('/');
  std::string dir = slash == std::string::npos ? "." : model_path.substr(0, slash);
  std::string name = slash == std::string::npos ? model_path : model_path.substr(slash + 1);
  if (size_t dot = name.rfind('.'); dot != std::string::npos) name = name.substr(0, dot);
  return dir + "/rejected/" + name + ".md";
}

bool shipOrReject(const std::string& model_path, const std::string& model_text, const GateResult& r,
                  const std::string& what) {
  const std::string rej = rejectedPath(model_path);
  if (r.pass) {
    writeFileAtomic(model_path, model_text);
    std::remove(rej.c_str());
    return true;
  }
  std::remove(model_path.c_str());  // never serve an earlier run's model of what now misses
  bool listed = false;
  for (auto& n : loadNotYetMet(notYetMetPath())) listed = listed || n.id == r.instance;
  writeFileAtomic(rej, fmt::format("{} is not served: {} missed gate {} ({}), measured {}; {}\n\n"
                                   "Left out by the run that wrote this file; the model file {} is not written. "
                                   "It is served again once a run measures it within its bound.\n",
                                   what, r.label, r.instance, r.gate ? r.gate->boundText() : "-", r.measured(),
                                   listed ? "listed in tests/not_yet_met.tsv"
                                          : "NOT listed in tests/not_yet_met.tsv (an unlisted miss)",
                                   model_path));
  return false;
}

void refuseAbsentModel(const std::string& model_path, const std::string& what, const std::string& run_hint) {
  const std::string rej = rejectedPath(model_path);
  if (fileExists(rej)) {
    std::string text = readFile(rej);
    throw Error(text.substr(0, text.find('\n')) + " (" + rej + ")");
  }
  throw Error(fmt::format("no {} at {}: run '{}' first", what, model_path, run_hint));
}

std::string finishGated(const std::string& subcommand, const std::vector<GateResult>& results) {
  return finishGated(subcommand, results, loadNotYetMet(notYetMetPath()));
}

std::string finishGated(const std::string& subcommand, const std::vector<GateResult>& results,
                        const std::vector<NotYetMet>& listed) {
  std::vector<CheckRow> rows;
  for (auto& r : results) rows.push_back(gatedRow(r));
  // Rows measured by other runs are not this subcommand's concern: reconcile against the rows of
  // the ids it measured only.
  std::vector<NotYetMet> mine;
  for (auto& n : listed)
    for (auto& r : results)
      if (r.instance == n.id) {
        mine.push_back(n);
        break;
      }
  Reconciled rc = reconcile(results, mine);
  writeGateResults(subcommand, results, rc);
  std::string table = checkTable(rows, rc);
  std::fflush(stderr);
  fmt::print("\n## Gates\n\n{}\n", table);
  int passed = 0, listed_miss = 0, now_pass = 0;
  std::vector<std::string> missed;
  for (size_t k = 0; k < results.size(); ++k) {
    Verdict v = rc.verdicts[k];
    passed += v == Verdict::pass;
    listed_miss += v == Verdict::not_yet_met;
    now_pass += v == Verdict::listed_but_passes;
    if (v == Verdict::fail || v == Verdict::listed_grew)
      missed.push_back(results[k].instance + " (" + results[k].measured() + ")");
  }
  std::string last = fmt::format("{}: {} gated figures: {} passed, {} listed as not yet met{}", subcommand,
                                 results.size(), passed, listed_miss,
                                 now_pass ? fmt::format(", {} listed that pass now (remove their rows)", now_pass) : "");
  if (!missed.empty())
    throw Error(fmt::format("{}; {} unlisted figure(s) past their bound: {}", last, missed.size(), fmt::join(missed, "; ")));
  fmt::print("{}\n", last);
  return table;
}

}  // namespace obtra
