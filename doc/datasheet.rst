nahfeld-readout column read channel
===================================

The channel digitises the DC response of an antenna-coupled cold-FET terahertz
detector into one 8-bit code per 25 us period. The detector's source is
chopped at 40 kHz by the channel's own modulation clock. A two-stage
resistively loaded preamplifier (34 dB) raises the detector step, a
differential correlated double sampler locked to the chop stores the
source-off level of both outputs and holds the difference, and a single-slope
ramp with a StrongARM sense amplifier converts the held difference during the
next half period. One 25 MHz clock runs
everything, so every phase is locked to the chop.

The channel is made for SKY130 at 1.62 to 1.98 V and -40 to 85 C. It is one
column of a line camera that will share the ramp and the counter over 32
columns. The sense amplifier, the sampler, the preamplifier, the ramp with its
twin and the input network are drawn, DRC and LVS clean; the bias and the
drivers are schematics.

Block diagram
-------------

::

             VCMI   TEST_IN                             VCMH                    IBIAS
               |      |                                  |                        |
   detector  +-v------v--+  IN/INN  +---------+  OUTP  +--v------+   HP   +-----------+
   10 kOhm ->| input_mux |--------->| preamp  |------->| sampler |------->| sense_amp |--> COMP
             | 1:100 div |          | 2 pairs |  OUTN  | Cs Ch   |   HN   | input     |
             +-----------+          | 34 dB   |------->| 2 sides |------->| stage,    |
                   ^                +----^----+        +--^---^--+        | StrongARM,|
                   |                     | VBN       CHP  |   | CHN       | SR latch  |
                   |                +----+----+    +------+---+------+    +-----^-----+
                   |                |  bias   |    | ramp: C_R, twin |          |
                   |                | const-gm|    | C_T, source,    |<- VCMH   |
                   |                +---------+    | sink, resets    |          |
                   |                                +--------^--------+          |
                   |  zero, sel          clamp, hold         | rst dn run        | clk
             +-----+-----------------------+-----------------+------------------+--+
             |                          drivers (complementary)                     |
             +------------------------------------^---------------------------------+
                                                  |  phases, 25 MHz
                                        +---------+---------+
                          comp -------->| control           |--> code[7:0], valid, code_mode
                                        | 625 clocks/period |--> mod (40 kHz source chop)
                                        +-------------------+

A 4.0 mV detector step gives about 200 mV between the preamplifier outputs
OUTP and OUTN (differential gain 50). Each side of the sampler passes
Cs/(Cs+Ch+Cp), about 0.37 with the drawn sampler, to its hold node, so the
held difference HP - HN moves about 75 mV. After the on sample the ramp is
discharged for 32 clocks and then rises about 1.28 mV a clock at tt. It
reaches HN through the bottom plate of HN's hold capacitor, HP's hold
capacitor sits on a twin of the ramp capacitor that never ramps, and the
sense amplifier compares HN with HP. HN takes about 0.94 of each ramp step
and HP follows HN by up to 4%, so a code is about 1.18 mV of HN - HP and the
step reads 64 to 65 codes above the zero code. HN starts 32 ramp steps below
its held level, so the zero code is 33 and negative inputs convert. A code is
the number of decisions before the first one that finds HN above HP. It
saturates at 0 and 255 and never wraps.

Full scale is 13.9 mV at the detector, where each preamplifier output swings
about 350 mV. The second stage's PMOS bleed keeps its loads' drop at 0.65 V
at tt, so the pair stays in saturation over the whole swing, and a 12.0 mV
step falls short of the small-signal gain by 0.87 to 1.54% over the corners
and temperatures (row preamp_compression, limit 2%). The model takes the
shortfall at 4.0 and 12.0 mV from the noise bench, so its codes follow the
transistors near full scale within 2 to 3 codes (``make full-scale``).

Pins
----

