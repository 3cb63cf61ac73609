* Obtra ring-stage networks at DC: {cell_full} ({netlist} netlist), corner {corner}, as a stage of
* its enable-NAND ring sees it: input {in_pin}, output {out_pin}, side inputs tied: {ties}.
* Each instance holds its input and its output at fractions of the supply (E sources on vpwr, so
* one supply sweep moves them all); the 0 V source in series with the output carries the current
* of the network that is on: the pull-down's flows into the output (i > 0), the pull-up's out of it.
.lib "{model_lib}" {corner}
.option gmin={gmin}
.option abstol=1e-15 reltol=1e-6
.option numdgt=10

{subckts}

vdd vpwr 0 1.8
vss vgnd 0 0
{probes}
.control
set num_threads=1
set width=400
set height=1000000
{points}
echo "OBTRA_END"
quit
.endc
.end
