trim: zero-test and 4.0 mV detector codes for the trim procedure

* The pair taken at the release runs the zero test, and the pair latched at 15.32 us, in normal
* mode, a 4.0 mV detector step. Their codes are valid at 26.0 and 51.0 us. The gain test runs
* beside this one as the first pair of its own transient (trim_gain.sp).
.param vcmi_level=0.9 step_on=21u step_off=100u mode_at=100u mode1=0 mode0=0
.include channel_bench.inc

.save v(code) v(code_mode) v(valid) v(xchannel.hp) v(xchannel.hn)
.tran 5n 51.2u

* CODES AND THEIR MODES
.meas tran zero_code find v(code) when v(valid)={vdd/2} fall=1
.meas tran zero_mode find v(code_mode) when v(valid)={vdd/2} fall=1
.meas tran step_code find v(code) when v(valid)={vdd/2} fall=2
.meas tran step_mode find v(code_mode) when v(valid)={vdd/2} fall=2

* HELD STEP
* the zero-test and 4.0 mV differences, held from 14.40 and 39.40 us
.meas tran detector_mv param='vdet*1000'
.meas tran held_zero find par('v(xchannel.hp)-v(xchannel.hn)') at=14.476u
.meas tran held_step find par('v(xchannel.hp)-v(xchannel.hn)') at=39.476u
.meas tran held_mv param='(held_step-held_zero)*1000'

* TEST MODE SEQUENCE
* The harness changes test_mode only once and from 00, so the low mode line is rewritten here: 01
* through reset until 11 us, then 00. Braces are not expanded inside .control, so the level is
* read from the supply source.
.control
let level = @vdd[dc]
alter @vmode0[pwl] = [ 0 $&level 11u $&level 11.001u 0 ]
.endc
.end