Analog channel (``channel``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IN
     - in
     - detector output (detector 10 kOhm Thevenin between IN and VCMI)
   * - VCMI
     - in
     - input common mode and detector return, 0.9 V. Each channel draws about
       4 uA from it in the on half of the gain test only. In the 32-column
       array the VCMI source must stay under 15 Ohm at 40 kHz, or the shared
       gain-test current makes the test step read low (100 Ohm gives 3.2% low).
   * - VCMH
     - in
     - hold common level and reset level of the ramp and its twin, 0.75 V,
       0.7 to 0.8 V supported. It supplies the reset charge of the ramp and the
       twin, 0.056 uA on average at tt (step bench in the CI run of bfdf4c5,
       transistors).
   * - IBIAS
     - in
     - bias current for the ramp source, 1 uA sunk
   * - TEST_IN
     - in
     - tester pin of the gain test. The tester drives it 400 mV below the
       VCMI that it measures at the pin, which gives a 4.0 mV step through the
       1:100 divider.
   * - CLAMP, HOLD, RAMP_RST, RAMP_DN, RAMP_RUN, COMP_CLK, TEST_ZERO, TEST_SEL
     - in
     - phases from the control
   * - COMP
     - out
     - sense amplifier decision, high when HN, lifted by the ramp, is above HP

Control (``control``, SystemVerilog):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - 25 MHz
   * - rst_n
     - in
     - asynchronous reset, active low. Hold it low for 10 us after power-up
       while the bias settles.
   * - test_mode[1:0]
     - in
     - 00 normal, 01 inputs shorted (zero test), 10 divider (gain test), 11
       normal. Static tester pin, taken at the start of each pair (count 312,
       and the first clock edge after release).
   * - comp
     - in
     - sense amplifier decision
   * - mod
     - out
     - 40 kHz modulation clock for the source and the gain test
   * - clamp, hold, ramp_rst, ramp_dn, ramp_run, comp_clk, test_zero, test_sel
     - out
     - phases to the channel
   * - code[7:0], valid
     - out
     - result and its one-clock strobe
   * - code_mode[1:0]
     - out
     - the test mode in which the pair of this code was sampled, loaded with
       the code

Timing
------

A period is 625 clocks. Count 0 is the rising edge of mod (source on).

.. list-table::
   :header-rows: 1

   * - Count
     - Event
   * - 0
     - mod rises. X and H float together on both sides (clamp open, hold
       closed), and the ramp and its twin are held at VCMH.
   * - 289
     - hold opens, which samples the on level on HP and HN
   * - 290
     - RAMP_RST falls, so the ramp and the twin float one clock after the hold
       nodes are isolated
   * - 291 to 322
     - RAMP_DN discharges the ramp for 32 clocks, taking HN 32 codes down
   * - 312
     - mod falls, the clamp closes, test_mode is taken for the next pair
   * - 323 to 578
     - RAMP_RUN and 256 decisions of the comparator clock; decisions 0 to 254
       are counted
   * - 579
     - code register loads, valid pulses for one clock
   * - 580
     - hold closes, which resets HP and HN to VCMH through the clamped X;
       RAMP_RST rises and returns the ramp and the twin to VCMH
   * - 621
     - clamp opens, which samples the off level

::

      count     0         289  290  291    312  323               578  579  580      621
      mod       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|______________________________________________
      clamp     ___________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____
      hold      ‾‾‾‾‾‾‾‾‾‾|_________________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾
      ramp_rst  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾
      ramp_dn   ____________________|‾‾‾‾‾‾‾‾‾‾‾|_________________________________________
      ramp_run  ________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________
      comp_clk  ________________________________|‾|_|‾|_|‾|_|‾|_|‾|_|‾|___________________
      valid     _______________________________________________________|‾‾‾‾|_____________

Reset holds mod low with the clamp and hold gates and both ramp resets
closed, and releases into count 580. The first off sample comes 1.64 us after
release and the first valid code 25.0 us after it, and every code after
release is valid and sees the same history as any later one. The first pair
takes test_mode at the first clock edge after release, so a mode held through
reset applies to the first code. The off and on samples of one code always
share one mode, so a change of test_mode never spoils a code.

Trim
----

Each channel is trimmed once at test. The tester reads one code in the zero
test and one in the gain test, the trim procedure (``trim/``) turns them into
two words, and the tester stores them.

.. list-table::
   :header-rows: 1

   * - Word
     - Width
     - Format
     - Range
     - Value
     - Rounding
     - Range ends
   * - offset
     - 6 bits
     - two's complement
     - -32 to +31
     - zero code - 32
     - none
     - A zero code of 64 or more is reported. A zero code of 0 is saturated
       and refused, so -32 is never produced.
   * - gain
     - 11 bits
     - unsigned, gain = word / 512
     - 1 to 2047
     - 64 x 512 / (gain code - zero code)
     - nearest, halves up
     - A gain-test step of 16 codes or less (word above 2047) is reported, as
       is a gain code that is not above the zero code.

The trimmed reading of a code is (code - 32 - offset word) x gain word / 512.
It is not rounded, so it is a multiple of 1/512 code, and the gain-test step
reads 64. A part that meets the specification (zero code 16 to 48, 4.0 mV
step 32 to 128 codes) gives offset words of -16 to +16 and gain words of 256
to 1024, and the rounding of the gain word moves a 64-code reading by at most
0.11 code. A saturated code (0 or 255) has no trimmed reading. A code or word
outside its range is reported with its value, never clamped or wrapped, and
the part then fails trim.

The tester:

1. powers the channel, holds rst_n low for at least 10 us and releases it;
2. sets test_mode to 01 and takes the first code whose code_mode is 01 as the
   zero code, discarding codes of any other code_mode;
3. measures VCMI at the pin and drives TEST_IN 400 mV below it;
4. sets test_mode to 10 and takes the first code whose code_mode is 10 as the
   gain code;
5. runs the trim procedure on the two (code, code_mode) pairs, which refuses a
   code of the wrong mode, a saturated code and a word outside its range;
6. stores both words and sets test_mode back to 00.

Electrical characteristics
--------------------------

Every row below is a row of the specification or of the project, judged by
the sign-off at the three corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V,
-40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low).
The five drawn blocks are simulated from their extracted layouts
(capacitance only) in every bench that holds them, the preamplifier and the
input network with each transistor's fingers joined into one device; the
bias and the drivers are schematics with estimated wire loads. Noise rows are .noise estimates,
and the channel power row is the current from VDD alone, bench bias
excluded.

