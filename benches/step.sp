step: dark code, then the code of a 4.0 mV detector step, and the channel's power

* The first code (valid at 45.4 us) is dark; the detector is on for the second pair (code at 70.4 us).
.param vcmi_level=0.9 step_on=36u step_off=100u mode_at=100u mode1=0 mode0=0
.include channel_bench.inc

.save v(code) v(valid) v(mod) i(vdd) v(in) v(xchannel.h) v(xchannel.ramp) v(comp)
.tran 5n 70.6u
.meas tran zero_code find v(code) when v(valid)={vdd/2} fall=1
.meas tran step_code find v(code) when v(valid)={vdd/2} fall=2
.meas tran codes param='step_code-zero_code'
* one period, bench bias of 1 uA through IBIAS taken off
.meas tran supply avg i(vdd) from=45.5u to=70.5u
.meas tran power_uw param='(-supply-1u)*vdd*1e6'
.meas tran detector_mv param='vdet*1000'
* ramp step a clock and held step, for the model
.meas tran ramp_early find v(xchannel.ramp) at=36.0u
.meas tran ramp_late find v(xchannel.ramp) at=44.0u
.meas tran lsb_mv param='(ramp_late-ramp_early)/200*1000'
.meas tran held_dark find v(xchannel.h) at=35.0u
.meas tran held_step find v(xchannel.h) at=60.0u
.meas tran held_mv param='(held_step-held_dark)*1000'
.end
