sense amplifier alone: offset and resolution time from two hold nodes at both ends of the crossing range, bench bias

.param vdd=1.8

* SUPPLY AND BIAS
* the nominal unit current into a unit diode, in place of the channel's bias generator
vsup VDD 0 {vdd}
iunit VDD VBN 2.5u
xunit VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense VDD VDDA 0

.include resolve.inc

.end
