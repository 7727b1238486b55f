# nahfeld-readout

nahfeld-readout is the column read channel of a room-temperature terahertz line camera on SKY130
(1.62 to 1.98 V, -40 to 85 C). It digitises the DC response of an antenna-coupled cold-FET
detector, whose source is chopped at 40 kHz, into one 8-bit code per 25 us modulation period.
A two-stage resistively loaded preamplifier raises the detector step, a differential
correlated double sampler locked to the chop stores the source-off level of both outputs and
holds the difference, and a single-slope ramp with a StrongARM sense amplifier converts the
held difference during the next half period. The ramp reaches the negative hold node through
the bottom plate of its hold capacitor, and the positive hold capacitor sits on a twin of the
ramp capacitor that never ramps. The control logic is SystemVerilog and runs inside the transistor benches through
ngspice's d_cosim.

```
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
                        comp -------->| control.sv        |--> code[7:0], valid, code_mode
                                      | 625 clocks/period |--> mod (40 kHz source chop)
                                      +-------------------+
```

## Results

The five blocks that carry the signal are drawn (`layout/`): the sense amplifier, the sampler
(both sides), the preamplifier, the ramp with its twin and the input network. Each is DRC and LVS
clean in its own configuration, and every bench that contains them simulates the netlists that
signoff extracts from their layouts (capacitance only), the preamplifier's and the input network's
with the fingers of each transistor joined into one device (`layout/merge_fingers.py`). The bias
and the drivers are still schematics. The control acts through d_cosim. Figures come from the CI
run of `.ci/run` on a clean clone of commit bfdf4c5 with an empty HOME and nothing else running,
where all six configurations ended SIGNOFF PASS, except where the table names another run. That
run took 26.3 minutes (182 CPU-minutes on 8 cores). The pending list is empty. The datasheet is
`doc/datasheet.rst`.

