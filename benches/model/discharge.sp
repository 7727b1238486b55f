ramp step and the ramp's fall over the discharge after a full conversion, for the channel model

* two dark pairs of the ramp bench: the step from the first conversion, the discharge of the second
.include ../ramp.inc

.tran 5n {period+324*tclk+45*tclk}
.meas tran ramp_low find v(ramp) at={(45+333)*tclk}
.meas tran ramp_high find v(ramp) at={(45+553)*tclk}
.meas tran lsb_mv param='(ramp_high-ramp_low)/220*1000'
.meas tran ramp_before find v(ramp) at={(45+290.9)*tclk+period}
.meas tran ramp_start find v(ramp) at={(45+323)*tclk+period}
.meas tran discharge_steps param='(ramp_before-ramp_start)*1000/lsb_mv'
.end
