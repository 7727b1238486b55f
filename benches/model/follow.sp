shares of the ramp's movement that the floating hold nodes take, at each level of HP and distance of HN below it

.param vcmh_level=0.75 in_level=0.9 positive_level=0 negative_level=0

* SUPPLY, REFERENCES AND BIAS
vsup VDD 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src VCMH 100
ibias IBIAS 0 1u
* The channel's own reference biases the sense amplifier, because its tail current sets how much of
* HN's movement reaches HP. At slow_cold the single-ended hold node rose 17% less before the 4.0 mV
* crossing with the nominal 2.5 uA unit than with the channel's reference.
xbias VDD 0 VBN bias

* PHASES OF THE CONVERSION
* clamp closed, hold open, both reset gates open, comparator clock low
xdrv VDD 0 VDD 0 0 0 0 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers

* BLOCKS
vin IN 0 {in_level}
xsmp VDD 0 VCMH IN IN HP HN TWIN RAMP clamp_t clamp_b hold_t hold_b sampler
xramp VDD 0 IBIAS VCMH rst_t rst_b dn_t dn_b run_t run_b RAMP TWIN ramp
xsa VDD 0 VBN HN HP clk_t COMP sense_amp
cw_hp HP 0 5f
cw_hn HN 0 5f
cw_twin TWIN 0 20f
cw_comp COMP 0 5f

* LEVELS
* The ramp is driven. The twin, HP and HN are set through silent 1 GOhm that leave them floating at 100 kHz.
vramp RAMP 0 {vcmh_level} ac 1
rtwin TWIN VCMH 1g noisy=0
vpositive positive_src 0 {vcmh_level+positive_level}
rpositive positive_src HP 1g noisy=0
vnegative negative_src 0 {vcmh_level+negative_level}
rnegative negative_src HN 1g noisy=0

.control
set num_threads=1

* REFERENCE STARTED
op
let bias_vbn = v(VBN)
print bias_vbn
destroy all

* SHARES
foreach level 0 50 100 150
  foreach distance 150 125 100 75 50 25 0
    let positive_v = $level / 1000
    let negative_v = ($level - $distance) / 1000
    alterparam positive_level = $&positive_v
    alterparam negative_level = $&negative_v
    reset
    ac lin 1 100k 100k
    let lift = mag(v(HN))
    let follow = mag(v(HP)) / mag(v(HN))
    echo lift_h{$level}_d{$distance} = $&lift
    echo follow_h{$level}_d{$distance} = $&follow
    destroy all
  end
end
.endc

.end
