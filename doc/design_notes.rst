Design notes
============

Failures met while the channel was brought up, each with its cause and the fix
that is now in the design. Figures name the run that showed them.

Ramp
----

Ramp current 25% high
  The first ramp netlist made its 3:10 mirror ratio from one PMOS of 3.75 um
  against one of 12.5 um. The ramp bench (``signoff sim signoff/channel.toml
  ramp --corner tt``, schematic) read 1.52 mV a clock against 1.22 mV, and the
  operating point showed 0.374 uA in place of 0.3 uA. Narrow-width threshold
  shift differs between the two widths. The mirror is now built from equal
  units (10 and 3 copies of the same 1.25/8 device) and reads 1.219 mV a clock.

Steering switch out of headroom
  The steering switches were minimum PMOS devices. A PMOS switch passing the
  ramp's top (1.05 V) needs about 1 V of gate drive at slow_cold, which puts
  the cascode's drain above what 1.62 V leaves it. Both steering paths are now
  lvt transmission gates.

Pre-discharge 4.5 codes too long
  The matched sink first hung on a series switch, so its drain sat at ground
  between discharges and jumped to the ramp level when RAMP_DN started. The
  charge drawn at the jump and the drain's coupling into the mirror gate made
  the ramp start 36.5 codes below VCMH at tt instead of 32. The sink now runs
  on into VCMH between discharges and RAMP_DN only steers it, so its drain
  never moves by more than the 40 mV of the discharge.

Remaining start error
  With the steered sink the start error was 0.27 code at slow_cold and 0.51
  at tt. Two causes remained: charge injection of the 5.5 um reset gate (0.3 mV
  on C_R) and the sink's drain sitting 0.2 V above the diode's (1.6% more
  current at L = 8 um). The reset gate is now 1.5 um, which still gives 25
  time constants in RAMP_RST at slow_cold, and the sink pair is 16 um long.
  The ramp bench then reads 0.17 code at slow_cold, 0.37 at tt and 0.40 at
  fast_hot.

Ramp bench from a real state
  The ramp bench first started with only the ramp node set, so the sink
  mirror's gate began at 0 V. It now runs a whole period first, with RAMP_RUN
  for 257 clocks, and measures the start of the next period, where the
  mirror's gate and the ramp are where a conversion leaves them. The start
  error stayed 0.17 code at slow_cold, 0.37 at tt and 0.40 at fast_hot (ramp
  bench at each corner, schematic). The mirror units and their cascodes are
  now separate instances, so mismatch runs draw each one. Two mismatch samples
  at slow_cold read 0.42 and 0.48 code (the same bench with two samples), so
  the source and sink mismatch, not the reset, sets the start error of a die.

Ramp start with the twin
  The ramp bench of revision 2 carries both sides of the sampler, the twin
  and the sense amplifier, runs five pairs after the release (dark, code 0,
  dark, code 255, dark) and takes the start in the dark periods after the
  code-0 and the code-255 conversion. With the first twin (1.5 um reset gates
  on both capacitors, the 8/16 sink pair) the start against VCMH minus 32
  codes read 0.16 code at tt, 0.02 at slow_cold and 0.22 at fast_hot, but it
  rested on two terms of opposite sign. The ramp fell 31.89 steps in its 32
  clocks at slow_cold and 32.15 at fast_hot, because the sink's drain sits at
  the ramp while the diode's sits at its own gate voltage, below the ramp at
  fast_hot and above it at slow_cold, and the reset gates' turn-off charge
  lowered it by a further 0.07 code. With the reset gates widened for
  settling (below), the same bench read 0.28 code at fast_hot. The sink pair
  is now two 8/16 units in series a side, which halves the drain's effect:
  the ramp falls 31.82 to 31.95 steps, and the start reads 0.04 code at tt,
  0.04 at slow_cold and 0.08 at fast_hot, and at most 0.15 code over VCMH
  0.7 to 0.8 V at the three corners (``signoff sim signoff/channel.toml ramp
  --corner tt,slow_cold,fast_hot --at vcmh_level=0.7,0.8`` on 850384f,
  extracted sampler and sense amplifier).

  The converted difference starts nearer 31.4 of its own codes below the held
  one. Both reset gates leave the same charge on C_R and C_T, and HP follows
  HN down during the discharge through the sense amplifier's common source
  and pulls the twin with it, so the ramp sits 31.59 to 31.62 steps below the
  twin and HN - HP moves 31.41 to 31.45 codes of its own slope. The term is
  the same in every period of a die, so the zero trim removes it, and the
  model takes the discharge from this bench.

Settling before the off sample
  From count 580 the ramp returns from its top to VCMH through its reset gate
  and drags HN through Ch, while HN returns to VCMH through the hold and clamp
  gates in series. With 1.5 um reset gates the next sample after a code-255
  conversion still carried 0.09 code of it at slow_cold with VCMH at 0.8 V,
  against the 0.03 code that the plan allows (``signoff sim
  signoff/channel.toml ramp --corner slow_cold --at vcmh_level=0.8`` on
  5c1938e). The ramp's reset, at about 150 ns, was the slowest of the three
  nodes. Both reset gates are now 3 um, and the next sample's error is at
  most 0.022 code there and 0.006 code at VCMH 0.75 V (the ramp bench runs
  above, 850384f). The wider gates' turn-off charge lands on C_R and C_T
  alike.

