ramp reset and pre-discharge coupled onto X and H while they float together at the dark level

.param vcmh_level=0.75 in_level=0.9 tclk=40n edge=1n period={625*tclk}

* SUPPLY, REFERENCES AND BIAS
vsup VDD 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src VCMH 100
ibias IBIAS 0 1u
* the channel's own reference, which sets the sense amplifier's tail as in the channel
xbias VDD 0 VBN bias

* PREAMPLIFIER OUTPUT
* Thevenin source through a copy of the second stage's load resistor
vin in_src 0 {in_level}
xrout in_src IN 0 sky130_fd_pr__res_high_po w=2.85 l=778.21

* PHASES, COUNT 0 OF THE FIRST PERIOD AT TIME 0
* The first period runs a whole conversion, so the ramp is reset from its usual top in the second.
* The clamp opens at 621, and H keeps X until the end of the run.
vclamp clamp_in 0 pwl(0 {vdd} {621*tclk} {vdd} {621*tclk+edge} 0)
vrst rst_in 0 pulse(0 {vdd} {4*tclk} {edge} {edge} {96*tclk-edge} {period})
vdn dn_in 0 pulse(0 {vdd} {100*tclk} {edge} {edge} {32*tclk-edge} {period})
vrun run_in 0 pulse(0 {vdd} {313*tclk} {edge} {edge} {257*tclk-edge} {period})

* BLOCKS AS IN THE CHANNEL
xdrv VDD 0 clamp_in VDD rst_in dn_in run_in 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers
xsmp VDD 0 VCMH IN H clamp_t clamp_b hold_t hold_b sampler
xramp VDD 0 IBIAS VCMH rst_t rst_b dn_t dn_b run_t run_b RAMP ramp
xsa VDD 0 VBN RAMP H clk_t COMP sense_amp
cw_h H 0 5f
cw_ramp RAMP 0 20f
cw_comp COMP 0 5f

* RESET STEP
* from the clamp's opening settled at 624 to count 140 of the next period, after the pre-discharge
.tran 10n {period+145*tclk}
.meas tran opened find v(H) at={624*tclk}
.meas tran discharged find v(H) at={period+140*tclk}
.meas tran reset_mv param='(discharged-opened)*1000'

.end
