* Sources, phases, the sampler with its neighbours and the pedestal and ratio measures, shared by the
* channel's sampler bench, which the model runs, and the sampler configuration's own.

.param vcmh_level=0.75 in_level=0.9 step=0 tclk=40n edge=1n period={625*tclk}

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
* Thevenin sources through copies of the second stage's load resistor. The step, if any, is
* differential and comes while X and H float together, as the detector step does in the channel.
vstep step_src 0 pwl(0 0 {105*tclk} 0 {105*tclk+1u} {step})
bp outp_src 0 v={in_level}+v(step_src)/2
bn outn_src 0 v={in_level}-v(step_src)/2
xroutp outp_src OUTP 0 sky130_fd_pr__res_high_po w=2.85 l=778.21
xroutn outn_src OUTN 0 sky130_fd_pr__res_high_po w=2.85 l=778.21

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

.control
set num_threads=1
save v(HP) v(HN) v(OUTP) v(OUTN) v(VCMH)
let held_p = vector(2)
let held_n = vector(2)
let out_p = vector(2)
let out_n = vector(2)
let reference = 0
let case = 0
while case < 2
  let amount = case * 20m
  alterparam step = $&amount
  reset
  tran 1n 13.44u
  * after the hold and both reset gates have opened, before the discharge would start
  meas tran hp_now find v(HP) at=13.436u
  meas tran hn_now find v(HN) at=13.436u
  meas tran outp_now find v(OUTP) at=13.436u
  meas tran outn_now find v(OUTN) at=13.436u
  meas tran vcmh_now find v(VCMH) at=13.436u
  let held_p[case] = hp_now
  let held_n[case] = hn_now
  let out_p[case] = outp_now
  let out_n[case] = outn_now
  let reference = vcmh_now
  destroy $curplot
  let case = case + 1
end
let pedestal_mv = (held_p[0] - held_n[0]) * 1e3
let ratio_p = (held_p[1] - held_p[0]) / (out_p[1] - out_p[0])
let ratio_n = (held_n[1] - held_n[0]) / (out_n[1] - out_n[0])
let ratio = (ratio_p + ratio_n) / 2
let mismatch_pct = (ratio_p / ratio_n - 1) * 100
let common_mv = ((held_p[0] + held_n[0]) / 2 - reference) * 1e3
print pedestal_mv ratio_p ratio_n ratio mismatch_pct common_mv
.endc
