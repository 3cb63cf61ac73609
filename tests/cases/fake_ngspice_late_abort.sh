#!/bin/sh
# Stands in for ngspice: one point whose measures all completed, then the transient's very last
# step aborts at 20 ns (as ngspice-45 was seen to do at tstop).
if [ "$1" = "-v" ]; then echo "** ngspice-45 : fake for tests"; exit 0; fi
echo "OBTRA_POINT p0"
echo "tpd                 =  6.522669e-10 targ=  1.598412e-09 trig=  9.461450e-10"
echo "doAnalyses: TRAN:  Timestep too small; time = 2.00013e-08, timestep = 2.5e-24: trouble with node \"vin#branch\""
echo "tran simulation(s) aborted"
echo "OBTRA_END"
