nahfeld-readout column read channel
===================================

The channel digitises the DC response of an antenna-coupled cold-FET terahertz
detector into one 8-bit code per 25 us period. The detector's source is
chopped at 40 kHz by the channel's own modulation clock. A two-stage
resistively loaded preamplifier (34 dB) raises the detector step, a correlated
double sampler locked to the chop stores the source-off level and holds the
difference, and a single-slope ramp with a StrongARM sense amplifier converts
the held sample during the next half period. One 25 MHz clock runs
everything, so every phase is locked to the chop.

The channel is made for SKY130 at 1.62 to 1.98 V and -40 to 85 C. It is one
column of a line camera that will share the ramp and the counter over 32
columns. The sense amplifier and the sampler are drawn, DRC and LVS clean; the
other blocks are schematics.

Block diagram
-------------

::

             VCMI   TEST_IN                              VCMH                  VCMH  IBIAS
               |      |                                   |                      |     |
   detector  +-v------v--+   IN/INN  +---------+  OUTP  +-v-------+   H    +-----v-----v-+
   10 kOhm ->| input_mux |---------->| preamp  |------->| sampler |------->|             |
             | 1:100 div |           | 2 pairs | OUTN   | Cs  Ch  |        | sense_amp   |--> COMP
             +-----------+           | 34 dB   |---+    +---------+  RAMP  | input stage |
                   ^                 +----^----+   +--> dummy sampler +--->| StrongARM   |
                   |                      | VBN                       |    | SR latch    |
                   |                 +----+----+                 +----+--+ +------^------+
                   |                 |  bias   |---------------->| ramp  |        |
                   |                 | const-gm|   VBN           | C_R   |        |
                   |                 +---------+                 +---^---+        |
                   |  zero, sel           clamp, hold                | rst dn run | clk
             +-----+------------------------+------------------------+------------+--+
             |                          drivers (complementary)                      |
             +------------------------------------^---------------------------------+
                                                  |  phases, 25 MHz
                                        +---------+---------+
                          comp -------->| control           |--> code[7:0], valid, code_mode
                                        | 625 clocks/period |--> mod (40 kHz source chop)
                                        +-------------------+

A 4.0 mV detector step gives about 100 mV at the sampled output OUTP, the
sampler passes Cs/(Cs+Ch+Cp), about 0.77, to the hold node H, and the ramp
rises about 1.25 mV a clock at tt, so the step reads 64 codes above the zero
code. The ramp starts 32 codes below the hold common level VCMH, so the zero
code is 32 and negative inputs convert. A code is the number of ramp steps
before the first decision that the ramp is above the sample. It saturates at
0 and 255 and never wraps.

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
     - hold common level and ramp reset level, 0.75 V, 0.7 to 0.8 V supported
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
     - sense amplifier decision, high when the ramp is above the sample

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
       normal. Static tester pin, latched at the start of each pair.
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
     - mod rises. X and H float together (clamp open, hold closed).
   * - 4 to 99
     - RAMP_RST puts the ramp capacitor at VCMH
   * - 100 to 131
     - RAMP_DN discharges it for 32 clocks, to 32 codes below zero
   * - 309
     - hold opens, which samples the on level
   * - 312
     - mod falls, the clamp closes, test_mode is latched for the next pair
   * - 313 to 569
     - RAMP_RUN, 256 decisions, counter 0 to 255
   * - 570
     - code register loads, valid pulses
   * - 572
     - hold closes, which resets Ch to VCMH through X
   * - 621
     - clamp opens, which samples the off level

::

   count     0          100                    309                          570    
   mod       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾___________________________________
   clamp     ___________________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|
   hold      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________________|‾‾‾‾‾
   ramp_rst  |‾‾‾‾‾‾‾‾‾‾|__________________________________________________________
   ramp_dn   ___________|‾‾|_______________________________________________________
   ramp_run  ___________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|______
   valid     _______________________________________________________________|______

Reset holds mod low with the clamp, the hold gate and the ramp reset closed,
and releases into count 312, so the first off sample comes 12.4 us after
release and the first valid code 35.3 us after it. The conversion right after
release is never flagged valid. The off and on samples of one code always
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
The sense amplifier and the sampler are simulated from their extracted
layouts (capacitance only) in every transistor bench; the other blocks are
schematics with estimated wire loads. Noise rows are .noise estimates on the
schematic.

.. include:: characteristics.rst

Longer runs, recorded under ``runs/`` with the commit each ran on:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - Zero code before trim, slow_cold, 60 mismatch samples
     - 16 to 48
     - 26 to 34, mean 29.7, sigma 1.94
     - ``make zero-mismatch`` on af7275f (extracted sense amplifier and sampler)
   * - Gain test against detector gain, tt, 20 mismatch samples
     - at most 2%
     - 0.16 to 0.65%, sigma 0.14%
     - ``make gain-mismatch`` on e7341a7 (extracted sense amplifier and sampler)
   * - 4.0 mV step at eight crossed corners
     - 32 to 128 codes
     - 55 to 73
     - ``make crossed-corners`` on 35fc99c (extracted sense amplifier and sampler)

Transfer
--------

