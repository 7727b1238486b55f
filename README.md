# nahfeld-readout

nahfeld-readout is the column read channel of a room-temperature terahertz line camera on SKY130
(1.62 to 1.98 V, -40 to 85 C). It digitises the DC response of an antenna-coupled cold-FET
detector, whose source is chopped at 40 kHz, into one 8-bit code per 25 us modulation period.
A two-stage resistively loaded preamplifier raises the detector step, a correlated double
sampler locked to the chop stores the source-off level and holds the difference, and a
single-slope ramp with a StrongARM sense amplifier converts the held sample during the next
half period. The control logic is SystemVerilog and runs inside the transistor benches through
ngspice's d_cosim.

```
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
                        comp -------->| control.sv        |--> code[7:0], valid, code_mode
                                      | 625 clocks/period |--> mod (40 kHz source chop)
                                      +-------------------+
```

## Results

The sense amplifier and the sampler are drawn (`layout/`), DRC and LVS clean, and every bench
that contains them simulates the netlists that signoff extracts from their layouts (capacitance
only). The other blocks are still schematics. The control acts through d_cosim. Figures come from
the CI run of `.ci/run` on a clean clone of commit ca1500b, where all three configurations ended
SIGNOFF PASS and the pending list was empty, except where the table names another run. That run
took 50.2 minutes (338 CPU-min), longer than the 30 minutes planned for CI (design notes, CI
time). The datasheet is `doc/datasheet.rst`.

| Figure | Limit | Result | Run | Netlist |
|---|---|---|---|---|
| 4.0 mV step, typical | 58 to 70 codes | 64 | CI, step bench at tt | extracted sense amplifier and sampler |
| 4.0 mV step, every corner | 32 to 128 codes | 59 (fast_hot) to 68 (slow_cold) | CI, step bench | extracted sense amplifier and sampler |
| 4.0 mV step, eight crossed corners | 32 to 128 codes | 55 to 73 | `make crossed-corners` on 35fc99c, `runs/crossed_corners.txt` | extracted sense amplifier and sampler |
| Channel power, tt, bench bias excluded | at most 220 uW | 107.75 uW | CI, step bench at tt | extracted sense amplifier and sampler |
| Input-referred noise at 40 kHz, -40 to 85 C | at most 35 nV/rtHz | 15.2 to 21.3 (worst slow_cold, 85 C) | CI, noise bench (.noise estimate) | schematic |
| Input-referred noise, tt (stretch) | at most 20 nV/rtHz | 18.4 | CI, noise bench | schematic |
| Preamplifier gain to OUTP, -40 to 85 C | 23.75 to 26.25 | 24.21 to 25.74 | CI, noise bench | schematic |
| Zero code before trim, slow_cold, 20 mismatch samples | 16 to 48 | 26 to 34 | CI, zero bench | extracted sense amplifier and sampler |
| Zero code before trim, slow_cold, 60 mismatch samples | 16 to 48 | 26 to 34, mean 29.7, sigma 1.94 | `make zero-mismatch` on af7275f, `runs/zero_mismatch.txt` | extracted sense amplifier and sampler |
| Sense amplifier resolves 1 mV beyond its offset, slow_cold, 50 samples | at most 10 ns | 2.28 to 2.62 ns | CI, resolve bench | extracted sense amplifier |
| Gain test against detector gain | at most 2% | 0.38 to 0.41% | CI, gain bench | extracted sense amplifier and sampler |
| Gain test, eight crossed corners | at most 2% | 0.32 to 0.64% | `make crossed-corners` on 35fc99c | extracted sense amplifier and sampler |
| Gain test over 20 mismatch samples, tt | at most 2% | 0.16 to 0.65% | `make gain-mismatch` on e7341a7, `runs/gain_mismatch.txt` | extracted sense amplifier and sampler |
| Gain test with VCMI 1% low, TEST_IN following it, tt | at most 2% | 0.39% | CI, gain bench | extracted sense amplifier and sampler |
| Model's 4.0 mV code against the transistors | at most 2 codes | 0 (tt, slow_cold) and 1 (fast_hot) | CI, model bench | model; extracted sense amplifier and sampler |
| 4.0 mV step after trim | 62 to 66 codes | 64.0 (tt, slow_cold) to 65.1 (fast_hot) | CI, model bench | extracted sense amplifier and sampler |
| Sampled noise and NEP, tt | none | 0.66 code rms, 43.2 uV rms at the detector; NEP 18.4 pW/rtHz at 40 kHz | `make noise-histogram` on 3ff0ce4, `runs/noise_histogram.txt` | model (estimate from .noise) |
| Supply rejection at 40 kHz, to OUTP | none | 28.4 to 29.0 dB | `make psrr` on b14bd7e, `runs/psrr.txt` | schematic |
| Bias start-up current | at least 1 uA | 1.81 uA (slow_cold) | CI, startup bench | schematic |
| Bias settling after the supply ramp | at most 20 us | 2.8 us (slow_cold) | CI, startup bench | schematic |
| Ramp start against VCMH minus 32 codes, slow_cold, after a whole conversion | at most 0.25 code | 0.17 | CI, ramp bench | schematic |
| Logic bench failures and unknowns, against the model's vectors | 0 | 0 and 0 | CI, logic bench (Icarus) | RTL |
| Control through the stock OpenROAD flow, slow and fast corners, 5% derate | no negative slack, no violation | setup 9.39 ns, hold 0.15 ns, 0 violations | CI, flow bench | routed sky130hd |
| Sense amplifier offset without mismatch, every corner | -0.5 to +0.5 mV | -0.20 (fast_hot) to -0.02 mV | CI, sense_amp configuration, block resolve bench | extracted sense amplifier |
| Sampler pedestal at zero input, every corner | -1 to +1 mV | -0.39 (slow_cold) to -0.10 mV | CI, sampler configuration, sampler bench | extracted sampler and sense amplifier |
| Sampler pedestal at 1.62 and 1.98 V, -40 and 85 C, every corner | -1 to +1 mV | -0.67 (tt, 1.98 V, -40 C) to +0.32 mV | CI, sampler configuration, sampler bench | extracted sampler and sense amplifier |
| DRC and LVS, sense amplifier and sampler | zero errors, match | clean, match | CI, both block configurations | layout |
| Planted faults (start-up gate, preamplifier degeneration, counting after the crossing, crossed pair gate) | caught | all four caught | CI, channel and sense_amp configurations | schematic, RTL and layout |

