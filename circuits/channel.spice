.subckt channel VDD VSS IN VCMI VCMH IBIAS TEST_IN CLAMP HOLD RAMP_RST RAMP_DN RAMP_RUN COMP_CLK
+ TEST_ZERO TEST_SEL COMP

* BIAS AND PHASES
xbias VDD VSS VBN bias
xdrv VDD VSS CLAMP HOLD RAMP_RST RAMP_DN RAMP_RUN COMP_CLK TEST_ZERO TEST_SEL
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers

* SIGNAL PATH
xmux VDD VSS IN INN VCMI TEST_IN zero_t zero_b sel_t sel_b input_mux
xpre VDD VSS VBN IN INN OUTP OUTN preamp
* both outputs sampled; the negative hold capacitor rides on the ramp, the positive one on its twin
xsmp VDD VSS VCMH OUTP OUTN HP HN TWIN RAMP clamp_t clamp_b hold_t hold_b sampler

* CONVERTER
xramp VDD VSS IBIAS VCMH rst_t rst_b dn_t dn_b run_t run_b RAMP TWIN ramp
* COMP rises once HN, lifted by the ramp, is above HP
xsa VDD VSS VBN HN HP clk_t COMP sense_amp

* WIRING BETWEEN BLOCKS
cw_in IN VSS 30f
cw_inn INN VSS 20f
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f
cw_hp HP VSS 5f
cw_hn HN VSS 5f
cw_ramp RAMP VSS 20f
cw_twin TWIN VSS 20f
cw_comp COMP VSS 5f
.ends channel
