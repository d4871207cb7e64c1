# horpot

horpot is an amperometric readout hard macro for IHP SG13G2. It converts 0 to 50 nA of electrode current into a voltage for an industrial dissolved-oxygen sensor chip that powers the channel down between readings. A potentiostat holds the working electrode at a bench VREF through a regulating NMOS and passes the electrode current into a 4 pF cap_cmim integrator. Correlated double sampling (CDS) with ordered reset-then-clamp release removes the reset level, and a PMOS follower drives the output. A beta-multiplier reference biases the channel, and a 1.2 V frame sequencer drives it through sg13_hv level shifters. The analog channel runs from 3.0 to 3.6 V over -40 to 85 C.

The clamp of the CDS opens half a clock after the integrator's reset is released, so reset noise and the reset switch's charge are held on the clamp capacitor and cancelled. The frame bench prints that gap (clamp_lag_ns) and the gap from the sample edge to the next reset (smp_rst_ns) at the level-shifter outputs.

## 1. Block diagram

```
 VDD_DIG   +-------+  en_a hold bleed rst clamp smp   +------+     +--------------------------+
 CLK ----->|  seq  |--------------------------------->| lshv |x6-->| guard: power-down code   |--> bias, core
 RST_N --->|  (SV) |---> READY, VALID                 +------+     | while VDD_DIG is absent  |
 EN ------>|       |                                               +--------------------------+
 SETTLE -->+-------+
                      bias: beta multiplier, start-up, power-down --> nbias, pbias, vclamp

 VREF --+--(+) ota (-)<--+              VDD --| reset PMOS (rst_b)
        |       |        |                    |
        |       +--> g  Mn  d ----------------+---- INT --- C_int --- VSS   catch: NMOS follower
        |            s --+-- SN -- hold -- VREF|                             from vclamp
        |            R_iso (rppd)   settling sink on SN (bleed)
        |              |                     TG (smp) --- A --- C_a --- VSS
 WE ---------------------+                                 |
 (electrode: R_s --- C_dl || I_in --- VSS)               C_hold
                                                           |
                              vclamp --- clamp NMOS --- H --- PMOS follower (body on source) --- VOUT
```

## 2. Results

The potentiostat, integrator and CDS core is drawn (`layout/core.py`) and every bench simulates its extraction (capacitance only), while the bias reference, the level shifters and the guard stay schematics with the kit's devices. The real-number model (`model/`) is fitted to the extracted core at each corner. Each figure below comes from the sign-off run of `.ci/run` on a clean clone (`signoff run signoff/horpot.toml`, bench decks in `benches/`) over tt_3v3_27, ss_3v0_m40 and ff_3v6_85, and names its bench and worst corner. Only a last line of SIGNOFF PASS is signed off. This run ends SIGNOFF OPEN with the items of `signoff/pending` open. The datasheet (`doc/datasheet.rst`, written by `make datasheet`) carries the same figures.

