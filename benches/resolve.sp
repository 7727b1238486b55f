sense amplifier offset and resolution time from capacitive sources at the lowest input level

.param vdd=1.8
.param level=0.665 test=0 preset=-20m

* SUPPLY AND BIAS
vsup VDD 0 {vdd}
xbias VDD 0 VBN bias
vsense VDD VDDA 0

.include resolve.inc

.end
