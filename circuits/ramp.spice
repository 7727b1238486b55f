.subckt ramp VDD VSS IBIAS VCMH RST RST_B DN DN_B RUN RUN_B RAMP TWIN

* CASCODED SOURCE FROM IBIAS
* Every unit is its own instance with its own cascode, as drawn, so mismatch runs draw each one.
* reference, 10 units of 0.1 uA at gm/ID 12, long for mirror accuracy
xref1 mid1 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xref2 mid2 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xref3 mid3 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xref4 mid4 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xref5 mid5 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xref6 mid6 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xref7 mid7 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xref8 mid8 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xref9 mid9 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xref10 mid10 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* cascodes at gm/ID 16, so their gate drive sits below the mirror's
xrefc1 mg IBIAS mid1 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xrefc2 mg IBIAS mid2 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xrefc3 mg IBIAS mid3 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xrefc4 mg IBIAS mid4 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xrefc5 mg IBIAS mid5 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xrefc6 mg IBIAS mid6 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xrefc7 mg IBIAS mid7 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xrefc8 mg IBIAS mid8 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xrefc9 mg IBIAS mid9 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xrefc10 mg IBIAS mid10 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
* leaves the mirror 0.25 V of drain-source voltage with 1 uA
xrshift mg IBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=259.65
* source, 3 units for 0.3 uA
xsrc1 cs1 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsrc2 cs2 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsrc3 cs3 mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsrcc1 out IBIAS cs1 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xsrcc2 out IBIAS cs2 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xsrcc3 out IBIAS cs3 VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74

* STEERING
* lvt gates, because a PMOS switch at the ramp's top would need more than the cascode leaves at slow_cold
xsteern RAMP RUN out VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp RAMP RUN_B out VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumpn dump RUN_B out VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumpp dump RUN out VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MATCHED SINK
* the dumped source current sets the sink, so 32 clocks of RAMP_DN remove 32 codes
* Two 8/16 units in series a side, 256 um2 for 0.7% sigma. The sink's drain sits at the ramp while the
* diode's sits at its own gate voltage, up to 0.2 V apart over the corners, and the doubled length
* halves what that moves the current: the discharge stays within 31.8 to 32.0 steps.
xdiode dump dump dlow VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode2 dlow dump VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink sink dump slow VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2 slow dump VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the sink runs on into VCMH between discharges, so its drain never jumps when RAMP_DN starts
xdn RAMP DN sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark VCMH DN_B sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET TO VCMH
* lvt gate for 75 ns with C_R at slow_cold passing 0.8 V. From 580 the ramp drags HN through Ch while
* HN returns through the hold and clamp gates, and both must settle before the clamp opens at 621:
* 1.5 um left 0.09 code of the previous conversion in the next sample at slow_cold with VCMH at 0.8 V.
xrstn RAMP RST VCMH VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrstp RAMP RST_B VCMH VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RAMP CAPACITOR
* two halves of 4.54 pF for 1.30 mV a clock with 0.3 uA, so a 4.0 mV step reads 64 codes at tt
xcr1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=47.49 l=47.49
xcr2 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=47.49 l=47.49

* TWIN
* C_T equals C_R and has its own copy of the reset gate. The positive hold capacitor sits on it, so
* both hold nodes float on equal capacitors once RST falls and the two gates' turn-off charges cancel.
xtrstn TWIN RST VCMH VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrstp TWIN RST_B VCMH VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xct1 TWIN VSS sky130_fd_pr__cap_mim_m3_1 w=47.49 l=47.49
xct2 TWIN VSS sky130_fd_pr__cap_mim_m3_1 w=47.49 l=47.49
.ends ramp
