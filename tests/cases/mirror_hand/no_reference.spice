* no_reference case for test_mirror_hand.py, written for the test
.subckt small IN OUT1 OUT4 G C S VSS
XMD0 XA VSS XA VSS sky130_fd_pr__nfet_01v8 w=2.000 l=2.000
XMA1 XA G S VSS sky130_fd_pr__nfet_01v8 w=2.000 l=2.000

XMB3 XB G S VSS sky130_fd_pr__nfet_01v8 w=2.000 l=2.000
XMB4 S G XB VSS sky130_fd_pr__nfet_01v8 w=2.000 l=2.000
XCA0 XA C OUT1 VSS sky130_fd_pr__nfet_01v8 w=3.000 l=0.500
XCR1 XR C IN VSS sky130_fd_pr__nfet_01v8 w=3.000 l=0.500
XCB2 XB C OUT4 VSS sky130_fd_pr__nfet_01v8 w=3.000 l=0.500
XCB3 OUT4 C XB VSS sky130_fd_pr__nfet_01v8 w=3.000 l=0.500
.ends small
