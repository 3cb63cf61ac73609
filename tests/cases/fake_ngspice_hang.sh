#!/bin/sh
# Stands in for ngspice: finishes point p0, starts p1 and then hangs (prints nothing, never exits),
# as a hung simulator would; only the runner's hang guard ends it.
if [ "$1" = "-v" ]; then echo "** ngspice-45 : fake for tests"; exit 0; fi
echo "OBTRA_POINT p0"
echo "tpd                 =  6.522669e-10 targ=  1.598412e-09 trig=  9.461450e-10"
echo "OBTRA_POINT p1"
sleep 300
echo "tpd                 =  7.0e-10 targ=  1.6e-09 trig=  9.0e-10"
echo "OBTRA_POINT p2"
echo "tpd                 =  7.5e-10 targ=  1.6e-09 trig=  8.5e-10"
echo "OBTRA_END"
