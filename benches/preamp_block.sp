preamplifier noise at 40 kHz between its outputs, referred to the detector source, with the sampler's load on each output

* The bias is not drawn yet and the input network has its own configuration, so both come from their schematics.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/input_mux.spice

* SUPPLY AND BIAS
vsup VDD 0 {vdd}
xbias VDD 0 VBN bias

* DETECTOR
* silent 10 kOhm, because the channel's figure leaves out the detector's own noise
vdet source VCMI dc 0 ac 1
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

* SAMPLER LOAD
* 4 pF on each output in place of the sampler's side
cloadp OUTP 0 4p
cloadn OUTN 0 4p

.control
set num_threads=1
op
ac lin 1 1k 1k
let gain_diff = mag(v(OUTP) - v(OUTN)) / mag(v(IN) - v(INN))
print gain_diff
noise v(OUTP, OUTN) vdet lin 1 40k 40k
let input_nv = inoise_spectrum * 1e9
print input_nv
.endc

.end