.. image:: codes_vs_step.png

Codes against the detector step at the three corners, from the model with
each corner's block figures (lines), and the transistor channel's zero-test
and 4.0 mV codes (points), from ``make datasheet-plots`` on b14bd7e. The
model reads 64, 68 and 58 codes for 4.0 mV at tt, slow_cold and fast_hot
against the transistors' 64, 68 and 59, and the trim brings the 4.0 mV step
to 64.0, 64.0 and 65.1 codes.

Noise
-----

.. image:: input_noise.png

Input-referred noise density of the preamplifier and input network at the
three corners, detector noise excluded (noise bench in ``make
datasheet-plots`` on b14bd7e, schematic .noise). The specification binds it
at 40 kHz.

.. image:: noise_histogram.png

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of the sampled channel is an estimate from .noise:
the model draws the sampled noise of the preamplifier, the kT/C of Cs and Ch,
the ramp and the sense amplifier for every period of a long record and
converts it (``make noise-histogram``, ``runs/noise_histogram.txt``). The
StrongARM's own noise at the decision is not included.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Value
     - Source
   * - input-referred density at 40 kHz
     - 18.4 nV/rtHz
     - noise bench, schematic .noise
   * - NEP at 40 kHz for Rv = 1 kV/W
     - 18.4 pW/rtHz
     - Vn/Rv from the density above
   * - sampled noise at the hold node
     - 833 uV rms (0.66 code)
     - model, estimate from .noise
   * - the same, referred to the detector
     - 43.2 uV rms, or 43.2 nW rms for the code of one period
     - model, estimate from .noise
   * - code rms over 100,000 periods, dark and 4.0 mV
     - 0.76 and 0.74 code
     - model, with the quantisation of the code

The preamplifier's output OUTP carries the bias reference's noise as common
mode, and the sampler takes OUTP alone. At tt OUTP has 1.41 uV/rtHz at 40 kHz,
of which the difference between the outputs accounts for 0.46 uV/rtHz, so
the sampled noise is larger than the input-referred density suggests (Known
limitations).

Supply rejection
----------------

Rejection of a supply ripple at 40 kHz, referred to the detector, from the
preamplifier and the input network (psrr bench, schematic .ac):

.. list-table::
   :header-rows: 1

   * - Corner
     - OUTP alone (reaches the code)
     - Between OUTP and OUTN
     - OUTP per volt of supply
   * - tt
     - 28.8 dB
     - 67.6 dB
     - 0.907
   * - slow_cold
     - 28.4 dB
     - 67.6 dB
     - 0.903
   * - fast_hot
     - 29.0 dB
     - 67.6 dB
     - 0.908

These come from ``make psrr`` on b14bd7e (``runs/psrr.txt``).

The sampler takes OUTP alone, so a supply ripple reaches the hold node almost
as it reaches OUTP's common mode, and the single-ended figure is the one that
reaches the code. A 1 mV ripple at 40 kHz locked to the chop reads as up to
about 1.2 codes in its worst phase. The sampler, ramp and sense amplifier are
not in this figure.

Power and area
--------------

Channel power at tt, 1.8 V, 27 C, bench bias excluded, is given in the
characteristics above (step bench). The control runs on the digital supply,
and its power is not included.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - sense amplifier (drawn)
     - 32.0 um by 84.9 um
     - 2717 um2
   * - sampler (drawn)
     - 132.4 um by 119.5 um
     - 15809 um2

.. image:: sense_amp_layout.png
.. image:: sampler_layout.png

Control
-------

The control goes through the stock OpenROAD flow on sky130hd by one script
(``flow/run.sh``) at 25 MHz, with the slow and fast corners and a 5% derate.

The routed control has 9.39 ns of worst setup slack and 0.15 ns of worst
hold slack over both corners, and no routing, antenna, slew, capacitance or
fanout violation (flow bench, in the characteristics above). The worst setup
path runs from rst_n into the comparator clock gate's latch, and the worst
hold path from clk through the gate to comp_clk at the fast corner.

Known limitations
-----------------

- The sampler takes one preamplifier output, so supply noise between the two
  samples reaches the hold node (Supply rejection above), and so does the
  bias reference's noise, which sets most of the sampled noise (0.66 code rms
  at tt, model). A filter on the bias line or a sampler on both outputs would
  reduce both.
- VCMI and VCMH come from the array's references. In the 32-column array the
  VCMI source must stay under 15 Ohm at 40 kHz.
- Every held sample sits 4.5 to 6.3 mV below VCMH, because the ramp reset
  couples through the sense amplifier's input pair onto X and H while they
  float together. The term is the same for every code at one corner, and the
  zero trim removes it.
- The hold node follows the ramp during the conversion through the sense
  amplifier's input pair, so a large sample reads a few percent more codes
  than its held step. The gain trim removes it.
- The ramp starts up to 0.41 code off VCMH minus 32 codes at some corners,
  against 0.17 at slow_cold, where the ramp budget is set. The cause is not
  found.
- The array needs a low-impedance ramp buffer, because a shared ramp would
  carry every column's comparator load and crosstalk.
- Only the sense amplifier and the sampler are drawn.
