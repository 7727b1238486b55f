control_cosim bit mapping through d_cosim

* STIMULUS
vclk clk_a 0 pulse(0 1.8 20n 1n 1n 19n 40n)
vrst rst_a 0 pwl(0 0 1u 0 1.001u 1.8)
* test_mode 01 through reset and release, 10 from 10 us
vmode1 mode1_a 0 pwl(0 0 10u 0 10.001u 1.8)
vmode0 mode0_a 0 pwl(0 1.8 10u 1.8 10.001u 0)
* comp rises after decision 177 of the first valid conversion is made
vcomp comp_a 0 pwl(0 0 22.83u 0 22.831u 1.8)

* CONTROL
* Both bridge thresholds sit at half supply, because an input between
* in_low and in_high reads as X and makes false edges.
abridge [clk_a rst_a mode1_a mode0_a comp_a] [clk rst_n mode1 mode0 comp] bridge
.model bridge adc_bridge(in_low=0.9 in_high=0.9)

acontrol [clk rst_n mode1 mode0 comp]
+ [mod clamp hold ramp_rst ramp_dn ramp_run comp_clk test_zero test_sel valid
+  code7 code6 code5 code4 code3 code2 code1 code0 code_mode1 code_mode0] control
.model control d_cosim simulation="ivlng" sim_args=["build/control_cosim"]

.control
set num_threads=1
tran 10n 40u
eprvcd clk rst_n mode1 mode0 comp mod clamp hold ramp_rst ramp_dn ramp_run comp_clk
+ test_zero test_sel valid code7 code6 code5 code4 code3 code2 code1 code0
+ code_mode1 code_mode0 > build/cosim_map/cosim_map.vcd
quit
.endc

.end
