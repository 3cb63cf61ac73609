# OpenSTA: time a mapped netlist with one Obtra Liberty; write SDF and read it back.
# OBTRA_LIB, OBTRA_NETLIST, OBTRA_TOP, OBTRA_SDF, OBTRA_SDC (the check's clock, input transition and
# output load: written by obtra from tcl/adder4_check.sdc; this script states no value of its own).
read_liberty $::env(OBTRA_LIB)
read_verilog $::env(OBTRA_NETLIST)
link_design $::env(OBTRA_TOP)
read_sdc $::env(OBTRA_SDC)
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
write_sdf -digits 4 $::env(OBTRA_SDF)
read_sdf $::env(OBTRA_SDF)
puts "obtra: timed, SDF written and read"
exit 0
