Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no
part in it and were given only the specification and the plan. They worked
concrete cases through it by hand and with the kit's model files, and ran no
simulation. The plan was fixed before the first circuit was written. A second
reading of the plan and the specification brought cases 7 and 8.

The first transistor-level channel was then read as netlists and waveforms
(step bench at tt with an 8.0 mV step, the nodes X, H, the ramp and the
phases), and run with other steps, VCMH and VCMI levels. That review brought
cases 9 to 12. One change it first proposed, moving the ramp reset ahead of
the off sample (case 10), was withdrawn after a further reading.

Runs of each block's shortest bench at corners that cross process, supply,
temperature and the passives (design notes, Crossed corners) brought cases 13
and 14. Both changes were then read independently against the specification
and the plan, by hand and without simulation: the ramp's range after release,
the reset gate's time constant, reset during a conversion and during the
supply ramp, the hold gate's resistance at slow_cold over the VCMH range,
kT/C, and injection mismatch. That reading found no fault in the circuits; it
corrected one comment in the control and asked for the pedestal over the VCMH
range, which the design notes now give.

The drawn channel of revision 1 (drawn sense amplifier and sampler, model,
flow) was then read as netlists, benches, layout scripts, configurations and
records, and its noise bench was run once more with the noise taken at OUTP
alone, the node that revision 1 sampled. That reading brought cases 15 to 21
and led to revision 2 of the channel architecture (differential sampling).
Revision 2 was read against the specification and the plan alone, by hand and
with a small RC calculation, which brought cases 22 to 24 before any circuit
was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - StrongARM kickback. A latch pair sized for 3 mV offset sigma draws
       7 to 8 fC from each input at every decision at slow_cold. The 1 pF hold
       node moves about 7 mV, so the zero code at slow_cold (1.09 mV a code
       with the capacitors high) loses 6 to 7 codes of its 16, and a ramp
       shared by 32 columns would take 23 to 26 mV a decision.
     - major
     - A continuous lvt input stage (gain 3 to 5, 10 uA) with equal loads
       on both inputs sits ahead of the StrongARM. Offset sigma target 2 mV.
     - ``zero_code`` (20 samples, slow_cold); ``sense_amp_resolve`` with
       the amplifier driven from 1 pF and 11 pF sources
   * - 2
     - Bench lengths. With valid low for a whole period after reset and
       after a mode change, the first valid code came at 47.8 us, after the end
       of a 40 us zero bench, and the step and gain benches ran short.
     - major
     - Reset releases into count 312 with clamp and hold closed, so the first
       valid code comes 35.3 us after release. test_mode is latched at count
       312, so both samples of a pair share one mode. The gain bench reads
       held samples and shares one dark pair.
     - step, zero and gain benches run to a figure at every corner; logic
       bench cases for reset release and for a mode change between pairs
   * - 3
     - Ramp reset at slow_cold. The 11.2 pF ramp returns from about 1.0 V to
       VCMH in 8 clocks through a standard-threshold gate whose PMOS is off and
       whose NMOS is 70 mV below threshold. The ramp starts about 200 mV high
       and both codes read 0.
     - major
     - Clamp, hold and ramp-reset gates are lvt transmission gates sized at
       slow_cold. RAMP_RST runs counts 4 to 99 and RAMP_DN 100 to 131.
     - ``step_code`` and ``zero_code`` at slow_cold; ``ramp_start`` (ramp
       bench, start against VCMH minus 32 codes, at most 0.25 code)
   * - 4
     - Divider ratio. A single 1 kOhm R_bot unit has about 1.4% ratio sigma,
       so a die at 1.5 sigma misses the 2% gain row on the divider alone. The
       gain row runs without mismatch and would not show it.
     - major
     - R_bot is a 4 by 4 series-parallel array of the R_top unit, units at
       least 2.85 um wide, interdigitated. Ratio sigma about 0.15%.
     - ``test_gain_match`` at every corner; ``make gain-mismatch`` runs the
       gain bench on 20 fixed-seed mismatch samples and records the result
   * - 5
     - Gain-test current. The divider draws 4 uA in the on half, not 8. In the
       32-column array, 128 uA through a 100 Ohm VCMI source drops 12.8 mV in
       the on half only, and the test step reads 3.2% low.
     - minor
     - The array's VCMI source must stay under 15 Ohm at 40 kHz (datasheet
       pin table).
     - the gain bench feeds VCMI through 100 Ohm
   * - 6
     - VCMH at 0.5 V. The ramp then starts at 0.465 V at slow_cold, below the
       lvt threshold, and the latch needs about 13 ns.
     - minor
     - The channel runs at VCMH 0.75 V and supports 0.7 to 0.8 V. The input
       stage also lifts the StrongARM's common mode.
     - resolve bench at the lowest input level (0.665 V) at slow_cold
   * - 7
     - Gain trim and VCMI. The test step is (TEST_IN - VCMI)/100. If VCMI is
       1% low (0.891 V) and the tester applies the nominal 0.500 V, the step is
       3.91 mV and the stored gain trim is 2.25% low, while the gain row, whose
       bench knows VCMI, still passes.
     - major
     - The tester measures VCMI at its pin and sets TEST_IN 400 mV below the
       measured value. The rule goes into the trim procedure and the datasheet.
     - ``test_gain_vcmi_low`` (gain bench with VCMI at 0.891 V and TEST_IN
       following it); the datasheet's trim procedure (step 3); the row
       ``trimmed_step`` on the model bench, whose TEST_IN follows VCMI
   * - 8
     - Codes after a test_mode change. A change at count 400 leaves the next
       two valid codes in the old mode; a change at count 100 or 571 leaves
       one. Nothing showed the mode of a code, so a tester taking the next
       valid code after a change stores a gain trim near zero.
     - major
     - The control outputs code_mode, the mode in which the pair of each code
       was sampled, loaded with the code at count 570.
     - logic bench (code_mode of every code after changes at several counts);
       the trim procedure takes only codes of the wanted code_mode
       (``tests/test_trim.py``)
   * - 9
     - Ramp reset between the samples. The clamp opens at count 621 with X
       and H at 749.4 mV. At count 4 the ramp reset pulls the ramp from
       1041 mV to 750 mV, and X and H fall 4.6 mV through the sense
       amplifier's input pair. The pre-discharge takes 0.6 mV more, so every
       held sample sits 5.7 mV below VCMH at tt, about 4.5 codes of zero-code
       shift.
     - minor
     - No circuit change. The shift is the same for every code at one corner,
       because the ramp always runs all 256 steps. It stays inside the
       zero-code budget and the zero trim removes it. The design notes give
       its size at each corner, and the model and the datasheet carry it.
     - the zero bench prints ``held_mv`` at each corner
   * - 10
     - Ramp reset moved ahead of the off sample (counts 571 to 618), proposed
       for case 9. The sink mirror's gate decays during RAMP_RUN (0.58 V to
       about 0.39 V at tt) and needs about 0.8 us to recover, but only 17
       clocks are left before RAMP_DN, so the pre-discharge falls 2.3 to 5.0
       codes short. The 1.5 um reset gate gets 4.2 time constants at
       slow_cold with VCMH at 0.8 V. The ramp would then float while H
       acquires the on level, which in a 32-column array gives 10 to 16%
       crosstalk between columns.
     - major
     - Withdrawn. The timing stays as planned. A 32-column array needs a
       low-impedance ramp buffer.
     - the timing of the channel architecture (Timing)
   * - 11
     - Ramp bench from an unreal state. The ramp bench started with only the
       ramp node set and the sink mirror's gate at 0 V, so the reset and the
       pre-discharge were never tried after a real RAMP_RUN.
     - minor
     - The ramp bench runs a whole conversion (RAMP_RUN for 257 clocks)
       before the reset and measures the start of the period after it.
     - ``ramp_start``
   * - 12
     - Mismatch of the ramp mirror. The reference and the source were written
       with m=10 and m=3, and copies made with m share one mismatch draw, so
       mismatch runs did not sample the slope as drawn.
     - minor
     - Every mirror unit and its cascode is a separate instance, as the
       preamplifier tails are.
     - ``make gain-mismatch`` and the ``zero_code`` samples
   * - 13
     - First valid code after reset. The ramp floated during reset, so its
       level at release came from the operating point. The conversion after
       release then ended wherever that level led (652 mV instead of 1041 mV
       at tt in one run), and the ramp reset before the first valid code
       moved the held sample by +1.7 mV instead of -6.4 mV. The first zero
       code at tt read 34 in that run, and 29 in a run whose ramp reached its
       top.
     - minor
     - Reset also closes the ramp reset gate, so the conversion after release
       starts at VCMH and ends 32 steps above the usual top. The input
       device on the H side is off that far above H, so the extra swing
       reaches H only through overlap capacitance, about 0.1 mV.
     - ``zero_code`` and ``step_code`` (both read the first valid code); the
       logic bench's reset values
   * - 14
     - Hold gate injection at high supply. With equal NMOS and PMOS widths the
       hold gate's opening left -0.85 mV on H at ff, 1.98 V, -40 C, and the
       pedestal reached -1.12 mV (ss) and -1.23 mV (ff) at 1.98 V and -40 C,
       outside the sampler's +-1 mV row, while the locked corners read -0.78
       to -0.69 mV.
     - minor
     - The hold NMOS is half the PMOS's width (0.75 um). The pedestal is
       -0.63 to +0.32 mV at the crossed corners and -0.71 to +0.49 mV over
       VCMH 0.7 to 0.8 V.
     - ``pedestal`` and ``pedestal_crossed`` in the sampler configuration;
       ``make crossed-corners``
   * - 15
     - Noise row on a path that the channel does not convert. The noise
       bench referred OUTP - OUTN to the detector, but revision 1 sampled
       OUTP alone, which also carries the bias reference's and the
       second-stage tail's common-mode noise: 36.8 to 58.0 nV/rtHz over the
       corners and temperatures (56.8 at tt) against 15.2 to 21.3 between the
       outputs and the specification's 35 nV/rtHz.
     - blocker
     - Revision 2 samples both outputs, so the channel converts the
       differential noise. The noise row is measured on the difference that
       the sampler takes, with both sides of the sampler as load.
     - ``input_noise`` and ``input_noise_stretch``; revision 1's figures in
       the design notes (Noise of the sampled output)
   * - 16
     - Sense amplifier at the top of its crossing range. The input pair's
       cascodes have their gates on VDD, so at slow_cold the pair's
       drain-source voltage shrinks as the crossing level rises, and the
       resolve bench ran at 0.665 V only. Revision 2 crosses at 0.68 to
       0.94 V.
     - major
     - The resolve benches drive both inputs from 3 pF hold nodes at the
       lowest (VCMH 0.7 V less 20 mV) and highest (VCMH 0.8 V plus 140 mV)
       crossing levels. A replica bias of the cascode gates was kept in
       reserve in case the top level failed.
     - ``sense_amp_resolve`` (the worse level, 50 samples at slow_cold);
       ``systematic_offset`` in the sense amplifier configuration
   * - 17
     - Sampler bench with ideal coincident gate edges. Both halves of each
       transmission gate were driven by sources with simultaneous 1 ns edges,
       while the channel's complement comes one inverter later.
     - minor
     - The sampler bench drives the gates through the drivers from the
       control's counts, with the ramp and its twin under the hold
       capacitors and the sense amplifier on the hold nodes.
     - ``pedestal`` and ``pedestal_crossed`` on HP - HN
   * - 18
     - Noise and supply benches with an ideal load. OUTP carried Cs on an
       ideal 0.75 V source, the clamp-closed state, while at the on sample X
       floats and OUTP sees Cs in series with Ch.
     - minor
     - Both benches load each output with its side of the sampler's own
       netlist, extracted, and the noise bench reports the worse of the two
       static phases.
     - ``input_noise``, ``preamp_gain``, ``psrr_db``
   * - 19
     - Power row. The row is the current from VDD alone. The control draws
       nothing in d_cosim, and VCMH supplies the reset charge.
     - minor
     - The step bench says what the row includes and prints the currents
       drawn from VCMH and VCMI. The datasheet gives the control's power
       from the flow and the reference currents.
     - ``channel_power``; the datasheet's power table
   * - 20
     - Capacitance counted twice. Magic added 177 fF from X to IN and 55 fF
       from H to VSS beside the MIM model.
     - minor
     - A lone 1 pF unit extracted 44 fF between its plates beyond the kit's
       model (4.4%), from the generator's metal 4 over the top plate. The
       sampler's units are drawn with the generator's narrow top contact,
       which leaves 3.3 fF a unit (design notes, MIM plate capacitance).
     - ``make mim-unit``, recorded in the design notes
   * - 21
     - Ramp bench with an ideal 170 fF in place of the sense amplifier.
     - minor
     - The ramp bench carries both sides of the sampler, the twin and the
       sense amplifier.
     - ``ramp_start``
   * - 22
     - Hold nodes not settled at the off sample. With the on sample at 309
       and the hold and ramp reset at 600, the ramp, HN and X settle at
       slow_cold with VCMH at 0.8 V with time constants of 13, 58 and
       189 ns, so 21 clocks leave 0.8 to 2.0 codes of the previous code in
       the next sample.
     - major
     - On sample at 289, conversion from 323 to 578, hold and ramp reset at
       580, clamp opening at 621: 41 clocks for the three nodes to settle.
     - the ramp bench's error of the next held difference after a code-0
       and a code-255 conversion against the first conversion after
       release
   * - 23
     - VCMH after the on sample. With HP's hold capacitor on VCMH and HN's on
       the floating ramp, every VCMH movement after the on sample enters
       HP - HN at 0.95 of its size (0.77 code a mV at tt).
     - major
     - HP's hold capacitor sits on a twin of C_R with its own copy of the
       reset gate, so both hold nodes float on equal capacitors after the on
       sample and the two gates' turn-off charges cancel.
     - ``psrr_db``; ``vcmh_ripple`` (a 10 mV, 40 kHz ripple on VCMH in a
       channel run at tt)
   * - 24
     - First pair after release in the reset mode. With release into count
       580 and the mode latched at 312, a test_mode of 01 or 10 held through
       reset would be ignored by the first pair, and a tester taking the
       first code would store a zero trim with the signal in it.
     - minor
     - The first pair after release takes test_mode at the first clock edge
       after release, as a pair started at count 312 does.
     - logic bench cases with 01 and 10 held through reset; the model
       bench's trim run, whose first pair is the zero test
