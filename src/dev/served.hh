#pragma once
#include <string>
#include <vector>

#include "dev/analysis.hh"
#include "report/gate.hh"

namespace obtra {

// Only what passes ships. `obtra devices` writes, beside each device's .fit.json and .lut, a
// served-domain file (<key>_<corner>.served.json) that says, per model (the subthreshold law, the
// alpha-power law, the LUT), whether it is served and in which domain its held-out replay ran and
// passed its gate; `obtra predict device` evaluates a model only inside that domain.
//
// Voltages in the file are magnitudes in the device's own polarity (nfet Vgs, Vds, Vsb; pfet Vsg,
// Vsd, Vbs), as the sweeps, the fits and the LUT hold them.
//
// Temperature. The held-out temperatures (-13, 38, 71, 104 C, and any other the held-out lists
// draw) lie between grid temperatures and test the interpolation in T; the fitted ends (-40 and
// 125 C) are grid temperatures replayed at off-grid biases, so they test the biases there and not T.
// They count for the served temperature range all the same: with the four held-out temperatures
// alone, -40..-13 and 104..125 C would hold no replayed point at all, and with the ends the replayed
// temperatures are no further apart at the ends (27 and 21 C) than inside (33 to 51 C). An end
// counts for a model only when that model's own replay there has points and passes the same bound
// as the gate; otherwise the model's range stops at the lowest (highest) held-out temperature. The
// ends are not gated figures (`obtra check` does not gate them): a miss there shrinks the served
// range, it does not fail the run.
//
// The LUT's current floor. replay() measures the LUT only where the direct current is above
// kFloorFactor x the drain-side floor of that temperature and skips the points the laws place below
// their floor (both the law and the direct current under floor_bound_a), so the LUT is served only
// where |I| > max(kFloorFactor x drain floor(T), floor_bound_a). When the LUT misses its bound at
// some held-out points, the served floor is raised above the largest current (direct or the LUT's
// own value, whichever is larger) of any point that missed, so that every replayed point above it
// passed, and the raised floor is stated; a point that missed at a current that moderate or strong
// inversion reaches (a replayed point there at or below the raised floor) refuses the LUT whole,
// since a floor that cuts into the currents the LUT is served for (moderate inversion, where no law
// holds) would leave it no use that was measured. A raised floor is one current for every
// temperature (the drain floor spans orders of magnitude over T; scaling it would carry a miss at
// one temperature to others by a factor that nothing measured).
//
// The laws are served or refused whole: a law's domain is its region (subthreshold: Vgs <= Vth -
// m*n*vT and |I| >= floor_bound_a; strong inversion: Vgs >= Vth + dSI, from the .fit.json) within
// the swept Vgs, Vds and Vsb ranges and the temperature range above. Both laws' domains are stated
// from the alpha-power law's threshold, so the .fit.json is written while either law is served; it
// is removed only when neither is.
constexpr const char* kSubLawName = "subthreshold law";
constexpr const char* kStrongLawName = "alpha-power law";
constexpr const char* kLutName = "LUT";

// One gated figure of a model's held-out replay (the ids `obtra check` uses).
struct ServedFigure {
  std::string id;
  bool pass = false;
  int n = 0;
  double worst = 0, median = 0;  // signed worst and median |error|, fractions
  std::string where, message;
};
// A model's replay at one fitted end temperature.
struct ServedEnd {
  double temp_c = 0;
  bool counted = false;  // points there, all within the bound
  int n = 0;
  double worst = 0, median = 0;
  std::string where;
  GateResult result;  // the gate evaluated there (n > 0): `obtra devices` reports it with its gates
};

struct ServedModel {
  std::string name;       // kSubLawName, kStrongLawName, kLutName
  bool served = false;
  std::string file;       // the model file beside the served file ("" when not served)
  std::string file_hash;  // hash64Hex of its text: the file this served file was written for
  std::string why;        // one line: why refused, or what was left out of a served model ("" if nothing)
  std::string note;       // the note under rejected/ (relative to the folder), "" when nothing left out
  std::vector<ServedFigure> gates;
  std::vector<ServedEnd> ends;
  // The domain (served models only).
  double temp_lo = 0, temp_hi = 0, vgs_lo = 0, vgs_hi = 0, vds_lo = 0, vds_hi = 0, vsb_lo = 0, vsb_hi = 0;
  std::string region;  // the law's region in words, or the LUT's floor rule
  // The laws: the region's parameters as the .fit.json holds them (stated, not used to decide).
  double sub_margin_nvt = 0, strong_delta_v = 0;
  // Subthreshold law and LUT: the current floor.
  double floor_bound_a = 0;
  // LUT: served where |I| > max(floor_factor x drain floor(T), floor_bound_a, raised_floor_a).
  double floor_factor = 0, raised_floor_a = 0;
  std::vector<std::pair<double, double>> drain_floor_a;  // (temp_c, A) per grid temperature
  double servedFloor(double temp_c) const;               // LUT only
  // "" when (T, Vgs, Vds, Vsb) (magnitudes) is inside the served ranges; else which range and why.
  std::string outside(double temp_c, double vgs, double vds, double vsb) const;
};

struct ServedDomain {
  DeviceSpec spec;
  std::string corner;
  ServedModel sub, strong, lut;
  const ServedModel& model(const std::string& name) const;
  std::string toJson() const;
  // Error ("malformed served-domain file F: ...") on a parse error, a missing or mistyped key, a
  // value that is not finite, or a range whose ends are the wrong way round.
  static ServedDomain fromJson(const std::string& text, const std::string& origin);
};
std::string servedPath(const std::string& dir, const DeviceSpec& spec, const std::string& corner);
std::string rejectedNotePath(const std::string& dir, const DeviceSpec& spec, const std::string& corner,
                             const std::string& model);  // dir/rejected/<key>_<corner>.<model>.md

// The gated figures of one device of a run, with the instance ids and samples `obtra check` uses:
// lut_replay/<corner>/<key>/lut current, lut_replay/<corner>/<key>/law-domain draws/lut current,
// device_law/<corner>/<key>/subthreshold and .../alpha-power.
std::vector<GateResult> deviceGateResults(const DeviceRun& run, size_t k, const std::string& corner);

// The points replay() measures the LUT on, each with its direct current and error.
struct LutPoint {
  double temp_c, i, lut;
  DeviceFit::Region region;
  std::string where;
  double rel() const { return (lut - i) / i; }
};
std::vector<LutPoint> lutPoints(const DeviceFit& fit, const DeviceLut& lut, const std::vector<Bias>& biases,
                                const std::vector<BiasCurrents>& direct);

// What is served of device k of a run, from its gate results (deviceGateResults) and its replay at
// the fitted end temperatures. File names are set (fit, LUT, notes); hashes are the caller's.
ServedDomain decideServed(const DeviceRun& run, size_t k, const std::string& corner,
                          const std::vector<GateResult>& gates);

// Writes what is served of one device into dir, models first and the served-domain file last: the
// .lut when the LUT is served, the .fit.json when either law is (each with its hash set in d), a
// note under rejected/ for each model refused or served in part; a model file or a note of an
// earlier run that no longer holds is removed.
void writeServedDevice(const std::string& dir, ServedDomain& d, const std::string& lut_text, const std::string& fit_text,
                       const std::vector<NotYetMet>& listed);

// The short note under rejected/ for a model that is refused or served in part: which model, the
// gate ids with worst and median and where, and the not-yet-met rows that name them.
std::string rejectedNote(const ServedDomain& d, const ServedModel& m, const std::vector<NotYetMet>& listed);

}  // namespace obtra
