* Obtra leakage ring ("{config}" configuration of the reference paper's Fig. 7(a)): an enable
* NAND, then {stages} delay stages, each a stacked pfet_01v8_hvt pull-up and an nfet_01v8 switch
* over a pull-down nfet_01v8 whose gate is {leak_gate_desc}, driving an inverter (node yb -> y).
* Buffered output: two inverters on stage {probe_stage}. Corner {corner}.
.lib "{model_lib}" {corner}
* The falling edge is carried by pA at room temperature and moves fF of charge: gmin, abstol and
* chgtol (default 1e-14 C, above the charge of a node) far below it, Gear integration (all measured
* at 20 and 65 C, 1.8 V): trapezoidal rang at the maximum step and toggled the ring once per step;
* with the default chgtol successive periods took two values 14 % apart and f was 15 % high, and
* chgtol 1e-18 agrees with reltol 1e-6 to 0.01 % at a quarter of its time; gmin 1e-15 moved f by
* 1 %. abstol/chgtol far below the branch currents of the Standard ring (mA) kept its edges from
* converging, so it runs at {abstol} / {chgtol}. chgtol and reltol are set per run
* (templates/nleak_point.sp); the reltol here is that of the operating point.
.option gmin={gmin} abstol={abstol} reltol=1e-4 method=gear

.subckt obtra_leak_stage in y vpwr vgnd
xp1 m in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={w_p} l={l_p}
xp2 yb in m vpwr sky130_fd_pr__pfet_01v8_hvt w={w_p} l={l_p}
xn1 yb in x vgnd sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
xnl x {leak_gate} vgnd vgnd sky130_fd_pr__nfet_01v8 w={w_n} l={l_n}
xip y yb vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xin y yb vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt obtra_nand2 a b y vpwr vgnd
xpa y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xpb y b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xna y a z vgnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb z b vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
.subckt obtra_inv in out vpwr vgnd
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

vdd vpwr 0 0
vss vgnd 0 0
* The enable rises over 10 ns: a 100 ps edge did not converge at -35 C with chgtol 1e-18.
ven en 0 pwl(0 0 1n 0 11n 0)
xen n{stages} en n0 vpwr vgnd obtra_nand2
{stage_lines}
xb1 n{probe_stage} b1 vpwr vgnd obtra_inv
xb2 b1 buf vpwr vgnd obtra_inv
* A pad-like load: unloaded, the buffer's output overshot the rail by gate-drain coupling.
cload buf vgnd 5f
.control
set num_threads=1
{points}
echo "OBTRA_END"
quit
.endc
.end
