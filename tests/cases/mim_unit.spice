* Schematic of the lone MIM unit (layout/mim_unit.tcl) for its LVS: one cap_mim_m3_1 of the sampler's
* size, drawn with the narrow (ccov +3) or the full (ccov 100) top contact.
.subckt mim_unit_narrow TOP BOT
xunit TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends

.subckt mim_unit_full TOP BOT
xunit TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends
