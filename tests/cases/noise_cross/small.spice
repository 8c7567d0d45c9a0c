* the noise devices of heida_cmp alone, for noise_cross.py's netlist reader
.subckt small VDD VSS INP INN CLK
XA    DP  INP  T    VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=4
XB    DN  INN  T    VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=4
XT    T   CLK  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=4
XNA   XP  XN   DP   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 m=2
XNB   XN  XP   DN   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 m=2
XPA   XP  XN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.15 m=2
XPB   XN  XP   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.15 m=2
XRP   XP  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.15 m=1
.ends small
