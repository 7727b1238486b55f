* merge_fingers case, in the form Magic extracts
.subckt pair VDD VSS A B Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.3 ps=2.6 w=1 l=0.15
X3 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X4 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X5 Y A VSS sky130_fd_pr__res_high_po w=2.85 l=7.52
C0 Y VSS 1.5f
.ends
