# Constraints of the 8-cell path check (tcl/sta_path.tcl), written by obtra into the check's folder
# with the values the check states (obtra paths --slew --load, or those obtra check passes).
# The paths stay unconstrained (no input or output delay). The clock is only report_power's time
# base: one input cycle (a rise and a fall) of the ngspice transient's energy window.
# Units are stated: OpenSTA warns (and obtra counts the warning) if the library's differ.
set_units -time ns -capacitance pF
create_clock -name {clock} -period {period_ns}
set_input_transition {slew_ns} [all_inputs]
set_load {load_pf} [all_outputs]
