* Sources, phases, the sampler with its neighbours and the pedestal and ratio measures, shared by the
* channel's sampler bench, which the model runs, and the sampler configuration's own.

.param vcmh_level=0.75 in_level=0.9 step=20m tclk=40n edge=1n period={625*tclk}

* SUPPLY, REFERENCES AND BIAS
vsup VDD 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src VCMH 100
ibias IBIAS 0 1u
xbias VDD 0 VBN bias

* PHASES FROM THE CONTROL
* Time 0 is the release into count 580: the clamp opens at 621, the hold at 289 and both reset gates
* at 290, all through the drivers as in the channel.
vclamp clamp_in 0 pwl(0 {vdd} {41*tclk} {vdd} {41*tclk+edge} 0)
vhold hold_in 0 pwl(0 {vdd} {334*tclk} {vdd} {334*tclk+edge} 0)
vrst rst_in 0 pwl(0 {vdd} {335*tclk} {vdd} {335*tclk+edge} 0)
xdrv VDD 0 clamp_in hold_in rst_in 0 0 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers

* PREAMPLIFIER OUTPUTS
* Thevenin sources through copies of the second stage's load resistor. A differential step comes and
* goes while X and H float together, as the detector step does in the channel, so one run gives both
* sides' ratios and, with the input back at zero, the pedestal.
vstep step_src 0 pwl(0 0 {105*tclk} 0 {105*tclk+1u} {step} {205*tclk} {step} {205*tclk+1u} 0)
bp outp_src 0 v={in_level}+v(step_src)/2
bn outn_src 0 v={in_level}-v(step_src)/2
xroutp outp_src OUTP 0 sky130_fd_pr__res_high_po w=2.85 l=649.81
xroutn outn_src OUTN 0 sky130_fd_pr__res_high_po w=2.85 l=649.81

* DEVICE UNDER TEST
xdut VDD 0 VCMH OUTP OUTN HP HN TWIN RAMP clamp_t clamp_b hold_t hold_b sampler
* the ramp and its twin under the hold capacitors, and the sense amplifier on the hold nodes with its
* clock idle, as in the channel between conversions
xramp VDD 0 IBIAS VCMH rst_t rst_b dn_t dn_b run_t run_b RAMP TWIN ramp
xsa VDD 0 VBN HN HP clk_t COMP sense_amp
cw_hp HP 0 5f
cw_hn HN 0 5f
cw_ramp RAMP 0 20f
cw_twin TWIN 0 20f
cw_comp COMP 0 5f

.tran 1n 13.44u

* RATIOS
* before the step and after it, both with the clamp open and the hold closed
.meas tran hp_before find v(HP) at=4.1u
.meas tran hn_before find v(HN) at=4.1u
.meas tran outp_before find v(OUTP) at=4.1u
.meas tran outn_before find v(OUTN) at=4.1u
.meas tran hp_after find v(HP) at=8.1u
.meas tran hn_after find v(HN) at=8.1u
.meas tran outp_after find v(OUTP) at=8.1u
.meas tran outn_after find v(OUTN) at=8.1u
.meas tran ratio_p param='(hp_after-hp_before)/(outp_after-outp_before)'
.meas tran ratio_n param='(hn_after-hn_before)/(outn_after-outn_before)'
.meas tran ratio param='(ratio_p+ratio_n)/2'
.meas tran mismatch_pct param='(ratio_p/ratio_n-1)*100'

* PEDESTAL
* after the hold and both reset gates have opened, before the discharge would start
.meas tran hp_held find v(HP) at=13.436u
.meas tran hn_held find v(HN) at=13.436u
.meas tran vcmh_held find v(VCMH) at=13.436u
.meas tran pedestal_mv param='(hp_held-hn_held)*1000'
.meas tran common_mv param='((hp_held+hn_held)/2-vcmh_held)*1000'
