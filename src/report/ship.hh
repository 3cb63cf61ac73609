#pragma once
#include <string>

#include "report/gate.hh"

namespace obtra {

// Only what passes ships. A model whose gate passed is written to model_path (and a rejection of
// an earlier run removed); one that missed is not: a model file of an earlier run is removed and
// <dir>/rejected/<name>.md states, on its first line, which model, the gate instance, the measured
// error with where, the bound and whether tests/not_yet_met.tsv lists it. Returns r.pass.
bool shipOrReject(const std::string& model_path, const std::string& model_text, const GateResult& r,
                  const std::string& what);
std::string rejectedPath(const std::string& model_path);  // <dir>/rejected/<name>.md
// For `predict` when model_path is absent: the rejection's first line when there is one, else
// "no <what> at <path>: run '<run_hint>' first". Always an Error.
[[noreturn]] void refuseAbsentModel(const std::string& model_path, const std::string& what, const std::string& run_hint);

// The end of every subcommand that measures figures against their gates: prints the gated rows
// (id, figure, measured, bound, verdict against tests/not_yet_met.tsv) and, as the last line, how
// many passed and which unlisted figures missed. An unlisted miss is an Error naming them (exit 1);
// a listed miss is reported, not an error; a listed figure that now passes is reported with the
// advice to remove its row (the check fails on it). Returns the table (markdown) for reports.
std::string finishGated(const std::string& subcommand, const std::vector<GateResult>& results,
                        const std::vector<NotYetMet>& listed);
std::string finishGated(const std::string& subcommand, const std::vector<GateResult>& results);  // the list at notYetMetPath()

}  // namespace obtra
