ramp start and the held difference after code-0 and code-255 conversions, against the first conversion after release

.param vcmh_level=0.75 in_level=0.9 tclk=40n edge=1n period={625*tclk}
* differential preamplifier steps in the on halves of the second and fourth pairs, for code 0 and code 255
.param low_mv=-110 high_mv=740

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src vcmh 100
ibias ibias 0 1u
* the channel's reference, which sets the sense amplifier's tail as in the channel
xbias vdd 0 vbn bias

* PHASES FROM THE CONTROL
* Time 0 is the release into count 580, and count 0 of the first period comes 45 clocks later. The
* ramp and the hold nodes start at VCMH, as reset leaves them. The comparator clock stays low, so the
* sense amplifier loads the hold nodes with its input stage alone.
vclamp clamp_in 0 pulse({vdd} 0 {41*tclk} {edge} {edge} {316*tclk-edge} {period})
vhold hold_in 0 pulse({vdd} 0 {334*tclk} {edge} {edge} {291*tclk-edge} {period})
vrst rst_in 0 pulse({vdd} 0 {335*tclk} {edge} {edge} {290*tclk-edge} {period})
vdn dn_in 0 pulse(0 {vdd} {336*tclk} {edge} {edge} {32*tclk-edge} {period})
vrun run_in 0 pulse(0 {vdd} {368*tclk} {edge} {edge} {256*tclk-edge} {period})

xdrv vdd 0 clamp_in hold_in rst_in dn_in run_in 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers

* PREAMPLIFIER OUTPUTS
* Thevenin sources through copies of the second stage's load resistor. The step of the second pair
* holds about 32 codes below the zero level (code 0), the fourth about 222 above it (code 255); the
* first, third and fifth pairs are dark.
vstep step 0 pwl(0 0 {670*tclk} 0 {670*tclk+1u} {low_mv/2000} {957*tclk} {low_mv/2000} {957*tclk+1u} 0
+ {1920*tclk} 0 {1920*tclk+1u} {high_mv/2000} {2207*tclk} {high_mv/2000} {2207*tclk+1u} 0)
bp outp_src 0 v={in_level}+v(step)
bn outn_src 0 v={in_level}-v(step)
xroutp outp_src outp 0 sky130_fd_pr__res_high_po w=2.85 l=778.21
xroutn outn_src outn 0 sky130_fd_pr__res_high_po w=2.85 l=778.21

* BLOCKS AS IN THE CHANNEL
xsmp vdd 0 vcmh outp outn hp hn twin ramp clamp_t clamp_b hold_t hold_b sampler
xramp vdd 0 ibias vcmh rst_t rst_b dn_t dn_b run_t run_b ramp twin ramp
xsa vdd 0 vbn hn hp clk_t comp sense_amp
cw_hp hp 0 5f
cw_hn hn 0 5f
cw_ramp ramp 0 20f
cw_twin twin 0 20f
cw_comp comp 0 5f

.tran 5n {5*period+45*tclk}

* RAMP STEP AND CODE SIZE, FIRST CONVERSION
.meas tran ramp_low find v(ramp) at={(45+333)*tclk}
.meas tran ramp_high find v(ramp) at={(45+553)*tclk}
.meas tran lsb_mv param='(ramp_high-ramp_low)/220*1000'
.meas tran diff_low find par('v(hn)-v(hp)') at={(45+333)*tclk}
.meas tran diff_high find par('v(hn)-v(hp)') at={(45+553)*tclk}
.meas tran code_mv param='(diff_high-diff_low)/220*1000'

* RAMP START AT COUNT 323
* after the code-0 and the code-255 conversion, against VCMH
.meas tran start3 find v(ramp) at={(45+323)*tclk+2*period}
.meas tran start5 find v(ramp) at={(45+323)*tclk+4*period}
.meas tran start_codes param='(vcmh_level-start5)*1000/lsb_mv'
.meas tran start_error param='max(abs((vcmh_level-start3)*1000/lsb_mv-32), abs(start_codes-32))'
* The same start against the twin, which both reset gates leave equally below VCMH and which HP pulls
* down as HN falls, and in codes of the converted difference HN - HP
.meas tran twin_start find par('v(twin)-v(ramp)') at={(45+323)*tclk+4*period}
.meas tran twin_start_codes param='twin_start*1000/lsb_mv'
.meas tran diff_before find par('v(hp)-v(hn)') at={(45+290.9)*tclk+4*period}
.meas tran diff_after find par('v(hp)-v(hn)') at={(45+323)*tclk+4*period}
.meas tran diff_start_codes param='(diff_after-diff_before)*1000/code_mv'
* the ramp's own fall over the discharge, for the model
.meas tran ramp_before find v(ramp) at={(45+290.9)*tclk+4*period}
.meas tran discharge_steps param='(ramp_before-start5)*1000/lsb_mv'

* HELD DIFFERENCE
* HP - HN after the hold and both reset gates have opened, before the discharge
.meas tran held1 find par('v(hp)-v(hn)') at={(45+290.9)*tclk}
.meas tran held2 find par('v(hp)-v(hn)') at={(45+290.9)*tclk+period}
.meas tran held3 find par('v(hp)-v(hn)') at={(45+290.9)*tclk+2*period}
.meas tran held4 find par('v(hp)-v(hn)') at={(45+290.9)*tclk+3*period}
.meas tran held5 find par('v(hp)-v(hn)') at={(45+290.9)*tclk+4*period}
.meas tran low_codes param='held2*1000/code_mv'
.meas tran high_codes param='held4*1000/code_mv'
.meas tran after_low_codes param='(held3-held1)*1000/code_mv'
.meas tran after_high_codes param='(held5-held1)*1000/code_mv'
.meas tran history_codes param='max(abs(after_low_codes), abs(after_high_codes))'
.end
