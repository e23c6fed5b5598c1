* two fingers of one pMOS, the second with drain and source swapped, a lone nMOS and a wire capacitance
.subckt pair VDD VSS A B G
X0 A G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=10 l=2
X1 VDD G A VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=30 as=4 ps=40 w=10 l=2
X2 B G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=5 l=1
X3 A B VSS sky130_fd_pr__res_high_po_0p69 l=20
Cw0 A B 1.5e-15
.ends pair
