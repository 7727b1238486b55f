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
* first pole at 313 kHz, so with the output pole the 3 dB point is 250 kHz
xband midp midn sky130_fd_pr__cap_mim_m3_1 w=46.62 l=46.62

* SECOND STAGE
* wide and weakly inverted, so the sources sit high enough to leave the tail its headroom at ss, 1.62 V, 85 C
xoutp OUTP midn srcp VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xoutn OUTN midp srcn VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* Rs/2 from each source to one shared tail, so the tail's own noise stays common-mode
* gm Rs/2 = 4.2, for a second stage within 1% of linear with 12 mV at the detector
xdegenp srcp tail2 VSS sky130_fd_pr__res_high_po w=2.85 l=107.41
xdegenn srcn tail2 VSS sky130_fd_pr__res_high_po w=2.85 l=107.41
* twelve bias units, so a full-scale swing moves a third of each half tail
xtail2_1 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_2 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_3 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_4 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_5 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_6 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_7 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_8 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_9 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_10 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_11 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_12 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second-stage gain 4
xload2p VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=649.81
xload2n VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=649.81

* BLEED
* PMOS sources take 6 uA of each half tail past its load, so the outputs sit 0.65 V below VDD at tt
* and the pair keeps its saturation over the whole swing at 85 C.
xbref1 bleed VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbref2 bleed VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fingers 20 um wide, weakly inverted, so the rising output's bleed saturates within 0.1 V at -40 C
xbdiode bleed bleed VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xbleedp OUTP bleed VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xbleedn OUTN bleed VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74

.ends preamp
