# OpenROAD: place the Obtra path design in one row with its cells OBTRA_PITCH um apart, route it
# and extract the signal nets' parasitics (OpenRCX, coupling grounded so that OpenSTA and ngspice
# see the same network) into OBTRA_SPEF. OBTRA_TLEF, OBTRA_LEF, OBTRA_LIB, OBTRA_NETLIST,
# OBTRA_TOP, OBTRA_RCX_RULES (the kit's OpenRCX rules of the RC corner obtra pairs with the
# process corner: rules.openrcx.sky130A.{min,nom,max}.calibre, see cornerRcPairs in src/charz/paths.cc).
read_lef $::env(OBTRA_TLEF)
read_lef $::env(OBTRA_LEF)
read_liberty $::env(OBTRA_LIB)
read_verilog $::env(OBTRA_NETLIST)
link_design $::env(OBTRA_TOP)
set pitch $::env(OBTRA_PITCH)
set insts [lsort -dictionary [lmap i [[ord::get_db_block] getInsts] {$i getName}]]
set width [expr {[llength $insts] * $pitch + 20}]
initialize_floorplan -die_area "0 0 $width 30" -core_area "5 5 [expr {$width - 5}] 25" -site unithd
make_tracks
place_pins -hor_layers met3 -ver_layers met2
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set k 0
foreach name $insts {
  set inst [[ord::get_db_block] findInst $name]
  $inst setLocation [expr {int((10 + $k * $pitch) * $dbu)}] [expr {int(5.44 * $dbu)}]
  $inst setPlacementStatus PLACED
  incr k
}
detailed_placement
# Tie-off nets (1'b0, 1'b1) are power nets to the router; the path's timing does not cross them.
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] != "SIGNAL"} { $net setSpecial }
}
set_routing_layers -signal met1-met4
global_route
detailed_route -verbose 0
extract_parasitics -ext_model_file $::env(OBTRA_RCX_RULES) -coupling_threshold 1000
write_spef $::env(OBTRA_SPEF)
puts "obtra: SPEF written"
exit 0
