* Obtra device deck: {model} W={w_um} um L={l_um} um, corner {corner}.
* The source sits on a 0 V source (vs) so the channel current is measured at the source, apart
* from the drain-body junction, GIDL and gmin currents that flow through the drain and body.
* Polarity {polarity}: for a pfet every voltage below is negative of the nfet's.
.lib "{model_lib}" {corner}
.option gmin={gmin}
* Converge currents far below the default abstol (1 pA): subthreshold and leakage live there.
.option abstol=1e-20 reltol=1e-6 vntol=1e-9
.option numdgt=10

vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
X1 d g s b sky130_fd_pr__{model} w={w_um} l={l_um}

.control
set num_threads=1
set width=400
set height=1000000
{points}
echo "OBTRA_END"
quit
.endc
.end
