=====================
horpot design review
=====================

1. Findings
===========

The architecture was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. The findings and the later cases are kept
here with the fix that was taken and the run that covers each. A finding whose
test is not built yet says so, and its item stands in ``signoff/pending``.

1.1 Review of the architecture
------------------------------

The table below lists the findings of the architecture review.

+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| id  | failing case                           | severity | fix                                    | test or run                              |
+=====+========================================+==========+========================================+==========================================+
| R1  | The loop holds SN, so the electrode    | high     | Electrode range restated (R_s 10 to    | ``wake`` bench at 1 nA (100 kOhm, 1 nF)  |
|     | relaxes through (R_iso + R_s) C_dl. A  |          | 100 kOhm, C_dl 100 pF to 1 nF), hold   | and 50 nA (10 kOhm, 100 pF), settled     |
|     | 2 nF, 1 kOhm electrode with -2 mV of   |          | switch of 1 kOhm from SN to VREF,      | value from SN less I_in x R_iso, every   |
|     | offset came within 1 mV only 190 us    |          | SETTLE[1:0] counts of 64 to 1280       | corner, extracted core: 22.9 to 25.6 us  |
|     | after hold release.                    |          | cycles before READY.                   | (row wake). ``make wake-mismatch``, 30   |
|     |                                        |          |                                        | seeds, schematic: 30 of 30 at            |
|     |                                        |          |                                        | ss_3v0_m40, 28 of 28 simulated at        |
|     |                                        |          |                                        | ff_3v6_85 (two seeds stop at the         |
|     |                                        |          |                                        | operating point, pending). ``make        |
|     |                                        |          |                                        | settle-count`` at tt_3v3_27: first frame |
|     |                                        |          |                                        | within 0.01% FS of the tenth for every   |
|     |                                        |          |                                        | code (doc/abuse.rst).                    |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| R2  | Power-down current on the 1.2 V supply | high     | Latch clock gate at the CLK input,     | ``frame`` prints i_pd_vdd_na and         |
|     | with CLK running: synchroniser flops   |          | enabled by EN and held on until the    | i_pd_dig_na apart from a transient with  |
|     | and cell leakage above the 40 nA share.|          | power-down entry is complete.          | CLK running (row power_down holds the    |
|     |                                        |          |                                        | sum). The flow's report_power comes with |
|     |                                        |          |                                        | the flow (pending).                      |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| R3  | VDD present and VDD_DIG absent leaves  | high     | ``guard`` in the VDD domain forces the | ``supply_order`` bench, each supply      |
|     | the level-shifter latches undefined.   |          | power-down code below about 0.8 V.     | alone for 1 ms in both orders, latches   |
|     |                                        |          |                                        | started both ways, rows at both extreme  |
|     |                                        |          |                                        | corners: the code held throughout; the   |
|     |                                        |          |                                        | level shifters' crowbar of 0.55 mA was   |
|     |                                        |          |                                        | found here and fixed (design failures,   |
|     |                                        |          |                                        | 1.7).                                    |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| R4  | Overrange drives the regulating NMOS   | high     | Catch on INT (NMOS follower from       | Catch in ``integ``; OTA output clamp in  |
|     | into triode, the OTA rails and the     |          | vclamp), OTA output clamped below VREF | ``ota``. ``overrange`` bench at both     |
|     | next reset kicks the electrode.        |          | + 1.5 V.                               | extreme corners: the loop stays closed   |
|     |                                        |          |                                        | and each later frame reads the charge    |
|     |                                        |          |                                        | through the WE pin within 0.16% FS while |
|     |                                        |          |                                        | it is in range, but the first frame      |
|     |                                        |          |                                        | after a 200 nA frame or a short reads    |
|     |                                        |          |                                        | high by the electrode's own recharge.    |
|     |                                        |          |                                        | Three attempts (design failures, 2.14)   |
|     |                                        |          |                                        | and the rows stay in                     |
|     |                                        |          |                                        | ``signoff/pending``. Row drift covers    |
|     |                                        |          |                                        | the catch's leakage.                     |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| R5  | A sample edge on the rising edge that  | medium   | clamp and smp come from falling-edge   | ``frame`` prints clamp_lag_ns and        |
|     | also closes the reset loses up to 16%  |          | flops, so smp opens half a clock       | smp_rst_ns at the level-shifter outputs. |
|     | FS through level-shifter skew.         |          | before rst rises.                      | The sequencer's testbench (row           |
|     |                                        |          |                                        | seq_bench) checks every edge of the      |
|     |                                        |          |                                        | frame, and the planted fault that moves  |
|     |                                        |          |                                        | clamp and smp to the rising edge fails   |
|     |                                        |          |                                        | it.                                      |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| R6  | The CDS load took the swing the rows   | medium   | 4 pF of cap_cmim on INT in total (C_int| Rows function and function_tt; the sweep |
|     | assume.                                |          | 3.5 pF, C_a 0.5 pF), loss to VOUT 8%   | prints the gain (24.1 mV/nA at tt).      |
|     |                                        |          | or less.                               |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| R7  | CPU time of the whole-channel run      | medium   | Frame bench of about 260 us, wake      | README records CPU per simulated         |
|     | against the 30-minute CI aim.          |          | bench on its own, three corners first. | microsecond, ``make sim`` at ss_3v0_m40  |
|     |                                        |          |                                        | and the CI wall time.                    |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| R8  | The noise split left out the thermal   | medium   | Noise budget taken as charge at INT;   | ``noise`` prints electrode, OTA, TG and  |
|     | noise of R_iso and R_s on C_dl.        |          | the stretch row is expected unmet.     | clamp terms apart (row noise_stretch).   |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+

