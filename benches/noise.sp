preamplifier and input network noise at 40 kHz, referred to the detector source

* SUPPLY AND BIAS
vsup VDD 0 {vdd}
xbias VDD 0 VBN bias

* DETECTOR
* Thevenin source with a silent 10 kOhm, because the channel's figure leaves out the detector's own noise.
* The transient steps it by 4 mV at 2 us.
vdet source VCMI dc 0 ac 1 pwl(0 0 2u 0 2.01u 4m)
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

* SAMPLER LOADS
.include preamp_loads.inc

.control
set num_threads=1
op
let mid_cm = (v(xpre.midp) + v(xpre.midn)) / 2
let out_cm = (v(OUTP) + v(OUTN)) / 2
print mid_cm out_cm

* GAIN AND BANDWIDTH
ac dec 50 1k 100meg
let gain = mag(v(OUTP) - v(OUTN)) / mag(v(IN) - v(INN))
let single = mag(v(OUTP)) / mag(v(IN) - v(INN))
let gain_db = db(gain[0])
let gain_se = single[0]
let relative = gain / gain[0]
meas ac bw_hz when relative=0.7071 fall=1
let bw_khz = bw_hz / 1e3
print gain_db gain_se bw_khz

* STEP RESPONSE
* settling to 0.1% of the 4 mV step, and its shortfall against the small-signal gain
tran 10n 25u 0 10n
let output = v(OUTP) - v(OUTN)
let last = length(output) - 1
let before = output[0]
let after = output[last]
let error = abs((output - after) / (after - before))
meas tran settled_s when error=0.001 cross=last
let settle_us = (settled_s - 2u) * 1e6
let compression_pct = 100 * (1 - (after - before) / (4m * ac1.gain[0]))
print settle_us compression_pct

* NOISE
noise v(OUTP, OUTN) vdet lin 1 40k 40k
setplot noise1
let input_nv = inoise_spectrum * 1e9
print input_nv

* SPECTRUM
* input-referred density from 1 kHz to 10 MHz, written beside the run for the datasheet's plot
noise v(OUTP, OUTN) vdet dec 10 1k 10meg
setplot previous
wrdata input_noise_spectrum.txt inoise_spectrum
.endc

.end