Channel
-------

Hold node follows the ramp
  The first channel run read 67 codes for 4.0 mV at tt, although the held
  step (77.45 mV) over the ramp step (1.205 mV a clock) gives 64.3. A probe of
  the same run (step bench at tt, schematic) showed the hold node rising
  during the conversion: 2.5 mV before the dark crossing, 5.4 mV before the
  4.0 mV crossing, and about 0.12 of the ramp's movement after it. The ramp
  drives the common source of the sense amplifier's input pair, which couples
  onto the 1 pF hold node through the 160 fF gate-source capacitance of the
  other input device. A large sample therefore reads 3.7% more codes than
  its held step. The ramp capacitor was re-centred for 64 codes at tt with
  this coupling taken in (sizing of the ramp), and the step bench then read
  64. The coupling stays in the design as a gain term that the gain trim
  removes; a smaller input pair would reduce it at the cost of offset.
  Revision 2 takes the ramp off the sense amplifier, and the coupling now runs
  from HN to HP (HP follows HN, below).

HP follows HN
  The plan put the share of HN's movement that HP follows through the sense
  amplifier's common source at about 1%. The model bench's share deck
  (``benches/model/follow.sp``) drives the ramp with HP, HN and the twin
  floating and reads 0.5% with HN 150 mV below HP, rising to 4.2% at the
  crossing, and a lift of HN by the ramp of 0.934 to 0.941 (model bench at
  tt on 5c1938e, extracted sampler and sense amplifier). Each code is
  therefore about 4% smaller than the lift alone gives, and the discharge is
  as much shorter in codes. The model takes both shares as tables over the
  level of HP and the distance of HN below it.

Ramp reset between the samples
  Every held sample sits below VCMH by a fixed amount, because the ramp reset
  at count 4 pulls the ramp from its top back to VCMH while X and H float
  together, and the sense amplifier's input pair couples 1.6% of that step
  onto them. The zero bench prints the held level against VCMH just before
  the first valid conversion (extracted sense amplifier and sampler, ``signoff
  sim signoff/channel.toml zero --corner tt,slow_cold,fast_hot --samples 0``
  on 35fc99c): -5.49 mV at tt, -4.45 mV at slow_cold and -6.27 mV at
  fast_hot. The term is the same for every code at one corner, because the
  ramp always runs all 256 steps, so the zero trim removes it. It is part of
  the zero-code budget. Revision 2 resets the ramp and its twin at count 580
  while X is clamped, so no ramp movement reaches a held sample, and the zero
  bench's held difference HP - HN before the conversion is 0.00005 mV at
  slow_cold (``signoff sim signoff/channel.toml zero --corner slow_cold
  --samples 0`` on 5c1938e, extracted sampler and sense amplifier).

First valid code after reset
  The control used to leave the ramp floating during reset. Its level at
  release was then whatever the operating point gave, so the conversion after
  release, which was never flagged valid, could end well below the ramp's
  usual top, and the ramp reset before the first valid code moved the held
  sample by another amount than in any later period. Reset then also closed
  the ramp reset gate. Revision 2 releases into count 580 with the hold and
  clamp gates and both reset gates closed, ahead of a whole pair, so every
  code after release is valid and sees the same history as every later code.

Zero code over 60 samples
  ``make zero-mismatch`` runs the zero bench at slow_cold on 60 fixed-seed
  mismatch samples with the extracted sense amplifier and sampler
  (``runs/zero_mismatch.txt``, on 3216638). The zero code lies between 29
  and 36, with mean 32.683 and sigma 1.712 codes. The least code is 13 codes
  above 16 and the mean 9.74 sigma above it. The greatest is 12 codes below
  48 and the mean 8.95 sigma below it. The held difference HP - HN before the
  conversion spreads by 0.005 mV sigma over the samples, so the sense
  amplifier's offset and the ramp's source and sink set the spread. Revision
  1 read 26 to 34, mean 29.683, sigma 1.935 on af7275f.

Gain test over 20 samples
  ``make gain-mismatch`` runs the gain bench at tt on 20 fixed-seed mismatch
  samples with the extracted sense amplifier and sampler
  (``runs/gain_mismatch.txt``, on 3216638). The gain test lies within 0.14
  to 0.64% of the detector gain, sigma 0.14%, against the 2% row. The
  nominal runs read 0.376% at VCMI 0.9 V and 0.376% at 0.891 V.

Preamplifier
------------

Second-stage tail noise
  The first preamplifier split the second-stage tail in two, one on each
  side of a single degeneration resistor. The tails' noise was then
  differential and added 12 nV/rtHz at the input (noise bench at tt,
  schematic). The
  second stage now has one shared tail with half the degeneration on each
  side, so the tail's noise is common-mode.