1.2 Second review of the plan
-----------------------------

Three more cases were worked by hand through the plan. Each is kept below in
short form with what was done.

+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| id  | failing case                           | severity | fix                                    | test or run                              |
+=====+========================================+==========+========================================+==========================================+
| S1  | At 1 nA with the OTA offset below      | high     | A sink of about 20 nA on SN during the | Fixed. ``benches/blocks/pstat_settle.sp``|
|     | VREF, the regulating NMOS turns off at |          | first half of the settle count, on a   | at tt_3v3_27, 1 nA, nominal electrode,   |
|     | hold release and C_dl discharges only  |          | sixth control line (bleed), fading out | offset forced to -1.5 mV and +1.5 mV:    |
|     | by I_in, so the first frames read low. |          | over microseconds, so the loop has the | first window -0.006% and +0.004% FS with |
|     |                                        |          | second half to recover.                | the sink, -2.0% and +0.012% FS without.  |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| S2  | The allowed OTA offset (1.5 mV at 3    | high     | Offset sum held under 1 mV; the wake   | Eight pair units a side and a smaller    |
|     | sigma) plus I_in x R_hold breaks the   |          | bench takes its settled value from the | second stage (design failures, 2.11,     |
|     | 50 us wake limit at the largest        |          | closed loop, not the record's end.     | 2.12 and 2.15). ``make wake-mismatch``   |
|     | electrode.                             |          | Fixed.                                 | over 30 seeds, schematic: 30 of 30       |
|     |                                        |          |                                        | within 50 us at ss_3v0_m40, 28 of 28     |
|     |                                        |          |                                        | simulated at ff_3v6_85, where two seeds  |
|     |                                        |          |                                        | find no operating point (listed in       |
|     |                                        |          |                                        | ``signoff/pending``).                    |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| S3  | With EN high at power-up, READY comes  | high     | After RST_N, hold stays on for one     | Fixed in ``rtl/seq.sv``: the count runs  |
|     | before C_dl has charged from 0 V.      |          | more settle count, in power-down or at | in power-down with the clock gate open,  |
|     |                                        |          | the start of the first wake.           | or is added to the first wake.           |
|     |                                        |          |                                        | ``benches/blocks/frame_powerup.sp`` at   |
|     |                                        |          |                                        | tt_3v3_27 (VREF ramped from 0 V, EN      |
|     |                                        |          |                                        | high, SETTLE 1): first swing 1.20114 V   |
|     |                                        |          |                                        | against 1.20107 V from a settled start.  |
|     |                                        |          |                                        | The sequencer's testbench checks the     |
|     |                                        |          |                                        | extra count in power-down and in the     |
|     |                                        |          |                                        | wake.                                    |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+

1.3 Review of the first transistor cut
--------------------------------------

The first cut's cells, benches and sequencer were read again against the
specification, and the figures in doubt were rerun. No locked row failed. The
table below lists its findings with the fix and the row or run that covers
each.

+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| id  | failing case                           | severity | fix                                    | test or run                              |
+=====+========================================+==========+========================================+==========================================+
| L1  | Mn's transconductance follows the      | medium   | Three attempts failed (standing        | Project row ``loop_low_current`` at 10   |
|     | input, so the loop margin falls below  |          | current returned into INT, a larger    | pA and 100 pA over the electrode box,    |
|     | 45 degrees under about 0.2 nA on the   |          | R_iso, and the standing current with a | listed in ``signoff/pending``: 44.3      |
|     | smallest electrode (16 degrees at 10   |          | release kick on INT; see the design    | degrees at 10 pA at ss_3v0_m40 on the    |
|     | pA).                                   |          | failures, 2.13). Fixed later by C_f,   | extracted core, met at the other         |
|     |                                        |          | see M3.                                | corners. Met since C_f (M3).             |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| L2  | The drift row takes the leakage slope  | medium   | Leakage slope kept as the drift        | Project row ``window_zero`` on the       |
|     | alone, while the whole window at zero  |          | figure. Half-size dummy switches on A  | ``drift`` bench at 85 C, every corner.   |
|     | input read about -143 pA, mostly the   |          | take back the sample switch's channel  |                                          |
|     | sample switch's charge.                |          | charge.                                |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| L3  | The wake record ended while the        | low      | Record to 170 us, more than 40 us      | Row ``wake``; the bench prints           |
|     | settling sink still faded.             |          | after the sink's line falls.           | sink_off_us. ``make wake-mismatch``      |
|     |                                        |          |                                        | repeated over 30 seeds.                  |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| L4  | The start-up figure ignored a fivefold | low      | Entry into a band of 10% from either   | Row ``bias_startup``; the bench prints   |
|     | overshoot.                             |          | side. The overshoot upsets no block,   | the overshoot.                           |
|     |                                        |          | so the kick is unchanged.              |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| L5  | Figures in the README and the pending  | low      | Each figure is copied from the run     | README, ``signoff/pending`` and doc/     |
|     | list differed from the benches.        |          | that the document names.               | name the run of every figure.            |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+

