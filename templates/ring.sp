* Obtra enable-NAND ring: {nand_full} (A = feedback, B = enable) then {stages} stages of
* {cell_full} ({netlist} netlist), each loaded only by the next; corner {corner}.
* Side inputs of multi-input stages are tied so that every stage inverts: {ties}.
.lib "{model_lib}" {corner}
.option gmin={gmin} reltol={reltol}

{subckts}

vdd vpwr 0 0
vss vgnd 0 0
* The enable rises after the operating point, so the ring starts from a defined state.
ven en 0 pwl(0 0 100p 0 110p 0)
xen {enable_ports} {nand_full}
{stage_lines}
.control
set num_threads=1
{points}
echo "OBTRA_END"
quit
.endc
.end
