* Supply, phases from the control, the preamplifier's outputs and the blocks that the ramp drives in
* the channel, shared by the ramp bench and the model's discharge deck. A deck may set low_mv and
* high_mv, the differential steps of the second and fourth pairs, after its include line.
.param vcmh_level=0.75 in_level=0.9 tclk=40n edge=1n period={625*tclk} low_mv=0 high_mv=0

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src vcmh 100
ibias ibias 0 1u
* the channel's reference, which sets the sense amplifier's tail as in the channel
xbias vdd 0 vbn bias

* PHASES FROM THE CONTROL
* Time 0 is the release into count 580, and count 0 of the first period comes 45 clocks later. The
* ramp and the hold nodes start at VCMH, as reset leaves them. The comparator clock stays low, so the
* sense amplifier loads the hold nodes with its input stage alone.
vclamp clamp_in 0 pulse({vdd} 0 {41*tclk} {edge} {edge} {316*tclk-edge} {period})
vhold hold_in 0 pulse({vdd} 0 {334*tclk} {edge} {edge} {291*tclk-edge} {period})
vrst rst_in 0 pulse({vdd} 0 {335*tclk} {edge} {edge} {290*tclk-edge} {period})
vdn dn_in 0 pulse(0 {vdd} {336*tclk} {edge} {edge} {32*tclk-edge} {period})
vrun run_in 0 pulse(0 {vdd} {368*tclk} {edge} {edge} {256*tclk-edge} {period})

xdrv vdd 0 clamp_in hold_in rst_in dn_in run_in 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers

* PREAMPLIFIER OUTPUTS
* Thevenin sources through copies of the second stage's load resistor, stepped in the on halves of
* the second and fourth pairs
vstep step 0 pwl(0 0 {670*tclk} 0 {670*tclk+1u} {low_mv/2000} {957*tclk} {low_mv/2000} {957*tclk+1u} 0
+ {1920*tclk} 0 {1920*tclk+1u} {high_mv/2000} {2207*tclk} {high_mv/2000} {2207*tclk+1u} 0)
bp outp_src 0 v={in_level}+v(step)
bn outn_src 0 v={in_level}-v(step)
xroutp outp_src outp 0 sky130_fd_pr__res_high_po w=2.85 l=649.81
xroutn outn_src outn 0 sky130_fd_pr__res_high_po w=2.85 l=649.81

* BLOCKS AS IN THE CHANNEL
xsmp vdd 0 vcmh outp outn hp hn twin ramp clamp_t clamp_b hold_t hold_b sampler
xramp vdd 0 ibias vcmh rst_t rst_b dn_t dn_b run_t run_b ramp twin ramp
xsa vdd 0 vbn hn hp clk_t comp sense_amp
cw_hp hp 0 5f
cw_hn hn 0 5f
cw_ramp ramp 0 20f
cw_twin twin 0 20f
cw_comp comp 0 5f
