step: dark code, then the code of a 4.0 mV detector step, and the channel's power

* The first code (valid at 26.0 us) is dark; the detector is on for the second pair (code at 51.0 us).
.param vcmi_level=0.9 step_on=21u step_off=100u mode_at=100u mode1=0 mode0=0
.include channel_bench.inc

.save v(code) v(valid) v(mod) i(vdd) i(vvcmh) i(vvcmi) v(in) v(xchannel.hp) v(xchannel.hn) v(xchannel.ramp) v(comp)
.tran 5n 51.2u
.meas tran zero_code find v(code) when v(valid)={vdd/2} fall=1
.meas tran step_code find v(code) when v(valid)={vdd/2} fall=2
.meas tran codes param='step_code-zero_code'

* POWER
* from VDD alone over one period, the bench bias of 1 uA through IBIAS taken off
.meas tran supply avg i(vdd) from=26.1u to=51.1u
.meas tran power_uw param='(-supply-1u)*vdd*1e6'
* mean currents drawn from the references over the same period
.meas tran vcmh_current avg i(vvcmh) from=26.1u to=51.1u
.meas tran vcmi_current avg i(vvcmi) from=26.1u to=51.1u
.meas tran vcmh_ua param='-vcmh_current*1e6'
.meas tran vcmi_ua param='-vcmi_current*1e6'

* RAMP STEP AND HELD DIFFERENCE, FOR THE MODEL
* ramp over 200 clocks of the second conversion; HP - HN after both on samples and the reset gates' opening
.meas tran detector_mv param='vdet*1000'
.meas tran ramp_early find v(xchannel.ramp) at=41.0u
.meas tran ramp_late find v(xchannel.ramp) at=49.0u
.meas tran lsb_mv param='(ramp_late-ramp_early)/200*1000'
.meas tran held_dark find par('v(xchannel.hp)-v(xchannel.hn)') at=14.476u
.meas tran held_step find par('v(xchannel.hp)-v(xchannel.hn)') at=39.476u
.meas tran held_mv param='(held_step-held_dark)*1000'
.end
