* cdac_test, extracted by Magic
.subckt cdac_test TOPP TOPN P64A P64B P32A P32B P16A P16B P8A P8B P4A P4B P2A P2B P1 PT PH N64A N64B N32A N32B N16A N16B N8A N8B N4A N4B N2A N2B N1 NT NH VSS
X0 TOPP P64A sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=32
X1 TOPP P64B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=32
X2 TOPP P32A sky130_fd_pr__cap_mim_m3_1
+ l=3 w=3 m=16
X3 TOPP P32B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=16
X4 TOPP P16A sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=8
X5 TOPP P16B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=8
X6 TOPP P8A sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=4
X7 TOPP P8B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=4
X8 TOPP P4A sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=2
X9 TOPP P4B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=2
X10 TOPP P2A sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X11 TOPP P2B sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X12 TOPP P1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X13 TOPP PT sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X14 TOPP PH sky130_fd_pr__cap_mim_m3_1 l=1.425
+ w=3
X15 TOPN N64A sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=32
X16 TOPN N64B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=32
X17 TOPN N32A sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=16
X18 TOPN N32B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=16
X19 TOPN N16A sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=8
X20 TOPN N16B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=8
X21 TOPN N8A sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=4
X22 TOPN N8B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=4
X23 TOPN N4A sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=2
X24 TOPN N4B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=2
X25 TOPN N2A sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X26 TOPN N2B sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X27 TOPN N1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X28 TOPN NT sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X29 TOPN NH sky130_fd_pr__cap_mim_m3_1 l=1.425 w=3
X30 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=36
X31 P64A D64A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
Cw0 P64A TOPP 20f
Cw1 P64A TOPN 3.2e-15
Cw2 P64B TOPP 0.032p
Cw3 P64B TOPN 3.2e-15
Cw4 P32A TOPP 16000a
Cw5 P32A TOPN 1.6e-15
Cw6 P32B TOPP 1.6e-14
Cw7 P32B TOPN 1.6e-15
Cw8 P16A TOPP 8e-15
Cw9 TOPN P16A 0.8f
Cw10 P16B TOPP
+ 8e-15
Cw11 P16B TOPN 8e-16
Cw12 P8A TOPP 4e-15
Cw13 P8A TOPN 4e-16
Cw14 P8B TOPP 4e-15
Cw15 P8B TOPN 4e-16
Cw16 P4A TOPP 2e-15
Cw17 P4A TOPN 2e-16
Cw18 P4B TOPP 2e-15
Cw19 P4B TOPN 2e-16
Cw20 P2A TOPP 1e-15
Cw21 P2A TOPN 1e-16
Cw22 P2B TOPP 1e-15
Cw23 P2B TOPN 1e-16
Cw24 P1 TOPP 1e-15
Cw25 P1 TOPN 1e-16
Cw26 PT TOPP 1e-15
Cw27 PT TOPN 1e-16
Cw28 PH TOPP 5e-16
Cw29 PH TOPN 5e-17
Cw30 N64A TOPN 32F
Cw31 N64A TOPP 3.2e-15
Cw32 N64B TOPN 3.2E-14
Cw33 N64B TOPP 3.2e-15
Cw34 N32A TOPN 1.6e-2p
Cw35 N32A TOPP 1.6e-15
Cw36 N32B TOPN 1.6e-14
Cw37 N32B TOPP 1.6e-15
Cw38 N16A TOPN 8e-15
Cw39 N16A TOPP 8e-16
Cw40 N16B TOPN 8e-15
Cw41 N16B TOPP 8e-16
Cw42 N8A TOPN 4e-15
Cw43 N8A TOPP 4e-16
Cw44 N8B TOPN 4e-15
Cw45 N8B TOPP 4e-16
Cw46 N4A TOPN 2e-15
Cw47 N4A TOPP 2e-16
Cw48 N4B TOPN 2e-15
Cw49 N4B TOPP 2e-16
Cw50 N2A TOPN 1e-15
Cw51 N2A TOPP 1e-16
Cw52 N2B TOPN 1e-15
Cw53 N2B TOPP 1e-16
Cw54 N1 TOPN 1e-15
Cw55 N1 TOPP 1e-16
Cw56 NT TOPN 1e-15
Cw57 NT TOPP 1e-16
Cw58 NH TOPN 5e-16
Cw59 NH TOPP 5e-17
Cw60 P64A P64B 7.8e-14
Cw61 N16A P16A 1.5e-15
Cw62 P8A VSS 2e-15
Cw63 TOPN TOPP 5.4e-14
Cw64 TOPP VSS 1.7e-14
Cw65 TOPN VSS 1.5e-14
Cw66 D64A VSS 1e-15
Cw67 VSS untied_substrate 3.6e-14
Cw68 TOPP P64A 1.2e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac_test
