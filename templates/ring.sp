* Obtra enable-NAND ring: {nand_full} (A = feedback, B = enable) then {stages} stages of
* {cell_full} ({netlist} netlist), each loaded only by the next; corner {corner}.
* Side inputs of multi-input stages are tied so that every stage inverts: {ties}.
.lib "{model_lib}" {corner}
* noopiter: every operating point (the leakage one and each transient's first point) starts with
* gmin stepping. Measured on the operating points of the 14 twin rings (lod, tt) at -40 C 1.2 V,
* 125 C 1.95 V and the first calibration point, 42 in all: Newton from the initial guess failed in
* 31 of them, which then went on to gmin stepping; 37-2817 iterations each, 45624 in all (a point
* runs three; on the nor3_2 ring one took about 0.75 CPU-s). Starting with gmin stepping: 62-387
* iterations, 4543 in all (0.13 CPU-s on nor3_2), i_leak within 0.1 % (reltol is 1e-3).
.option gmin={gmin} reltol={reltol} noopiter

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
