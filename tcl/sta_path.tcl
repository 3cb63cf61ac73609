# OpenSTA: time the Obtra path design with one Obtra Liberty, both input edges; write the SDF and
# read it back. OBTRA_LIB, OBTRA_NETLIST, OBTRA_TOP, OBTRA_SDF, OBTRA_SPEF, OBTRA_SDC (written by
# obtra from tcl/path8_check.sdc: input transition, output load, and the clock obtra_cycle, whose
# period is one full input cycle, a rise and a fall; power is reported for it). This script states
# no value of its own.
read_liberty $::env(OBTRA_LIB)
read_verilog $::env(OBTRA_NETLIST)
link_design $::env(OBTRA_TOP)
# OBTRA_SPEF (may be empty): the routed nets' parasitics
if {[info exists ::env(OBTRA_SPEF)] && $::env(OBTRA_SPEF) ne ""} {
  read_spef $::env(OBTRA_SPEF)
  puts "obtra: SPEF read"
}
read_sdc $::env(OBTRA_SDC)
puts "obtra: rise report"
report_checks -unconstrained -rise_from [all_inputs] -to [all_outputs] -digits 6
puts "obtra: fall report"
report_checks -unconstrained -fall_from [all_inputs] -to [all_outputs] -digits 6
write_sdf -digits 6 $::env(OBTRA_SDF)
read_sdf $::env(OBTRA_SDF)
puts "obtra: SDF written and read back"
if {[llength [all_clocks]] > 0} {
  # The SDC's clock gives activity its time base: two transitions of the input per period.
  set_power_activity -input_ports [all_inputs] -activity 2 -duty 0.5
  # Every stage passes the edge on: each driven net toggles with the input. Activity is set on the
  # pins of those nets, not propagated, because OpenSTA's propagation does not see the tied side
  # inputs as constant (it halved the activity at each nand2/nor3 stage); the tie nets, which no
  # cell drives, stay quiet.
  foreach net [get_nets *] {
    set pins [get_pins -of_objects $net]
    set driven 0
    foreach p $pins { if {[get_property $p direction] eq "output"} { set driven 1 } }
    if {$driven} { set_power_activity -pins $pins -activity 2 -duty 0.5 }
  }
  puts "obtra: power report"
  report_power -digits 6
}
exit 0