| row | limit | figure | worst corner | source | run |
|---|---|---|---|---|---|
| function_tt (output swing, 50 nA) | 0.95 to 1.35 V | 1.175 V | tt_3v3_27 | extracted core | frame |
| function (output swing, 50 nA) | 0.85 to 1.45 V | 1.074 to 1.299 V | ss_3v0_m40, ff_3v6_85 | extracted core | frame |
| inl | 0.3 % FS | 0.068 % FS | ff_3v6_85 | extracted core | sweep |
| drift (85 C) | +/-100 pA | 0.34 to 3.03 pA | ff_3v6_85 | extracted core | drift |
| we_offset (mean +/- 3 sigma, 30 samples) | +/-12 mV | -6.57 to -3.98 mV | tt_3v3_27, VREF 0.3 V | extracted core | offset |
| wake | 50 us | 22.9 to 25.4 us | tt_3v3_27 | extracted core | wake |
| power_active (channel, both supplies) | 0.35 mW | 0.122 mW | tt_3v3_27 | extracted core | frame |
| power_down (channel, both supplies) | 100 nA | 2.43 nA | tt_3v3_27 | extracted core | frame |
| active power, channel and sequencer (goal) | 0.35 mW | 0.123 mW | tt_3v3_27 | extracted core, standard cells | frame, seqsupply |
| power-down current, channel and sequencer (goal) | 100 nA | 41.5 nA | tt_3v3_27 | extracted core, standard cells | frame, seqsupply |
| drift_stretch (85 C) | +/-20 pA | 3.03 pA | ff_3v6_85 | extracted core | drift |
| noise_stretch | 200 uV rms | 485 uV rms, unmet | tt_3v3_27 | extracted core, estimate from .noise plus kT/C | noise |
| loop_stability (1 nA, 50 nA) | 45 deg | 47.6 deg | ss_3v0_m40, 50 nA | extracted core | loop |
| bias_startup (band of 10%) | 10 us | 0.50 us | ss_3v0_m40 | schematic | startup |
| model_agreement | +/-1 % FS | +0.068 to +0.113 % FS | ff_3v6_85 | model against extracted core | model |
| seq_power_down | 60 nA | 39.1 nA | tt_3v3_27 | standard cells as transistors | seqsupply |
| seq_power_active | 5 uW | 0.84 uW | tt_3v3_27 | standard cells as transistors | seqsupply |
| seq_bench (failed checks) | 0 | 0 | | RTL with the model | seq |
| seq_reset (unknown outputs) | 0 | 0 | | RTL and synthesised netlist | reset |
| flow_setup (slow corner) | 0 ns | 298.8 ns | | routed standard cells | flow |
| flow_hold (fast corner) | 0 ns | 0.141 ns | | routed standard cells | flow |
| flow_violations | 0 | 0 | | routed standard cells | flow |
| flow_derate | 5 % | 5 % | | routed standard cells | flow |

The two goals are the specification's power figures. They add the sequencer's own 1.2 V figures (rows seq_power_active and seq_power_down, from the seqsupply bench with the standard cells at transistor level) to the channel's, because the frame bench sequences the channel with the RTL.

The project's own rows are listed below, from the same run.

| row | limit | figure | worst corner | source | run |
|---|---|---|---|---|---|
| core_swing (core and bias, 50 nA) | 0.85 to 1.45 V | 1.074 to 1.296 V | ss_3v0_m40, ff_3v6_85 | extracted core | core (signoff/core.toml) |
| window_zero (whole window at zero input, 85 C) | +/-100 pA | 34.7 to 37.6 pA | tt_3v3_27 | extracted core | drift |
| loop_low_current (10 pA, 100 pA) | 45 deg | 44.3 deg, unmet | ss_3v0_m40, 10 pA | extracted core | loop |
| model_c_eff (one band a cap corner) | 4.0 to 4.4, 4.4 to 4.84, 3.6 to 3.96 pF | 4.148, 4.546, 3.750 pF | | extracted core | model |
| model_leak | +/-30 pA | -0.27 to 3.16 pA | ff_3v6_85 | extracted core | model |
| model_cds_loss | 8 % | 1.09 to 1.33 % | ff_3v6_85 | extracted core | model |
| model_follower_gain | 0.97 to 1.0 | 0.9987 to 0.9989 | ff_3v6_85 | extracted core | model |
| model_follower_offset | 500 to 1000 mV | 697 to 868 mV | ss_3v0_m40 | extracted core | model |
| model_vclamp | 1.5 to 1.7 V | 1.538 to 1.637 V | ss_3v0_m40 | schematic bias, extracted core | model |
| supply order, code held, en_a | 0.3 V | 9.0 mV | ss_3v0_m40 | extracted core | supply_order |
| supply order, WE against its held level | 1 mV | 0.081 mV | ff_3v6_85 | extracted core | supply_order |
| supply order, current with one supply alone | 100 nA | 1.39 nA | tt_3v3_27 | extracted core | supply_order |
| overrange_step (frame after 200 nA) | +/-0.3 % FS | +60.3 % FS, unmet | ss_3v0_m40 | extracted core | overrange |
| overrange_recover | 50 us | 78.7 us, unmet | ss_3v0_m40 | extracted core | overrange |
| overrange_short_step (frame after a short) | +/-0.3 % FS | +70.0 % FS, unmet | ss_3v0_m40 | extracted core | overrange |
| overrange_short_recover | 50 us | 193 us, unmet | ff_3v6_85 | extracted core | overrange |
| latch_up_tie (LU.b) | 20 um | 11.1 um | | layout | make rules |
| wide_line_spacing | 0 | 0 | | layout | make rules |

