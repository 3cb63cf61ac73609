#!/bin/sh
# Stands in for ngspice: three points whose transients all abort on their very last step at 20 ns
# (a late abort, as ngspice-45 was seen to do at tstop). p0's operating point failed before it,
# p1's first transient aborted mid-window before it; p2 has nothing but the late abort.
if [ "$1" = "-v" ]; then echo "** ngspice-45 : fake for tests"; exit 0; fi
echo "OBTRA_POINT p0"
echo "Warning: Gmin stepping failed"
echo "Warning: source stepping failed"
echo "op simulation(s) aborted"
echo "tpd                 =  6.522669e-10 targ=  1.598412e-09 trig=  9.461450e-10"
echo "doAnalyses: TRAN:  Timestep too small; time = 2.00013e-08, timestep = 2.5e-24: trouble with node \"vin#branch\""
echo "tran simulation(s) aborted"
echo "OBTRA_POINT p1"
echo "doAnalyses: TRAN:  Timestep too small; time = 1.0001e-09, timestep = 1.25e-24: trouble with node \"vin#branch\""
echo "tran simulation(s) aborted"
echo "tpd                 =  6.522669e-10 targ=  1.598412e-09 trig=  9.461450e-10"
echo "doAnalyses: TRAN:  Timestep too small; time = 2.00013e-08, timestep = 2.5e-24: trouble with node \"vin#branch\""
echo "tran simulation(s) aborted"
echo "OBTRA_POINT p2"
echo "tpd                 =  6.522669e-10 targ=  1.598412e-09 trig=  9.461450e-10"
echo "doAnalyses: TRAN:  Timestep too small; time = 2.00013e-08, timestep = 2.5e-24: trouble with node \"vin#branch\""
echo "tran simulation(s) aborted"
echo "OBTRA_END"