| Figure | Limit | Result | Run | Netlist |
|---|---|---|---|---|
| 4.0 mV step, typical | 58 to 70 codes | 65 | CI, step bench at tt | extracted blocks, bias and drivers schematic |
| 4.0 mV step, every corner | 32 to 128 codes | 59 (fast_hot) to 71 (slow_cold) | CI, step bench | the same |
| 11.76 mV step (near code 220), every corner | none | transistors 187 (tt), 206 (slow_cold) and 170 (fast_hot) codes above the zero code; the model reads 2, 2 and 3 codes fewer (design notes, Model near full scale) | `make full-scale` on 51f0b0f, `runs/full_scale.txt` | transistors as above; model from the model bench runs of `make datasheet-plots` on bfdf4c5 |
| Channel power from VDD, tt, bench bias excluded | at most 220 uW | 134.33 uW | CI, step bench at tt | extracted blocks, bias and drivers schematic |
| Input-referred noise at 40 kHz on the sampled difference, -40 to 85 C, worse of the sampler's two static phases | at most 35 nV/rtHz | 15.16 to 21.18 (worst slow_cold, 85 C) | CI, noise bench (.noise estimate) | extracted preamplifier, input network and sampler, bias schematic |
| Input-referred noise, tt (stretch) | at most 20 nV/rtHz | 18.31 | CI, noise bench | the same |
| Preamplifier's differential noise at 40 kHz, -40 to 85 C | at most 35 nV/rtHz | 15.04 to 21.33 (worst slow_cold, 85 C) | CI, preamp configuration | extracted preamplifier, bias and input network schematic |
| Preamplifier differential gain with the sampler's load, -40 to 85 C | 47.5 to 52.5 | 49.01 to 50.28 | CI, noise bench (.ac) | extracted preamplifier, input network and sampler |
| Preamplifier compression of a 12.0 mV step against its small-signal gain, -40 to 85 C | within 2% | 0.87 to 1.54% (worst slow_cold, -40 C) | CI, noise bench (transient) | the same |
| Supply rejection at 40 kHz on HP - HN, referred to the detector | at least 60 dB | 63.53 to 63.55 dB | CI, psrr bench (.ac) | the same |
| Code shift from a 10 mV, 40 kHz ripple on VCMH, tt | at most 1 code | 0.009 code (same code) | CI, ripple bench | extracted blocks, bias and drivers schematic |
| Zero code before trim, slow_cold, 20 mismatch samples | 16 to 48 | 29 to 35 | CI, zero bench | the same |
| Zero code before trim, slow_cold, 60 mismatch samples | 16 to 48 | 29 to 36, mean 32.68, sigma 1.71 | `make zero-mismatch` on 3216638, `runs/zero_mismatch.txt`, before the preamplifier, the ramp and the input network were drawn and the preamplifier changed | extracted sense amplifier and sampler, other blocks schematic |
| Sense amplifier resolves 1 mV beyond its offset, worse of the two crossing levels, slow_cold, 50 samples | at most 10 ns | 2.28 to 2.61 ns | CI, resolve bench | extracted sense amplifier |
| Gain test against detector gain | at most 2% | 0.286 to 0.326% | CI, gain bench | extracted blocks, bias and drivers schematic |
| Gain test with VCMI 1% low, TEST_IN following it, tt | at most 2% | 0.297% | CI, gain bench | the same |
| Divider ratio of the gain test against 1/100, switch included, 20 mismatch samples, every corner | within 0.2% | -0.077 to +0.043% | CI, input_mux configuration | extracted input network |
| Model's 4.0 mV code against the transistors | at most 2 codes | 0 at all three corners | CI, model bench | model; extracted blocks, bias and drivers schematic |
| 4.0 mV step after trim | 62 to 66 codes | 63.98 (tt) to 65.11 (fast_hot) | CI, model bench | extracted blocks, bias and drivers schematic |
| Sampled noise and NEP, tt | none | 0.30 code rms without quantisation (346 uV on HP - HN, 18.5 uV at the detector), 0.42 code rms of the dark code; NEP 18.3 pW/rtHz at 40 kHz | `make noise-histogram` on bfdf4c5, `runs/noise_histogram.txt` | model (estimate from .noise) |
| Ramp start against VCMH minus 32 codes, after code-0 and code-255 conversions, every corner | at most 0.25 code | 0.0005 (tt) to 0.049 (slow_cold) | CI, ramp configuration | extracted ramp, sampler and sense amplifier |
| Bias start-up current | at least 1 uA | 1.81 uA (slow_cold) | CI, startup bench | schematic |
| Bias settling after the supply ramp | at most 20 us | 2.8 us (slow_cold) | CI, startup bench | schematic |
| Logic bench failures and unknowns, against the model's vectors | 0 | 0 and 0 | CI, logic bench (Icarus) | RTL |
| Control through the stock OpenROAD flow, slow and fast corners, 5% derate | no negative slack, no violation | setup 9.21 ns, hold 0.10 ns, 0 violations | CI, flow bench | routed sky130hd |
| Sense amplifier offset without mismatch, both crossing levels, every corner | -0.5 to +0.5 mV | -0.18 (fast_hot) to -0.03 mV | CI, sense_amp configuration | extracted sense amplifier |
| Sampler pedestal of HP - HN at zero input, every corner | -1 to +1 mV | -0.0001 mV | CI, sampler configuration | extracted sampler and sense amplifier |
| The same pedestal at 1.62 and 1.98 V, -40 and 85 C, every corner | -1 to +1 mV | -0.0002 to -0.00002 mV | CI, sampler configuration | extracted sampler and sense amplifier |
| DRC and LVS of the five drawn blocks | zero errors, match | clean, match | CI, the five block configurations | layout |
| Planted faults (start-up gate, preamplifier degeneration, counting after the crossing, crossed pair gate, R_bot unit slip) | caught | all five caught | CI, channel, sense_amp and input_mux configurations | schematic, RTL and layout |

Records made on 3216638, before this preamplifier and the three newer drawings, stay in `runs/`
and in the datasheet with their commit: the zero code over 60 samples, the gain test over 20
samples and the eight crossed corners. They are not rerun on this design.

| Drawn block | Size | Area |
|---|---|---|
| sense amplifier | 32.0 um by 84.9 um | 2717 um2 |
| sampler, both sides | 179.0 um by 137.3 um | 24578 um2 |
| preamplifier | 183.0 um by 164.3 um | 30067 um2 |
| ramp with its twin | 103.35 um by 138.38 um | 14302 um2 |
| input network | 340.67 um by 170.25 um | 57999 um2 |

