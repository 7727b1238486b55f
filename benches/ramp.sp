ramp start and the held difference after code-0 and code-255 conversions, against the first conversion after release

* The ramp's own configuration has no cells for the bias and the drivers, which are not drawn yet,
* so their schematics come from here; where they are cells, the sign-off drops these copies.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/drivers.spice
.include ramp.inc
* The second pair holds about 32 codes below the zero level (code 0) and the fourth about 222 above
* it (code 255); the first, third and fifth pairs are dark.
.param low_mv=-110 high_mv=740

.tran 5n {5*period+45*tclk}

* RAMP STEP AND CODE SIZE, FIRST CONVERSION
.meas tran ramp_low find v(ramp) at={(45+333)*tclk}
.meas tran ramp_high find v(ramp) at={(45+553)*tclk}
.meas tran lsb_mv param='(ramp_high-ramp_low)/220*1000'
.meas tran diff_low find par('v(hn)-v(hp)') at={(45+333)*tclk}
.meas tran diff_high find par('v(hn)-v(hp)') at={(45+553)*tclk}
.meas tran code_mv param='(diff_high-diff_low)/220*1000'

* RAMP START AT COUNT 323
* after the code-0 and the code-255 conversion, against VCMH
.meas tran start3 find v(ramp) at={(45+323)*tclk+2*period}
.meas tran start5 find v(ramp) at={(45+323)*tclk+4*period}
.meas tran start_codes param='(vcmh_level-start5)*1000/lsb_mv'
.meas tran start_error param='max(abs((vcmh_level-start3)*1000/lsb_mv-32), abs(start_codes-32))'
* The same start against the twin, which both reset gates leave equally below VCMH and which HP pulls
* down as HN falls, and in codes of the converted difference HN - HP
.meas tran twin_start find par('v(twin)-v(ramp)') at={(45+323)*tclk+4*period}
.meas tran twin_start_codes param='twin_start*1000/lsb_mv'
.meas tran diff_before find par('v(hp)-v(hn)') at={(45+290.9)*tclk+4*period}
.meas tran diff_after find par('v(hp)-v(hn)') at={(45+323)*tclk+4*period}
.meas tran diff_start_codes param='(diff_after-diff_before)*1000/code_mv'
* the ramp's own fall over the discharge
.meas tran ramp_before find v(ramp) at={(45+290.9)*tclk+4*period}
.meas tran discharge_steps param='(ramp_before-start5)*1000/lsb_mv'

* HELD DIFFERENCE
* HP - HN after the hold and both reset gates have opened, before the discharge
.meas tran held1 find par('v(hp)-v(hn)') at={(45+290.9)*tclk}
.meas tran held2 find par('v(hp)-v(hn)') at={(45+290.9)*tclk+period}
.meas tran held3 find par('v(hp)-v(hn)') at={(45+290.9)*tclk+2*period}
.meas tran held4 find par('v(hp)-v(hn)') at={(45+290.9)*tclk+3*period}
.meas tran held5 find par('v(hp)-v(hn)') at={(45+290.9)*tclk+4*period}
.meas tran low_codes param='held2*1000/code_mv'
.meas tran high_codes param='held4*1000/code_mv'
.meas tran after_low_codes param='(held3-held1)*1000/code_mv'
.meas tran after_high_codes param='(held5-held1)*1000/code_mv'
.meas tran history_codes param='max(abs(after_low_codes), abs(after_high_codes))'
.end
