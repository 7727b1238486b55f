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
  the zero-code budget.

First valid code after reset
  The control used to leave the ramp floating during reset. Its level at
  release was then whatever the operating point gave, and the conversion after
  release, which is never flagged valid, could end well below the ramp's usual
  top. The ramp reset before the first valid code then moved the held sample
  by a different amount. A change of the hold gate's width that moved only the
  operating point showed it: at tt the ramp sat at 652 mV instead of 1041 mV
  before that reset, the held level went from -5.84 to +0.07 mV and the first
  zero code from 29 to 34 (zero bench at tt, runs by hand with the waveforms
  of the ramp, X and H). Reset now also closes the ramp reset gate, so the
  conversion after release starts at VCMH. It skips the pre-discharge, so it
  ends 32 steps (about 40 mV at tt) above the usual top. The input device on
  the H side is off that far above H, so the extra swing reaches H only
  through overlap capacitance. The held level of the first valid code at tt,
  -5.49 mV, lies within 0.1 mV of the earlier -5.84 mV less the 0.45 mV that
  the narrower hold gate took off the pedestal.

Zero code over 60 samples
  ``make zero-mismatch`` runs the zero bench at slow_cold on 60 fixed-seed
  mismatch samples with the extracted sense amplifier and sampler
  (``runs/zero_mismatch.txt``, on af7275f). The zero code lies between 26
  and 34, with mean 29.683 and sigma 1.935 codes. The least code is 10
  codes above 16 and the mean 7.07 sigma above it. The greatest is 14 codes
  below 48 and the mean 9.46 sigma below it. The held level before the
  conversion spreads by 0.043 mV sigma over the samples, against 0.441 mV
  on 6a93625, before reset held the ramp at VCMH (27 to 35 codes, mean
  30.217, sigma 1.941 then).

Gain test over 20 samples
  ``make gain-mismatch`` runs the gain bench at tt on 20 fixed-seed mismatch
  samples with the extracted sense amplifier and sampler
  (``runs/gain_mismatch.txt``, on e7341a7). The gain test lies within 0.16
  to 0.65% of the detector gain, sigma 0.14%, against the 2% row. The
  nominal runs read 0.39% at VCMI 0.9 V and at 0.891 V.

Noise of the sampled output
  The first channel sampled OUTP alone and put the ramp on the sense
  amplifier's input pair against the one hold node, while its noise row was
  measured between OUTP and OUTN. OUTP alone also carries the bias
  reference's and the second-stage tail's common-mode noise. The noise bench
  of e73e8e5 with its 40 kHz line changed to ``noise v(OUTP) vdet lin 1 40k
  40k`` (``signoff sim signoff/channel.toml noise --corner
  tt,slow_cold,fast_hot`` in a checkout of e73e8e5, schematic) reads 36.8 to
  58.0 nV/rtHz over the three corners at -40, 27 and 85 C, 56.8 at tt,
  against 15.2 to 21.3 between the outputs and the specification's
  35 nV/rtHz. The same path gave 28.4 to 29.0 dB of supply rejection at
  40 kHz (``make psrr`` on b14bd7e). The fix is the differential sampler of
  the channel architecture's revision 2: both outputs are sampled, the ramp
  reaches the negative hold node through the bottom plate of its hold
  capacitor, and the noise row is measured on the difference that the
  sampler takes.

Preamplifier
------------

Second-stage tail noise
  The first preamplifier split the second-stage tail in two, one on each
  side of a single degeneration resistor. The tails' noise was then
  differential and added 12 nV/rtHz at the input (noise bench at tt,
  schematic). The
  second stage now has one shared tail with half the degeneration on each
  side, so the tail's noise is common-mode.

Table reading in the bias sizing
  Linear interpolation of the drain current between table points put one
  core device 18% above its current in an operating point of the schematic. The sizing now interpolates
  the logarithm of the current over the table's own gate voltages.

Sense amplifier
---------------

Kickback onto the hold node
  Without cascodes on the input pair, each StrongARM decision kicked the 1 pF
  node by 12 mV at slow_cold and the +1 mV decision of the resolve bench came
  out wrong (resolve bench run by hand on the schematic at slow_cold). The input pair now has NMOS cascodes with their gates on VDD;
  the kick is below 0.07 mV at slow_cold and 0.8 mV peak at fast_hot, gone
  before the next decision (the same bench, schematic).

