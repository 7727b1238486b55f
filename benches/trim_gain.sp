trim gain: gain-test code for the trim procedure, as the first pair after release

* test_mode is 10 through reset, so the pair taken at the release runs the gain test, and its code
* is valid at 26.0 us.
.param vcmi_level=0.9 step_on=100u step_off=102u mode_at=1n mode1=1 mode0=0
.include channel_bench.inc

.save v(code) v(code_mode) v(valid)
.tran 5n 26.2u

.meas tran gain_code find v(code) when v(valid)={vdd/2} fall=1
.meas tran gain_mode find v(code_mode) when v(valid)={vdd/2} fall=1
.end