The drawn blocks measure 32.0 um by 84.9 um (sense amplifier, 2717 um2) and 132.4 um by
119.5 um (sampler, 15809 um2).

![sense amplifier](doc/sense_amp_layout.png) ![sampler](doc/sampler_layout.png)

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, required. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 (with d_cosim and Icarus support) | every bench |
| Icarus Verilog 13 | the control in d_cosim and the logic bench |
| Yosys with read_slang | synthesis check of the control |
| SKY130A under `$PDK_ROOT` | device models, device generators and rule decks |
| Magic 8.3 | draws the sense amplifier and the sampler from the kit's device generators (`layout/*.tcl`) |
| Netgen and KLayout | LVS and DRC inside `signoff`; KLayout's Python module draws the layout pictures |
| Python 3 with the packages in `requirements.txt` | sizing scripts, tables, the model, the trim procedure, plots and tests; pygmid's `Lookup` reads the gm/ID tables |
| OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | the control through the stock sky130hd flow (`flow/run.sh`); the flow's own scripts take PyYAML from `$PYTHON_EXE` or the system Python |

## Use

```
make          # builds the control and runs the channel at typical, printing its results
make test     # the CI run: installs, builds, tests and runs the sign-off (.ci/run)
```

Other targets:

| Target | What it does |
|---|---|
| `make tables` | sweeps the kit's devices into `build/tables/` (gm/ID tables for pygmid, inverter and transmission-gate delay tables), one ngspice a table in parallel |
| `make sizing` | prints every block's sizes from those tables |
| `make layout` | draws the sense amplifier and the sampler into `build/layout/` |
| `make layout-plots` | redraws `doc/sense_amp_layout.png` and `doc/sampler_layout.png` from the GDS (needs `$PYTHON_EXE` with klayout) |
| `make logic` | runs the logic bench |
| `make gain-mismatch` | gain bench over 20 fixed-seed mismatch samples at tt, recorded in `runs/gain_mismatch.txt` |
| `make zero-mismatch` | zero bench over 60 fixed-seed mismatch samples at slow_cold on the drawn blocks, with least, greatest, mean, sigma and margins, recorded in `runs/zero_mismatch.txt` |
| `make flow` | takes the control through the stock OpenROAD flow on sky130hd and prints its worst setup and hold slack and its violations |
| `make noise-histogram` | model bench at tt, then a long record of codes with the sampled noise drawn from its figures, recorded in `runs/noise_histogram.txt` with `doc/noise_histogram.png` |
| `make psrr` | supply rejection of the preamplifier and input network at 40 kHz at the three corners, recorded in `runs/psrr.txt` |
| `make datasheet-plots` | noise and model benches at the three corners, then `doc/input_noise.png` and `doc/codes_vs_step.png` |
| `make crossed-corners` | each block's shortest bench once at eight corners that cross process, supply, temperature and the passives (`signoff/crossed/channel.toml`), recorded in `runs/crossed_corners.txt` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the channel top |
| `rtl/` | the control and its d_cosim wrapper |
| `benches/` | ngspice decks named as the figures they print, and the logic bench |
| `sizing/` | table sweeps and one sizing script a block |
| `layout/` | one Magic script a drawn block, and the script that draws their pictures |
| `signoff/` | the channel's sign-off configuration with the locked limits, one configuration a drawn block, the pending list, and the crossed corners (`signoff/crossed/`, run by `make crossed-corners`, not by CI) |
| `model/` | the model of the channel's codes and noise, with parameters from block runs |
| `trim/` | the production trim procedure: trim words from the zero-test and gain-test codes |
| `flow/` | the control through the stock OpenROAD flow: configuration, constraints and the report reader |
| `tests/` | project tests (pytest); `tests/cases/` holds inputs the project writes and `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design notes, the plots and the scripts that make them |
| `runs/` | records of the make targets that are too long for CI, each naming its commit |
