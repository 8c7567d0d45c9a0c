#!/bin/sh
echo "Error: unknown subckt: xdut vdd 0 inp_cross inn clk outp outn valid heida_cmp"
echo "offset_mv = -2.000000e-01"
