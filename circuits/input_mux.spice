.subckt input_mux VDD VSS IN INN VCMI TEST_IN ZERO ZERO_B SEL SEL_B

* R_TOP
* 99 units of 1 kOhm from the tap to the switched end, each its own instance for mismatch
* 10 um wide for matching: the divider ratio's sigma is 0.053%, against 0.19% with 2.85 um units of the same 1 kOhm
xrt1 INN top1 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt2 top1 top2 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt3 top2 top3 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt4 top3 top4 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt5 top4 top5 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt6 top5 top6 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt7 top6 top7 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt8 top7 top8 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt9 top8 top9 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt10 top9 top10 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt11 top10 top11 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt12 top11 top12 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt13 top12 top13 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt14 top13 top14 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt15 top14 top15 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt16 top15 top16 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt17 top16 top17 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt18 top17 top18 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt19 top18 top19 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt20 top19 top20 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt21 top20 top21 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt22 top21 top22 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt23 top22 top23 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt24 top23 top24 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt25 top24 top25 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt26 top25 top26 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt27 top26 top27 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt28 top27 top28 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt29 top28 top29 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt30 top29 top30 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt31 top30 top31 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt32 top31 top32 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt33 top32 top33 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt34 top33 top34 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt35 top34 top35 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt36 top35 top36 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt37 top36 top37 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt38 top37 top38 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt39 top38 top39 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt40 top39 top40 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt41 top40 top41 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt42 top41 top42 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt43 top42 top43 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt44 top43 top44 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt45 top44 top45 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt46 top45 top46 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt47 top46 top47 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt48 top47 top48 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt49 top48 top49 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt50 top49 top50 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt51 top50 top51 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt52 top51 top52 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt53 top52 top53 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt54 top53 top54 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt55 top54 top55 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt56 top55 top56 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt57 top56 top57 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt58 top57 top58 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt59 top58 top59 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt60 top59 top60 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt61 top60 top61 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt62 top61 top62 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt63 top62 top63 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt64 top63 top64 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt65 top64 top65 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt66 top65 top66 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt67 top66 top67 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt68 top67 top68 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt69 top68 top69 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt70 top69 top70 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt71 top70 top71 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt72 top71 top72 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt73 top72 top73 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt74 top73 top74 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt75 top74 top75 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt76 top75 top76 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt77 top76 top77 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt78 top77 top78 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt79 top78 top79 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt80 top79 top80 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt81 top80 top81 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt82 top81 top82 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt83 top82 top83 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt84 top83 top84 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt85 top84 top85 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt86 top85 top86 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt87 top86 top87 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt88 top87 top88 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt89 top88 top89 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt90 top89 top90 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt91 top90 top91 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt92 top91 top92 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt93 top92 top93 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt94 top93 top94 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt95 top94 top95 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt96 top95 top96 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt97 top96 top97 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt98 top97 top98 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrt99 top98 TOP VSS sky130_fd_pr__res_high_po w=10 l=29.57

* R_BOT
* four strings of four units in parallel, 1 kOhm from the same unit as R_top
xrba1 INN bota1 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrba2 bota1 bota2 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrba3 bota2 bota3 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrba4 bota3 VCMI VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbb1 INN botb1 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbb2 botb1 botb2 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbb3 botb2 botb3 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbb4 botb3 VCMI VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbc1 INN botc1 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbc2 botc1 botc2 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbc3 botc2 botc3 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbc4 botc3 VCMI VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbd1 INN botd1 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbd2 botd1 botd2 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbd3 botd2 botd3 VSS sky130_fd_pr__res_high_po w=10 l=29.57
xrbd4 botd3 VCMI VSS sky130_fd_pr__res_high_po w=10 l=29.57

* TOP END TO VCMI WHILE SEL IS LOW
* 131 Ohm at slow_cold passing 0.9 V, two thirds of 0.2% of R_top, in 1 um fingers as the delay table's gate
xvcmin TOP SEL_B VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=185 l=0.15 nf=185 ad=26.97 as=26.97 pd=239.94 ps=239.94
xvcmip TOP SEL VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=185 l=0.35 nf=185 ad=26.97 as=26.97 pd=239.94 ps=239.94

* TOP END TO TEST_IN WHILE SEL IS HIGH
* 24 Ohm at slow_cold passing 0.5 V, 0.024% of R_top, because it is in series with R_top in the gain test
xtestn TOP SEL TEST_IN VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=72 ad=10.44 as=10.73 pd=92.88 ps=95.46
xtestp TOP SEL_B TEST_IN VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=72 ad=10.44 as=10.73 pd=92.88 ps=95.46

* ZERO TEST SHORT
* 100 Ohm at slow_cold passing 0.9 V, 1% of the detector
xzeron IN ZERO INN VSS sky130_fd_pr__nfet_01v8_lvt w=244 l=0.15 nf=244 ad=35.38 as=35.67 pd=314.76 ps=317.34
xzerop IN ZERO_B INN VDD sky130_fd_pr__pfet_01v8_lvt w=244 l=0.35 nf=244 ad=35.38 as=35.67 pd=314.76 ps=317.34

.ends input_mux