1.4 Review of the drawn core
----------------------------

The drawn and extracted core, the benches, the sequencer and the documents were
read against the specification, and short probes were run, among them an
integration run with the kit's analog pad cell on WE. Every locked row held.
The table below lists the findings with the fix and the row or run that
covers each. Minor findings are marked m.

+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| id  | failing case                           | severity | fix                                    | test or run                              |
+=====+========================================+==========+========================================+==========================================+
| M1  | Mn can only source current into WE, so | high     | A sink controlled by the loop itself:  | Rows anodic_excursion (1 mV) and         |
|     | a net anodic current turns it off and  |          | a replica of Mn with its source at     | anodic_rate (10 mV/s), 20 frames at -100 |
|     | WE drifts at I/C_dl (ff_3v6_85,        |          | VREF takes 0.4 nA from a PMOS source   | pA, 85 C, ss_3v0_m40 and ff_3v6_85,      |
|     | nominal electrode, -10 pA: +3.3 mV     |          | while Mn conducts; when the OTA turns  | extracted core. make anodic: 100 frames  |
|     | after 100 ms).                         |          | Mn off, the excess flows through a     | at -100 pA, -10 pA and zero, recorded in |
|     |                                        |          | level shift and a diode, and a 1:1     | the abuse document, 5.3.                 |
|     |                                        |          | NMOS takes the electrode's current     |                                          |
|     |                                        |          | from SN to VSS (abuse document, 5;     |                                          |
|     |                                        |          | design failures, 2.18 to 2.21). It     |                                          |
|     |                                        |          | holds up to about 0.25 nA of net       |                                          |
|     |                                        |          | anodic current.                        |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| M2  | The OTA's offset sigma read 0.43 mV on | high     | The extraction splits each             | Rows ota_offset_sigma (sigma of SN less  |
|     | the extracted core over the 30 seeds,  |          | three-finger pair unit into three      | VREF at most 0.4 mV) and                 |
|     | against 0.4 mV, while the documents    |          | devices of the same total area, so the | we_offset_corners (3 sigma within 12     |
|     | gave 0.305 mV.                         |          | expected sigma is unchanged (200       | mV), 30 samples at ss_3v0_m40 and        |
|     |                                        |          | samples: 0.376 mV on the schematic,    | ff_3v6_85, both VREF ends. make          |
|     |                                        |          | 0.364 mV extracted) and the 30 seeds   | wake-mismatch on the extracted core:     |
|     |                                        |          | fall differently. Pair units widened   | 30 of 30 seeds within 50 us at           |
|     |                                        |          | to 45 um and loads to 9/24 (design     | ss_3v0_m40 and 30 of 30 at ff_3v6_85.    |
|     |                                        |          | failures, 2.16); documents corrected.  |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| M3  | The 10 pA margin rested on 6.5 fF of   | medium   | A drawn 0.1 pF cap_cmim from the gate  | Row loop_margin (55 degrees at 1 nA and  |
|     | extracted wiring from Mn's gate to SN  |          | to SN carries the loop above gm/(2 pi  | 50 nA) and loop_low_current (45 degrees  |
|     | (17 degrees on the schematic), and the |          | C_f), so the crossover no longer       | at 10 pA and 100 pA) on the extracted    |
|     | 50 nA margin stood 2.6 degrees above   |          | follows Mn's current (design failures, | core with the protection and the pad.    |
|     | 45.                                    |          | 2.17).                                 | Schematic, loop bench at ss_3v0_m40 and  |
|     |                                        |          |                                        | ff_3v6_85 (signoff sim --schematic):     |
|     |                                        |          |                                        | 65.4 degrees at 50 nA and 97.8 at 100 pA |
|     |                                        |          |                                        | (ss_3v0_m40), 64.5 and 95.9 (ff_3v6_85). |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| M4  | The headline power-down figure (2.43   | medium   | The README and the datasheet give the  | README results table and datasheet,      |
|     | nA) left out the sequencer.            |          | goal power_down_total, both supplies   | section 3, from the CI run.              |
|     |                                        |          | with the standard-cell sequencer, as   |                                          |
|     |                                        |          | the specification's figure, and name   |                                          |
|     |                                        |          | the row power_down the channel's       |                                          |
|     |                                        |          | share.                                 |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| M5  | The two rule rows stood open as        | medium   | The rows latch_up_tie and              | Rows latch_up_tie and wide_line_spacing  |
|     | 'tool:' although a command bench with  |          | wide_line_spacing moved to             | in CI.                                   |
|     | no_corners and no cell runs in a       |          | signoff/horpot.toml, one run for each  |                                          |
|     | configuration of kind models.          |          | drawn layout (at = {layout = [...]});  |                                          |
|     |                                        |          | the two 'tool:' items dropped.         |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| M6  | The clock gate's enable took EN        | low      | The EN synchroniser's first stage is a | Row seq_bench (the testbench checks both |
|     | without synchronisation, and the       |          | latch open while CLK is high, which    | phases of EN), seq_reset, seq_power_down |
|     | release of RST_N opened the gate       |          | also carries the first count's request | (57.3 nA in a signoff sim run at         |
|     | directly.                              |          | after reset; the gate's enable no      | tt_3v3_27), the flow rows (design        |
|     |                                        |          | longer holds RST_N. The EN-to-wake     | failures, 6.3 and 6.4).                  |
|     |                                        |          | latency is two edges for EN changed    |                                          |
|     |                                        |          | while CLK is high and three while it   |                                          |
|     |                                        |          | is low (sequencer document, 3.1).      |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| M7  | The kit's analog pad cell on WE leaks  | high     | A protection of WE of its own          | Rows weprot_leak and weprot_leak_zero (5 |
|     | 0.3 to 2.6 nA at 85 C, more than the   |          | (cells/weprot.spice): diode pairs from | pA at 85 C, three corners, both VREF     |
|     | drift budget.                          |          | the pad to a shield that 100 kOhm of   | ends). The kit's pad cell through the    |
|     |                                        |          | rppd holds at VREF, rail diodes on the | same bench, recorded in the protection   |
|     |                                        |          | shield, 1 kOhm in series to the core   | document. The protection stands in front |
|     |                                        |          | (design failures, 7.1; protection      | of the core in every bench of the        |
|     |                                        |          | document).                             | channel.                                 |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| M8  | A protection leakage of 20 pA would    | medium   | The protection's target is 5 pA at 85  | Rows weprot_leak and weprot_leak_zero;   |
|     | use up the 10 pA drift of the planned  |          | C; its diodes see only the drop across | row drift with the protection in front   |
|     | 5 nA range.                            |          | R_iso.                                 | of WE.                                   |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| m   | Noise terms were labelled extracted    | low      | The datasheet's noise table names each | Datasheet, section 7.                    |
|     | core although the electrode and OTA    |          | term's source.                         |                                          |
|     | terms come from the potentiostat's     |          |                                        |                                          |
|     | schematic.                             |          |                                        |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| m   | Wake figures in the documents differed | low      | Copied from the CI run.                | README and this table.                   |
|     | from the run.                          |          |                                        |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| m   | The extraction leaves the rppd bodies  | low      | The kit's rppd model carries the       | benches/blocks/rppd_body.sp at tt_3v3_27 |
|     | of R_iso and R_z on floating nets.     |          | body's capacitance to its bulk         | and ff_3v6_85 (benches/run/ngrun).       |
|     |                                        |          | terminal, 5.63 fF for one R_iso        |                                          |
|     |                                        |          | segment, so the extracted netlist      |                                          |
|     |                                        |          | keeps it and no capacitor is added. No |                                          |
|     |                                        |          | 'tool:' item.                          |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| m   | The frame bench's operating point came | low      | The datasheet reads the method from    | Datasheet, section 3.                    |
|     | from an ngspice fallback, unstated.    |          | each corner's log.                     |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| m   | The datasheet did not state VREF's     | low      | Stated: the electrode's whole current  | Datasheet, section 6.                    |
|     | current in power-down.                 |          | through hold, R_iso and the            |                                          |
|     |                                        |          | protection, up to several uA into a    |                                          |
|     |                                        |          | shorted WE.                            |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+

