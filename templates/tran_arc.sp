* Obtra NLDM deck: {cell_full} ({netlist} netlist), arc {arc}
* corner {corner}. Each point (appended to the .control block) sets temperature and supply,
* rewrites the input ramp and the load, runs one transient with both input edges and measures
* delay, output transition and input charge.
.lib "{model_lib}" {corner}
.option gmin={gmin}

{subckt}

vdd vpwr 0 0
vss vgnd 0 0
* PWL, not PULSE: with PULSE sources ngspice-45 aborted ("Timestep too small" on vin#branch) on
* the last step of some transients; the same corners as PWL ran every time and gave the same digits.
vin in 0 pwl(0 0 1 0)
xdut {dut_ports} {cell_full}
cl out 0 1f

.control
set num_threads=1
{points}
echo "OBTRA_END"
quit
.endc
.end
