* Obtra test case: a diode stack hit by a 50 V step with tiny iteration limits. ngspice aborts the
* transient ("Timestep too small") yet still prints a measure from the partial data: the runner
* must report the point as failed, not take that number.
.option itl1=3 itl2=3 itl4=2 gmin=1e-15
.model dd d(is=1e-30 n=0.3)
v1 a 0 pulse(0 {vstep} 1n 1p 1p 1n 4n)
d1 a b dd
d2 b 0 dd
r1 b 0 1e12
.control
{points}
echo "OBTRA_END"
quit
.endc
.end
