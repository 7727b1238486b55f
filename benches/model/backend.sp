capacitances of X and H, ramp current noise and sense amplifier input noise, for the channel model

.param vcmh_level=0.75 in_level=0.9 clamp_on=0 hold_on=1 run_on=0 probe=1u drive=0

* SUPPLY, REFERENCES AND BIAS
vsup VDD 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src VCMH 100
ibias IBIAS 0 1u
* the channel's own reference, which sets the sense amplifier's tail as in the channel
xbias VDD 0 VBN bias

* STATIC PHASES
* The comparator clock stays low, so the StrongARM precharges and the input stage runs alone. The
* twin is tied to VCMH, as its reset gate holds it while the hold gates open.
vclamp clamp_in 0 {vdd*clamp_on}
vhold hold_in 0 {vdd*hold_on}
vrun run_in 0 {vdd*run_on}
xdrv VDD 0 clamp_in hold_in 0 0 run_in 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers
vtwin twin_src 0 {vcmh_level}
rtwin twin_src TWIN 1 noisy=0

* BLOCKS
* The preamplifier outputs are an AC ground here, as they are for the switches' own noise.
vin IN 0 {in_level}
xsmp VDD 0 VCMH IN IN HP HN TWIN RAMP clamp_t clamp_b hold_t hold_b sampler
xramp VDD 0 IBIAS VCMH rst_t rst_b dn_t dn_b run_t run_b RAMP TWIN ramp
xsa VDD 0 VBN HN HP clk_t COMP sense_amp
cw_hp HP 0 5f
cw_hn HN 0 5f
cw_ramp RAMP 0 20f
cw_twin TWIN 0 20f
cw_comp COMP 0 5f

* BENCH PATHS
* Silent resistors give the floating nodes a level. The ramp is held at VCMH through 10 kOhm, which
* carries the source current while it runs. The probe current into HP and the drive on the ramp
* side are switched on one at a time.
vlevel level 0 {vcmh_level} ac {drive}
rlevel level RAMP 10k noisy=0
rhp HP VCMH 1g noisy=0
rhn HN VCMH 1g noisy=0
iprobe 0 HP dc 0 ac {probe}

.control
set num_threads=1

* CAPACITANCE OF ONE SIDE'S X AND H TOGETHER, THEN OF H ALONE
* 1 uA at 1 MHz into HP, whose voltage then gives its capacitance
ac lin 1 1meg 1meg
let cxh_pf = 1e12 * 1u / (2 * pi * 1meg * mag(v(HP)))
print cxh_pf
* the clamp holds X as it does while H is converted
alterparam hold_on=0
alterparam clamp_on=1
reset
ac lin 1 1meg 1meg
let ch_pf = 1e12 * 1u / (2 * pi * 1meg * mag(v(HP)))
print ch_pf

* SENSE AMPLIFIER INPUT STAGE
* H floats and the ramp source is steered off, so only the stage's own devices make noise.
* Gain from HN at 1 kHz, where the bench path passes the ramp's drive whole.
alterparam probe=0
alterparam drive=1
reset
ac lin 1 1k 1k
let sense_out = v(xsa.ap) - v(xsa.an)
let sense_gain = mag(sense_out) / mag(v(HN) - v(HP))
print sense_gain
noise v(xsa.ap, xsa.an) vlevel dec 20 1k 10g
let sense_noise_uv = 1e6 * onoise_total
print sense_noise_uv

* RAMP SOURCE
* The ramp runs into the bench path, and its current noise reaches RAMP through the 10 kOhm, whose
* corner with C_R lies far above 100 kHz.
alterparam run_on=1
reset
op
let ramp_na = 1e9 * (v(RAMP) - v(level)) / 1e4
print ramp_na
noise v(RAMP) vlevel lin 1 100k 100k
let ramp_noise_pa = 1e12 * onoise_spectrum / 1e4
print ramp_noise_pa
.endc

.end
