preamplifier, input network and sampler supply rejection at 40 kHz on the sampled difference, referred to the detector source

.param clamp_on=0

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
cw_outp OUTP 0 20f
cw_outn OUTN 0 20f

* SAMPLER LOADS
* X and H float together behind the closed hold gate, the phase in which a ripple between the off
* and the on sample reaches the held difference
.include preamp_loads.inc

.control
set num_threads=1

* SUPPLY TO THE HOLD NODES AND TO OUTP
ac lin 1 40k 40k
let supply_held = mag(v(HP) - v(HN))
let supply_se = mag(v(OUTP))

* DETECTOR TO THE HOLD NODES AND TO OUTP
alter vsup ac = 0
alter vdet ac = 1
ac lin 1 40k 40k
let signal_held = mag(v(HP) - v(HN))
let signal_se = mag(v(OUTP))

* REJECTION
* positive when the supply reaches the sampled difference less than the detector does
let psrr_db = db(ac2.signal_held / ac1.supply_held)
let psrr_outp_db = db(ac2.signal_se / ac1.supply_se)
let supply_gain_held = ac1.supply_held
print psrr_db psrr_outp_db supply_gain_held
.endc

.end