.. include:: characteristics.rst

Longer runs, recorded under ``runs/`` with the commit each ran on:

- ``runs/full_scale.txt``, ``make full-scale`` on 51f0b0f: an 11.76 mV
  detector step, about code 220, at the three corners. The transistors read
  187, 206 and 170 codes above the zero code at tt, slow_cold and fast_hot,
  and the model 2, 2 and 3 codes fewer (design notes, Model near full
  scale).
- ``runs/noise_histogram.txt``, ``make noise-histogram`` on bfdf4c5: the
  sampled noise (Noise, below; model).
- Recorded on 3216638, before the preamplifier's second stage changed and
  before the preamplifier, the ramp and the input network were drawn, and
  not rerun on this design: ``runs/zero_mismatch.txt`` (the zero code at
  slow_cold over 60 fixed-seed mismatch samples, 29 to 36 codes, mean
  32.68, sigma 1.71), ``runs/gain_mismatch.txt`` (the gain test at tt over
  20 samples, 0.14 to 0.64%, sigma 0.14%, with the 2.85 um divider units
  that the input network no longer uses) and ``runs/crossed_corners.txt``
  (each block's shortest bench at eight corners that cross process,
  supply, temperature and the passives: the 4.0 mV step 57 to 73 codes,
  the gain test 0.31 to 0.48%, the ramp start up to 0.26 code at ff,
  1.62 V, 85 C, where no row binds it). The CI rows above hold the zero
  code over 20 samples and the gain test at the three corners on this
  design.

Transfer
--------

.. image:: codes_vs_step.png

Codes against the detector step at the three corners, from the model with
each corner's block figures (lines), and the transistor channel's zero-test
and 4.0 mV codes (points), from ``make datasheet-plots`` on bfdf4c5.

Noise
-----

.. image:: input_noise.png

Input-referred noise density of the preamplifier and input network on the
difference that the sampler takes, with both sides of the sampler as load and
X floating, at the three corners, detector noise excluded (noise bench in
``make datasheet-plots`` on bfdf4c5, .noise on the extracted preamplifier,
input network and sampler). The specification binds it at 40 kHz. The noise row
takes the worse of the two static phases of the sampler (clamp closed, and X
and H floating together), which agree to within 0.01 nV/rtHz.

.. image:: noise_histogram.png

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of the sampled channel is an estimate from .noise:
the model draws the sampled noise of the preamplifier's differential output,
the kT/C of both sides' clamp and hold gates, the reset kT/C of the ramp and
its twin, the ramp's current noise and the sense amplifier's input stage for
every period of a long record and converts it (``make noise-histogram``,
``runs/noise_histogram.txt``). The StrongARM's own noise at the decision is
not included.

At tt the sampled noise on the held difference HP - HN is 346 uV rms
(preamplifier 307, clamp kT/C 40, hold kT/C 32, ramp 50, sense amplifier's
input stage 143), which is 0.30 code, or 18.5 uV rms at the detector for the
code of one period. With the code's quantisation, the dark and the 4.0 mV
codes spread 0.42 and 0.45 code rms over 100,000 periods each. At the
detector's 1 kV/W the NEP is 18.3 pW/rtHz at 40 kHz and 18.5 nW rms for the
code of one period (``make noise-histogram`` on bfdf4c5,
``runs/noise_histogram.txt``; model, with the block figures of the model
bench run of ``make datasheet-plots`` on bfdf4c5, on the extracted blocks).

