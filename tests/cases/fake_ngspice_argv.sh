#!/bin/sh
# Stands in for ngspice: appends its arguments, one invocation a line, to $OBTRA_FAKE_ARGV_LOG,
# then answers -v or runs one point.
echo "$*" >> "$OBTRA_FAKE_ARGV_LOG"
if [ "$1" = "-v" ]; then echo "** ngspice-45 : fake for tests"; exit 0; fi
echo "OBTRA_POINT p0"
echo "tpd                 =  6.522669e-10 targ=  1.598412e-09 trig=  9.461450e-10"
echo "OBTRA_END"
