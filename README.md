# horpot

horpot is an amperometric readout hard macro for IHP SG13G2. It converts 0 to 50 nA of electrode current into a voltage for an industrial dissolved-oxygen sensor chip that powers the channel down between readings. A potentiostat holds the working electrode at a bench VREF through a regulating NMOS and passes the electrode current into a 4 pF cap_cmim integrator. Correlated double sampling (CDS) with ordered reset-then-clamp release removes the reset level, and a PMOS follower drives the output. A beta-multiplier reference biases the channel, and a 1.2 V frame sequencer drives it through sg13_hv level shifters. WE carries its own ESD protection, which leaks fA where the kit's analog pad cell leaks nA, and a sink that the loop turns on holds WE under a net anodic current. The analog channel runs from 3.0 to 3.6 V over -40 to 85 C.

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
        |       |        s --+-- SN -- hold -- VREF                          from vclamp
        |       +-- C_f -----+   settling sink on SN (bleed)
        |            R_iso (rppd)   anodic sink: SN to VSS while Mn is off
        |              |                     TG (smp) --- A --- C_a --- VSS
        |    protection: 1 kOhm, diodes to shield at VREF |
 WE ---------------------+                              C_hold
 (electrode: R_s --- C_dl || I_in --- VSS)                |
                              vclamp --- clamp NMOS --- H --- PMOS follower (body on source) --- VOUT