Supply and reference rejection
------------------------------

Rejection of a supply ripple at 40 kHz, referred to the detector, on the held
difference HP - HN with X and H floating behind the closed hold gates (psrr
bench, .ac): 63.53 to 63.55 dB at the three corners, against the 60 dB of the row
psrr_db (CI run of bfdf4c5; extracted preamplifier, input network and sampler). A
supply ripple reaches both outputs alike, and only the preamplifier's and
the two sides' asymmetry turn it into a difference. On the schematics the
same bench reads 67.6 dB; the drawn preamplifier and input network take it
to 63.5 dB, and the cause is not found (design notes, Supply rejection of
the drawn blocks). The ramp and the sense amplifier are not in this figure.

A 40 kHz ripple of 10 mV amplitude on VCMH locked to the chop, through the off
sample, the on sample and the conversion of a dark pair, moves the converted
difference HN - HP by 0.009 code at tt, and the code not at all (ripple
bench in the CI run of bfdf4c5, transistors). During the acquisition VCMH reaches
both sides alike, and after the on sample both hold capacitors float on equal
capacitors.

Power and area
--------------

.. list-table::
   :header-rows: 1

   * - Supply or reference
     - Figure at tt
     - Source
   * - VDD, analog channel (row channel_power)
     - 134.33 uW
     - step bench, average over the 4.0 mV step's period, CI run of bfdf4c5
       (transistors, extracted blocks, bias and drivers schematic)
   * - VCMH
     - 0.056 uA drawn
     - the same run
   * - VCMI
     - 0.000 uA in normal mode (about 1 pA); about 4 uA in the on half of
       the gain test only
     - the same run; gain bench for the gain test
   * - IBIAS
     - 1 uA sunk
     - by design, from the array's reference
   * - control, digital supply
     - 110 uW at the flow's slow corner, 157 uW at its fast corner, with the
       stock flow's default switching activity (64% of it the clock tree)
     - report_power of the routed control in the flow bench, CI run of bfdf4c5;
       not a figure at tt

The row channel_power holds the current from VDD of the analog channel only.
The control draws nothing in the transistor benches (d_cosim) and runs on the
digital supply.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - sense amplifier
     - 32.0 um by 84.9 um
     - 2717 um2
   * - sampler, both sides
     - 179.0 um by 137.3 um
     - 24578 um2
   * - preamplifier
     - 183.0 um by 164.3 um
     - 30067 um2
   * - ramp with its twin
     - 103.35 um by 138.38 um
     - 14302 um2
   * - input network
     - 340.67 um by 170.25 um
     - 57999 um2

The bias and the drivers are not drawn yet.

.. image:: sense_amp_layout.png
.. image:: sampler_layout.png
.. image:: preamp_layout.png
.. image:: ramp_layout.png
.. image:: input_mux_layout.png

Control
-------

The control goes through the stock OpenROAD flow on sky130hd by one script
(``flow/run.sh``) at 25 MHz, with the slow and fast corners and a 5% derate.

In the CI run of bfdf4c5 the routed control had a worst setup slack of
9.21 ns, a worst hold slack of 0.10 ns and no routing or DRC violations (flow
bench, rows flow_setup_slack, flow_hold_slack and flow_violations).

Known limitations
-----------------

- VCMI and VCMH come from the array's references. In the 32-column array the
  VCMI source must stay under 15 Ohm at 40 kHz. VCMH must settle X and H by
  the clamp's opening, and in the array the ramp and the twin need a
  low-impedance buffer, because each column's hold capacitor and kickback
  load them.
- HP follows HN through the sense amplifier's common source by up to 4% near
  the crossing, so a code is about 4% smaller than HN's lift alone, and the
  converted difference starts about 31.4 of its own codes below the held one
  rather than 32. Both are the same in every period and the trim removes
  them.
- The zero code of a die depends on the sense amplifier's offset (about
  1.8 mV sigma) and the ramp's source and sink mismatch, and the zero trim
  removes it.
- The bias and the drivers are not drawn yet. Magic's extraction counts
  the metal 4 contact of each MIM top plate again beside the kit's model
  (about 0.3% of a 1 pF unit with the narrow contact that every drawn block
  uses).
