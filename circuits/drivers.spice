.subckt phase_drive VDD VSS IN T B k=1
* unit input stage, the control's output sees one gate pair
xn1 nb IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 nb IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* k units, from the gate load and the slow_cold edge table
xn2 T nb VSS VSS sky130_fd_pr__nfet_01v8 w={k} l=0.15 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
xp2 T nb VDD VDD sky130_fd_pr__pfet_01v8 w={2*k} l=0.15 ad={0.58*k} as={0.58*k} pd={4*k+0.58} ps={4*k+0.58}
* complement one stage behind the true drive
xn3 B T VSS VSS sky130_fd_pr__nfet_01v8 w={k} l=0.15 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
xp3 B T VDD VDD sky130_fd_pr__pfet_01v8 w={2*k} l=0.15 ad={0.58*k} as={0.58*k} pd={4*k+0.58} ps={4*k+0.58}
.ends phase_drive

.subckt line_drive VDD VSS IN T k=1
xn1 nb IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 nb IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 T nb VSS VSS sky130_fd_pr__nfet_01v8 w={k} l=0.15 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
xp2 T nb VDD VDD sky130_fd_pr__pfet_01v8 w={2*k} l=0.15 ad={0.58*k} as={0.58*k} pd={4*k+0.58} ps={4*k+0.58}
.ends line_drive

.subckt drivers VDD VSS CLAMP HOLD RAMP_RST RAMP_DN RAMP_RUN COMP_CLK TEST_ZERO TEST_SEL
+ clamp_t clamp_b hold_t hold_b rst_t rst_b dn_t dn_b run_t run_b clk_t zero_t zero_b sel_t sel_b

* TRANSMISSION GATE PHASES
xclamp VDD VSS CLAMP clamp_t clamp_b phase_drive k=1
xhold VDD VSS HOLD hold_t hold_b phase_drive k=1
xrst VDD VSS RAMP_RST rst_t rst_b phase_drive k=1
xdn VDD VSS RAMP_DN dn_t dn_b phase_drive k=1
xrun VDD VSS RAMP_RUN run_t run_b phase_drive k=1
xzero VDD VSS TEST_ZERO zero_t zero_b phase_drive k=2
xsel VDD VSS TEST_SEL sel_t sel_b phase_drive k=4

* COMPARATOR CLOCK
xclk VDD VSS COMP_CLK clk_t line_drive k=1

* WIRING
cw_clamp_t clamp_t VSS 20f
cw_clamp_b clamp_b VSS 20f
cw_hold_t hold_t VSS 20f
cw_hold_b hold_b VSS 20f
cw_rst_t rst_t VSS 20f
cw_rst_b rst_b VSS 20f
cw_dn_t dn_t VSS 10f
cw_dn_b dn_b VSS 10f
cw_run_t run_t VSS 10f
cw_run_b run_b VSS 10f
cw_clk_t clk_t VSS 20f
cw_zero_t zero_t VSS 20f
cw_zero_b zero_b VSS 20f
cw_sel_t sel_t VSS 20f
cw_sel_b sel_b VSS 20f
.ends drivers
