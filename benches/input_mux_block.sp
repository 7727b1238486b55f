input network: divider ratio of the gain test with the test switch in series with R_top

.param vcmi_level=0.9 test_step=-0.4

* SUPPLY AND LEVELS
* SEL high puts TEST_IN on the top end, ZERO low keeps the zero-test gate open
vsup VDD 0 {vdd}
vvcmi VCMI 0 {vcmi_level}
vtest TEST_IN 0 {vcmi_level+test_step}
vsel SEL 0 {vdd}
vsel_b SEL_B 0 0
vzero ZERO 0 0
vzero_b ZERO_B 0 {vdd}

* DETECTOR
rdet IN VCMI 10k

* DEVICE UNDER TEST
xdut VDD 0 IN INN VCMI TEST_IN ZERO ZERO_B SEL SEL_B input_mux

.control
set num_threads=1
op

* RATIO
* (V(INN) - V(VCMI)) over (V(TEST_IN) - V(VCMI)), against 1/100
let ratio = (v(INN) - v(VCMI)) / (v(TEST_IN) - v(VCMI))
let ratio_error_pct = (ratio * 100 - 1) * 100
print ratio ratio_error_pct
.endc

.end