Input-stage outputs beyond the rails
  At fast_hot the StrongARM pulled the input stage's outputs 0.8 V down and
  up to 3.0 V (resolve bench run by hand on the schematic). A 78 fF MIM capacitor on each output absorbs it. 200 fF was
  too slow to settle in the 20 ns precharge.

Latch history
  With the NAND latch wired straight to the StrongARM outputs, the stored
  state loaded the two outputs unequally and the last decision biased the
  next. Two inverters now sit between each output and the latch.

Cross-coupled pair offset
  The first cross-coupled NMOS pair (1 um by 0.3 um) gave the StrongARM alone
  7.5 mV offset sigma in a mismatch run of the StrongARM alone (schematic). It is now 3.92 um by 0.6 um.

Drawing
-------

The sense amplifier and the sampler are drawn by one Magic script each, with
the kit's device generators, and their benches run on the netlists that
signoff extracts from them (capacitance only).

Sampler via enclosure
  The first sampler layout had via1 on the generators' 0.23 um metal-1 pads and
  guard-ring stripes, which leaves 0.055 um of enclosure on the narrow sides.
  KLayout reported via.5a 8 times and Magic 128 times. Every via1 now sits in a
  0.32 um metal-1 square.

Coupling from X to H
  The first sampler layout put 4.76 fF between X and H. The VCMH bus now runs
  between the X and H buses and the H wire keeps 2.5 um from the Cs plates,
  which leaves 3.85 fF, most of it Ch's own plate facing the Cs plates.

Wiring on the sampler's plates
  The extracted sampler carries 177 fF from X to IN and 55 fF from H to VSS
  beyond the kit's MIM model, mostly metal 4 over metal 3 under the top
  plates. Magic counts it beside the MIM model, so it is probably counted
  twice. It raises Cs and Ch alike, and the extracted ratio Cs/(Cs+Ch+Cp) is
  0.789 against 0.7905 in the sizing.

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
  vcmh_level=0.7,0.8``, extracted).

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
35fc99c, the sense amplifier rerun on cb21d7e). The drawn blocks are
extracted and the others are schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step codes (zero)
     - Gain error
     - Pedestal
     - Ramp start
     - Offset, resolve
   * - ss, 1.62 V, 85 C, RC high
     - 72 (33)
     - 0.54%
     - -0.13 mV
     - 0.32 code
     - +0.01 mV, 1.96 ns
   * - ss, 1.98 V, -40 C, RC high
     - 72 (29)
     - 0.32%
     - -0.63 mV
     - 0.33 code
     - -0.04 mV, 1.10 ns
   * - ff, 1.62 V, 85 C, RC low
     - 59 (34)
     - 0.64%
     - +0.32 mV
     - 0.35 code
     - -0.20 mV, 1.78 ns
   * - ff, 1.98 V, -40 C, RC low
     - 58 (29)
     - 0.33%
     - -0.59 mV
     - 0.40 code
     - -0.13 mV, 0.81 ns
   * - ss, 1.62 V, -40 C, RC low
     - 55 (30)
     - 0.49%
     - -0.48 mV
     - 0.17 code
     - -0.20 mV, 2.41 ns
   * - ff, 1.98 V, 85 C, RC high
     - 73 (30)
     - 0.32%
     - -0.08 mV
     - 0.41 code
     - +0.05 mV, 0.92 ns
   * - sf, 1.62 V, -40 C, RC high
     - 69 (30)
     - 0.34%
     - -0.48 mV
     - 0.41 code
     - -0.01 mV, 1.83 ns
   * - fs, 1.62 V, -40 C, RC high
     - 68 (30)
     - 0.36%
     - +0.05 mV
     - 0.07 code
     - -0.01 mV, 1.68 ns

The channel converts at every crossed corner, and every row that binds at
every corner holds there: step codes 55 to 73 (32 to 128), gain errors 0.32
to 0.64%, also with VCMI 1% low (at most 2%), input noise 15.2
to 21.3 nV/rtHz (at most 35), bias start-up at least 1.80 uA and at most
2.65 us. Two blocks missed a row there:

- The sampler's pedestal (described above under Drawing) was mended and is
  kept as the row ``pedestal_crossed``.
