.subckt sampler VDD VSS VCMH IN H CLAMP CLAMP_B HOLD HOLD_B

* CAPACITORS
* Cs and Ch are built from one 1 pF unit, so Cs/Ch is exactly 4.
* Cs, four units with the bottom plate on the preamplifier output, so its substrate parasitic is driven
xcs1 X IN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs2 X IN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs3 X IN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs4 X IN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* Ch, one unit, so Cs/(Cs+Ch+Cp) is about 0.79
xch H VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* DUMMY UNITS
* Units around the active ones, so every active unit sees the same neighbours.
* Both plates are on VSS, and LVS drops them as shorted devices.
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

* CLAMP X TO VCMH
* lvt gate for 40 ns with Cs and Ch at slow_cold
xclampn X CLAMP VCMH VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclampp X CLAMP_B VCMH VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* HOLD X TO H
* The pedestal that H keeps is the hold gate's injection as it opens. The NMOS's channel charge grows
* with the supply and the PMOS's does not, so the NMOS is half the PMOS's width: the pedestal then
* stays within -0.7 to +0.4 mV over the locked and crossed corners (-1.2 mV at ff, 1.98 V, -40 C with
* equal widths). The gate's resistance at most doubles, to 40 ns with Ch at slow_cold, far inside
* the microseconds that H has to follow X.
xholdn H HOLD X VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* lvt, for 20 ns with Ch at slow_cold
xholdp H HOLD_B X VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends sampler
