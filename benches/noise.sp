preamplifier noise at 40 kHz on the difference that the sampler takes, referred to the detector source

.param clamp_on=0 step=4m

* SUPPLY AND BIAS
vsup VDD 0 {vdd}
xbias VDD 0 VBN bias

* DETECTOR
* Thevenin source with a silent 10 kOhm, because the channel's figure leaves out the detector's own noise.
* The transient steps it at 2 us, by 4.0 mV and then by 12.0 mV.
vdet source VCMI dc 0 ac 1 pwl(0 0 2u 0 2.01u {step})
rdet source IN 10k noisy=0

* REFERENCES
vcmi common 0 0.9
rcmi common VCMI 100
vtest tester 0 0.5
rtest tester TEST_IN 100

* DEVICE UNDER TEST
* test switches off: ZERO and SEL low
xmux VDD 0 IN INN VCMI TEST_IN 0 VDD 0 VDD input_mux
xpre VDD 0 VBN IN INN OUTP OUTN preamp
cw_outp OUTP 0 20f
cw_outn OUTN 0 20f

* SAMPLER LOADS
.include preamp_loads.inc

.control
set num_threads=1
let clamped_gain = 0
let clamped_nv = 0
let floating_nv = 0
let gain_diff = 0
op
let mid_cm = (v(xpre.midp) + v(xpre.midn)) / 2
let out_cm = (v(OUTP) + v(OUTN)) / 2
print mid_cm out_cm

* CLAMP CLOSED, X AT VCMH
alterparam clamp_on = 1
reset
ac lin 1 1k 1k
let clamped_gain = mag(v(OUTP) - v(OUTN)) / mag(v(IN) - v(INN))
noise v(OUTP, OUTN) vdet lin 1 40k 40k
let clamped_nv = inoise_spectrum * 1e9
print clamped_gain clamped_nv

* X AND H FLOATING, HOLD CLOSED
* the phase in which the detector step is taken, so gain, bandwidth and settling come from it
alterparam clamp_on = 0
reset
ac dec 50 1k 100meg
let gain = mag(v(OUTP) - v(OUTN)) / mag(v(IN) - v(INN))
let gain_diff = gain[0]
let relative = gain / gain[0]
meas ac bw_hz when relative=0.7071 fall=1
let bw_khz = bw_hz / 1e3
let ratio = mag(v(HP) - v(HN)) / mag(v(OUTP) - v(OUTN))
let sampled_ratio = ratio[0]
print gain_diff bw_khz sampled_ratio
noise v(OUTP, OUTN) vdet lin 1 40k 40k
let floating_nv = inoise_spectrum * 1e9

* WORSE PHASE
let input_nv = clamped_nv
if floating_nv > clamped_nv
  let input_nv = floating_nv
end
print floating_nv input_nv

* STEP RESPONSE
* settling to 0.1% of the 4.0 mV step, and the shortfall of the 4.0 and 12.0 mV steps against the
* small-signal gain
tran 10n 12u 0 10n
let output = v(OUTP) - v(OUTN)
let last = length(output) - 1
let before = output[0]
let after = output[last]
let error = abs((output - after) / (after - before))
meas tran settled_s when error=0.001 cross=last
let settle_us = (settled_s - 2u) * 1e6
let compression_4mv_pct = 100 * (1 - (after - before) / (4m * gain_diff))
print settle_us compression_4mv_pct
alterparam step = 12m
reset
tran 10n 12u 0 10n
let output = v(OUTP) - v(OUTN)
let last = length(output) - 1
let compression_12mv_pct = 100 * (1 - (output[last] - output[0]) / (12m * gain_diff))
print compression_12mv_pct

* SPECTRUM
* input-referred density from 1 kHz to 10 MHz with X floating, written beside the run for the datasheet's plot
noise v(OUTP, OUTN) vdet dec 10 1k 10meg
setplot previous
wrdata input_noise_spectrum.txt inoise_spectrum
.endc

.end