```

## 2. Results

Every analog block is drawn (`layout/`): the potentiostat, integrator and CDS core, the bias reference, the level shifter, the guard and the protection of WE, and every bench simulates their extractions (capacitance only). The real-number model (`model/`) is fitted to the extracted channel at each corner. Each figure below comes from the sign-off run of `.ci/run` on a clean clone (`signoff run signoff/horpot.toml`, bench decks in `benches/`) over tt_3v3_27, ss_3v0_m40 and ff_3v6_85, and names its bench and worst corner. Only a last line of SIGNOFF PASS is signed off. This run ends SIGNOFF OPEN with the items of `signoff/pending` open, and each drawn leaf's own configuration ends SIGNOFF PASS. The datasheet (`doc/datasheet.rst`, written by `make datasheet`) carries the same figures.

The specification's power figures hold both supplies with the sequencer. They are the two goals at the top of the table, which add the sequencer's own 1.2 V figures (rows seq_power_active and seq_power_down, from the seqsupply bench with the standard cells at transistor level) to the channel's share (rows power_active and power_down, from the frame bench, which sequences the channel with the RTL).

| row | limit | figure | worst corner | source | run |
|---|---|---|---|---|---|
| active power, both supplies with the sequencer (goal power_active_total) | 0.35 mW | 0.121 mW | tt_3v3_27 | extracted channel, standard cells | frame, seqsupply |
| power-down current, both supplies with the sequencer (goal power_down_total) | 100 nA | 59.4 nA | tt_3v3_27 | extracted channel, standard cells as in use | frame, seqidle |
| function_tt (output swing, 50 nA) | 0.95 to 1.35 V | 1.173 V | tt_3v3_27 | extracted channel | frame |
| function (output swing, 50 nA) | 0.85 to 1.45 V | 1.073 to 1.296 V | ss_3v0_m40, ff_3v6_85 | extracted channel | frame |
| inl | 0.3 % FS | 0.077 % FS | ff_3v6_85 | extracted channel | sweep |
| drift (85 C) | +/-100 pA | 5.3 to 6.1 pA, VOUT slope from 15 to 104 us of a channel running from its operating point | ff_3v6_85 | extracted channel | drift |
| we_offset (mean +/- 3 sigma, 30 samples) | +/-12 mV | no figure: 8 of 60 runs gave no value, pending | tt_3v3_27 | extracted channel | offset |
| wake | 50 us | 23 us | ff_3v6_85 | extracted channel | wake |
| power_active (the channel's share) | 0.35 mW | 0.121 mW | tt_3v3_27 | extracted channel | frame |
| power_down (the channel's share) | 100 nA | 2.69 nA | tt_3v3_27 | extracted channel | frame |
| drift_stretch (85 C) | +/-20 pA | unmet: 35.7 to 37.3 pA over the whole window (window_zero); the first frames after a wake also fail the 20 pA aim | tt_3v3_27 | extracted channel | drift |
| noise_stretch | 200 uV rms | 477 uV rms, unmet | tt_3v3_27 | extracted core and schematic, estimate from .noise plus kT/C | noise |
| loop_stability (1 nA, 50 nA) | 45 deg | 57.7 deg | ff_3v6_85, 50 nA | extracted channel | loop |
| bias_startup (band of 10%) | 10 us | 0.74 us | ss_3v0_m40 | extracted bias | startup |
| model_agreement | +/-1 % FS | 0.063 to 0.105 % FS | ff_3v6_85 | model against extracted channel | model |
| seq_power_down (RST_N high, EN low, gate shut, as in use) | 60 nA | 56.75 nA | tt_3v3_27 | standard cells as transistors | seqidle |
| seq_power_active | 5 uW | 0.86 uW | tt_3v3_27 | standard cells as transistors | seqsupply |
| seq_power_down_gate (gated clock over the power-down record) | 0.1 V | 5 uV | tt_3v3_27 | standard cells as transistors | seqidle |
| seq_bench (failed checks) | 0 | 0 | | RTL with the model | seq |
| seq_reset (unknown outputs) | 0 | 0 | | RTL and synthesised netlist | reset |
| flow_setup (slow corner) | 0 ns | 0 ns | | routed standard cells | flow |
| flow_hold (fast corner) | 0 ns | 0.11 ns | | routed standard cells | flow |
| flow_violations | 0 | 0 | | routed standard cells | flow |
| flow_derate | 5 % | 5 % | | routed standard cells | flow |

The wake figure is the largest over both electrodes. Some cases never leave the 1 mV band, and the bench prints 0 us for them. The flow's setup slack of 0 ns is OpenSTA's time-borrowing figure at the EN synchroniser's latch; the paths out of the latch have 798.96 ns of setup slack at the slow corner (`doc/flow.rst`, 3).

The project's own rows are listed below, from the same run.

| row | limit | figure | worst corner | source | run |
|---|---|---|---|---|---|
| core_swing (core and bias, 50 nA) | 0.85 to 1.45 V | 1.072 to 1.293 V | ss_3v0_m40, ff_3v6_85 | extracted channel | core (signoff/core.toml) |
| window_zero (whole window at zero input, 85 C) | +/-100 pA | 35.7 to 37.3 pA | tt_3v3_27 | extracted channel | drift |
| loop_margin (1 nA, 50 nA) | 55 deg | 57.7 deg | ff_3v6_85, 50 nA | extracted core, with the protection and the pad | loop |
| loop_low_current (10 pA, 100 pA) | 45 deg | 79.1 deg | ff_3v6_85, 100 pA | extracted core, with the protection and the pad | loop |
| ota_offset_sigma (SN less VREF, 30 samples) | 0.4 mV | no figure: 4 of 120 runs gave no value, pending | ss_3v0_m40 | extracted channel | offset |
| we_offset_corners (mean +/- 3 sigma, 30 samples) | +/-12 mV | no figure: 4 of 120 runs gave no value, pending | ss_3v0_m40 | extracted channel | offset |
| weprot_leak (WE at VREF less 5.5 mV, 85 C) | +/-5 pA | 0.0186 pA | ff_3v6_85 | extracted protection | weprot |
| weprot_leak_zero (WE at VREF, 85 C) | +/-5 pA | -0.000007 to 0 pA | ff_3v6_85 | extracted protection | weprot |
| anodic_excursion (-100 pA, 20 frames, 85 C) | 1 mV | 0.32 mV | ff_3v6_85 | extracted channel | anodic |
| anodic_rate (last ten frames) | 10 mV/s | 0.012 mV/s | ff_3v6_85 | extracted channel | anodic |
| model_c_eff (one band a cap corner) | 4.0 to 4.4, 4.4 to 4.84, 3.6 to 3.96 pF | 4.154, 4.551, 3.755 pF | | extracted channel | model |
| model_leak | +/-30 pA | 8.0 to 12.8 pA | ff_3v6_85 | extracted channel | model |
| model_cds_loss | 8 % | 1.17 to 1.42 % | | extracted channel | model |
| model_follower_gain | 0.97 to 1.0 | 0.9987 to 0.9989 | | extracted channel | model |
| model_follower_offset | 500 to 1000 mV | 696 to 867 mV | ss_3v0_m40 | extracted channel | model |
| model_vclamp | 1.5 to 1.7 V | 1.538 to 1.637 V | ss_3v0_m40 | extracted channel | model |
| supply order, code held, en_a | 0.3 V | 9.7 mV | ss_3v0_m40 | extracted channel | supply_order |
| supply order, WE against its held level | 1 mV | 0.081 mV | ff_3v6_85 | extracted channel | supply_order |
| supply order, current with one supply alone | 100 nA | 1.44 nA | tt_3v3_27 | extracted channel | supply_order |
| overrange_step (frame after 200 nA) | +/-0.3 % FS | 61.2 % FS, unmet | ss_3v0_m40 | extracted channel | overrange |
| overrange_recover | 50 us | 79.7 us, unmet | ss_3v0_m40 | extracted channel | overrange |
| overrange_short_step (frame after a short) | +/-0.3 % FS | 70.4 % FS, unmet | ss_3v0_m40 | extracted channel | overrange |
| overrange_short_recover | 50 us | 194 us, unmet | ff_3v6_85 | extracted channel | overrange |
| latch_up_tie (LU.b) | 20 um | 11.1 um | | every drawn layout, worst the core's | rules |
| wide_line_spacing | 0 | 0 | | every drawn layout | rules |

With VDD absent, VREF feeds the VDD rail through the protection's 100 kOhm and its upper rail diode, so the supply-order current reads negative in that case (-7.36 nA). After an overrange or a short the readout follows the charge through the WE pin within 0.16% FS while it is in range, and the first frame reads high by the charge that the double layer takes back, which any step of the input current also gives. Three attempts are recorded (`doc/failures.rst`, 2.14, and `doc/abuse.rst`, 3). These rows stand in `signoff/pending`.

### 2.1 Loop margin

A 0.1 pF cap_cmim from Mn's gate to SN (C_f) carries the loop above gm/(2 pi C_f), so the crossover sits near 1.3 to 1.9 MHz whatever the input current, and the margin no longer rests on the wiring. With the protection and 31 fF of bond pad in front of WE, the extracted core holds 57.7 degrees at 50 nA and 79.1 degrees from 10 pA. On the schematic (`signoff sim --schematic`) the same bench gives 65.4 degrees at 50 nA and 97.8 degrees at 100 pA at ss_3v0_m40, and 64.5 and 95.9 degrees at ff_3v6_85. Sides of 6, 10 and 12 um gave less at 50 nA than the 8 um kept (`doc/failures.rst`, 2.17). Below the crossover the phase stays above -180 degrees at every frequency: its lowest point over the sign-off run's loop curves is -165.6 degrees at 1.4 kHz, 1 nA, on the smallest electrode at tt_3v3_27, where the loop gain is 55 dB.

### 2.2 Layout

Every analog block is drawn by a short script in `layout/` from the kit's PCells, with the helpers of `layout/draw.py`, and each passes DRC, LVS and extraction in its own configuration of kind analog (`signoff/core.toml`, `bias.toml`, `lshv.toml`, `guard.toml`, `weprot.toml`), with one row on that block alone from a short bench. `signoff/horpot.toml` gives all five leaves their layouts, so every bench of the channel simulates their extractions (capacitance only). The table below gives each block's area and extracted wiring capacitance from its own sign-off run, and its block row.

| block | area (um2) | wiring (fF) | in the channel | block row, worst figure | matching kept |
|---|---|---|---|---|---|
| core (potentiostat, integrator, CDS) | 36348 | 1173 | 1 | core_swing, 1.072 to 1.293 V | input pair as a common-centroid row of eight units a side, interdigitated loads, C_int, C_a and C_hold from one 0.5 pF unit, R_iso from ten equal segments |
| bias | 34462 | 1916 | 1 | bias_vclamp, 1.538 to 1.637 V; bias_unit_current, 0.754 to 1.314 uA | K = 4 device and its unit as a common centroid, the PMOS mirrors side by side, xr2, xrx and xr3 from 28.08 um segments interleaved in two mirrored rows |
| lshv | 458 | 22 | 6 | lshv_delay, 5.13 ns at most; lshv_static, 0.133 nA at most | latch pair and buffers mirrored about one axis, the input inverter's PMOS in its own NWell on VDD_DIG |
| guard | 6482 | 181 | 1 | guard_code, 90 nV at most | the kit's rules only |
| weprot (protection of WE) | 4313 | 170 | 1 | weprot_leak, 0.0186 pA | every diffusion on the pad inside a ring held at shield |

The channel's analog blocks cover 84354 um2 in all, counting the six level shifters, before the assembly of the macro. The protection's wiring comes from the project's own extraction (`layout/extract.py`), because Magic extracts none of the kit's ESD cells (`doc/protection.rst`, 7.2). `layout/rules.py` measures the largest distance from N+ to a substrate tie (LU.b, 20 um) and the wide-line spaces on every layout: 11.1, 9.2, 5.0, 3.0 and 1.86 um for the core, bias, level shifter, guard and protection, with no spacing violation. The pictures below are written by `layout/png.py` from each GDS (`make build/NAME_layout.png`).

![core layout](doc/core_layout.png)
![bias layout](doc/bias_layout.png)
![level shifter layout](doc/lshv_layout.png)
![guard layout](doc/guard_layout.png)
![protection layout](doc/weprot_layout.png)

### 2.3 Electrode offset and wake-up over mismatch

The offset rows are judged over 30 fixed-seed mismatch samples at VREF 0.3 V and 0.6 V, the locked row at tt_3v3_27 and the project's rows at ss_3v0_m40 and ff_3v6_85. About 5 mV of the mean is the drop of 50 nA across R_iso, which the limit includes. With the five leaves drawn, 8 of the 60 runs at tt_3v3_27 and 4 of the 120 at the extreme corners gave no value in the clean-clone run, so the three offset rows stand in `signoff/pending` (`doc/failures.rst`, 8.7). Before the leaves were drawn, the OTA's own offset (SN less VREF) had a sigma of 0.262 to 0.264 mV over those samples on the extracted core, against its budget of 0.4 mV, with input pair units of 45 um and loads of 9/24. The extraction splits each pair unit into its three fingers, which leaves the expected sigma unchanged: over 200 samples at tt_3v3_27 the earlier eight-unit pair gave 0.376 mV on the schematic and 0.364 mV extracted (`doc/failures.rst`, 2.16). Outside CI, `make wake-mismatch` ran the wake bench on the extracted core over 30 seeds: 30 of 30 at ss_3v0_m40 and 30 of 30 at ff_3v6_85 within 50 us.

### 2.4 Working electrode

The protection of WE (`cells/weprot.spice`, `doc/protection.rst`) holds every junction on the pad between the pad and a shield that 100 kOhm of rppd keeps at VREF, so it leaks 0.0186 pA at 85 C (weprot bench, extracted protection), where the kit's analog pad cell leaks -491 to +2635 pA through the same bench. It puts 168 fF on the electrode's node and adds 1 kOhm in series. A human-body discharge of 2 kV from WE puts 10.1 V on SN against VSS (`make discharge`, `doc/protection.rst`, 8), so the protection is not yet rated for 2 kV, and the chip must hold a clamp between VDD and VSS at least as strong as that of the kit's sg13g2_IOPadIOVdd. A sink that the loop turns on when Mn is starved takes a net anodic current from SN (`doc/abuse.rst`, 5): at -100 pA over 20 frames at 85 C, WE stays within 0.29 mV of its level. `make anodic` ran 100 frames on the extracted core at ss_3v0_m40, 85 C: 0.254 mV and 0.58 mV/s at -100 pA, 0.238 mV and 1.11 mV/s at -10 pA, and 0.237 mV and 0.025 mV/s at zero. The sink holds about 0.25 nA, and while the current is anodic the channel reads about zero.

### 2.5 Noise

The noise estimate is the root sum of squares of the terms that the noise bench prints apart, at VOUT: thermal noise of R_iso and R_s on C_dl, the OTA, the sample switch's kT/C, the clamp's kT/C, the noise of vclamp held on H at clamp release and the follower in the hold phase. The potentiostat loop runs as its schematic in this bench, so that the electrode's share can be named device by device, and the clamp level comes from the bias's schematic; the switch terms and the follower come from the extracted core. The datasheet lists each term with its source. The electrode's shot noise (224 uV at 50 nA over 100 us) is not included, because the bench's current source is noiseless. ngspice has no periodic noise analysis, so the figure is an estimate from `.noise` plus kT/C.

### 2.6 Model, sequencer and flow

The model bench fits the model's parameters from the extracted core at each corner and compares one 50 nA frame with the transistors (`doc/model.rst`). The sequencer's testbench runs 1676 checks around the model, EN's latency in both phases of CLK among them, and the reset test runs the RTL and the synthesised netlist with the kit's cell models (`doc/sequencer.rst`). EN reaches the clock gate through a latch open while CLK is high, so EN rising starts the wake at the second rising edge of CLK when CLK is high at its edge and at the third when it is low. The stock OpenROAD flow routes the sequencer with no violation (`doc/flow.rst`).

### 2.7 Runs outside CI

`doc/abuse.rst` holds the supply-order, overrange, settle-count and anodic runs, `doc/protection.rst` the kit's pad cell beside the protection, and `doc/crossings.rst` the short block benches at the crossings of the ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, and the passives against the transistors), all on the schematic unless they say otherwise.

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
make test     # builds the sequencer and the core from source, runs the unit tests, the testbench, the reset test and both sign-off runs
```

