#pragma once
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "report/gate.hh"

// A gate in a unit test, judged as `obtra check` judges it: a failing gate passes only when its id
// is on tests/not_yet_met.tsv, and a listed gate that passes fails ("remove it from the list").
inline ::testing::AssertionResult gateHolds(const obtra::GateResult& r) {
  static const std::vector<obtra::NotYetMet> listed = obtra::loadNotYetMet(obtra::notYetMetPath());
  obtra::Reconciled rc = obtra::reconcile({r}, listed);
  obtra::Verdict v = rc.verdicts.at(0);
  if (v == obtra::Verdict::pass || v == obtra::Verdict::not_yet_met) return ::testing::AssertionSuccess();
  return ::testing::AssertionFailure() << r.instance << " (" << r.label << "): " << r.measured() << ", bound "
                                       << r.gate->boundText() << ": " << obtra::verdictName(v);
}
