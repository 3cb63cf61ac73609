#pragma once
#include <map>
#include <string>
#include <vector>

#include "charz/library.hh"
#include "report/gate.hh"

namespace obtra {

// The step study (`obtra steps`, and a fixed sample in `obtra check`): every point of a
// characterisation's final grid (each arc's index points and cell centres, every side state) run
// three times, with the chosen numerical settings, at half each point's maximum step, and at a
// tenth of reltol, and each input state's leakage at the chosen reltol and a tenth of it. The
// change of each measured value, per kind:
//   delay, transition  (other - chosen) / max(|chosen|, kStepTimeFloor_s): relative, and against
//                      kStepTimeFloor_s where the time itself is shorter (a delay near 0 at a slow
//                      input), so 1 % is 1 % or 0.05 ps, whichever is larger
//   internal energy    each edge's change as a share of the chosen energy per output cycle (the
//                      sum of the two edges), since each edge's own energy crosses zero
//   pin charge         relative change of the input charge of each edge
//   leakage            relative change of each state's leakage
constexpr double kStepTimeFloor_s = 5e-12;

// The two runs each chosen value is compared with.
struct StepVariant {
  std::string id, label;  // "step_half", "half the maximum step"
  TranNumerics numerics;
};
const std::vector<StepVariant>& stepVariants();  // step_half, reltol_tenth
const std::vector<std::string>& stepKinds();     // delay, transition, internal energy, pin charge, leakage

// One arc point measured twice (chosen, other): the changes per kind it adds, with `where`.
void addArcPointChanges(const ArcPoint& chosen, const ArcPoint& other, const std::string& where,
                        std::map<std::string, std::vector<GateValue>>& by_kind);

struct StepStudy {
  std::string library_name;
  int arc_points = 0, leakage_points = 0;  // measured values compared per variant
  std::vector<std::string> runs;           // the variant ids run (empty: every one)
  // variant id -> kind -> changes
  std::map<std::string, std::map<std::string, std::vector<GateValue>>> changes;
};

// Characterises req (cache hits where it ran before) and runs the study on its final grids; runs:
// the variant ids to run (empty: every one; an unknown id is an Error).
StepStudy runStepStudy(Runner& runner, const Pdk& pdk, const LibraryRequest& req,
                       const std::vector<std::string>& runs = {});

// Gate step_converged on each variant the study ran (st.runs; every one when empty) and kind:
// step_converged/<prefix>/<variant>/<kind>.
std::vector<GateResult> stepGates(const StepStudy& st, const std::string& prefix, const std::string& what);

// The study's table: each gate instance of stepGates with its median and its worst, with where.
std::string stepStudyMarkdown(const StepStudy& st, const std::vector<GateResult>& gates);

}  // namespace obtra
