* Obtra leakage deck: {cell_full} ({netlist}), corner {corner}.
* Each point sets temperature, supply and the input state, solves the operating point and reports
* the current drawn from VPWR; leakage power = VDD x that current.
.lib "{model_lib}" {corner}
.option gmin={gmin}
* Leakage is 0.1 pA to nA: converge far below the default abstol of 1 pA. 1e-18, not 1e-20:
* hd mux2i_1 at 15 C 1.5 V found no operating point at 1e-20 (gmin and source stepping failed),
* and where both converge the two agree to 1e-5.
.option abstol=1e-18 reltol={reltol} vntol=1e-9
.option numdgt=10

{subckt}

vdd vpwr 0 0
vss vgnd 0 0
vin0 in0 0 0
vin1 in1 0 0
vin2 in2 0 0
vin3 in3 0 0
xdut {dut_ports} {cell_full}

.control
set num_threads=1
{points}
echo "OBTRA_END"
quit
.endc
.end
