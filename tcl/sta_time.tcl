# OpenSTA: time a mapped netlist with one Obtra Liberty; write SDF and read it back.
# OBTRA_LIB, OBTRA_NETLIST, OBTRA_TOP, OBTRA_SDF, OBTRA_SLEW_NS (input transition), OBTRA_LOAD_PF.
read_liberty $::env(OBTRA_LIB)
read_verilog $::env(OBTRA_NETLIST)
link_design $::env(OBTRA_TOP)
create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $::env(OBTRA_SLEW_NS) [all_inputs]
set_load $::env(OBTRA_LOAD_PF) [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
write_sdf -digits 4 $::env(OBTRA_SDF)
read_sdf $::env(OBTRA_SDF)
puts "obtra: timed, SDF written and read"
exit 0
