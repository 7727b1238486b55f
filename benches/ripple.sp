ripple: code shift of a dark pair from a 40 kHz ripple on VCMH

* The first pair is dark and quiet (code at 26.0 us). From 26.84 us, after its conversion, VCMH
* carries a 10 mV, 40 kHz sine locked to the chop, through the second pair's off sample (27.68 us),
* on sample (39.40 us) and conversion (code at 51.0 us).
.param vcmi_level=0.9 step_on=100u step_off=102u mode_at=100u mode1=0 mode0=0
.include channel_bench.inc
* after the harness's quiet default, since the last .param wins
.param ripple_mv=10 ripple_at=26.84u

.save v(code) v(valid) v(vcmh) v(xchannel.hp) v(xchannel.hn) v(xchannel.ramp)
.tran 5n 51.2u
.meas tran quiet_code find v(code) when v(valid)={vdd/2} fall=1
.meas tran ripple_code find v(code) when v(valid)={vdd/2} fall=2
.meas tran code_shift param='ripple_code-quiet_code'
* the ripple that reached the VCMH pin, beyond its 100 Ohm source
.meas tran vcmh_high max v(vcmh) from=27u to=51u
.meas tran vcmh_low min v(vcmh) from=27u to=51u
.meas tran ripple_pp_mv param='(vcmh_high-vcmh_low)*1000'

* SHIFT OF THE CONVERTED DIFFERENCE
* HN - HP late in each conversion (count 550), in codes of its rise over the 100 clocks before
.meas tran quiet_early find par('v(xchannel.hn)-v(xchannel.hp)') at=20.84u
.meas tran quiet_late find par('v(xchannel.hn)-v(xchannel.hp)') at=24.84u
.meas tran ripple_late find par('v(xchannel.hn)-v(xchannel.hp)') at=49.84u
.meas tran code_mv param='(quiet_late-quiet_early)/100*1000'
.meas tran shift_codes param='abs(ripple_late-quiet_late)*1000/code_mv'
.end
