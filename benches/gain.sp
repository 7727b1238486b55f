gain: held differences of a dark pair, a 4.0 mV detector pair and a gain-test pair

* Pairs A, B, C hold their on samples from 23.40, 48.40 and 73.40 us. The detector is on for B only;
* the gain test is latched for C at 49.32 us.
.param vcmi_level=0.9 step_on=30u step_off=55u mode_at=40u mode1=1 mode0=0
.include channel_bench.inc

.save v(xchannel.hp) v(xchannel.hn) v(mod) v(test_sel) i(vvcmi)
.tran 5n 73.5u
.meas tran dark find par('v(xchannel.hp)-v(xchannel.hn)') at=23.476u
.meas tran detector find par('v(xchannel.hp)-v(xchannel.hn)') at=48.476u
.meas tran test find par('v(xchannel.hp)-v(xchannel.hn)') at=73.476u
.meas tran detector_mv param='(detector-dark)*1000'
.meas tran test_mv param='(test-dark)*1000'
.meas tran error_pct param='abs(test_mv/detector_mv-1)*100'
.end
