.subckt preamp VDD VSS VBN INP INN OUTP OUTN

* FIRST STAGE
* 420 um x 2 um, flicker-bound: 17.5 nV/rtHz for the pair at 40 kHz
xinp midn INP tail1 VSS sky130_fd_pr__nfet_01v8 w=420 l=2 nf=84 ad=60.9 as=62.35 pd=444.36 ps=454.94
xinn midp INN tail1 VSS sky130_fd_pr__nfet_01v8 w=420 l=2 nf=84 ad=60.9 as=62.35 pd=444.36 ps=454.94
* eight bias units, each its own instance for mismatch
xtail1_1 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_2 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_3 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_4 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_5 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_6 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_7 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_8 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* first-stage gain 12.5
xload1p VDD midp VSS sky130_fd_pr__res_high_po w=2.85 l=503.08
xload1n VDD midn VSS sky130_fd_pr__res_high_po w=2.85 l=503.08

* BANDWIDTH
* first pole at 346 kHz, so with the output pole the 3 dB point is 250 kHz
xband midp midn sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4

* SECOND STAGE
* gm/ID 22, weak inversion as the first pair
xoutp OUTP midn srcp VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xoutn OUTN midp srcn VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Rs/2 from each source to one shared tail, so the tail's own noise stays common-mode
* gm Rs/2 = 3
xdegenp srcp tail2 VSS sky130_fd_pr__res_high_po w=2.85 l=122.39
xdegenn srcn tail2 VSS sky130_fd_pr__res_high_po w=2.85 l=122.39
* eight bias units
xtail2_1 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_2 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_3 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_4 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_5 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_6 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_7 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_8 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second-stage gain 4
xload2p VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=778.21
xload2n VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=778.21

* WIRING
cw_midp midp VSS 10f
cw_midn midn VSS 10f
cw_tail1 tail1 VSS 5f
cw_srcp srcp VSS 3f
cw_srcn srcn VSS 3f
cw_tail2 tail2 VSS 3f
cw_outp OUTP VSS 5f
cw_outn OUTN VSS 5f
.ends preamp
