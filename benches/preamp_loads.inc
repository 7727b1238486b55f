* Both sides of the sampler on the preamplifier outputs, as the channel loads them, shared by the
* noise and supply rejection benches. The including deck sets clamp_on: 1 holds X at VCMH (count 312
* to 620), 0 leaves X and H floating together behind the closed hold gate (621 to 288).

* REFERENCES AND PHASES
vvcmh VCMH 0 0.75
vclamp clamp_in 0 {vdd*clamp_on}
xdrv VDD 0 clamp_in VDD VDD 0 0 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers

* SAMPLER AND SENSE AMPLIFIER
* While X and H acquire, the ramp and its twin are held at VCMH by their reset gates, whose
* resistance with C_R sets a pole near 1 MHz, so both bottom plates are taken straight to VCMH.
xsmp VDD 0 VCMH OUTP OUTN HP HN VCMH VCMH clamp_t clamp_b hold_t hold_b sampler
xsa VDD 0 VBN HN HP clk_t COMP sense_amp
cw_hp HP 0 5f
cw_hn HN 0 5f

* Silent 1 GOhm from each X give the floating nodes their level, with a corner under 40 Hz.
rfloatp xsmp.xp VCMH 1g noisy=0
rfloatn xsmp.xn VCMH 1g noisy=0