Other targets are `make sweep IIN=0:5n:50n`, `make wake`, `make layout drc lvs pex` (every drawn leaf), `make rules`, `make rtl`, `make model-check CORNER=tt_3v3_27` (the model bench and the model's linearity record), `make seq-bench`, `make reset-test`, `make flow` (the sequencer through the stock OpenROAD flow) and `make datasheet` (writes `doc/datasheet.rst` and its curves from the last sign-off run in `build/signoff`), and, outside CI, `make wake-mismatch` (on the extracted core), `make anodic`, `make settle-count`, `make crossings` and `make discharge` (the human-body discharge of WE, `doc/protection.rst`, 8). The kit's analog pad cell runs through the protection's bench from `benches/kitpad.toml`, a configuration that CI does not run (`doc/protection.rst`, 4.2).

The project needs the sign-off command `signoff`, which is installed on the design machines. It runs every bench at the three corners of the locked limits and judges each figure. Only a last line of SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the run ends in SIGNOFF OPEN, which CI accepts, and SIGNOFF FAIL or ERROR fails CI. The two layout rules that `layout/rules.py` measures on the GDS are rows of signoff/horpot.toml, one run for each drawn layout. The tools yosys, ngspice, iverilog, the OpenROAD flow under `FLOW_HOME`, KLayout's Python module (`PYTHON_EXE`) and the IHP SG13G2 PDK under `PDK_ROOT` come with the machine image; `.ci/run` installs the Debian and Python packages it uses.

## 5. Simulation cost

The table below records the wall time of the longer runs in the sign-off run of `.ci/run` on a clean clone, eight runs at a time, taken from the times of each run's files.

| run | simulated time | wall time of one run |
|---|---|---|
| frame, channel with the RTL sequencer | 458.5 us | 174 to 210 s per corner (before the leaves were drawn) |
| wake, two channels on one sequencer | 170 us | 157 to 215 s per corner (before the leaves were drawn) |
| overrange, one channel with the RTL sequencer, one run for each fault | 697 us | about 9 minutes at ss_3v0_m40 and over 15 minutes at ff_3v6_85 on the drawn leaves |
| seqidle, standard cells at transistor level, power-down as in use | 32 us | 13 min at tt_3v3_27 |
| `.ci/run` on a clean clone, 8 cores, drawn leaves | | 35 min 44 s of wall time (2144 s, green, SIGNOFF OPEN), over the 20 minutes aimed at; the overrange runs at ff_3v6_85 and seqidle set it |

The standard-cell sequencer alone at transistor level costs about 12 s of CPU per simulated microsecond (``benches/blocks/seq_tran.sp``), which would put one frame of the whole channel near 50 minutes per corner, so the channel's benches run the sequencer as its RTL.

## 6. Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block, and the parents pstat, core, channel and horpot |
| layout | one layout script per drawn block, their shared drawing helpers, the protection's own extraction, the rule measure and the picture writer |
| rtl | the sequencer in SystemVerilog and the writer of its transistor-level netlist |
| model | the real-number model of the channel and the macro, its fit bench, the linearity record and its INL |
| tb | the sequencer's testbench, the reset test, the model's own benches and the commands that run them |
| flow | the Yosys synthesis script, the OpenROAD flow's configuration, constraints and report hook, the command that runs it and the reader of its figures |
| benches | sign-off benches, and the kit pad's comparison configuration; benches/blocks holds the block design benches |
| benches/measure, benches/run | the measures that the benches' post steps call (line fit, noise integral, phase margin, wake band), and the runners of decks outside signoff |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | unit tests of the measurement code, with their inputs in tests/cases and the planted faults in tests/faults |
| doc | the datasheet, the design review table, the design failure notes, the abuse, protection, crossing, model, sequencer and flow documents, the curves and the layout pictures, and the writers of the datasheet and its curves |

`build/rtl/seq.spice` is written by `make rtl` from the synthesised netlist by `rtl/seq_spice.py`, and is never committed.
