* ----------------------------------------------------------------------
* heida_cmp.spice  Strong-ARM comparator with NAND latch and valid
* ----------------------------------------------------------------------
* Written by hand. LVS compares it with the layout of cells/heida_cmp.tcl,
* so each dummy finger whose ends sit on two nets is listed as a device.

.subckt heida_cmp VDD VSS INP INN CLK OUTP OUTN VALID

* ------------------------------------------------------------ input pair and tail
XA    DP  INP  T    VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=4
XB    DN  INN  T    VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=4
XT    T   CLK  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=4

* ------------------------------------------------------------ integration capacitors
* Gate capacitors on DP and DN, in inversion while the nodes integrate
XKP   VSS DP   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=4
XKN   VSS DN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=4

* ------------------------------------------------------------ latch
XNA   XP  XN   DP   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=2
XNB   XN  XP   DN   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=2
XPA   XP  XN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=2
XPB   XN  XP   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=2

* ------------------------------------------------------------ reset
XRP   XP  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=2
XRN   XN  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=2
XRDP  DP  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=2
XRDN  DN  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=2

* ------------------------------------------------------------ NAND latch
* XP and XN drive the device next to VSS, whose channel sits at VSS
* whatever the held decision, so their load does not depend on it.
XLP1  OUTP  XP    VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=1
XLP2  OUTP  OUTN  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=1
XLP3  OUTP  OUTN  SP   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XLP4  SP    XP    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XLN1  OUTN  XN    VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=1
XLN2  OUTN  OUTP  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=1
XLN3  OUTN  OUTP  SN   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XLN4  SN    XN    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1

* ------------------------------------------------------------ valid
* Two stacks in opposite order load XP and XN alike.
XV1   VALID  XP  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=1
XV2   VALID  XN  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=1
XV3   VALID  XP  SV1  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XV4   SV1    XN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XV5   VALID  XN  SV2  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XV6   SV2    XP  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1

* ------------------------------------------------------------ dummies
* Off fingers at the row ends and between unrelated diffusions
XDT   T     VSS  T      VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 m=2
XDN1  OUTP  VSS  OUTP   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XDN2  XP    VSS  VSS    VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XDN3  XP    VSS  VALID  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XDN4  XN    VSS  VALID  VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XDN5  XN    VSS  VSS    VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XDN6  OUTN  VSS  OUTN   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.36 m=1
XDP   VDD   VDD  VDD    VDD  sky130_fd_pr__pfet_01v8  w=1 l=0.36 m=6

.ends heida_cmp
