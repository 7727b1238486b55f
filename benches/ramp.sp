ramp start against VCMH minus 32 codes, in the period after a full-scale conversion

.param vcmh_level=0.75 tclk=40n edge=1n period={625*tclk}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src vcmh 100
ibias ibias 0 1u

* PHASES FROM THE CONTROL, COUNT 0 AT TIME 0, TWO PERIODS
* RAMP_RST 4 to 99, RAMP_DN 100 to 131 and RAMP_RUN 313 to 569 (257 clocks), as the control drives them
vrst rst_in 0 pulse(0 {vdd} {4*tclk} {edge} {edge} {96*tclk-edge} {period})
vdn dn_in 0 pulse(0 {vdd} {100*tclk} {edge} {edge} {32*tclk-edge} {period})
vrun run_in 0 pulse(0 {vdd} {313*tclk} {edge} {edge} {257*tclk-edge} {period})

xdrv vdd 0 0 0 rst_in dn_in run_in 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers
xramp vdd 0 ibias vcmh rst_t rst_b dn_t dn_b run_t run_b ramp ramp
* the comparator input and wiring that the ramp drives in the channel
cload ramp 0 170f

* The first period starts from the operating point and runs a whole conversion, so the sink
* mirror's gate and the ramp enter the second period where a conversion leaves them.
.tran 2n {period+575*tclk}
.meas tran vtop find v(ramp) at={570*tclk}
.meas tran vstart find v(ramp) at={period+312*tclk}
.meas tran vlow find v(ramp) at={period+333*tclk}
.meas tran vhigh find v(ramp) at={period+553*tclk}
.meas tran vreset find v(ramp) at={period+99*tclk}
.meas tran lsb_mv param='(vhigh-vlow)/220*1000'
.meas tran top_codes param='(vtop-vcmh_level)*1000/lsb_mv'
.meas tran start_codes param='(vcmh_level-vstart)*1000/lsb_mv'
.meas tran start_error param='abs(start_codes-32)'
.meas tran reset_mv param='abs(vreset-vcmh_level)*1000'
.end
