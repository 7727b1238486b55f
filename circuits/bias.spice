.subckt bias VDD VSS VBN

* CONSTANT-GM CORE
* M1 at gm/ID 20.5, which gave the flattest preamplifier gain over the corners
xcore1 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* M2 as eight copies of M1, so R_B carries nUT ln 8
xcore2_1 d2 g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcore2_2 d2 g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcore2_3 d2 g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcore2_4 d2 g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcore2_5 d2 g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcore2_6 d2 g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcore2_7 d2 g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcore2_8 d2 g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* R_B, 2.5 uA at tt
xrb s2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=262.52

* CASCODES
* lvt and wide, so both core drains sit above 4 UT and stop following the supply
xcas1 g1 VBN d1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcas2 vp VBN d2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* PMOS MIRROR
* lvt, gm/ID 8.5 and long, to fit 1.62 V at slow_cold with a high output resistance
xmir1 g1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmir2 vp vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmir3 VBN vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* OUTPUT UNIT
* the unit that every tail copies
xunit VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* Pulls the mirror gate down into M1's gate while VBN is low, and is cut off once the core runs.
xkick vp kick g1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up, two of the kit's longest in series, gates on VBN so they nearly turn off when running
xpull1 pull VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2 kick VBN pull VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a unit copy, sinking far more than the pull-up gives
xsense kick VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRING
cw_vbn VBN VSS 10f
cw_vp vp VSS 3f
cw_g1 g1 VSS 3f
cw_kick kick VSS 1f
.ends bias
