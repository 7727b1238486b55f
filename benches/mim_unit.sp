mim unit: capacitance between the plates of a lone extracted MIM unit against the kit's model

* Each unit's top plate is driven with 1 V at 1 MHz and its bottom plate held at 0 V through a
* source, so that source's current holds only the capacitance between the plates, not the plates'
* capacitance to the substrate. The bare kit device beside them gives the model's own figure.
vtop_n top_n 0 dc 0 ac 1
vbot_n bot_n 0 0
xnarrow top_n bot_n mim_unit_narrow
vtop_f top_f 0 dc 0 ac 1
vbot_f bot_f 0 0
xfull top_f bot_f mim_unit_full
vtop_m top_m 0 dc 0 ac 1
vbot_m bot_m 0 0
xmodel top_m bot_m sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
ac lin 1 1meg 1meg
let model_ff = mag(i(vbot_m)) / (2 * pi * 1e6) * 1e15
let narrow_ff = mag(i(vbot_n)) / (2 * pi * 1e6) * 1e15
let full_ff = mag(i(vbot_f)) / (2 * pi * 1e6) * 1e15
let narrow_extra_ff = narrow_ff - model_ff
let full_extra_ff = full_ff - model_ff
let narrow_extra_pct = narrow_extra_ff / model_ff * 100
let full_extra_pct = full_extra_ff / model_ff * 100
print model_ff narrow_ff full_ff narrow_extra_ff full_extra_ff narrow_extra_pct full_extra_pct
.endc
.end