- The ramp starts 0.32 to 0.41 code low at six of the eight corners, against
  the 0.25 code that the plan budgets at slow_cold only, where it reads 0.17.
  The ramp bench reads 0.37 at tt and 0.40 at fast_hot as well. The error is
  the same in every period of a die, so the zero trim removes it, and the
  zero code's budget carries it. It is listed and not mended. The skew
  corners point at the PMOS side (0.41 at sf, 0.07 at fs), but the cause is
  not yet found.

The first run of the sense amplifier at these corners used an offset search
with the time step allowed to grow to 200 ps, tried for CI time. At ss,
1.98 V, -40 C the search settled on +1.02 mV, and the resolve test around it
read no decision (1000 ns). The search is back at 50 ps, and the rerun reads
-0.20 to +0.05 mV and 0.81 to 2.41 ns.

CI time
-------

CI took 36.5 to 40.5 minutes against its 30-minute target on 8 cores (CI runs
of a9e606e and af6eeb9, and the landing of a1ac9c0). The channel's sign-off
sets it. Its runs start in the order of the locked rows, so the four gain
runs start after the step runs, the 20 zero samples and the 50 resolve
samples, and run on at the end. In the CI run of a9e606e (219 CPU-min) a
zero sample cost 5.8 CPU-min, a gain run 10.8 and a step run 9, against 1.8
to 3.2, 3.5 and 4 in the first cut. On a zero bench cut to 21 us (analysis
time, runs by hand) the schematic changes of the drawing (ramp mirror units
as separate instances, the split input pairs and the load strips) made tt
42% slower (182 s against 128 s), the extracted blocks added about 10% at tt
(a full-length run against the cut one, scaled), and both together made
slow_cold 65% slower.

- ngspice cuts trtol from its default of 7 to 1 when a deck holds XSPICE
  bridges (every channel bench does). At trtol 3 (``set xtrtol=3`` in the
  channel configuration) the step and gain benches at tt, slow_cold and
  fast_hot read the same codes, held levels within 0.02 mV, power within
  0.1 uW and gain errors within 0.006% of trtol 1, in 16 to 24% less
  analysis time (the six runs side by side with each setting, 12 runs on 8
  cores). At trtol 7 the zero code at slow_cold moved from 30 to 28 (zero
  bench on a1ac9c0 through ``signoff sim``), and a run by hand at trtol 1
  with a 1 ns maximum step also read 30.
- The offset search at 200 ps steps halved the resolve bench's time, and
  failed at one crossed corner (above), so it was dropped.
- The tables, the sizing and the project tests now run beside the sign-off,
  which needs none of them.
- The reset change and the narrower hold gate did not change the zero
  bench's time (530 s before and 517 s after, side by side under the CI
  run's load, at tt).
- KLU stays. The gear method was slower, and a shared cascode node in the
  ramp mirror saved nothing.
- A zero run at slow_cold, by hand and alone on the machine, took 246 s for
  53,444 time points and 3.6 Newton iterations a point, 71% of it in device
  evaluation. Its two conversions (after release and the valid one) hold 70%
  of the points at about 70 a clock, where every decision of the StrongARM
  and every edge of the comparator clock needs fine steps. The quiet parts
  still took 25 points a clock, because the bench clock's 1 ns edges made
  four breakpoints a clock and ngspice cuts its step to a tenth of the gap
  after each.
- The bench clock is now a triangle that crosses VDD/2 on breakpoints 10 ns
  apart, so the step after each is cut to 1 ns. It reaches only the control,
  through the bridge that switches at VDD/2. The same zero run took 214 s for
  48,218 points and read the same code (27) and held level (within 2 uV), and
  the step bench at tt read 64 codes and 107.75 uW as before.
- A clock made in the digital domain (d_osc, or d_source from a file) cut
  the reset phase to a third of its points, but the Icarus shim then reported
  time reversals (eleven in two runs), because ngspice rejected analog steps
  after the control had taken a clock event. It was dropped.
- The trim procedure is judged on the model bench's channel run instead of a
  bench of its own (Model and trim, above), which saves three channel runs.
- The CI run of ca1500b, with the model and the flow added, took 50.2
  minutes and 338 CPU-min. A zero sample took 387 to 580 s of analysis time
  against 214 s alone, so eight runs side by side ran at about 3.6 times the
  rate of one. The channel's runs held about 340 of the CPU minutes (20 zero
  samples 158, four gain runs 53, three model runs 49, three step runs 40,
  50 resolve samples about 35 to 40), so even packed perfectly onto 8 cores they
  need about 42 minutes. The model runs start after the gain runs in the
  locked order of the rows and took the last 16 minutes. Meeting 30 minutes
  on this machine would need about 30% less work in the locked rows'
  runs, and nothing tried so far gives that without changing what the
  benches measure.

