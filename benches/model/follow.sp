share of the ramp that the floating hold node follows, at each level of H and distance of the ramp below it

.param vcmh_level=0.75 in_level=0.9 hold_level=0 ramp_level=0

* SUPPLY, REFERENCES AND BIAS
vsup VDD 0 {vdd}
vvcmh vcmh_src 0 {vcmh_level}
rvcmh vcmh_src VCMH 100
* The channel's own reference biases the sense amplifier, because its tail current sets how much of
* the ramp reaches H. At slow_cold H rose 17% less before the 4.0 mV crossing than with the nominal
* 2.5 uA unit.
xbias VDD 0 VBN bias

* PHASES OF THE CONVERSION
* clamp closed, hold open, comparator clock low
xdrv VDD 0 VDD 0 0 0 0 0 0 0
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b drivers

* BLOCKS
vin IN 0 {in_level}
xsmp VDD 0 VCMH IN H clamp_t clamp_b hold_t hold_b sampler
xsa VDD 0 VBN RAMP H clk_t COMP sense_amp
cw_h H 0 5f
cw_comp COMP 0 5f

* LEVELS
* The ramp is driven, and H is set through a silent 1 GOhm that leaves it floating at 100 kHz.
vramp RAMP 0 {vcmh_level+ramp_level} ac 1
vhold hold_src 0 {vcmh_level+hold_level}
rhold hold_src H 1g noisy=0

.control
set num_threads=1

* REFERENCE STARTED
op
let bias_vbn = v(VBN)
print bias_vbn
destroy all

* SHARES
foreach level 0 80 160 240
  foreach distance 150 125 100 75 50 25 0
    let hold_v = $level / 1000
    let ramp_v = ($level - $distance) / 1000
    alterparam hold_level = $&hold_v
    alterparam ramp_level = $&ramp_v
    reset
    ac lin 1 100k 100k
    let share = mag(v(H))
    echo follow_h{$level}_d{$distance} = $&share
    destroy all
  end
end
.endc

.end
