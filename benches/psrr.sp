preamplifier and input network supply rejection at 40 kHz, referred to the detector source

* SUPPLY AND BIAS
vsup VDD 0 dc {vdd} ac 1
xbias VDD 0 VBN bias

* DETECTOR
vdet source VCMI dc 0 ac 0
rdet source IN 10k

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

* SUPPLY TO THE OUTPUTS
* The sampler takes OUTP alone, so the single-ended path is the one that reaches the code.
ac lin 1 40k 40k
let supply_se = mag(v(OUTP))
let supply_diff = mag(v(OUTP) - v(OUTN))

* DETECTOR TO THE OUTPUTS
alter vsup ac = 0
alter vdet ac = 1
ac lin 1 40k 40k
let signal_se = mag(v(OUTP))
let signal_diff = mag(v(OUTP) - v(OUTN))

* REJECTION
* positive when the supply reaches the output less than the detector does
let psrr_db = db(ac2.signal_se / ac1.supply_se)
let psrr_diff_db = db(ac2.signal_diff / ac1.supply_diff)
let supply_gain_se = ac1.supply_se
print psrr_db psrr_diff_db supply_gain_se
.endc

.end