1.5 Review of the plan beyond the specification
-----------------------------------------------

The plan for margins by design, the three input ranges and the assembled
macro was worked through by hand against the project as it stood. P2 and P3
bear on this change and are listed below. P1, P4 and P5 belong to the input
ranges and the assembled macro, which are not built yet.

+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| id  | failing case                           | severity | fix                                    | test or run                              |
+=====+========================================+==========+========================================+==========================================+
| P2  | A protection and the bond pad load the | medium   | The protection is passive (no bias, no | Rows loop_stability, loop_margin and     |
|     | loop, and a buffer held from the bias  |          | control input), so power-down and      | loop_low_current with the protection and |
|     | would be off in power-down.            |          | VDD_DIG absent leave it as in          | the pad; rows weprot_leak and            |
|     |                                        |          | operation. The loop bench carries it   | weprot_leak_zero.                        |
|     |                                        |          | and 31 fF of bond pad (80 um of        |                                          |
|     |                                        |          | TopMetal2, from the kit's capacitance  |                                          |
|     |                                        |          | table) in front of WE; it adds 138 fF  |                                          |
|     |                                        |          | on the electrode's node (weprot bench, |                                          |
|     |                                        |          | c_pad_ff).                             |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| P3  | 100 frames of the anodic bench cost    | high     | CI judges 20 frames at -100 pA by WE's | Rows anodic_excursion and anodic_rate;   |
|     | too much for CI, and -10 pA moves the  |          | excursion and its rate over the last   | make anodic (abuse document, 5.3). CI    |
|     | unrepaired WE too little.              |          | ten; the 100-frame run at three        | wall time in the README.                 |
|     |                                        |          | currents is make anodic, recorded.     |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+


