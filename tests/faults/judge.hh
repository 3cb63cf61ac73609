#pragma once
// The verdict on one planted fault, from the run that must catch it: its exit status and the file
// that `obtra --gate-results F` wrote. Test-owned (tests/faults/): the product knows nothing of faults.
#include <string>

namespace obtra::faults {

enum class Outcome { caught, survived, not_judged };

struct Judgement {
  Outcome outcome = Outcome::not_judged;
  std::string line;  // "caught: <instance> worst +12.3 % past 5 % at <where>", "survived: ...", "not judged: ..."
};

// A fault is caught when the run ended by its gates (exit status 1, the results file present and
// well formed) and the instance named (or, with expect == "", any instance) failed by a value past
// the gate's bound: verdict fail or listed_grew, an empty message (a sample that could not be
// judged, NaN or empty, is no catch), and the gated statistic (value: the signed worst, or the
// median) past the bound: |value| > bound (side both) or value > bound (upper).
// A crash, a time-out, a signal, an exit status other than 0 or 1, a missing or garbled file, is never a
// catch: not_judged. With expect "", the instance most past its bound is named, a survivor's line
// names the instance nearest its bound, and an unjudged sample or exit 1 with nothing past a bound
// is not judged. A run that exits 0 with the instance passing (or listed) lets the fault survive;
// one that exits 0 with a failing instance is not judged. results_text is the file's content ("" with results_present false: missing).
Judgement judge(const std::string& results_text, bool results_present, int exit_status, const std::string& expect);

// The clean run's side: the instance is present and passes (verdict pass), exit status 0.
Judgement judgeClean(const std::string& results_text, bool results_present, int exit_status, const std::string& expect);

}  // namespace obtra::faults
