.subckt sampler VDD VSS VCMH IN H CLAMP CLAMP_B HOLD HOLD_B

* CAPACITORS
* bottom plate on the preamplifier output, so its substrate parasitic is driven
xcs X IN sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* 1 pF, so Cs/(Cs+Ch+Cp) is about 0.79
xch H VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* CLAMP X TO VCMH
* lvt gate for 40 ns with Cs and Ch at slow_cold
xclampn X CLAMP VCMH VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclampp X CLAMP_B VCMH VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* HOLD X TO H
* lvt gate for 20 ns with Ch at slow_cold; small, for little injection onto Ch
xholdn H HOLD X VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xholdp H HOLD_B X VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* WIRING
cw_x X VSS 60f
cw_h H VSS 10f
.ends sampler
