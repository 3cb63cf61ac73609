#pragma once
#include <string>
#include <vector>

#include "charz/library.hh"
#include "report/sta.hh"

namespace obtra {

// A timed path: OpenSTA with our Liberty against ngspice on the same chain of kit cells.
struct PathTiming {
  double sta_rise_s = 0, sta_fall_s = 0;      // input rising / falling, path arrival at the output
  double spice_rise_s = 0, spice_fall_s = 0;
  double coupled_rise_s = 0, coupled_fall_s = 0;  // routed: ngspice with coupling C between nets
  // Energy per input cycle (a rise and a fall through the path), J: OpenSTA's report_power with our
  // internal_power, pin capacitances and leakage times the cycle, against ngspice's supply energy.
  double sta_energy_j = 0, sta_internal_j = 0, sta_switching_j = 0, spice_energy_j = 0;
  int sta_warnings = 0, sta_errors = 0;
  std::string netlist_path, sdf_path, spef_path, sdc_path, sta_log;
  std::string rcx_rules;  // routed: the OpenRCX rules file used
};

// Time templates/path_chain.v built from req's library, at req.cond, with an input transition
// slew_s (library meaning) and an output load load_f. liberty_path: the Liberty written for req.
// OpenSTA reads its constraints from out_dir/path8_<lib>.sdc (checkSdc, tcl/path8_check.sdc).
// routed: OpenROAD places the cells kRoutedPitchUm apart, routes and extracts the nets (OpenRCX, the
// kit's rules of the RC corner paired with req.cond.corner) to a SPEF, which OpenSTA reads and
// ngspice simulates as the same R and C network.
PathTiming timePath(Runner& runner, const Pdk& pdk, const LibraryRequest& req, const std::string& liberty_path,
                    double slew_s, double load_f, const std::string& out_dir, bool routed = false);
constexpr double kRoutedPitchUm = 25;

// The ngspice transient of the 8-cell path (s): the input ramps up at t_delay, the path settles, the
// input ramps down at t_delay + half, the path settles; the energy window ends at t_win. ramp is the
// 0-100 % time of an input whose slew (library meaning) is slew_s: slew * derate / (upper - lower).
struct PathWindow {
  double ramp = 0, half = 0, t_delay = 0, t_win = 0, t_stop = 0;
  double period() const { return t_win - t_delay; }  // one input cycle: OpenSTA's clock for power
};
PathWindow pathWindow(const ShippedLibrary& shipped, double slew_s);

// The constraints of a path check (SI units), written as one small SDC file per check from a
// template in tcl/ (adder4_check.sdc, path8_check.sdc): `set_units -time ns -capacitance pF`, so
// the values are written in ns and pF and OpenSTA warns (a counted warning) if a library's units
// differ; the Tcl scripts read the file with read_sdc and state no value of their own.
struct CheckConstraints {
  std::string clock;     // clock name
  double period_s = 0;   // clock period
  double slew_s = 0;     // input transition of every input
  double load_f = 0;     // load on every output
};
std::string checkSdc(const std::string& sdc_template, const CheckConstraints& c);
// The adder check (tcl/sta_time.tcl): a virtual clock vclk of 100 ns, inputs and outputs at 0 delay.
constexpr double kAdderClockPeriodS = 100e-9;
CheckConstraints adderConstraints(double slew_s, double load_f);
// The 8-cell path (tcl/sta_path.tcl): unconstrained paths; the clock obtra_cycle, one input cycle of
// the ngspice window, is only the time base of report_power.
CheckConstraints pathConstraints(const ShippedLibrary& shipped, double slew_s, double load_f);

// Corner-RC pairs of the routed path: the kit's OpenRCX rules (libs.tech/openlane/
// rules.openrcx.sky130A.<rc>.calibre, Pdk::openrcxRules) for each process corner of the models.
struct CornerRc {
  const char* corner;  // process corner: tt ss ff sf fs
  const char* rc;      // RC corner of the rules: min nom max
  const char* why;
};
const std::vector<CornerRc>& cornerRcPairs();
std::string rcCorner(const std::string& process_corner);  // Error for a corner not in the table
// The rules file for a process corner; Error when the kit lacks it.
std::string rcxRules(const Pdk& pdk, const std::string& process_corner);

}  // namespace obtra
