#!/bin/sh
# Stands in for ngspice: answers -v, then starts the first point and dies as a segfault would.
if [ "$1" = "-v" ]; then echo "** ngspice-45 : fake for tests"; exit 0; fi
echo "OBTRA_POINT p0"
kill -SEGV $$