1.6 Review of the margins work
------------------------------

The landed protection of WE, the anodic sink, the feedforward capacitor, the
enlarged input pair and the sequencer's latch were read against the
specification and the plan, with one short probe of the anodic bench. F1 to
F3 are its findings, and the table below gives each with its test. D1 was
found later, in the documents.

+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| id  | failing case                           | severity | fix                                    | test or run                              |
+=====+========================================+==========+========================================+==========================================+
| F1  | cells/weprot.spice held xwsh, an       | medium   | Both are removed from the cell. The    | signoff/weprot.toml: DRC, LVS and        |
|     | isolbox that stood for the NWell's     |          | isolated p-well is drawn from the      | extraction, rows weprot_leak and         |
|     | substrate junction and is drawn as no  |          | isolbox's layers without its           | weprot_leak_zero at 85 C (0.0186 pA);    |
|     | device, and xbox, an isolbox that      |          | recognition, the rail diodes are the   | the same rows in signoff/horpot.toml.    |
|     | Magic does not extract; no LVS can     |          | kit's ESD cells, which send the cell   | signoff's LVS refusal of isolbox is a    |
|     | pass either.                           |          | to the kit's KLayout LVS deck, and the | tool row in signoff/pending.             |
|     |                                        |          | protection is simulated from the       |                                          |
|     |                                        |          | project's own extraction               |                                          |
|     |                                        |          | (layout/extract.py). The well          |                                          |
|     |                                        |          | junctions stand beside the cell in the |                                          |
|     |                                        |          | protection's bench (protection         |                                          |
|     |                                        |          | document, 7.2).                        |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| F2  | No bench showed a discharge, because   | medium   | A discharge bench applies 2 kV of the  | make discharge (benches/discharge.toml,  |
|     | the kit's antenna diode models hold no |          | human-body model from WE to VSS and to | outside CI): SN reaches 10.1 V against   |
|     | forward conduction.                    |          | VDD in both polarities, with the       | VSS at +2 kV, against a 7.3 nm gate      |
|     |                                        |          | stripes as the kit's ESD diode models  | oxide and 5.3 V of drain breakdown in    |
|     |                                        |          | of the same area and the kit's RC-     | the kit's process specification          |
|     |                                        |          | triggered rail clamp. The datasheet    | (protection document, 8.2). It stays     |
|     |                                        |          | states the clamp that the chip must    | open in signoff/pending, and the clamp   |
|     |                                        |          | provide on VDD.                        | built without the kit's antenna diode is |
|     |                                        |          |                                        | a tool row there.                        |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| F3  | seq_power_down was taken with RST_N    | medium   | The stops are the models' numerics,    | Rows seq_power_down (seqidle bench,      |
|     | low, while in use the sequencer sits   |          | not a race: every node held a clean    | tt_3v3_27) and seq_power_down_gate (the  |
|     | with RST_N high and EN low after its   |          | logic level at the stop, and its cycle | gated clock stays below 0.1 V over the   |
|     | first settle count; runs in that state |          | moved with each change of solver, step | record); goal power_down_total.          |
|     | stopped with 'timestep too small' at   |          | limit, edges and tolerances (design    |                                          |
|     | clock edges.                           |          | failures, 6.5). The row is taken by    |                                          |
|     |                                        |          | benches/seqidle.sp in the state of     |                                          |
|     |                                        |          | use, with the first count on a 10 MHz  |                                          |
|     |                                        |          | clock, 1 pF on clk and rst_n and vntol |                                          |
|     |                                        |          | of 0.1 mV, over 20 cycles of the 1 MHz |                                          |
|     |                                        |          | clock after the gate has shut.         |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
| D1  | The drift figure named no condition:   | medium   | The README and datasheet give the      | Row window_zero, drift bench.            |
|     | it holds for a running channel, not    |          | condition; drift-stretch is listed     |                                          |
|     | the first frames after a wake.         |          | open.                                  |                                          |
+-----+----------------------------------------+----------+----------------------------------------+------------------------------------------+
