sampler pedestal at zero input and transfer ratio, from the hold reset to the on-level sample

.param vcmh_level=0.75 in_level=0.9 ramp_level=0.71 step=0 tclk=40n edge=1n

* SUPPLY, REFERENCES AND BIAS
vsup VDD 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src VCMH 100
* the nominal unit current into a unit diode, for the sense amplifier's tail
iunit VDD VBN 2.5u
xunit VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PREAMPLIFIER OUTPUT
* Thevenin source through a copy of the second stage's load resistor, which sets its output resistance.
* The step, if any, comes while X and H float together, as the detector step does in the channel.
vin in_src 0 pwl(0 {in_level} {65*tclk} {in_level} {65*tclk+1u} {in_level+step})
xrout in_src IN 0 sky130_fd_pr__res_high_po w=2.85 l=778.21

* PHASES, COUNTS OF THE PERIOD FROM 560
* hold closes at 572 and opens at 934 (309 of the next period), the clamp opens at 621
vhold HOLD 0 pwl(0 0 {12*tclk} 0 {12*tclk+edge} {vdd} {374*tclk} {vdd} {374*tclk+edge} 0)
vholdb HOLD_B 0 pwl(0 {vdd} {12*tclk} {vdd} {12*tclk+edge} 0 {374*tclk} 0 {374*tclk+edge} {vdd})
vclamp CLAMP 0 pwl(0 {vdd} {61*tclk} {vdd} {61*tclk+edge} 0)
vclampb CLAMP_B 0 pwl(0 0 {61*tclk} 0 {61*tclk+edge} {vdd})

* DEVICE UNDER TEST
xdut VDD 0 VCMH IN H CLAMP CLAMP_B HOLD HOLD_B sampler
* the sense amplifier on H as in the channel, its clock idle between conversions and the ramp 32 codes down
vramp RAMP 0 {ramp_level}
xsa VDD 0 VBN RAMP H 0 COMP sense_amp
* the channel's wire from the sampler to the sense amplifier
cw_h H 0 5f

.control
set num_threads=1
save v(H) v(IN) v(VCMH)
let held = vector(2)
let levels = vector(2)
let case = 0
while case < 2
  let amount = case * 10m
  alterparam step = $&amount
  reset
  tran 1n 15.2u
  meas tran held_now find v(H) at=15.1u
  meas tran in_now find v(IN) at=15.1u
  meas tran common find v(VCMH) at=15.1u
  let held[case] = held_now - common
  let levels[case] = in_now
  destroy $curplot
  let case = case + 1
end
let pedestal_mv = held[0] * 1e3
let ratio = (held[1] - held[0]) / (levels[1] - levels[0])
print pedestal_mv ratio
.endc

.end
