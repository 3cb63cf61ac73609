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

}  // namespace obtra