![sense amplifier](doc/sense_amp_layout.png) ![sampler](doc/sampler_layout.png)
![preamplifier](doc/preamp_layout.png) ![ramp](doc/ramp_layout.png)
![input network](doc/input_mux_layout.png)

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, required. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 (with d_cosim and Icarus support) | every bench |
| Icarus Verilog 13 | the control in d_cosim and the logic bench |
| Yosys with read_slang | synthesis check of the control |
| SKY130A under `$PDK_ROOT` | device models, device generators and rule decks |
| Magic 8.3 | draws the five drawn blocks from the kit's device generators (`layout/*.tcl`), and extracts them inside `signoff` |
| Netgen and KLayout | LVS and DRC inside `signoff`; KLayout's Python module draws the layout pictures |
| Python 3 with the packages in `requirements.txt` | sizing scripts, tables, the model, the trim procedure, plots and tests; pygmid's `Lookup` reads the gm/ID tables |
| OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | the control through the stock sky130hd flow (`flow/run.sh`); the flow's own scripts take PyYAML from `$PYTHON_EXE` or the system Python |

## Use

```
make          # builds the control and the drawn blocks, and runs the channel at typical, printing its results
make test     # the CI run: installs, builds, tests and runs the sign-off (.ci/run)
```

Other targets:

| Target | What it does |
|---|---|
| `make tables` | sweeps the kit's devices into `build/tables/` (gm/ID tables for pygmid, inverter and transmission-gate delay tables), one ngspice a table in parallel |
| `make sizing` | prints every block's sizes from those tables |
| `make layout` | draws the five drawn blocks (sense amplifier, sampler with both sides, preamplifier, ramp with its twin, input network) into `build/layout/`, and writes the preamplifier's and the input network's extracted netlists with each transistor's fingers joined (`layout/merge_fingers.py`, `build/extracted/`) |
| `make layout-plots` | redraws the five `doc/*_layout.png` pictures from the GDS (needs `$PYTHON_EXE` with klayout) |
| `make logic` | runs the logic bench |
| `make gain-mismatch` | gain bench over 20 fixed-seed mismatch samples at tt, recorded in `runs/gain_mismatch.txt` |
| `make zero-mismatch` | zero bench over 60 fixed-seed mismatch samples at slow_cold on the drawn blocks, with least, greatest, mean, sigma and margins, recorded in `runs/zero_mismatch.txt` |
| `make mim-unit` | draws a lone MIM unit with the generator's narrow and full top contacts (`layout/mim_unit.tcl`), extracts both and prints the capacitance between their plates against the kit's model (`signoff/mim_unit/`, not run by CI) |
| `make flow` | takes the control through the stock OpenROAD flow on sky130hd and prints its worst setup and hold slack and its violations |
| `make noise-histogram` | model bench at tt, then a long record of codes with the sampled noise drawn from its figures, recorded in `runs/noise_histogram.txt` with `doc/noise_histogram.png` |
| `make datasheet-plots` | noise and model benches at the three corners, then `doc/input_noise.png` and `doc/codes_vs_step.png` |
| `make full-scale` | the step bench at the three corners with an 11.76 mV detector step (about code 220) beside the model bench's figures (a new model run, or the one whose spec folder `FULL_SCALE_MODEL` names), model codes against the transistors', recorded in `runs/full_scale.txt` |
| `make crossed-corners` | each block's shortest bench once at eight corners that cross process, supply, temperature and the passives (`signoff/crossed/channel.toml`), recorded in `runs/crossed_corners.txt` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the channel top |
| `rtl/` | the control and its d_cosim wrapper |
| `benches/` | ngspice decks named as the figures they print, and the logic bench |
| `sizing/` | table sweeps and one sizing script a block |
| `layout/` | one Magic script a drawn block, the procedures they share, the script that draws their pictures and the one that joins the fingers of extracted transistors |
| `signoff/` | the channel's sign-off configuration with the locked limits, one configuration a drawn block, the pending list, the crossed corners (`signoff/crossed/`, run by `make crossed-corners`, not by CI) and the lone MIM unit (`signoff/mim_unit/`, run by `make mim-unit`, not by CI) |
| `model/` | the model of the channel's codes and noise, with parameters from block runs |
| `trim/` | the production trim procedure: trim words from the zero-test and gain-test codes |
| `flow/` | the control through the stock OpenROAD flow: configuration, constraints and the report reader |
| `tests/` | project tests (pytest); `tests/cases/` holds inputs the project writes and `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design notes, the plots and the scripts that make them |
| `runs/` | records of the make targets that are too long for CI, each naming its commit |
