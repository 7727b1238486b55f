* Sampler loads on the preamplifier outputs, shared by the noise and supply rejection benches.
* Cs on OUTP and its dummy on OUTN, four units each, far plates held at the hold common level
xcs1 hold OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs2 hold OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs3 hold OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs4 hold OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd1 hold OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd2 hold OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd3 hold OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd4 hold OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vhold hold 0 0.75
