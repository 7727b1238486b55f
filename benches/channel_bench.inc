* Channel harness shared by the channel benches. The including deck sets step_on, step_off (detector
* window), mode_at, mode1, mode0 (test mode from then on) and vcmi_level. A deck may set ripple_mv
* and ripple_at (a 40 kHz ripple on VCMH from then on) after its include line.

* TIMING AFTER RELEASE
* Reset releases at 1.01 us into count 580 on the clock edge at 1.04 us. Count 0 (mod rising) comes
* at 2.84 us and then every 25 us. Pair n is latched at count 312 of period n - 1 (the first pair at
* release), takes its off sample at 621, its on sample at 289 of period n (14.40 us for the first
* pair), and its code is valid at count 579 of period n (26.00, 51.00, 76.00 us).

* DETECTOR
* NMOS detector at 0.65 THz with 1 kV/W (Terahertz Integrated Circuits in Silicon Technologies, Table 3.1).
* Friis input power (same work, Sec. 2.2.2, Eq. 2.19 and 2.20): 297 uW from a 20 dBi source at 10 cm
* into a 30 dBi lens antenna gives 4.0 uW, so 4.0 mV while the source is on.
.param rv=1000 ptx=297u gtx=100 distance=0.1 drx=1000 wavelength={299792458/650e9}
.param pin={ptx*gtx/(4*3.14159265*distance*distance)*drx*wavelength*wavelength/(4*3.14159265)}
.param vdet={rv*pin}
.param vcmh_level=0.75 release=1.01u ripple_mv=0 ripple_at=1

* SOLVER
* KLU takes about a sixth off the channel's transient runs. It is kept out of the noise bench, whose
* .noise it breaks.
.option klu

* SUPPLY, REFERENCES AND BENCH BIAS
vdd vdd 0 {vdd}
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 100
vvcmh vcmh_src 0 dc {vcmh_level} sin({vcmh_level} {ripple_mv*1m} 40k {ripple_at} 0 0)
rvcmh vcmh_src vcmh 100
* the tester drives TEST_IN 400 mV below the VCMI that it measures
vtest test_src 0 {vcmi_level-0.4}
rtest test_src test_in 100
ibias ibias 0 1u

* DETECTOR, CHOPPED BY THE SOURCE MODULATION
vwindow window 0 pwl(0 0 {step_on} 0 {step_on+1u} 1 {step_off} 1 {step_off+1u} 0)
bdet det_src vcmi v={vdet}*v(window)*v(mod)/{vdd}
rdet det_src in 10k

* CLOCK, RESET AND TEST MODE
* The clock reaches only the control, through a bridge that switches at VDD/2. Its triangle crosses
* VDD/2 on breakpoints 10 ns apart, so ngspice cuts its step to 1 ns there and not to 0.1 ns as
* after a 1 ns edge. The zero run at slow_cold reads the same code in 13% less time.
vclk clk 0 pwl(0 {vdd/2} 10n {vdd} 20n {vdd/2} 30n 0 40n {vdd/2}) r=0
vrst rst_n 0 pwl(0 0 {release} 0 {release+1n} {vdd})
vmode1 mode1 0 pwl(0 0 {mode_at} 0 {mode_at+1n} {vdd*mode1})
vmode0 mode0 0 pwl(0 0 {mode_at} 0 {mode_at+1n} {vdd*mode0})
ain [clk rst_n mode1 mode0 comp] [d_clk d_rst_n d_mode1 d_mode0 d_comp] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2})

* CONTROL
acontrol [d_clk d_rst_n d_mode1 d_mode0 d_comp]
+ [d_mod d_clamp d_hold d_ramp_rst d_ramp_dn d_ramp_run d_comp_clk d_test_zero d_test_sel d_valid
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_mode_out1 d_mode_out0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/control_cosim"]
aout [d_mod d_clamp d_hold d_ramp_rst d_ramp_dn d_ramp_run d_comp_clk d_test_zero d_test_sel d_valid
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_mode_out1 d_mode_out0]
+ [mod clamp hold ramp_rst ramp_dn ramp_run comp_clk test_zero test_sel valid
+ code7 code6 code5 code4 code3 code2 code1 code0 mode_out1 mode_out0] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* CHANNEL
* The power row is the current from VDD alone. VCMH, VCMI and IBIAS come from the array's references.
xchannel vdd 0 in vcmi vcmh ibias test_in clamp hold ramp_rst ramp_dn ramp_run comp_clk
+ test_zero test_sel comp channel
.include $ROOT/circuits/channel.spice

* CODE READOUT
bcode code 0 v=(128*v(code7)+64*v(code6)+32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/{vdd}
bmode code_mode 0 v=(2*v(mode_out1)+v(mode_out0))/{vdd}
