#pragma once
#include <map>
#include <string>
#include <vector>

#include "report/stats.hh"

namespace obtra {

// A gate: one declared bound on one measured figure, evaluated the same way by `obtra check`, the
// other subcommands and the unit tests. The declarations are data (tests/gates.tsv); the figures
// that do not meet their gate yet are listed in tests/not_yet_met.tsv.
//
// side: which way the bound holds.
//   both  |value| <= bound: a signed error bounded on the + and the - side
//   upper value <= bound: a count (warnings, errors)
// statistic: over the sample's values; for `both` over |value|.
//   worst  the largest (signed, for the point where it occurs)
//   median the median
enum class GateSide { both, upper };
enum class GateStat { worst, median };

struct Gate {
  std::string id;        // "direct_worst"
  std::string measures;  // what the figure is
  std::string unit;      // relative (a fraction, shown in %), C, count
  GateStat stat = GateStat::worst;
  GateSide side = GateSide::both;
  double bound = 0;
  std::vector<std::string> kinds;  // kinds of value the gate is applied to (cell_rise, ...)
  std::string source;              // where the bound comes from
  // The smallest step of the gate's unit that the cases just past the bound use: 0.1 % for
  // relative errors, 0.01 C, one count.
  double resolution() const;
  std::string formatValue(double v) const;  // "+5.1 %", "+1.01 C", "3"
  std::string boundText() const;            // "within ±5 %", "median within ±25 %", "<= 0"
};

// The declared gates, read once from tests/gates.tsv ($OBTRA_GATES, else the source tree's).
const std::vector<Gate>& declaredGates();
const Gate& gate(const std::string& id);  // Error naming the id when it is not declared
std::vector<Gate> parseGates(const std::string& tsv_text, const std::string& origin);

struct GateValue {
  double v;
  std::string where;
};

// One evaluation of a gate over a sample: an instance id names the figure (gate id, then what it
// is measured on: "direct_worst/hd/inv_1+nand2_1/cell_rise"), the label says it in words.
struct GateResult {
  std::string instance, label;
  const Gate* gate = nullptr;
  int n = 0;
  double value = 0;       // the gated statistic (signed for `worst` of both)
  double median_abs = 0;  // median |value| of the sample, for the report
  double worst = 0;       // the value of largest |x| (upper: the largest), signed
  std::string where;      // the point of the worst value
  bool pass = false;
  std::string message;    // why it failed when the sample could not be judged (empty, NaN)
  std::string measured() const;  // "worst +3.2 % at ..., median 1.1 %, n 24"
};

// An empty sample, or a NaN or infinity anywhere in it, fails with a message naming the gate.
GateResult evaluate(const Gate& g, const std::string& instance, const std::string& label,
                    const std::vector<GateValue>& values);
// Relative errors (ours - ref) / ref of each sample.
GateResult evaluate(const Gate& g, const std::string& instance, const std::string& label,
                    const std::vector<ErrorSample>& samples);
GateResult evaluateOne(const Gate& g, const std::string& instance, const std::string& label, double value,
                       const std::string& where = "");

// Evaluate g on each kind it is applied to here (kinds; the gate's own list when empty), one
// instance each: g.id + "/" + prefix + "/" + kind, label with "{kind}" replaced. A kind with no
// values fails.
std::vector<GateResult> evaluatePerKind(const Gate& g, const std::string& prefix, const std::string& label,
                                        const std::map<std::string, std::vector<GateValue>>& by_kind,
                                        const std::vector<std::string>& kinds = {});
std::map<std::string, std::vector<GateValue>> relativeByKind(const std::map<std::string, std::vector<ErrorSample>>& by_kind);

// A row of an acceptance table: a gate's result, or information without a bound and the reason.
struct CheckRow {
  GateResult result;  // result.gate == nullptr: an information row
  std::string info_measured, info_why;
  bool info() const { return result.gate == nullptr; }
};
CheckRow gatedRow(const GateResult& r);
CheckRow infoRow(const std::string& label, const std::string& measured, const std::string& why_no_bound);
std::vector<GateResult> gateResults(const std::vector<CheckRow>& rows);

// A figure not yet met: listed with its bound, the value at the last run, which run measures it and
// why, pointing to its report. tests/not_yet_met.tsv: id, figure, bound, measured, by, reason.
//   by  the run that measures the figure: "obtra check" (the check must measure it and fails when
//       it does not), another command ("obtra compare --process ss"), a script of the tests
//       ("tests/...": a figure of its own, judged by that script, not by a declared gate), or "not built" (a mission item with no code yet: measured "not built"; nothing
//       measures it until it is built).
// What a listed row names is left out of what Obtra writes and serves until it passes.
struct NotYetMet {
  std::string id, figure, bound, measured, by, reason;
  bool notBuilt() const { return by == "not built"; }
  bool byScript() const { return by.rfind("tests/", 0) == 0; }
  // The recorded statistic parsed from `measured` ("worst -20.1 % at ..." or "median 12.48 %, ..."),
  // in the gate's unit (a fraction for relative gates); NaN for a row not built, or one whose run
  // stops before a value ("no value: <why>").
  double recorded(const Gate& g) const;
};
extern const char* const kCheckRun;  // "obtra check"
std::vector<NotYetMet> parseNotYetMet(const std::string& tsv_text, const std::string& origin);
std::string notYetMetPath();  // $OBTRA_NOT_YET_MET, else the source tree's tests/not_yet_met.tsv
std::vector<NotYetMet> loadNotYetMet(const std::string& path);

// Each gate result against the list: a failing gate passes the run only when listed; a listed gate
// that passes fails the run ("remove it from the list"); a listed miss that grew past its recorded
// value by more than the gate's bound fails it ("listed_grew": a listed miss cannot grow without
// limit); a row of `run` (by == run) that the run did not evaluate fails it too, so the list stays
// true. Rows of other runs and rows not built are not this run's to measure.
enum class Verdict { pass, fail, not_yet_met, listed_but_passes, listed_not_measured, listed_grew };
struct Reconciled {
  std::vector<Verdict> verdicts;            // one per result
  std::vector<const NotYetMet*> unmeasured; // rows of this run that it did not evaluate
  int failures() const;                     // fail, listed_but_passes, listed_grew, and each unmeasured row
};
Reconciled reconcile(const std::vector<GateResult>& results, const std::vector<NotYetMet>& list,
                     const std::string& run = kCheckRun);
std::string verdictName(Verdict v);
std::string verdictKey(Verdict v);  // pass, fail, not_yet_met, listed_but_passes, listed_not_measured, listed_grew

// Every gate result of a run, machine-readable, for scripts (`obtra --gate-results F ...`): a tab-
// separated file, written to a temporary name and renamed, with the columns
//   instance gate verdict value worst median_abs bound side n where message
// (value, worst, median_abs as %.9g in the gate's unit, a fraction for relative gates; "nan" where
// the sample could not be judged). setGateResultsFile removes an earlier file at that path at once,
// so a run that stops before its gates leaves no file; "" writes none.
void setGateResultsFile(const std::string& path);
void writeGateResults(const std::string& run, const std::vector<GateResult>& results, const Reconciled& rc);
// The list as a markdown table with this run's measured values beside the recorded ones.
std::string notYetMetTable(const std::vector<GateResult>& results, const std::vector<NotYetMet>& list);
// The acceptance table (id, check, measured, bound, result) with each gate's verdict.
std::string checkTable(const std::vector<CheckRow>& rows, const Reconciled& rc);

}  // namespace obtra
