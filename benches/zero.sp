zero: the first dark code after reset

.param vcmi_level=0.9 step_on=100u step_off=102u mode_at=100u mode1=0 mode0=0
.include channel_bench.inc

.save v(code) v(valid) v(xchannel.hp) v(xchannel.hn) v(xchannel.ramp)
.tran 5n 26.2u
.meas tran code find v(code) when v(valid)={vdd/2} fall=1
* held difference HP - HN after the on sample and the reset gates' opening, beside the count
.meas tran held_mv find par('(v(xchannel.hp)-v(xchannel.hn))*1000') at=14.476u
.end
