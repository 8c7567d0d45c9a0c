#!/bin/sh
echo "offset_mv = -2.000000e-01"
