#!/bin/sh
echo "offset_mv = -2.000000e-01"
echo "run simulation(s) stopped" >&2
exit 1
