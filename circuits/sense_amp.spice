.subckt sense_amp VDD VSS VBN INP INN CLK COMP

* INPUT STAGE
* 28 um2 each for 1.45 mV sigma, at the length with the least gate drive at slow_cold, so the tail stays saturated at 0.665 V
* Each side is two halves of five fingers, drawn ABBA with the halves of one side at both ends.
xinp1 mn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=40.3 l=0.35 nf=5 ad=7.0122 as=7.0122 pd=50.1 ps=50.1
xinp2 mn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=40.3 l=0.35 nf=5 ad=7.0122 as=7.0122 pd=50.1 ps=50.1
xinn1 mp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40.3 l=0.35 nf=5 ad=7.0122 as=7.0122 pd=50.1 ps=50.1
xinn2 mp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40.3 l=0.35 nf=5 ad=7.0122 as=7.0122 pd=50.1 ps=50.1
* Cascodes keep the pair's drains still, so the latch's kickback does not reach INP and INN.
* Weak and long, so their sources sit low and they stay saturated while the kickback pulls the outputs down.
xcasp ap VDD mp VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcasn an VDD mn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 34.7 kOhm for a gain of 4 at tt, in four strips interleaved with the other side's
* Each strip has its own contact heads, so the four are shorter than a quarter of one resistor.
xrloadp1 load rloadp_1 VSS sky130_fd_pr__res_high_po w=0.69 l=17.32
xrloadp2 rloadp_1 rloadp_2 VSS sky130_fd_pr__res_high_po w=0.69 l=17.32
xrloadp3 rloadp_2 rloadp_3 VSS sky130_fd_pr__res_high_po w=0.69 l=17.32
xrloadp4 rloadp_3 ap VSS sky130_fd_pr__res_high_po w=0.69 l=17.32
xrloadn1 load rloadn_1 VSS sky130_fd_pr__res_high_po w=0.69 l=17.32
xrloadn2 rloadn_1 rloadn_2 VSS sky130_fd_pr__res_high_po w=0.69 l=17.32
xrloadn3 rloadn_2 rloadn_3 VSS sky130_fd_pr__res_high_po w=0.69 l=17.32
xrloadn4 rloadn_3 an VSS sky130_fd_pr__res_high_po w=0.69 l=17.32
* shared drop that sets the output common mode to 1.3 V at tt and adds no gain, four strips at the array's ends
xrcm1 VDD rcm_1 VSS sky130_fd_pr__res_high_po w=0.69 l=17.75
xrcm2 rcm_1 rcm_2 VSS sky130_fd_pr__res_high_po w=0.69 l=17.75
xrcm3 rcm_2 rcm_3 VSS sky130_fd_pr__res_high_po w=0.69 l=17.75
xrcm4 rcm_3 load VSS sky130_fd_pr__res_high_po w=0.69 l=17.75
* 78 fF soaks up the kickback and still leaves four time constants in the precharge half at slow_cold
xcapp ap VSS sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11
xcapn an VSS sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11
* four bias units, 10 uA at tt
xtail1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM
* clocked foot, strong enough that the pair sets the integration
xfoot foot CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5.8 um2 each for 3.2 mV sigma before the stage gain divides it, narrow for little drain capacitance
* Each side is two single fingers on the diagonals of a two-by-two cross.
xsap1 dp ap foot VSS sky130_fd_pr__nfet_01v8_lvt w=2.91 l=1 ad=0.8439 as=0.8439 pd=6.4 ps=6.4
xsap2 dp ap foot VSS sky130_fd_pr__nfet_01v8_lvt w=2.91 l=1 ad=0.8439 as=0.8439 pd=6.4 ps=6.4
xsan1 dn an foot VSS sky130_fd_pr__nfet_01v8_lvt w=2.91 l=1 ad=0.8439 as=0.8439 pd=6.4 ps=6.4
xsan2 dn an foot VSS sky130_fd_pr__nfet_01v8_lvt w=2.91 l=1 ad=0.8439 as=0.8439 pd=6.4 ps=6.4
* 2.35 um2 for 2.4 mV at the pair's gates, after the integration gain of 1.3 at tt divides their offset
xlnp xp xn dp VSS sky130_fd_pr__nfet_01v8 w=3.92 l=0.6 ad=1.1368 as=1.1368 pd=8.42 ps=8.42
xlnn xn xp dn VSS sky130_fd_pr__nfet_01v8 w=3.92 l=0.6 ad=1.1368 as=1.1368 pd=8.42 ps=8.42
* cross-coupled PMOS engage late in the regeneration, where their offset matters little
xlpp xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn xn xp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small precharge devices, since 20 ns is many time constants
xprexp xp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprexn xn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredp dp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredn dn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BUFFERS
* Small inverters give xp and xn equal loads whatever the latch holds. Fed straight into the NAND
* gates, the side whose stack is on loads its node more, and the last decision biases the next.
xfirstpn yp xp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfirstpp yp xp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirstnn yn xn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfirstnp yn xn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit inverters into the latch
xsecondpn zp yp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecondpp zp yp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecondnn zn yn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecondnp zn yn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR LATCH
* unit NAND gates, zp low sets q and zn low resets it
xset_pz q zp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_pq q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_nz q zp set VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_nq set qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_pz qb zn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_pq qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_nz qb zn reset VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_nq reset q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* unit inverter from qb, 0.12 ns into 10 fF at slow_cold
xbufn COMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp COMP qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_amp
