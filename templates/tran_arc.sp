* Obtra NLDM deck: {cell_full} ({netlist} netlist), arc {arc}
* corner {corner}. Each point (appended to the .control block) sets temperature and supply,
* rewrites the input ramp and the load, runs one transient with both input edges and measures
* delay, output transition and input charge.
.lib "{model_lib}" {corner}
.option gmin={gmin}
* ngspice's truncation-error control places the steps on the output edges: chgtol far below the
* charge of a node (the default 1e-14 C is above every node of a cell, which leaves the control off),
* trtol 1 and reltol {reltol}; each point's maximum step bounds only its input ramp and the settled
* window whose current is averaged (charz/nldm.cc, README "Time step").
.option reltol={reltol} chgtol={chgtol} trtol={trtol}

{subckt}

vdd vpwr 0 0
vss vgnd 0 0
* PWL, not PULSE: with PULSE sources ngspice-45 aborted ("Timestep too small" on vin#branch) on
* the last step of some transients; the same corners as PWL ran every time and gave the same digits.
vin in 0 pwl(0 0 1 0)
xdut {dut_ports} {cell_full}
* The load through a zero-volt source, so that the edge energy can integrate the cell's own supply
* current (supply less load) and count the load's charge exactly as C x its swing.
vl out outl 0
cl outl 0 1f

.control
set num_threads=1
{points}
echo "OBTRA_END"
quit
.endc
.end
