bias start-up from a supply ramp, loaded by the channel's tail units

* SUPPLY
* ramp from zero in 10 us, so it passes 90% at 9 us
vsup VDD 0 pwl(0 0 10u {vdd})

* DEVICE UNDER TEST
xbias VDD 0 VBN bias

* CONSUMERS
* both preamplifier tails and the sense amplifier's input stage, drains held near their tail level
xtail1 tails VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xtail2 tails VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xtail3 tails VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
vtails tails 0 0.4

.control
set num_threads=1
save v(VDD) v(VBN) i(vtails) @m.xbias.xcore1.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xkick.msky130_fd_pr__nfet_01v8[id] @m.xbias.xpull2.msky130_fd_pr__pfet_01v8[id]
tran 20n 60u 0 20n

* CORE CURRENT AND SETTLING
let core = @m.xbias.xcore1.msky130_fd_pr__nfet_01v8[id]
let last = length(core) - 1
let final = core[last]
let error = abs(core / final - 1)
meas tran settled_s when error=0.02 cross=last
let core_ua = final * 1e6
let settle_us = (settled_s - 9u) * 1e6
if settle_us < 0
  let settle_us = 0
end
print core_ua settle_us

* VBN UNIT AND START-UP ONCE RUNNING
let unit_ua = -i(vtails)[last] / 20 * 1e6
let kick_na = abs(@m.xbias.xkick.msky130_fd_pr__nfet_01v8[id][last]) * 1e9
let pull_na = abs(@m.xbias.xpull2.msky130_fd_pr__pfet_01v8[id][last]) * 1e9
print unit_ua kick_na pull_na
.endc

.end
