gain: held differences of a 4.0 mV detector pair and a gain-test pair

* The detector is on for the pair taken at the release, which holds its on sample from 14.40 us, and
* the gain test is latched for the next pair at 15.32 us, held from 39.40 us. At zero input the held
* difference is the pedestal of HP - HN, within 0.03 mV over mismatch, which moves the ratio of two
* nearly equal steps by under 1e-6, so no dark pair is subtracted.
.param vcmi_level=0.9 step_on=0.5u step_off=21u mode_at=11u mode1=1 mode0=0
.include channel_bench.inc

.save v(xchannel.hp) v(xchannel.hn) v(mod) v(test_sel) i(vvcmi)
.tran 5n 39.5u
.meas tran detector find par('v(xchannel.hp)-v(xchannel.hn)') at=14.476u
.meas tran test find par('v(xchannel.hp)-v(xchannel.hn)') at=39.476u
.meas tran detector_mv param='detector*1000'
.meas tran test_mv param='test*1000'
.meas tran error_pct param='abs(test_mv/detector_mv-1)*100'
.end
