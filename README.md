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

Every figure below is from the schematic with the kit's devices and estimated wire loads; the core is not drawn yet, so no figure comes from an extracted layout, and the real-number model is not built. Each figure names the bench that made it in the sign-off run (`signoff run signoff/horpot.toml`, bench deck in `benches/`), and the worst corner over tt_3v3_27, ss_3v0_m40 and ff_3v6_85.

| row | limit | figure | worst corner | source | run |
|---|---|---|---|---|---|
| function_tt (output swing, 50 nA) | 0.95 to 1.35 V | 1.201 V | tt_3v3_27 | schematic | frame |
| function (output swing, 50 nA) | 0.85 to 1.45 V | 1.093 to 1.333 V | ss_3v0_m40, ff_3v6_85 | schematic | frame |
| inl | 0.3 % FS | 0.038 % FS | ff_3v6_85 | schematic | sweep |
| drift (85 C) | +/-100 pA | 2.8 pA | ff_3v6_85 | schematic | drift |
| we_offset (mean +/- 3 sigma, 30 samples) | +/-12 mV | -6.84 to -3.72 mV | tt_3v3_27, VREF 0.3 V | schematic | offset |
| wake | 50 us | 24.2 to 27.4 us | ss_3v0_m40 | schematic | wake |
| power_active (channel, both supplies) | 0.35 mW | 0.122 mW | tt_3v3_27 | schematic | frame |
| power_down (channel, both supplies) | 100 nA | 2.4 nA | tt_3v3_27 | schematic | frame |
| seq_power_active (sequencer, 1.2 V) | 5 uW | 0.83 uW | tt_3v3_27 | schematic | seqsupply |
| seq_power_down (sequencer, 1.2 V) | 40 nA | 40.3 nA, unmet | tt_3v3_27 | schematic | seqsupply |
| drift_stretch (85 C) | +/-20 pA | 2.8 pA | ff_3v6_85 | schematic | drift |
| noise_stretch | 200 uV rms | 533 uV rms, unmet | tt_3v3_27 | schematic, estimate from .noise plus kT/C | noise |
| loop_stability | 45 deg | 64.6 deg | ss_3v0_m40, 50 nA | schematic | loop |
| bias_startup | 10 us | 0.10 us | ss_3v0_m40 | schematic | startup |
| model_agreement | +/-1 % FS | not built | | model | |
| seq_bench, seq_reset, flow_* | | not built | | | |

The frame bench sequences the channel with the sequencer's RTL in Icarus (d_cosim), because the synthesised standard cells cost about 12 s of CPU per simulated microsecond at transistor level. The rows power_active and power_down therefore hold the channel alone, and the seqsupply bench simulates the synthesised netlist at transistor level for its own 1.2 V current. Added together, active power is 0.123 mW and power-down current 42.7 nA at tt_3v3_27. The sequencer's power-down current is taken with RST_N low and CLK running, where the clock gate is shut as it is in power-down after the first settle count.

### 2.1 Electrode offset

The offset row is judged over 30 fixed-seed mismatch samples at tt_3v3_27, at VREF 0.3 V and 0.6 V, as the mean less and plus three standard deviations. About 5 mV of the mean is the drop of 50 nA across R_iso, which the limit includes. The sign-off run writes its table to `build/signoff/horpot/spec/table.md`.

The wake bench runs the 1 nA channel on the largest electrode (100 kOhm, 1 nF) and the 50 nA channel on the smallest (10 kOhm, 100 pF), and takes the settled electrode voltage as SN at the end of the record, which the loop holds, less I_in x R_iso. Its figure comes from devices without mismatch. The OTA's offset sigma is 0.47 mV, so three sigma plus the systematic offset and I_in x R_hold can exceed the 1 mV that the handover allows at the largest electrode. Outside CI, `make wake-mismatch` runs the wake bench over the offset run's 30 seeds: 27 of 30 were within 50 us at ss_3v0_m40 and 28 of 30 at ff_3v6_85, and every miss was the 1 nA channel on the largest electrode. That case stands in `signoff/pending`.

### 2.2 Noise

The noise estimate is the root sum of squares of the terms that the noise bench prints apart, at VOUT: thermal noise of R_iso and R_s on C_dl (321 uV), the OTA (195 uV), the sample switch's kT/C (80 uV), the clamp's kT/C (55 uV), the noise of vclamp held on H at clamp release (338 uV) and the follower in the hold phase (144 uV). The electrode's shot noise (224 uV at 50 nA over 100 us) is not included, because the bench's current source is noiseless. ngspice has no periodic noise analysis, so the figure is an estimate from `.noise` plus kT/C.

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
make test     # builds the sequencer from source, runs the unit tests and the sign-off run
```

Other targets are `make sweep IIN=0:5n:50n`, `make wake`, `make wake-mismatch` (30 seeds, outside CI) and `make rtl`. The targets `make core drc lvs pex`, `make model-check`, `make flow` and `make datasheet` are not built yet and stop with a message.

The project needs the sign-off command `signoff`, which is installed on the design machines. It runs every bench at the three corners of the locked limits and judges each figure. Only a last line of SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the run ends in SIGNOFF OPEN, which CI accepts, and SIGNOFF FAIL or ERROR fails CI. The tools yosys, ngspice, iverilog and the IHP SG13G2 PDK under `PDK_ROOT` come with the machine image; `.ci/run` installs the Debian and Python packages it uses.

## 5. Simulation cost

The table below records the CPU time of the whole-channel runs on this machine.

| run | simulated time | CPU |
|---|---|---|
| frame, channel with the RTL sequencer | 458.5 us | 72 s at tt_3v3_27 (about 0.16 s per simulated us) |
| wake, two channels on one sequencer | 130 us | about 60 s per corner |
| seqsupply, standard cells at transistor level | 16 us | 167 s at tt_3v3_27 (about 10 s per simulated us) |
| `make sim CORNER=ss_3v0_m40` | 458.5 us | 64 s of wall time |
| `.ci/run` on a clean clone, 8 cores | | 2 min 55 s to 3 min 32 s of wall time over the last two runs (9 to 11 min of CPU) |

The standard-cell sequencer alone at transistor level costs about 12 s of CPU per simulated microsecond (``benches/blocks/seq_tran.sp``), which would put one frame of the whole channel near 50 minutes per corner.

## 6. Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block, and the parents pstat, core, channel and horpot |
| rtl | the sequencer in SystemVerilog |
| flow | the Yosys synthesis script |
| benches | sign-off benches; benches/blocks holds the block design benches |
| scripts | the line fit, the noise integral, the netlist writer and the hand-run helper |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests of the measurement code, with their inputs in tests/cases |
| doc | the design review table and the design failure notes |

`build/rtl/seq.spice` is written by `make rtl` from the synthesised netlist by `scripts/seq_spice.py`, and is never committed.
