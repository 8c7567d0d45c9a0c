* ----------------------------------------------------------------------
* heida_cdac.spice  split CDAC of both sides with its bottom-plate drivers
* ----------------------------------------------------------------------
* Written by hand. LVS compares it with the layout of cells/heida_cdac.tcl.
* A control high pulls its P net low. Each N half is driven from the
* opposite P half's net, so it takes the complement of that control.

.subckt heida_cdac TOPP TOPN D[17] D[16] D[15] D[14] D[13] D[12] D[11] D[10]
+ D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] VDD VSS

* ------------------------------------------------------------ P side
XCP64A  TOPP P64A  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=32
XCP64B  TOPP P64B  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=32
XCP32A  TOPP P32A  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=16
XCP32B  TOPP P32B  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=16
XCP16A  TOPP P16A  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=8
XCP16B  TOPP P16B  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=8
XCP8A   TOPP P8A   sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=4
XCP8B   TOPP P8B   sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=4
XCP4A   TOPP P4A   sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=2
XCP4B   TOPP P4B   sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=2
XCP2A   TOPP P2A   sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XCP2B   TOPP P2B   sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XCP1    TOPP P1    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XCPT    TOPP PT    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XCPH    TOPP PH    sky130_fd_pr__cap_mim_m3_1  w=3 l=1.425

* ------------------------------------------------------------ N side
XCN64A  TOPN N64A  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=32
XCN64B  TOPN N64B  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=32
XCN32A  TOPN N32A  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=16
XCN32B  TOPN N32B  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=16
XCN16A  TOPN N16A  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=8
XCN16B  TOPN N16B  sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=8
XCN8A   TOPN N8A   sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=4
XCN8B   TOPN N8B   sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=4
XCN4A   TOPN N4A   sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=2
XCN4B   TOPN N4B   sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=2
XCN2A   TOPN N2A   sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XCN2B   TOPN N2B   sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XCN1    TOPN N1    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XCNT    TOPN NT    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XCNH    TOPN NH    sky130_fd_pr__cap_mim_m3_1  w=3 l=1.425

* ------------------------------------------------------------ dummies
* Ring and spare positions, both plates on VSS
XCD     VSS  VSS   sky130_fd_pr__cap_mim_m3_1  w=3 l=3 m=138

* ------------------------------------------------------------ drivers
* One inverter per bottom-plate net. The N halves take the P half's net
* as their input.
XP64A  P64A D[17] VDD VSS heida_cdac_inv
XP64B  P64B D[16] VDD VSS heida_cdac_inv
XP32A  P32A D[15] VDD VSS heida_cdac_inv
XP32B  P32B D[14] VDD VSS heida_cdac_inv
XP16A  P16A D[13] VDD VSS heida_cdac_inv
XP16B  P16B D[12] VDD VSS heida_cdac_inv
XP8A   P8A  D[11] VDD VSS heida_cdac_inv
XP8B   P8B  D[10] VDD VSS heida_cdac_inv
XP4A   P4A  D[9]  VDD VSS heida_cdac_inv
XP4B   P4B  D[8]  VDD VSS heida_cdac_inv
XP2A   P2A  D[7]  VDD VSS heida_cdac_inv
XP2B   P2B  D[6]  VDD VSS heida_cdac_inv
XP1    P1   D[5]  VDD VSS heida_cdac_inv
XPT    PT   D[4]  VDD VSS heida_cdac_inv
XPH    PH   D[3]  VDD VSS heida_cdac_inv
XN1    N1   D[2]  VDD VSS heida_cdac_inv
XNT    NT   D[1]  VDD VSS heida_cdac_inv
XNH    NH   D[0]  VDD VSS heida_cdac_inv
XN64B  N64B P64A  VDD VSS heida_cdac_inv
XN64A  N64A P64B  VDD VSS heida_cdac_inv
XN32B  N32B P32A  VDD VSS heida_cdac_inv
XN32A  N32A P32B  VDD VSS heida_cdac_inv
XN16B  N16B P16A  VDD VSS heida_cdac_inv
XN16A  N16A P16B  VDD VSS heida_cdac_inv
XN8B   N8B  P8A   VDD VSS heida_cdac_inv
XN8A   N8A  P8B   VDD VSS heida_cdac_inv
XN4B   N4B  P4A   VDD VSS heida_cdac_inv
XN4A   N4A  P4B   VDD VSS heida_cdac_inv
XN2B   N2B  P2A   VDD VSS heida_cdac_inv
XN2A   N2A  P2B   VDD VSS heida_cdac_inv

.ends heida_cdac

* ------------------------------------------------------------ driver
.subckt heida_cdac_inv OUT IN VDD VSS
XN  OUT IN VSS VSS sky130_fd_pr__nfet_01v8  w=1 l=0.2 m=3
XP  OUT IN VDD VDD sky130_fd_pr__pfet_01v8  w=1 l=0.2 m=8
.ends heida_cdac_inv