Compression at full scale
  Full scale is 13.9 mV at the detector, and each preamplifier output then
  swings about 350 mV. The landed second stage ran its loads' drop of
  0.87 V at tt from its whole half tail, so its outputs sat only 0.30 V
  above the pair's sources at 85 C in every process corner (0.49 V at
  -40 C), and the falling output took the pair out of saturation. A 12.0 mV
  step fell short of the small-signal gain by 2.26% (ss, -40 C) to 22.81%
  (ff, 85 C), and by 0.19 to 0.56% at 4.0 mV (noise bench transient on
  469b65c's preamplifier, schematic, every corner and temperature). The
  two-point trim and the 4.0 mV rows cannot see it. Even with headroom,
  a degeneration of gm Rs/2 = 3 left the pair itself about 1.5% short at
  -40 C.

  The second stage now has twelve tail units instead of eight, a pair three
  times as wide, gm Rs/2 = 4.2, and a PMOS bleed that takes 5.9 uA of each
  15 uA half tail past its load. The load's drop is 0.65 V at tt, so the
  outputs sit 0.60 V above the sources at 85 C, while the load still sees
  the pair's whole current change, which is now a third of the half tail
  at full scale. The wider pair keeps its sources high enough for the tail
  at ss, 1.62 V, 85 C. The channel draws about 15 uA more. The 12.0 mV
  compression is 0.87 to 1.56% (noise bench, schematic, every corner and
  temperature), with the first stage's share 0.3 to 0.7% of it. The
  differential gain and the noise stay within their rows, and the 3 dB
  bandwidth is 235 to 411 kHz (256 to 452 kHz before). The row
  preamp_compression holds the compression within 2%.

Supply rejection of the drawn blocks
  On the schematics the new preamplifier keeps the difference HP - HN
  67.62 dB below a supply ripple at 40 kHz, referred to the detector, at
  the three corners. With the drawn preamplifier and input network it is
  63.5 dB, with the drawn preamplifier alone 64.6 dB and with the drawn
  input network alone 66.2 dB at tt (psrr bench through ``signoff sim`` on
  05a33a6 with one block's layout key taken out at a time). The layouts'
  capacitances from VDD to the two sides differ by under 2 fF, far too
  little to explain it, and the cause is not found. The row's 60 dB is met
  with 3.5 dB to spare.

Table reading in the bias sizing
  Linear interpolation of the drain current between table points put one
  core device 18% above its current in an operating point of the schematic. The sizing now interpolates
  the logarithm of the current over the table's own gate voltages.

Sense amplifier
---------------

Kickback onto the hold node
  Without cascodes on the input pair, each StrongARM decision kicked the 1 pF
  hold node of revision 1 by several millivolts at slow_cold, and the +1 mV
  decision of the resolve bench came out wrong. The input pair now has NMOS
  cascodes with their gates on VDD. The resolve bench, which now drives both
  inputs from 3 pF hold nodes, reads a peak kick of 0.036 to 0.040 mV at
  slow_cold over 50 mismatch samples, with at most 2.4 uV left at the next
  edge (``signoff sim signoff/channel.toml resolve --corner slow_cold
  --samples 50`` on 5c1938e, extracted).

Input-stage outputs beyond the rails
  At fast_hot the StrongARM pulled the input stage's outputs far below ground
  and above the supply. A 78 fF MIM capacitor on each output absorbs it.
  200 fF was too slow to settle in the 20 ns precharge.

Both ends of the crossing range
  In revision 2 the pair crosses at VCMH - 20 mV to VCMH + 140 mV, so 0.68 to
  0.94 V, and the plan's reading put the pair's drain-source voltage near
  60 mV at the top at slow_cold with the cascode gates on VDD. The operating
  point at slow_cold gives 172 mV there and 398 mV at 0.68 V, where the tail
  keeps 158 mV. Over 50 mismatch samples the slowest 1 mV decision is
  2.61 ns at 0.68 V and 2.59 ns at 0.94 V, and the two offsets of one sample
  differ by at most 0.16 mV (resolve bench above), so the cascode gates stay
  on VDD. The resolve bench searches the second level's offset within 1 mV of
  the first's and falls back to the whole range if it does not turn there.

Latch history
  With the NAND latch wired straight to the StrongARM outputs, the stored
  state loaded the two outputs unequally and the last decision biased the
  next. Two inverters now sit between each output and the latch.

Cross-coupled pair offset
  The first cross-coupled NMOS pair (1 um by 0.3 um) set most of the
  StrongARM's own offset. It is now 3.92 um by 0.6 um, and the whole sense
  amplifier's offset at slow_cold spreads from -4.53 to +3.91 mV over 50
  mismatch samples, sigma 1.78 mV (resolve bench in the CI run of 3216638,
  extracted).

Drawing
-------

The sense amplifier, the sampler, the preamplifier, the ramp with its twin
and the input network are drawn by one Magic script each, with the kit's
device generators, and their benches run on the netlists that signoff
extracts from them (capacitance only). The bias and the drivers are still
schematics.

Divider matching
  The input network's row holds the gain test's divider within 0.2% of 1/100
  over 20 mismatch samples, switch included. With the 2.85 um by 7.52 um
  unit of 1 kOhm the worst samples were -0.42% at tt, -0.45% at slow_cold
  and -0.42% at fast_hot (``signoff sim`` of the input network's
  configuration on the schematic, 20 samples a corner), and 22 of the 60
  were outside. The 16 units of R_bot carry most of the ratio's variance,
  and the 13 um test gate in series with R_top added -0.08 to -0.11%. Every
  unit is now 10 um by 29.57 um, still 1 kOhm, which takes the ratio's sigma
  from 0.16% to 0.04% (sizing script, from the kit's mismatch figures), and
  the test gate is 72 um, 24 Ohm at slow_cold. The worst extracted samples
  are now -0.08% (input_mux configuration).

Extracted transistors by the finger
  Magic writes each gate finger as a device of its own, so the extracted
  input network held 1002 transistors (its three transmission gates in 1 um
  fingers) and the preamplifier 272, against a handful in the schematics.
  A step run at tt took more than twice as long as on the schematics and had
  not ended after 15 CPU-minutes. ``layout/merge_fingers.py`` joins the
  fingers of each drawn transistor, those with the same model, gate, bulk,
  width and length between the same two nets, into one device with nf
  fingers, as the schematic writes it, and adds up each side's junction area
  and perimeter on its own net. The channel's benches take these netlists for
  the two blocks (``extracted`` in the channel configuration, made by
  ``make layout``); signoff's LVS matches them to the schematics. The noise
  bench reads 18.3108 nV/rtHz and a gain of 50.003 at tt on them, as on
  Magic's own netlists (preamplifier configuration), and the step run took
  7.0 minutes beside five other runs.

Large MIM plates
  The kit's generator draws a cap_mim_m3_1 of at most 30 um a side unless
  told otherwise. The ramp's four units of 47.49 um are drawn with its limit
  raised, and pass the kit's KLayout deck and Magic's rules. The
  preamplifier's 46.62 um bandwidth capacitor is drawn as four units of
  23.24 um in parallel, within 0.04% of its capacitance.

Sampler via enclosure
  The first sampler layout had via1 on the generators' 0.23 um metal-1 pads and
  guard-ring stripes, which leaves 0.055 um of enclosure on the narrow sides.
  KLayout reported via.5a 8 times and Magic 128 times. Every via1 now sits in a
  0.32 um metal-1 square.

Coupling from X to H
  The first sampler layout put 4.76 fF between X and H. The VCMH bus now runs
  between the X and H buses and the H wire keeps 2.5 um from the Cs plates,
  which leaves 3.85 fF, most of it Ch's own plate facing the Cs plates. The
  differential sampler keeps that order of buses and leaves 1.33 fF between
  X and H of one side.

MIM plate capacitance counted twice
  The extracted single-ended sampler carried 177 fF from X to IN and 55 fF
  from H to VSS beyond the kit's MIM model. A lone cap_mim_m3_1 unit of
  22.21 um, drawn by the kit's generator and extracted by signoff
  (``make mim-unit`` on 333cdff: ``layout/mim_unit.tcl`` draws it, and
  ``benches/mim_unit.sp`` takes the capacitance between its plates at
  1 MHz beside the bare kit device), shows why. With the generator's full
  metal 4 over the top plate (``ccov 100``) Magic adds 43.93 fF between the
  plates beside the device, 4.39% over the kit's 999.94 fF at tt (3.91% and
  4.98% of the 1124.4 fF and 882.4 fF with the capacitors high and low).
  Magic's sky130A technology file puts the MIM layer on a plane after
  metal 5, so the top plate does not shield the generator's metal 4 contact
  over it from the metal 3 bottom plate, and 476 um2 of that metal 4 count
  40.0 fF at 84.03 aF/um2 plus about 4 fF of fringe. The kit's 2 fF/um2
  already holds everything between the plates, so this is counted twice.
  The proper fix belongs in the extraction's technology file, which is the
  kit's and not the project's. The sampler's units are now drawn with the
  generator's top contact as a 0.665 um strip along one edge (``ccov +3``),
  which leaves 3.29 fF a unit, 0.33% over the model, with the device and its
  LVS unchanged (``make mim-unit`` on 333cdff, extracted unit against the
  kit's model). The sampler's routing then carries 10.9 fF from HP to CHP beside
  its three units (``signoff extract signoff/sampler.toml``). The sense
  amplifier's two 78 fF capacitors now take the narrow contact too, which
  for a 6.11 um plate is the generator's least strip of 0.33 um: each top
  plate carries 3.35 fF less to VSS (12.78 to 9.42 fF, extracted), and the
  offsets without mismatch moved by 0.015 mV at most (sense_amp
  configuration). The ramp's C_R and C_T and the preamplifier's bandwidth
  capacitor are drawn with the narrow contact as well.

Differential sampler array
  The ten active units of both sides sit in one array of seven by five
  units, with a ring of dummies and the centre column dummies too. Each Cs
  pair takes two opposite corners of the inner three rows, and each Ch group
  takes one unit a row, so every group's centroid is the array's centre and
  a linear gradient cancels in each ratio and between the two sides. The N
  side is the mirror image of the P side about the centre column. The
  corner Cs units must cross the centre to reach their own side's gates, and
  the first drawing gave XN 0.14 fF more to VSS than XP (0.42%) from the
  longer crossing track; the track now sits 0.12 um lower and X to VSS
  matches within 0.001 fF. The extracted X and H of the two sides match
  within 0.1% in total (45.73 fF on each X and 38.89 and 38.92 fF on HP and
  HN beside the devices), and the sampler bench reads a ratio mismatch of
  0.19% on the extracted sampler against 0.18% on its schematic, where it
  comes from the sense amplifier's input pair loading HP and HN unequally
  with a step between them (``signoff sim signoff/sampler.toml sampler
  --corner tt`` with and without ``--schematic``, on 5c1938e).

Pedestal at crossed corners
  At 1.98 V and -40 C the sampler's pedestal at zero input was -1.12 mV with
  ss devices and -1.23 mV with ff devices, outside the +-1 mV row, although
  the three locked corners read -0.78 to -0.69 mV (sampler bench at the
  crossed corners, extracted). The same bench stopped at each phase showed
  that at ff, 1.98 V, -40 C the clamp's opening moved X and H by -0.39 mV and
  the hold gate's opening moved H by -0.85 mV. The hold NMOS's channel charge
  and its gate feedthrough grow with the supply, while the PMOS's channel
  charge, with its gate going from 0 V and its source at VCMH, does not.
  A longer hold PMOS made it worse (-1.43 mV with 0.7 um). The hold NMOS is
  now half the PMOS's width, 0.75 um. The drawn sampler then reads -0.39 to
  -0.10 mV at the locked corners and -0.63 to +0.32 mV at the crossed ones,
  and the sampler configuration keeps a row (``pedestal_crossed``) at 1.62
  and 1.98 V and at -40 and 85 C on each of its corners. Over the VCMH range
  of 0.7 to 0.8 V the pedestal stays between -0.71 mV (ff, 1.98 V, -40 C,
  VCMH 0.7 V) and +0.49 mV (ff, 1.62 V, 85 C, VCMH 0.8 V) (``signoff sim
  signoff/crossed/channel.toml sampler --corner
  fast_cold,slow_cold_high,fast_hot_low,tt --samples 0 --at
  vcmh_level=0.7,0.8``, extracted). In revision 2 the rows hold the
  pedestal of HP - HN, where the two sides' injections cancel as far as the
  drawing matches.

Wrong top cell
  The first sense amplifier script loaded a cell named sense_amp, and Magic
  found the kit's SRAM macro of that name, so the GDS held the macro. The
  script now renames an empty start cell.

Sense amplifier spacing rules
  The first drawings broke capm.2b_a and capm.11 (the output risers 0.6 um
  from the MIM, against 1.2 um from its bottom plate and 1.34 um from the
  capacitor), m1.2 at the precharge and foot devices (clock stubs within
  0.12 um of source and drain stripes), m1.6 (unused gate pads under the
  metal-1 minimum area), m3.2 (0.3 um metal-3 lines between 0.38 um via pads)
  and m3.6 (0.125 um2 metal-3 landings in via stacks). Each was moved or
  widened. One LVS short joined dp and dn in the StrongARM's cross, and the
  four units were moved apart.

Offset from the drawn StrongARM
  The first clean layout read +0.66 mV of offset without mismatch at tt,
  against 0.02 mV on the schematic (resolve bench, extracted). One metal-3 jog
  on dp and one on xp was a track longer than its partner, which gave dp
  0.08 fF more coupling from CLK. Stubs now even out the lengths, and the
  block's resolve bench reads -0.12 mV at tt, -0.02 mV at slow_cold and
  -0.20 mV at fast_hot (extracted, without mismatch).

Load resistors in strips
  The loads and the common-mode resistor are drawn as four strips each, so
  that the two loads interleave. The schematic first kept one resistor of the
  full length, which LVS matches after merging the strips, but every strip
  brings its own contact heads and end growth. By the kit's model the three
  extra heads and end growths add about 1.6 kOhm to 34.7 kOhm, so the
  extracted loads were 4.5% above the schematic's. The sizing now gives the strip length that
  makes four strips equal to one load (17.32 um against 18.16 um for a plain
  quarter), and the schematic is written as the four strips in series.

Crossed corners
---------------

The locked corners tie slow devices to cold, low supply and high passives,
and fast devices to hot, high supply and low passives. ``make
crossed-corners`` runs each block's shortest bench once, without mismatch, at
eight corners that the specification's ranges allow and those three do not
cross (``signoff/crossed/channel.toml``, ``runs/crossed_corners.txt``, on
3216638). The drawn blocks are extracted
and the others are schematics. The sense amplifier's bench there is its own
configuration's, biased from a 2.5 uA unit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step codes (zero)
     - Gain error
     - Ramp start
     - Offset at 0.68 and 0.94 V, resolve
   * - ss, 1.62 V, 85 C, RC high
     - 70 (33)
     - 0.39%
     - 0.24 code
     - +0.02 and -0.75 mV, 3.02 ns
   * - ss, 1.98 V, -40 C, RC high
     - 72 (33)
     - 0.33%
     - 0.03 code
     - -0.02 and -0.02 mV, 1.10 ns
   * - ff, 1.62 V, 85 C, RC low
     - 57 (33)
     - 0.43%
     - 0.26 code
     - -0.18 and -0.50 mV, 2.03 ns
   * - ff, 1.98 V, -40 C, RC low
     - 59 (33)
     - 0.40%
     - 0.00 code
     - -0.12 and -0.11 mV, 0.81 ns
   * - ss, 1.62 V, -40 C, RC low
     - 57 (32)
     - 0.48%
     - 0.02 code
     - -0.16 and -0.17 mV, 2.40 ns
   * - ff, 1.98 V, 85 C, RC high
     - 73 (33)
     - 0.31%
     - 0.07 code
     - +0.07 and +0.06 mV, 0.92 ns
   * - sf, 1.62 V, -40 C, RC high
     - 70 (33)
     - 0.34%
     - 0.06 code
     - -0.01 and 0.00 mV, 1.84 ns
   * - fs, 1.62 V, -40 C, RC high
     - 69 (33)
     - 0.37%
     - 0.15 code
     - -0.01 and 0.00 mV, 1.70 ns

The channel converts at every crossed corner, and every row that binds at
every corner holds there: step codes 57 to 73 (32 to 128), gain errors 0.31
to 0.48%, also with VCMI 1% low (at most 2%), input noise 15.2 to
21.3 nV/rtHz (at most 35), supply rejection 67.2 to 68.0 dB (at least 60),
the pedestal of HP - HN within 0.2 uV, and bias start-up at least 1.80 uA
within at most 2.65 us. The next held difference after a code-0 or code-255
conversion carries at most 0.005 code of it. Two figures stand out:

- The ramp starts 0.26 code off VCMH minus 32 codes at ff, 1.62 V, 85 C,
  against the 0.25 that the row holds at the locked corners, and 0.24 at ss,
  1.62 V, 85 C, both hot and at low supply. The error is the same in every
  period of a die, so the zero trim removes it. It is listed and not
  mended.
- At 1.62 V and 85 C the sense amplifier's offset moves between its two
  crossing levels, by 0.77 mV with ss devices (+0.02 to -0.75 mV) and
  0.32 mV with ff devices, against at most 0.02 mV at the locked corners. At
  the top of the range the input pair has the least drain-source voltage,
  with its cascode gates on VDD. The shift spreads over the code range as a
  gain term of under one code, and the model takes the offset at both
  levels. A replica bias of the cascode gates would flatten it, and no row
  binds at these corners.

CI time
-------

The channel's sign-off sets the CI time. Its runs start in the order of the
locked rows, so the model's runs start after the step runs, the 20 zero
samples, the 50 resolve samples and the gain runs, and set the end.

- ngspice cuts trtol from its default of 7 to 1 when a deck holds XSPICE
  bridges (every channel bench does). At trtol 3 (``set xtrtol=3`` in the
  channel configuration) the step and gain benches of revision 1 read the
  same codes, held levels within 0.02 mV, power within 0.1 uW and gain
  errors within 0.006% of trtol 1, in 16 to 24% less analysis time. At
  trtol 7 the zero code at slow_cold moved from 30 to 28 (zero bench on
  a1ac9c0 through ``signoff sim``).
- The resolve bench's offset search at 200 ps steps halved its time and
  settled on a wrong offset at one crossed corner, so it stays at 50 ps.
  Revision 2's bench reads two crossing levels in 23% less time than
  revision 1's read one, with shorter runs and the second level's search
  narrowed around the first's (Both ends of the crossing range).
- The bench clock is a triangle that crosses VDD/2 on breakpoints 10 ns
  apart, so the step after each is cut to 1 ns, not to 0.1 ns as after a
  1 ns edge; the zero run of revision 1 read the same code in 13% less
  time. A clock made in the digital domain (d_osc, or d_source from a file)
  made the Icarus shim report time reversals, because ngspice rejected
  analog steps after the control had taken a clock event, and was dropped.
- Eight runs side by side progress at about 3.6 times the rate of one on
  this machine, so a run's time under the CI's load is about twice its
  time alone.
- The first CI run of revision 2 (bb27630, a clean clone with an empty
  HOME, nothing else running) took 32.4 minutes and ended SIGNOFF PASS on
  all three configurations. The channel's spec check took 1830 s. The zero
  samples and the resolve samples were done by 1090 s, and the three model
  runs, started at 1100 s, took 700 s each: 187 s of block decks and then a
  527 s channel transient of three pairs. The gain run with VCMI low and
  the ripple run ended with them. In the first 10 minutes the tables, the
  tests and the two drawn blocks' configurations ran beside the channel's
  runs, whose zero samples took 330 s there against 205 s later.
- The model bench now starts its channel transients first and runs its
  block decks beside them, and the gain test runs as the first pair of a
  transient of its own, which the trim of revision 2 allows (the first pair
  after release takes the mode held through reset). The gain bench takes
  the detector pair and the gain-test pair without a dark pair, which
  revision 2's differential hold no longer needs: the held difference at
  zero input is within 0.015 mV over 60 mismatch samples at slow_cold
  (held_mv in ``runs/zero_mismatch.txt``), which moves the ratio of two
  steps 0.4% apart by under 1e-6. It reads 0.376% at tt (``signoff sim
  signoff/channel.toml gain --corner tt`` on e6500a8) against 0.378% with
  the dark pair (the nominal run of ``make gain-mismatch`` on 850384f).
  The tables, the tests and the drawn blocks' configurations run at a lower
  priority, so they fill the cores that the channel leaves idle. The second
  CI run (e6500a8) took 31.9 minutes: the model runs then took 580 s from
  1069 s, but the runs of the project's own rows (the ripple run and the
  gain run with VCMI low) could only start at 1512 s, when a gain run freed
  its place among the eight, and the ripple run ended last at 1810 s.
- The channel benches now release reset at 4.01 us instead of 10.01 us. The
  bench's supply stands from the operating point, which already holds the
  bias running, and the bias settles within 2.8 us even of a supply ramp
  (startup bench); the first 10 us of a zero run at slow_cold cost 22 s of
  its 190 s alone. The sampler bench takes both ratios and the pedestal from
  one transient, with the differential step coming and going while X and H
  float, instead of a dark run and a step run (pedestal -0.0001 mV and ratio
  0.3740 against 0.3742 at tt). The model takes the ramp step and the
  discharge from two dark periods of the ramp bench's circuit
  (``benches/model/discharge.sp``) instead of its five. The long single
  runs of the project's rows (the ripple run and the gain run with VCMI low)
  are queued before the ramp's three short ones. The third CI run (3216638,
  a clean clone with an empty HOME, nothing else running) took 24.2 minutes
  and 9856 CPU-seconds and ended SIGNOFF PASS on all three configurations.
  The channel's spec check took 1343 s: the zero samples took 192 s each and
  were done by 753 s, the model runs took 382 to 406 s from 901 s, the
  ripple run 383 s from 922 s, and the flow, 425 s from 920 s, ended last.
- With the preamplifier, the ramp and the input network drawn, the first
  CI run (05a33a6) ran all six configurations at once and took 28.8
  minutes, and its channel configuration failed on the planted degeneration
  slip: drawn in the layout alone, LVS refused it in the build, which is no
  catch. The slip is now sized alike in the schematic and the layout, and
  the gain row catches it. The channel's spec check took 1648 s against
  1343 s on 3216638: the extracted blocks add about 7% to a channel run
  alone (step run at tt, 300 s against 281 s on the schematics), and the
  five block configurations, each on every core, beside the tables and
  the tests, left the early zero samples 246 to 280 s long against 191 s
  for the late ones. The second run (424f647) ran the block configurations
  one after another on two cores and took the ramp's start out of the
  channel into the ramp's own configuration, and took 31.4 minutes and
  13054 CPU-seconds, all six SIGNOFF PASS: the channel's spec check took
  1698 s and its planted faults 114 s. The channel benches now release
  reset at 1.01 us instead of 4.01 us, 3 us less in every channel
  transient, and the noise bench's step transients end at 12 us, 10 us
  after the step, where the outputs have settled to 0.1% within 4.5 us.
  The codes, the held levels, the power, the trim at tt and two zero
  samples read as before (``signoff sim`` on the tree of bfdf4c5), the gain
  test 0.295% against 0.300%. The third CI run (bfdf4c5, a clean clone with
  an empty HOME, nothing else running) took 26.3 minutes and 10724
  CPU-seconds and ended SIGNOFF PASS on all six configurations: the
  channel's spec check took 1347 s, its second phase of runs started at
  847 s instead of 1034 s, and its planted faults took 88 s.

Model and trim
--------------

Hold node follows the ramp, in the model
  The first model took the preamplifier gain, the sampler's ratio, the
  pedestal, the ramp reset's coupling, the ramp step and the sense
  amplifier's offset from block runs, and read 2 codes off the channel at tt
  and at slow_cold (model bench, extracted sense amplifier and sampler). The
  missing term was the hold node's rise with the ramp during the conversion
  (Hold node follows the ramp, above). The model then took it from a short
  .ac deck as a table of the share of the ramp that H followed, by the level
  of H and the distance of the ramp below it, and a table taken at one level
  of H still put slow_cold 2 codes high.

Model of revision 2
  The model of revision 2 steps both hold nodes through the 32-clock
  discharge and the conversion. Each ramp step lifts HN by the lift share and
  HP follows HN by the follow share, both read from tables over the level of
  HP and the distance of HN below it (HP follows HN, above), and the sense
  amplifier's offset is taken at the crossing level between its two measured
  levels. The discharge comes from the ramp bench in ramp steps, the held
  difference from the differential gain, both sides' mean ratio and the
  pedestal of HP - HN. In the CI run of 3216638 (model bench, extracted
  sampler and sense amplifier) it reads the transistors' 4.0 mV step exactly
  at the three corners (65, 69 and 59 codes) and after trim 65, 64.01 and
  63.96 codes. Its zero-test and step codes are each one below the
  transistors' (32 against 33 for the zero test at every corner); the
  common code has not been traced, and the row model_match judges the
  step, their difference.

Sense amplifier bias in the model's decks
  The share that H follows depends on the input stage's tail current. The
  block benches of the sense amplifier and the sampler feed it from a 2.5 uA
  unit, which gives VBN 0.754 V at slow_cold against 0.734 V from the
  channel's bias block, and H then rose 17% less before the crossing. The
  model's decks bias the sense amplifier from the channel's bias block. The
  block rows (offset, pedestal) are still judged with the unit, so at
  more tail current than the channel gives.

Trim words
  The gain word was first planned as 10 bits with gain = word/256. Its
  rounding moved a 64-code reading by up to 0.22 code for a part with a
  120-code step, near the 0.25 code that the trim may spend on rounding. It is
  11 bits with gain = word/512, which keeps the rounding under 0.11 code over
  the 32 to 128 codes of a good part (``tests/test_trim.py``).

Trim judged on the model's run
  The model bench's channel runs convert the zero test and a 4.0 mV detector
  step in one transient (``benches/trim.sp``) and the gain test as the first
  pair of another beside it (``benches/trim_gain.sp``). The trim procedure is
  applied to the codes of the same part and corner, and the row trimmed_step
  holds the result within 2 codes of 64 (65, 64.01 and 63.96 at tt,
  slow_cold and fast_hot in the CI run of 3216638). A trim bench of its own
  would have added three channel runs at the end of the sign-off's queue.

Supply rejection and sampled noise of one output
  The sampler of revision 1 took OUTP alone. The preamplifier's loads tie to
  VDD, so OUTP followed a supply ripple at 40 kHz by 0.90 to 0.91, and the
  rejection referred to the detector was only 28.4 to 29.0 dB (67.6 dB
  between the outputs; ``make psrr`` on b14bd7e, schematic). The same
  single-ended path carried the bias reference's noise, so the sampled noise
  was 0.66 code rms (``make noise-histogram`` on 3ff0ce4, model), not the
  half code of the plan. Revision 2 samples both outputs. The psrr bench now
  takes HP - HN with X floating behind the closed hold gates and reads
  67.63 to 67.64 dB at the three corners (CI run of 3216638, schematic
  preamplifier and input network, extracted sampler), and the row psrr_db
  holds at least 60 dB at every corner.
  ``make noise-histogram`` on 3216638 (``runs/noise_histogram.txt``, model)
  now gives 346 uV rms of sampled noise on the held difference at tt, 0.30
  code, of which the preamplifier's differential noise is 308 uV and the
  sense amplifier's input stage 141 uV, and 0.44 code rms over 100,000
  periods with the code's quantisation.

Model near full scale
  The model applies the preamplifier's shortfall, read by the noise bench
  at 4.0 and 12.0 mV, to the held step. At 11.76 mV it reads 2, 2 and 3
  codes fewer than the transistors at tt, slow_cold and fast_hot (187, 206
  and 170 codes; ``make full-scale`` on 51f0b0f with the model bench runs of
  ``make datasheet-plots`` on bfdf4c5). The transistors' held step is
  220.69 mV at tt against 75.04 mV at 4.0 mV, 2.941 times for 2.940 times
  the step, so the sampled path as a whole is linear within 0.05%, while
  the preamplifier alone falls 1.07% short at 12.0 mV and the model's held
  step falls 1.3% short. Some part of the sampled path after the
  preamplifier must rise by about as much, perhaps the sampler's ratio
  through the switches' voltage-dependent junctions, which the model takes
  as one number from a 78 mV step. This is not traced yet. Without the
  compression term the model's held step at 11.76 mV would be 0.4% low.

Control through the flow
------------------------

Reset in the clock gate
  Synthesis builds the comparator clock gate's latch as a NAND of clk and
  rst_n, so rst_n entered the clock path. The timer gave it a clock-gating
  hold check of -19.7 ns, and hold repair put 13 delay cells on rst_n. That
  one check is removed in the constraints (hold from rst_n to the fall of
  clk), because decide and the latch data are low throughout reset. Removal,
  recovery, the latch's hold and the gating setup are still timed.

Core margin
  With the flow's default 1 um core margin, a met4 power stripe along the
  core's edge left met3 via pads within spacing of the met3 pins, and the
  router could not clear eight violations. A 5 um margin routes clean.

Synthesis clock target
  The flow passes the SDC period (40, in ns) to ABC, which reads picoseconds.
  ABC_CLOCK_PERIOD_IN_PS is set to 40000.

Known limits
------------

- The bias draws 7.5 uA against the 5 uA of the power budget. A low-density
  core with an output branch into the unit held the preamplifier gain flattest
  over the corners (noise bench, schematic). The channel draws 107.66 uW
  from VDD at tt against the 220 uW limit (step bench in the CI run of
  3216638), within the architecture's 110 to 125 uW.
- The drawn sense amplifier takes 12.3 to 13.6 uA at 25 MHz and slow_cold
  from the channel's bias over 50 mismatch samples, against about 12 uA in
  the budget (resolve bench at slow_cold, 50 samples, on 5c1938e). Its own
  configuration still biases it from a 2.5 uA unit, so its offset row runs
  at more tail current than the channel gives.
- Over 10 mismatch samples at tt the preamplifier's differential gain ranges
  from 46.4 to 52.1, sigma 3.7% (``signoff sim signoff/channel.toml noise
  --corner tt --samples 10`` on 5c1938e, schematic). It comes mostly from the
  bias reference's single unit and the core's threshold mismatch, and the
  gain trim removes it. The preamp_gain row holds the nominal gain only.
- The sampler bench reads the two sides' ratio from a 20 mV differential step
  on Thevenin sources through copies of the second stage's load resistor,
  not through the preamplifier itself. The model's held difference for
  4.0 mV is 0.38 to 0.39% below the channel's at the three corners (74.97
  against 75.26 mV at tt; model bench in the CI run of 3216638), which moves
  the 4.0 mV code by about a quarter of a code.
- The resolve benches drive the sense amplifier from two plain 3 pF nodes. In
  the channel each hold capacitor sits in series with the floating C_R or
  C_T, so each input sees nearer 2.3 pF and the kickback is about a third
  larger, still well under a millivolt.
- The ramp's discharge is 31.82 to 31.95 steps, and the converted difference
  starts 31.4 of its own codes below the held one (Ramp start with the twin).
- The CI run takes 24.2 minutes alone on eight cores (third CI run, CI
  time). Beside other simulations it takes about four times as long, and
  the channel's zero samples and model runs set its length.
