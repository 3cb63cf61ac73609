# Constraints of the adder check (tcl/sta_time.tcl), written by obtra into the check's folder with
# the values the check states (obtra paths --slew --load, or those obtra check passes).
# Units are stated: OpenSTA warns (and obtra counts the warning) if the library's differ.
set_units -time ns -capacitance pF
create_clock -name {clock} -period {period_ns}
set_input_delay 0 -clock {clock} [all_inputs]
set_output_delay 0 -clock {clock} [all_outputs]
set_input_transition {slew_ns} [all_inputs]
set_load {load_pf} [all_outputs]
