* tiny, extracted by Magic
.subckt tiny TOPP TOPN PA PB NA NB DA VDD VSS
X0 TOPP PA sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 TOPP PB sky130_fd_pr__cap_mim_m3_1
+ l=3 w=3
X2 TOPN NA sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 TOPN NB sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 PA DA VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
X5 PA DA VDD VDD sky130_fd_pr__pfet_01v8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
Cw0 PA TOPP 1f
Cw1 PA TOPN 0.2f
Cw2 NA TOPN 1f
Cw3 NA TOPP 0.2f
Cw4 TOPN TOPP 5f
Cw5 TOPP VSS 3f
Cw6 TOPN VSS 3f
Cw7 PB NB 2f
Cw8 DA VSS 0.5f
Cw9 PA
+ DA 0.4f
.ends tiny
