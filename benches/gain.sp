gain: held samples of a dark pair, a 4.0 mV detector pair and a gain-test pair

* Pairs A, B, C hold their on samples from 34.9, 59.9 and 84.9 us. The detector is on for B only;
* the gain test is latched for C at 60.0 us.
.param vcmi_level=0.9 step_on=36u step_off=61u mode_at=50u mode1=1 mode0=0
.include channel_bench.inc

.save v(xchannel.h) v(mod) v(test_sel) i(vvcmi)
.tran 5n 85.1u
.meas tran dark find v(xchannel.h) at=35.0u
.meas tran detector find v(xchannel.h) at=60.0u
.meas tran test find v(xchannel.h) at=85.0u
.meas tran detector_mv param='(detector-dark)*1000'
.meas tran test_mv param='(test-dark)*1000'
.meas tran error_pct param='abs(test_mv/detector_mv-1)*100'
.end