The loop holds 45 degrees from 0.1 nA on the extracted core and from 0.2 nA on the schematic. Below that, Mn's transconductance puts the crossover under the zero of (R_iso + R_s) C_dl, and three attempts to hold the margin down to 10 pA failed (`doc/failures.rst`, 2.13). After an overrange or a short the readout follows the charge through the WE pin within 0.16% FS while it is in range, and the first frame reads high by the charge that the double layer takes back, which any step of the input current also gives. Three attempts are recorded (`doc/failures.rst`, 2.14, and `doc/abuse.rst`, 3). These rows stand in `signoff/pending`.

### 2.1 Core layout

The core is 152 um by 194 um (core.area_um2 = 29334) and carries 941 fF of extracted wiring capacitance (core.wiring_fF), from `signoff run signoff/core.toml`, which passes DRC, LVS and extraction. The input pair is a common-centroid row of eight units a side with a dummy at each end, the loads are interdigitated, C_int, C_a and C_hold are seven, one and four units of one 0.5 pF capacitor, and R_iso is ten equal segments. Extraction lowers the swing by about 5% at tt_3v3_27 against the schematic, mostly through wiring on INT and A. The picture below is written by `layout/png.py` from the GDS (`make build/core_layout.png`).

![core layout](doc/core_layout.png)

### 2.2 Electrode offset and wake-up over mismatch

The offset row is judged over 30 fixed-seed mismatch samples at tt_3v3_27, at VREF 0.3 V and 0.6 V. About 5 mV of the mean is the drop of 50 nA across R_iso, which the limit includes. The OTA's own offset (SN less VREF) has a sigma of 0.365 mV over the same samples on the schematic and 0.305 mV on the extracted core (offset bench, `signoff sim`), within the 0.4 mV of its budget. Outside CI, `make wake-mismatch` ran the wake bench over 30 seeds on the schematic: 30 of 30 were within 50 us at ss_3v0_m40, and at ff_3v6_85 all 28 seeds that simulated were, while seeds 15 and 29 found no operating point (`doc/failures.rst`, 4.14). The latter stand in `signoff/pending`.

### 2.3 Noise

The noise estimate is the root sum of squares of the terms that the noise bench prints apart, at VOUT: thermal noise of R_iso and R_s on C_dl, the OTA, the sample switch's kT/C, the clamp's kT/C, the noise of vclamp held on H at clamp release and the follower in the hold phase. The datasheet lists each term from the same run. The electrode's shot noise (224 uV at 50 nA over 100 us) is not included, because the bench's current source is noiseless. ngspice has no periodic noise analysis, so the figure is an estimate from `.noise` plus kT/C. The potentiostat loop runs as its schematic in this bench, so that the electrode's share can be named device by device.

### 2.4 Model, sequencer and flow

The model bench fits the model's parameters from the extracted core at each corner and compares one 50 nA frame with the transistors (`doc/model.rst`). The sequencer's testbench runs 1462 checks around the model, and the reset test runs the RTL and the synthesised netlist with the kit's cell models (`doc/sequencer.rst`). The stock OpenROAD flow routes the sequencer with no violation (`doc/flow.rst`).

### 2.5 Runs outside CI

`doc/abuse.rst` holds the supply-order, overrange and settle-count runs, and `doc/crossings.rst` the short block benches at the crossings of the ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, and the passives against the transistors), both on the schematic.

## 3. Pins

The macro has the pins below.