Model and trim
--------------

Hold node follows the ramp, in the model
  The first model took the preamplifier gain, the sampler's ratio, the
  pedestal, the ramp reset's coupling, the ramp step and the sense
  amplifier's offset from block runs, and read 2 codes off the channel at tt
  and at slow_cold (model bench, extracted sense amplifier and sampler). The
  missing term was the hold node's rise with the ramp during the conversion
  (Hold node follows the ramp, above). The model now takes it from a short
  .ac deck as a table of the share of the ramp that H follows, by the level
  of H and the distance of the ramp below it. A table taken at one level of
  H still put slow_cold 2 codes high. With the whole table the model reads
  64, 68 and 58 codes against the channel's 64, 68 and 59 at tt, slow_cold
  and fast_hot (model bench, runs by hand of the uncommitted model).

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
  The model bench's channel run converts the zero test, the gain test and a
  4.0 mV detector step in one transient (``benches/trim.sp``). The trim
  procedure is applied to those codes in the same run, and the row
  trimmed_step holds the result within 2 codes of 64. A trim bench of its
  own gave the same codes (64.0, 64.0 and 65.1 after trim at tt, slow_cold
  and fast_hot) but would have added three channel runs at the end of the
  sign-off's queue.

Supply rejection
  The sampler takes OUTP alone. The preamplifier's loads tie to VDD, so OUTP
  follows a supply ripple at 40 kHz by 0.90 to 0.91, and the rejection
  referred to the detector is only 28.4 to 29.0 dB (67.6 dB between the
  outputs; psrr bench, schematic). A 1 mV ripple locked to the chop reads as
  up to about 1.2 codes. The same single-ended path carries the bias
  reference's noise: at tt OUTP alone has 1.41 uV/rtHz at 40 kHz, of which
  the difference between the outputs is 0.46, and 0.60 remains with a
  noiseless VBN (model bench's preamplifier sweep). The sampled noise is
  therefore 0.66 code rms (model), not the half code of the plan. A filter on
  VBN, or a sampler on both outputs, would reduce both.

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

Known limits of the first cut
-----------------------------

- The bias draws 7.5 uA against the 5 uA of the power budget. A low-density
  core with an output branch into the unit held the preamplifier gain flattest
  over the corners (noise bench, schematic). Channel power is still 107.7 uW
  at tt (CI run of af7275f, step bench, extracted sense amplifier and
  sampler).
- The drawn sense amplifier takes 17.1 uA at 25 MHz and tt from a 2.5 uA unit,
  against about 12 uA in the budget (block resolve bench in the CI run of
  a9e606e, extracted).
- In the CI run of a9e606e ngspice noted that the zero bench's operating point
  converged only through its transient fallback in some mismatch samples. The
  bench holds reset for 10 us after it, and every sample gave a zero code.
- In 10 mismatch samples at tt the preamplifier's single-ended gain ranged from
  23.2 to 26.1, sigma 3.7% (noise bench run by hand, schematic). It comes
  mostly from the single reference unit of the bias and the core's threshold
  mismatch, and the gain trim removes it. No row holds it.
- The sampler bench's transfer ratio reads a little low for the channel: at
  slow_cold the channel's held step over its OUTP step is 0.7772 against the
  bench's 0.7720. The bench never closes its clamp, and closing it at count
  312 pulls H down by 0.33% of X's swing through the open hold gate, which
  partly offsets the difference (model bench's runs by hand). The model takes
  the bench's ratio.
- The step bench's lsb_mv comes from the first valid conversion after reset
  and reads 0.4 to 0.5% above later conversions and the ramp bench (1.2582
  against 1.2529 mV at tt). The model takes the ramp bench's figure.
- The ramp starts 0.37 code off at tt and 0.40 at fast_hot, against 0.17 at
  slow_cold where the plan sets 0.25 (ramp bench, schematic), and 0.07 to
  0.41 code off at the crossed corners (above). The cause is not found.
- CI still takes longer than its 30-minute target: 50.2 min on ca1500b
  (338 CPU-min), with every row met and all three configurations SIGNOFF
  PASS. The causes and what was tried are under CI time above.
