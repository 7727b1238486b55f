.subckt ramp VDD VSS IBIAS VCMH RST RST_B DN DN_B RUN RUN_B RAMP

* CASCODED SOURCE FROM IBIAS
* 10 units of 0.1 uA at gm/ID 12, long for mirror accuracy
xref mid mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=10
* cascode at gm/ID 16, so its gate drive sits below the mirror's
xrefc mg IBIAS mid VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 m=10
* leaves the mirror 0.25 V of drain-source voltage with 1 uA
xrshift mg IBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=260.49
* 3 units, 0.3 uA
xsrc cs mg VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=3
xsrcc out IBIAS cs VDD sky130_fd_pr__pfet_01v8 w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 m=3

* STEERING
* lvt gates, because a PMOS switch at the ramp's top would need more than the cascode leaves at slow_cold
xsteern RAMP RUN out VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp RAMP RUN_B out VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumpn dump RUN_B out VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumpp dump RUN out VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MATCHED SINK
* the dumped source current sets the sink, so 32 clocks of RAMP_DN remove 32 codes
* 128 um2 each for 1% sigma, long because the sink's drain sits 0.2 V above the diode's
xdiode dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink sink dump VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the sink runs on into VCMH between discharges, so its drain never jumps when RAMP_DN starts
xdn RAMP DN sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark VCMH DN_B sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET TO VCMH
* lvt gate for 150 ns with C_R at slow_cold passing 0.8 V, 25 time constants in RAMP_RST; small for little injection
xrstn RAMP RST VCMH VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrstp RAMP RST_B VCMH VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* RAMP CAPACITOR
* two halves of 4.69 pF for 64 codes from 4.0 mV at tt with 0.3 uA
xcr1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=48.26 l=48.26
xcr2 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=48.26 l=48.26

* WIRING
cw_ramp RAMP VSS 20f
cw_out out VSS 3f
cw_mg mg VSS 5f
.ends ramp