| pin | domain | direction | function |
|---|---|---|---|
| VDD | 3.0 to 3.6 V | supply | analog channel and level-shifter outputs |
| VDD_DIG | 1.2 V | supply | sequencer and level-shifter inputs |
| VSS | 0 V | ground | one ground for both domains |
| VREF | 0.3 to 0.6 V | input | electrode potential |
| WE | analog | inout | working electrode |
| VOUT | analog | output | CDS output, into 5 pF |
| CLK | 1.2 V | input | 1 MHz clock, running in power-down |
| RST_N | 1.2 V | input | asynchronous reset, low gives the power-down code |
| EN | 1.2 V | input | high runs frames, low powers the channel down |
| SETTLE[1:0] | 1.2 V | input | settle count of 64, 160, 480 or 1280 cycles before the first frame |
| READY | 1.2 V | output | electrode settled, frames running |
| VALID | 1.2 V | output | VOUT holds a sample |

After RST_N is released, hold stays on for one settle count before the first wake, so an electrode that starts at 0 V after power-up has settled before READY. The count runs in power-down, or at the start of the first wake when EN is already high.

## 4. Use

Two commands set up and run everything:

```
make sim      # one frame of the whole channel at tt_3v3_27 (CORNER=ss_3v0_m40 for another corner)
make test     # builds the sequencer and the core from source, runs the unit tests, the rule measure, the testbench, the reset test and both sign-off runs
```

Other targets are `make sweep IIN=0:5n:50n`, `make wake`, `make core drc lvs pex`, `make rules`, `make rtl`, `make model-check CORNER=tt_3v3_27` (the model bench and the model's linearity record), `make seq-bench`, `make reset-test`, `make flow` (the sequencer through the stock OpenROAD flow) and `make datasheet` (writes `doc/datasheet.rst` and its curves from the last sign-off run in `build/signoff`), and, outside CI, `make wake-mismatch`, `make settle-count` and `make crossings`.

The project needs the sign-off command `signoff`, which is installed on the design machines. It runs every bench at the three corners of the locked limits and judges each figure. Only a last line of SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the run ends in SIGNOFF OPEN, which CI accepts, and SIGNOFF FAIL or ERROR fails CI. The sign-off command takes a command bench's figures only from a simulation of a netlist, so the two layout rules that `layout/rules.py` measures on the GDS are held by `make rules` and their rows stand open with a reason that starts with "tool:". The tools yosys, ngspice, iverilog, the OpenROAD flow under `FLOW_HOME`, KLayout's Python module (`PYTHON_EXE`) and the IHP SG13G2 PDK under `PDK_ROOT` come with the machine image; `.ci/run` installs the Debian and Python packages it uses.

## 5. Simulation cost

The table below records the CPU time of the whole-channel runs on this machine.

| run | simulated time | CPU |
|---|---|---|
| frame, channel with the RTL sequencer | 458.5 us | about 70 s per corner (about 0.16 s per simulated us) |
| wake, two channels on one sequencer | 170 us | about 60 s per corner |
| overrange, channel with the RTL sequencer | 697 us | 190 to 310 s per corner |
| seqsupply, standard cells at transistor level | 16 us | 167 s at tt_3v3_27 (about 10 s per simulated us) |
| `.ci/run` on a clean clone, 8 cores | | 13 min 31 s of wall time, 46 min of CPU |

The standard-cell sequencer alone at transistor level costs about 12 s of CPU per simulated microsecond (``benches/blocks/seq_tran.sp``), which would put one frame of the whole channel near 50 minutes per corner. The figures of the first two rows were measured on the first cut and not again.

## 6. Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block, and the parents pstat, core, channel and horpot |
| layout | the core's layout script, the rule measure and the picture writer |
| rtl | the sequencer in SystemVerilog |
| model | the real-number model of the channel and the macro, its fit bench and the linearity record |
| tb | the sequencer's testbench, the reset test and the model's own benches |
| flow | the Yosys synthesis script and the OpenROAD flow's configuration, constraints and report hook |
| benches | sign-off benches; benches/blocks holds the block design benches |
| scripts | the line fit, the noise integral, the netlist writer, the flow, testbench and reset-test commands, the plots and the datasheet writer |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | unit tests of the measurement code, with their inputs in tests/cases and the planted faults in tests/faults |
| doc | the datasheet, the design review table, the design failure notes, the abuse, crossing, model, sequencer and flow documents, the curves and the layout picture |

`build/rtl/seq.spice` is written by `make rtl` from the synthesised netlist by `scripts/seq_spice.py`, and is never committed.
