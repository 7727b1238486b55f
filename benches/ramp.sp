ramp start against VCMH minus 32 codes, after a full-scale conversion

.param vcmh_level=0.75 tclk=40n edge=1n

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src vcmh 100
ibias ibias 0 1u

* PHASES FROM THE CONTROL, COUNT 0 AT TIME 0
vrst rst_in 0 pwl(0 0 {4*tclk} 0 {4*tclk+edge} {vdd} {100*tclk} {vdd} {100*tclk+edge} 0)
vdn dn_in 0 pwl(0 0 {100*tclk} 0 {100*tclk+edge} {vdd} {132*tclk} {vdd} {132*tclk+edge} 0)
vrun run_in 0 pwl(0 0 {313*tclk} 0 {313*tclk+edge} {vdd} {570*tclk} {vdd} {570*tclk+edge} 0)

xdrv vdd 0 0 0 rst_in dn_in run_in 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers
xramp vdd 0 ibias vcmh rst_t rst_b dn_t dn_b run_t run_b ramp ramp
* the comparator input and wiring that the ramp drives in the channel
cload ramp 0 170f

* the previous conversion left the ramp at full scale
.ic v(ramp)=1.05

.tran 2n {575*tclk} uic
.meas tran vstart find v(ramp) at={312*tclk}
.meas tran vlow find v(ramp) at={333*tclk}
.meas tran vhigh find v(ramp) at={553*tclk}
.meas tran vreset find v(ramp) at={99*tclk}
.meas tran lsb_mv param='(vhigh-vlow)/220*1000'
.meas tran start_codes param='(vcmh_level-vstart)*1000/lsb_mv'
.meas tran start_error param='abs(start_codes-32)'
.meas tran reset_mv param='abs(vreset-vcmh_level)*1000'
.end
