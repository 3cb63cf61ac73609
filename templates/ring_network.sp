* Obtra ring-stage drive currents at DC: {cell_full} ({netlist} netlist), corner {corner}, as a
* stage of its enable-NAND ring: input {in_pin}, output {out_pin}, side inputs tied: {ties}.
* Each transistor gated by the input in the output's pull-down ({n_devices}) and pull-up
* ({p_devices}) networks, alone, with its source and body on its rail and its gate and drain
* held at fractions of the supply (E sources on vpwr, so one supply sweep moves them all); the
* 0 V source at the drain carries its current (nfet: into the drain, i > 0; pfet: out of it).
* The printed currents by kind (0 n_full, 1 n_low, 2 p_full, 3 p_low): {columns}
.lib "{model_lib}" {corner}
.option gmin={gmin}
.option abstol=1e-15 reltol=1e-6
.option numdgt=10

vdd vpwr 0 1.8
vss vgnd 0 0
{probes}
.control
set num_threads=1
set width=2000
set height=1000000
{points}
echo "OBTRA_END"
quit
.endc
.end
