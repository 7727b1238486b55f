.subckt pair VDD VSS A B Y
* first device
xm1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
xr1 A B VSS sky130_fd_pr__res_high_po w=2.85 l=7.5
cw_y Y VSS 4.7f
.ends pair

.subckt other A
xm1 A A 0 0 sky130_fd_pr__nfet_01v8 w=9 l=9
.ends other
