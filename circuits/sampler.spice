.subckt sampler VDD VSS VCMH INP INN HP HN CHP CHN CLAMP CLAMP_B HOLD HOLD_B

* CAPACITORS
* Both sides are built from one 1 pF unit, so each side's Cs/Ch is exactly 2/3 and the two sides
* match as far as the drawn array is common-centroid.
* Cs, two units a side with the bottom plate on the preamplifier output, so its substrate parasitic is driven
xcsp1 XP INP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp2 XP INP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn1 XN INN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn2 XN INN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* Ch, three units a side, bottom plates on CHP and CHN, so the ramp and its twin drive them and the
* sense amplifier's input capacitance takes only 5% of the ramp (k about 0.95)
xchp1 HP CHP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xchp2 HP CHP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xchp3 HP CHP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xchn1 HN CHN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xchn2 HN CHN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xchn3 HN CHN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* DUMMY UNITS
* The ring around the array, the centre column and the two spare core slots, so every active unit
* sees the same neighbours. Both plates are on VSS, and LVS drops them as shorted devices.
xdummy1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* CLAMP X TO VCMH
* lvt gates for 40 ns with Cs and Ch at slow_cold
xclamppn XP CLAMP VCMH VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclamppp XP CLAMP_B VCMH VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclampnn XN CLAMP VCMH VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclampnp XN CLAMP_B VCMH VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* HOLD X TO H
* The NMOS is half the PMOS's width, because its channel charge grows with the supply and the PMOS's
* does not: the pedestal of one side then stayed within -0.7 to +0.4 mV over the locked and crossed
* corners in the single-ended sampler. The two sides' pedestals now cancel in HP - HN as well.
* PMOS for 60 ns with Ch at slow_cold
xholdpn HP HOLD XP VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xholdpp HP HOLD_B XP VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xholdnn HN HOLD XN VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xholdnp HN HOLD_B XN VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends sampler
