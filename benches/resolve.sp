sense amplifier offset and resolution time from two hold nodes at both ends of the crossing range

.param vdd=1.8

* SUPPLY AND BIAS
vsup VDD 0 {vdd}
xbias VDD 0 VBN bias
vsense VDD VDDA 0

.include resolve.inc

.end
