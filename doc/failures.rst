=======================
horpot design failures
=======================

Each failure met during design is kept here with its cause and the fix. The
figures come from the block benches in ``benches/blocks`` or the sign-off
benches, on the schematic.

1. Reference and guard
======================

1.1 Clamp level from MOS drops
  A vclamp made of MOS drops and a resistor drop stays flat over temperature
  only near 1.08 V (NMOS) or 1.25 V (PMOS) or whole multiples of these. The
  level is now a PMOS diode whose body effect lifts its drop to 1.6 V.

1.2 Clamp level moved with the supply
  With the diode's well on VDD, vclamp moved 0.25 V per volt of supply (1.49 V
  at ff, 3.0 V, 85 C). The well now sits one PMOS drop above vclamp, which cuts
  the supply dependence to about 0.01 V/V.

1.3 Slow clamp recovery
  At 2 uA the long diode took 2.3 us at ss to recover from a re-clamp, against
  about 2.5 us available. The branch now carries 3 uA (1.6 us).

1.4 Guard too slow at ss, -40 C
  The detector's stack current is about 10 pA there, so a loss of VDD_DIG went
  unseen for more than 200 us. A 216 fF kick capacitor from VDD_DIG to the
  mirror gate now gives 4 us for a step.

1.5 Reference current 4% high
  Channel-length modulation gave 1.044 uA into a 1 V drain with a 390 um
  resistor. The resistor is now 400 um long.

1.6 Start-up kick too strong
  The first kick device (1 um by 1 um) drove an elevenfold current overshoot.
  It was weakened to 0.5 um by 4 um; the overshoot was not measured again.

1.7 Level shifters drew half a milliamp with VDD alone
  Without VDD_DIG both inputs of each level shifter are low, so the low node of
  its PMOS latch was driven by nothing and floated near half of VDD, and the
  output buffers conducted. The channel drew 0.36 to 0.61 mA from VDD
  (``supply_order`` bench). Weak cross-coupled NMOS now keep the low node
  driven in either state: 0.17 to 9.8 nA with one supply alone, 3.8 ns of
  delay at ss_3v0_m40.

1.8 Clamp level at the passive crossings
  The diode that set vclamp ran on the reference current, which moves 15% with
  the resistor corner, and its drop moved 0.1 V with the MOS corner. The
  sign-off corners pair the two so that they cancel, but the crossings add
  them: 1.461 V at ff_wcs_27 and 1.774 V at ss_bcs_27. vclamp is now a wide
  PMOS follower on a gate level that a resistor ratio takes from a second,
  weak-inversion beta multiplier, so it ignores the resistor corner: 1.525 to
  1.671 V at the seven corners.

1.9 Clamp level too warm, then too noisy
  The first gate level rose 2.0 mV/K and gave 1.494 V at ss_3v0_m40. A small
  current from the difference between a PMOS and an NMOS drop, fed into the
  loop, flattened it to 1.45 mV/K. That loop then put 479 uV on vclamp in the
  noise bench, against 335 uV before. Its PMOS sources were lengthened to
  16 um and the gate level got 3.7 pF, which gave 284 uV. The stronger first
  kick then overshot vclamp to 2.4 V, and a kick of 0.3 by 100 um replaced it.

2. OTA and potentiostat
=======================

2.1 Loop gain taken from VREF
  An AC signal on VREF overstated the phase margin by 10 to 14 degrees, because
  the pair's input capacitance couples VREF straight into SN. The loop bench
  now compares the impedance at SN of the closed loop and of a copy whose loop
  is opened for AC only.

2.2 No headroom at ss with VREF 0.3 V
  With the pair's body on its source, the pair sat 0.11 V from the edge of
  saturation above the long NMOS loads. The body now goes to VDD, which lifts
  the tail by 0.6 V and raises the input capacitance from 0.39 to 0.48 pF.

2.3 Load mirror mismatch
  A 20/10 load in moderate inversion gave 0.59 mV offset sigma. The 6/16 loads
  in strong inversion have about a fifth of the pair's transconductance.

2.4 Second stage unstable
  A second-stage NMOS of 2.4/3, sized for zero systematic offset, gave 40 uS
  and a right-half-plane zero. It is now 8/2 in two fingers with a 21 kOhm
  nulling resistor (69 degrees as a follower).

2.5 Output clamp too high, then starving the pull-up
  The first clamp sat at VREF + 1.51 V. Wider clamp diodes lowered it, and the
  series device was widened to 40/2 in four fingers so it stays fully on below
  the clamp level.

2.6 Margin at 50 nA
  Mn of 2/10 gave 52 degrees at ff, 50 nA and R_s 100 kOhm, because the
  crossover sat close to the pole at SN. Mn of 1/20 lowers its
  transconductance at 50 nA to 0.5 uS (57 degrees worst, at ss).

2.7 Length mismatch in the pair
  The kit draws one absolute length mismatch for each instance, which added
  about 0.12 mV at L = 2 um. Each side is now four instances (0.47 mV sigma).

2.8 Output clamp current in the VREF pin
  The clamp's diode stack ended on the OTA's positive input, so 1 uA flowed
  into VREF and lifted it by 1 mV through the bench's 1 kOhm. The stack now
  ends on a PMOS follower of that input, which draws no current from VREF.

2.9 Hold-gated sink on SN
  A 2 uA sink on SN while hold is on was meant to keep Mn conducting through
  the handover. Mn (1/20) can carry only about 0.3 uA within the OTA's output
  range, so the OTA railed and SN jumped 40 mV at release. A 0.4 uA sink with a
  4 kOhm hold switch still left the OTA at its clamp. The sink now draws about
  20 nA only during the first half of the settle count, on a sixth control
  line (bleed). With the OTA's offset forced to -1.5 mV at 1 nA on the nominal
  electrode, the first window read -2.0% FS without it and -0.006% FS with it
  (``benches/blocks/pstat_settle.sp``, tt_3v3_27).

2.10 Sink turn-off kicked the electrode
  A 100 nA sink that stopped at once kicked the electrode by 1.7 mV at 1 nA
  (100 kOhm, 1 nF), where the loop is slowest, 54 us after EN, which missed the
  wake-up limit. The sink is now about 20 nA, and its switch's gate discharges
  through a weak NMOS into 1 pF, so the current fades over microseconds (wake
  24 to 27 us at every corner).

2.11 Offset spread against the wake handover
  With four pair units a side the OTA's offset sigma was 0.513 mV over 30
  samples, so three seeds of the wake run missed 50 us at 1 nA on the largest
  electrode. Six units a side bring the pair's share to 0.344 mV. Loads of 4/32
  for a lower transconductance starved the pair at VREF 0.3 V (samples at
  -57 mV). Loads of 9/24 at the old W/L cut their share only from 0.22 to
  0.15 mV, and their larger gate capacitance put the mirror pole near 4 MHz,
  which cost 5 degrees at 50 nA. The loads stay at 6/16, drawn in two fingers.

2.12 Second stage against systematic offset
  The second-stage NMOS of 8/2 ran at a fifth of the loads' current density, so
  its gate, and with it n1, sat below nd and set a systematic offset of -0.2 to
  -0.37 mV, which pushed the worst mismatch samples past the handover's 1 mV. A
  2/2 device cut it to -0.08 mV at 51.7 degrees, and the 3/2 device that stays
  gives -0.12 to -0.19 mV at 53.4 degrees (``loop`` and ``offset`` benches,
  schematic). Eight pair units a side gave a sigma of 0.365 mV but only 47.1
  degrees, too little ahead of extraction.

2.13 Loop margin below 0.2 nA, three attempts
  Mn's transconductance follows the input, so below 0.2 nA the crossover falls
  under the zero of (R_iso + R_s) C_dl (16 degrees at 10 pA, 36 to 41 degrees
  at 100 pA on the smallest electrode). Three fixes were tried on the schematic
  and none was kept, so the loop is stated stable from 0.2 nA.

  * A standing current of about 0.5 nA taken from SN and returned into INT by
    matched mirrors gave 68 to 73 degrees at 10 pA, but INT is reset to VDD,
    so the return PMOS had no headroom at zero input and the drift read 510 to
    590 pA at 85 C.
  * R_iso of 200 kOhm gave only 27 degrees at 10 pA, and the 50 nA margin fell
    to 39.9 degrees with the electrode offset at -11.5 mV.
  * The same standing current with a 0.24 pF kick that pushes INT 0.2 V below
    VDD at reset release, before the clamp opens, held drift at 6 to 8 pA and
    the margin at 68 to 74 degrees at 10 pA. Over eight mismatch seeds at
    ff_3v6_85 the drift spread to plus and minus 230 pA, because the 8 um2
    mirrors mismatch by about 15%. Mirrors of 60 um2 for 0.3 nA took 300 us at
    tt and more than 600 us at ss to start, so the first frames after a short
    settle count would carry up to 0.2 nA of error.

2.14 Frames after an overrange, three attempts
  After a 200 nA frame the first 50 nA frame reads 38 to 60% FS high, and WE
  needs 79 to 116 us to come back within 1 mV. After a 1 kOhm short the
  figures are 20 to 78% FS and 183 to 193 us (overrange bench, extracted core).
  The reading follows the charge that passes the WE pin within 0.16% FS while
  that charge stays in range, so the loop stays closed and the error is the
  double layer's own recharge through R_iso + R_s. Three changes were tried at
  ss_3v0_m40 on the schematic and none was kept.

  * R_iso of 50 kOhm brought the recovery after the 200 nA frame to 33.9 us and
    the second frame after it to +0.03% FS, but the first still read +29.2%
    FS, the short's recovery took 121 us, and the loop fell to 24 degrees at
    100 pA and 10.5 degrees at 10 pA.
  * One frame skipped after the fault, as a sequencer with an overrange flag
    would give, is the fifth frame of the bench: +1.25% FS at ss_3v0_m40 and
    +0.57% at ff_3v6_85 after the 200 nA frame, and +49% and +36% after the
    short (extracted core). Two frames would be needed, and the flag is a
    change of the architecture.
  * R_iso of 1 Ohm held WE within 0.7 mV through the 200 nA frame and gave
    +1.0% FS in the first frame after it. After the short the first frame read
    +67% FS and WE came back in 60.9 us. The loop fell to 12.5 degrees at 1 nA
    on the smallest electrode.

2.15 Eight pair units on the extracted core
  With six pair units a side the OTA's offset sigma was 0.449 mV, above its
  budget of 0.4 mV. The pair now has eight units a side, drawn as a
  common-centroid row of sixteen with a dummy at each end. Over the 30 samples
  at tt_3v3_27 the sigma is 0.365 mV on the schematic. The 0.305 mV first given
  for the extracted core was not the sign-off run's figure, which read 0.421
  to 0.43 mV (2.16). The extra gate and drain capacitance lowers the extracted
  50 nA margin from 53.8 to 47.6 degrees at ss_3v0_m40 (48.3 at tt_3v3_27,
  48.4 at ff_3v6_85), and the margin at 10 pA rises from 42.0 to 44.3 degrees
  at ss_3v0_m40.

2.16 OTA offset over its budget on the extracted core
  Over the 30 fixed seeds the OTA's offset (SN less VREF) read a sigma of
  0.43 mV on the extracted core at tt_3v3_27, against 0.4 mV, and 0.365 mV on
  the schematic. The extraction writes each three-finger pair unit as three
  single-finger devices of 10 um, so each side holds 24 devices in place of
  8. The kit's mismatch model scales each draw with the area of its own
  instance, so the expected sigma is the same, and over 200 samples at
  tt_3v3_27 and VREF 0.3 V the two agree: 0.376 mV on the schematic and
  0.364 mV extracted (offset bench, ``--samples 200``). The 30 seeds simply
  fall differently on the split devices. The pair's units were widened from
  30 to 45 um and the loads from 6/16 to 9/24, which takes the pair's share
  from 0.30 to 0.24 mV and the loads' from 0.22 to 0.15 mV. Over the 30 seeds
  the sigma is now 0.249 mV on the schematic and 0.30 mV on the extracted
  core, at every corner.

2.17 Loop margin on 6.5 fF of wiring
  The 10 pA margin rested on 6.5 fF of extracted wiring from Mn's gate to SN
  (17 degrees on the schematic, 44.3 degrees extracted), and the 50 nA margin
  was 47.6 degrees. A drawn capacitor from the gate to SN now carries the
  loop above gm/(2 pi C_f), so the crossover no longer follows Mn's current.
  On the schematic with the first OTA, sides of 4, 6, 8 and 10 um gave 60.5,
  71.7, 77.0 and 75.2 degrees at 50 nA (ss_3v0_m40). With the larger pair of
  2.16, sides of 6, 8, 10 and 12 um gave 54.7, 58.0, 57.7 and 55.2 degrees on
  the extracted core at ff_3v6_85, so 8 um (0.1 pF) is kept. The first drawing
  ran SN's Metal5 drop 0.3 um beside the settling sink's capacitor plate,
  where a wide line needs 0.6 um (M5.f), and its plates were swapped against
  the schematic, which LVS found. The capacitor now stands beside the sink's,
  with its bottom plate on SN.

2.18 Anodic sink without a capacitor from gate to SN
  The first anodic sink (replica, level shift and 1:1 mirror on SN, no other
  change) held WE at -100 pA but did not settle. At ff_3v6_85, 85 C, the gate
  swung between 0.64 and 1.0 V with a period of about 220 us, WE moved by about
  40 uV, and the rate over the last ten frames read 40 mV/s (anodic bench,
  schematic). The loop bench gave 9 degrees at -100 pA on the smallest
  electrode, because the sink's own nodes add poles at a few pA of current. A
  10 fF cap_cmim from the gate to SN, which carries the gate's swing straight
  into SN above the loop's crossover, brought the rate to 0 at ss_3v0_m40 and
  0.0055 mV/s at ff_3v6_85 on the schematic. The 0.1 pF capacitor of 2.17
  stands in its place in the drawn core.

2.19 Leakage of the anodic sink
  A sink NMOS of 1/0.5 leaked 4.2 pA from SN at ff_3v6_85, 85 C, with its gate
  at VSS, all of it integrated by INT. The sink and its diode are now 0.3/4,
  which leak about 0.4 pA. A level-shift PMOS of 0.5/0.5 in a well of its own
  (body on its source) let 7 pA into the diode at 1 nA through its lower
  threshold. At 0.3/5 in its own well the sink draws 0.39 pA at 1 nA, ff_3v6_85,
  85 C, against 0.35 pA with the PMOS's body on VDD.

2.20 Operating points with the anodic sink
  At zero input the loop rests where Mn and the sink both carry a few pA. With
  ngspice's default gmin of 1 pS across every junction the operating point
  failed at ss_3v0_m40 (gmin and source stepping), and the transient's own
  start left SN 122 mV below VREF, so the drift bench read 52957 pA. At -40 C
  the sweep bench then failed at every point (INL 3.26% FS) and the model fit
  stopped, because the sink's diode node carries only aA while Mn conducts.
  gmin of 1e-15 solves the zero-input point, and a shunt on every node the
  points above zero. A 1 fS shunt (below 4 fA) still left the 50 nA point of
  the sweep without an operating point at the crossing ss_bcs_27, where the
  transient fallback started the electrode 330 mV low and the INL read 18.1%
  FS; the sweep bench now takes 10 fS (below 40 fA), and the crossing reads
  0.071% FS. The drift, anodic and wake
  benches set gmin, and the sweep bench and the model fit set both. The frame,
  overrange, noise and supply-order benches keep the default and converge in
  the sign-off run; the settle-count bench was not rerun.

2.21 Slow cycle of the anodic sink at -10 pA
  With the level-shift PMOS's body on VDD its threshold was above 1 V, so ax
  had to swing about 1 V between the replica's hold and the sink's handover,
  on a few pA. At -10 pA, ss_3v0_m40, 85 C, WE then cycled by 13 uV peak to peak
  with a period of about 2.5 ms, and the rate over ten of 100 frames read
  4.2 mV/s (anodic bench, schematic). With the PMOS in its own well and its body
  on ax the swing is about half, and WE settles without a cycle (0.60 mV/s at
  the end of 100 frames, still settling).

3. Integrator and CDS
=====================

3.1 Leakage bench with the clamp open from the start
  H floated and was driven below VSS as A fell, which forward-biased the clamp
  junction and read C_eff 1% high. The bench now holds the clamp until 10.5 us,
  as in a frame.

3.2 Reset charge injection read 3 mV
  The measure subtracted a 4 pF slope while INT carries 6 pF until the clamp
  opens. It now takes the peak step right after reset release (0.35 to
  0.62 mV).

3.3 Reset PMOS larger than needed
  A 1/0.5 reset PMOS reset INT in 130 ns, with more channel charge and leakage
  than needed. A 0.5/0.5 device still resets in 195 to 313 ns.

3.4 Charge step of the sample switch
  The whole window at zero input read -3.2 to -4.1 mV, or -111 to -149 pA as an
  input current at 85 C, mostly the channel charge that the sample switch left
  on A. Half-size dummy switches on A, driven in antiphase, bring it to +28 to
  +38 pA (``drift`` bench, window_zero_pa, schematic).

4. Benches and simulation
=========================

4.1 Zero-input operating point
  At exactly zero input ngspice's DC solution fails, and its transient
  fallback is no settled loop (WE at 0.09 V). The sweep and drift benches seed
  10 fA that ramps to zero within 1 us, well before reset release.

4.2 Tighter drift tolerances stopped the run
  abstol 1e-16 with vntol 1e-9 stopped with "timestep too small" at the reset
  edge. The drift bench uses reltol 1e-5 alone, which moves the result by about
  1% against 1e-6.

4.3 Whole-channel run stopped at a clock edge
  With KLU, and with gear at reltol 1e-3 and trtol 7, the frame bench stopped
  with "timestep too small" at 10 to 15 us. Gear of order 2 at reltol 1e-4 and
  trtol 3 runs through, without KLU.

4.4 Output step of ngspice's tstep
  With a 5 ns print step the sequencer alone cost 13 s of CPU per simulated
  microsecond, because the print step caps the time step. A 100 ns print step
  gives about a third of that.

4.5 Sequencer in d_cosim
  Two Icarus or Verilator instances of d_cosim in one run crashed ngspice, so
  one RTL instance drives both channels of the wake bench. With the usual
  bridge thresholds (0.3 and 0.7 of the supply) every clock edge passed through
  an unknown value, which Verilog counts as an edge, and the frame ran at
  almost twice its rate. The thresholds are now equal. Icarus also gives its
  outputs only after its first event, so the operating point saw every line
  low, hold open, and the electrode at 0 V. The benches now pulse RST_N before
  its release and lift the lines that are high in power-down until 0.5 us.

4.6 Standard cells at transistor level
  The synthesised sequencer costs about 12 s of CPU per simulated microsecond
  at transistor level, and with a series resistor and a decoupling capacitor on
  the 1.2 V supply every whole-channel run stopped with "timestep too small" at
  a clock edge. The frame and wake benches sequence the channel with the RTL,
  and the seqsupply bench runs the standard cells alone for 16 us for their
  supply current. Beside the channel at ss_3v0_m40, the standard cells also
  stopped the operating point.

4.7 Settled value of the wake bench
  A twin loop, held in its settled state from the start, first gave the
  settled electrode voltage. The operating point of the twins and the channels
  together failed at ss_3v0_m40 and fell back to ngspice's transient solution
  at ff_3v6_85, which left the 1 nF twin 160 mV from its settled value. The
  bench now takes SN at the end of the record, which the loop holds within
  microseconds, less I_in x R_iso from a replica resistor.

4.8 Noise analysis traps
  ``.noise`` needs an AC value on its input source, ``meas`` does not read
  noise results, and ``let`` vectors vanish when a later analysis changes the
  plot. The noise bench reads the spectra by index after ``setplot previous``
  and carries scalars in ``set`` variables.

4.9 pytest tolerance
  ``pytest.approx`` has an absolute tolerance of 1e-12 by default, which passed
  a 5% error on values of V squared. The noise tests use ``abs=0``.

4.10 Wake band measured in ngspice's control language
  The first wake measure multiplied the error by a vector of ``time > t_en``
  and took the last time outside the band with ``vecmax``. It printed 0 us at
  every corner while the electrode moved 8.8 mV at hold release. The band is
  now found by ``benches/measure/wake_band.py``, which has known-answer tests, and the
  phase-margin search moved the same way to ``benches/measure/phase_margin.py``.

4.11 Start-up time from the last rising crossing
  The start-up bench timed the last rising crossing of 90% and so ignored an
  overshoot of up to 5.4 times. It now times the last entry into a band of 10%
  around the settled current from either side (0.53 to 0.59 us) and prints the
  overshoot. A reference that never starts printed no figure, which the
  sign-off run reads as a bench fault, so the bench now prints the whole record
  after enable (25 us) as a lower bound.

4.12 Wake record ended while the sink faded
  The wake record ended at 130 us, when the settling sink had only just faded,
  and SN still moved by a tenth of the band. The record now runs to 170 us,
  more than 40 us after the sink's control line falls.


4.13 Model electrode started at VREF
  The first fit at tt_3v3_27 read -0.373% FS against the transistors, because
  the model's electrode started settled at VREF while the loop holds SN at VREF
  plus the OTA offset. About 29 fC then relaxed onto INT during the window. The
  electrode now starts settled at the SN level of its own phase, which gives
  +0.090% FS.

4.14 Operating point of the wake bench over mismatch
  Over the 30 mismatch seeds at ff_3v6_85 two or three samples found no
  operating point, and which ones changed with every change of the netlist.
  Newton iteration, gmin stepping, source stepping and the transient fallback
  all ended with nodes at NaN, and every sample at that corner also failed
  plain Newton iteration. A ramp of the supplies from zero reached the same
  power-down state as a solved sample within 5 mV on every node but the
  electrode, so the circuit has no second state there. Three bench changes
  were tried and not kept: gmin stepping first (solved the two samples, failed
  two others), a supply ramp from zero with the operating point taken
  unpowered (moved the 100 pF electrode's wake time by up to 0.15 us, because
  the bias well, VOUT and the electrode had not reached their DC values before
  EN), and the KLU solver (more than 15 times slower). Starting guesses for WE
  and SN at their power-down values are kept: with them 30 of 30 seeds solve
  at ss_3v0_m40 and 28 of 30 at ff_3v6_85, where seeds 15 and 29 stop on a
  singular matrix at an internal node of R_iso's rppd model. A shunt of 1 TOhm
  on every node (rshunt) solved those two (23.7 to 24.8 us) and moved the
  other ff_3v6_85 seeds by at most 0.26 us, but at ss_3v0_m40 it moved four
  seeds' 100 pF electrode from about 23 us to 0 us (never out of the 1 mV
  band), and 1 fS instead left a seed's operating point unsolved. The shunt
  changes the circuit's answer at -40 C, so it was not kept.

4.15 Supply-order run stopped while VDD_DIG rose
  With the new clamp-level generator, the supply-order run at tt_3v3_27 with
  VDD first and the latches started high stopped on a timestep too small at a
  level shifter's output, 11 us into VDD_DIG's ramp. The bench now takes the
  truncation error three times tighter (trtol=3), and all twelve runs finish
  with the rows met.

4.16 Kit pad cell with a floating substrate net
  The kit's analog pad cell ties its rppd bodies to ``sub!``, which ngspice
  keeps local to each subcircuit. With gmin at 1e-15 S the operating point
  was singular, ngspice fell back to a transient solution, and the cell read
  +65 nA at VREF 0.3 V and -19 nA at 0.6 V (ff_3v6_85, 85 C). The comparison
  deck declares ``sub!`` global and ties it to ground, which gives +1.7 to
  +2.6 nA there.

4.17 Wake over mismatch on the extracted core
  ``make wake-mismatch`` now runs the wake bench on the extracted core. Its
  first run at ss_3v0_m40 had three seeds whose operating point failed with
  ngspice's default gmin, and the transient fallback started the 1 nF
  electrode 120 mV from its power-down level, so it never came within 1 mV.
  With gmin at 1e-15 the operating point converges by gmin stepping, and 30 of
  30 seeds are within 50 us at ss_3v0_m40 (at most 22.3 us) and at ff_3v6_85
  (at most 23.5 us); in 18 and 12 cases WE never leaves the 1 mV band. The
  wake bench keeps gmin at 1e-15.

5. Layout
=========

5.1 Metal5 risers beside SN, A and n1
  The risers between the channels run in parallel across the whole core. With
  bleed_n beside SN and n1, and smp beside A, the extracted core put a 5.9 mV
  spike on WE when the settling sink turned off (wake 54.8 us at ff_3v6_85)
  and read 155 to 162 pA over a whole window at zero input. The switching
  pairs now sit together, with quiet nets between them and SN, A and n1, and
  the hold switch's SN drain drops to the channel below, away from the bleed
  riser (wake 22.9 to 25.6 us, window 35 to 38 pA, extracted core).

6. Sequencer
============

6.1 Stale EN synchroniser after a short EN pulse
  The clock gate shut as soon as EN was low and the state machine was off, so
  an EN pulse of one or two cycles could stay in the synchroniser. The next
  wake then started an edge early, or with an en_a pulse of two cycles before
  the real wake (52 failed checks in the sequencer's testbench). The gate now
  stays open until both synchroniser flops are low.

6.2 EN synchroniser on the free clock
  To take EN out of the clock gate's enable, the two synchroniser flops were
  moved to the free-running CLK and the enable built from flops alone. The
  testbench and the reset test passed (0 failed checks, 0 unknown outputs), but
  the sequencer drew 83.2 nA in power-down with CLK running (seqsupply bench,
  tt_3v3_27), against 39.1 nA before and the 60 nA of its share. The change was
  not kept, and the gate's asynchronous enable stays open.

  Two more arrangements were tried on the same bench. The first stage alone on
  the free clock, as a flop, drew 62.3 nA. As a latch open while CLK is high
  (sg13g2_dlhrq_1), so that en_meta moves only while the gate's own latch is
  closed, it drew 56.7 nA, within the share, and the reset test gave 0 unknown
  outputs. But an EN edge while CLK is high then passes half a cycle earlier,
  so the wake starts one edge sooner than the testbench expects (476 failed
  checks). The frame table does not fix that latency, so the latch remains the
  candidate once its latency is stated and checked.

6.3 Request latch in front of a flop synchroniser
  A latch open while CLK is high was placed between EN and the clock gate, with
  both synchroniser flops left on the gated clock. It kept the latency of EN
  changed while CLK is high, but added one edge for EN changed while CLK is
  low with the gate shut. The wake and frame benches change EN while CLK is
  low, and the wake bench gave 26.4242 us at tt_3v3_27 against 25.4243 us
  before. The frame bench averages the frame current up to 1 us before the end
  of its run, so that edge would have pushed the average past the end (read
  from the deck, not run). The latch was made the synchroniser's first stage
  instead, which keeps the low-phase latency and moves the high-phase one by an
  edge.

6.4 First count's request on the latch input in reset
  The first stage carries the first count's request after reset. With that
  request on its input while RST_N was low, the sequencer drew 62.45 nA in
  power-down with CLK running for the arrangement of 6.3 and 62.87 nA for the
  final one (seqsupply bench, tt_3v3_27). Gating the request with RST_N
  brought them to 57.22 nA and 57.25 nA.

6.5 Power-down record stopped at clock edges
  The power-down row was first taken in reset. Taken as in use (RST_N high,
  EN low, after the first settle count), the seqsupply bench stopped with
  'timestep too small' on clk or rst_n before the clock gate had shut. A
  record of every node around the stop at 34.5 us showed clean logic levels,
  the count at 27 and nothing switching but the clock, and the cycle of the
  stop moved with each change of the numerics, so the stop is the models'
  numerics and no race. The attempts are listed below (tt_3v3_27, gear,
  maxord 2, reltol 1e-4, trtol 3 unless stated).

  +------------------------------------------------+--------------------------+
  | change                                         | result                   |
  +================================================+==========================+
  | none, 100 ns step limit                        | stop at 34.5 us, clk     |
  +------------------------------------------------+--------------------------+
  | KLU                                            | stop at 40.0 us, clk     |
  +------------------------------------------------+--------------------------+
  | 10 ns clock edges and a 1e12 Ohm shunt         | stop at 18.0 us, rst_n   |
  +------------------------------------------------+--------------------------+
  | clock from a tanh, with no breakpoints         | stop at 6.5 us, rst_n    |
  +------------------------------------------------+--------------------------+
  | 2, 20 ns step limit                            | stop at 14.0, 72.5 us    |
  +------------------------------------------------+--------------------------+
  | 5 ns step limit                                | whole 110 us, 57.18 nA   |
  |                                                | in use, 60 min of CPU    |
  +------------------------------------------------+--------------------------+
  | pin levels 1 mV inside the rails               | stop at 21.5 us, clk     |
  +------------------------------------------------+--------------------------+
  | first count on a 10 MHz clock, 5 ns limit      | stop at 6.2 us, rst_n    |
  +------------------------------------------------+--------------------------+
  | as above with 1 pF on clk and rst_n, or vntol  | through the 10 MHz count |
  | 0.1 mV, or both                                | (12 us run)              |
  +------------------------------------------------+--------------------------+
  | 10 MHz count, 1 pF and vntol 0.1 mV, no limit  | whole 32 us, 56.75 nA    |
  +------------------------------------------------+--------------------------+
  | the same on a 1 MHz count                      | stop at 72.5 us, rst_n   |
  +------------------------------------------------+--------------------------+
  | vntol 1 mV, 1 MHz or 10 MHz count              | stop at 38.0, 2.55 us    |
  +------------------------------------------------+--------------------------+

  Newton cannot settle the resistor-fed clk and rst_n nets to the default
  1 uV at the first step of some edges, and whether a given edge fails
  depends on the step sequence that leads to it. benches/seqidle.sp keeps the
  run that went through: the first count on a 10 MHz clock, 1 pF on clk and
  rst_n, and vntol 0.1 mV. ngspice is deterministic, so the same netlist
  repeats it, but a change of the netlist or of ngspice can move a stop into
  the record, which then fails the row rather than passing it.

7. Protection of WE
===================

7.1 NWell of the down diodes on the pad
  The first cut put both diode pairs between the pad and shield as dpantenna,
  so the down pair's NWell sat on the pad. Its junction to the substrate,
  added by hand as the kit's ddnwpsub for a well of 8 by 30 um, leaked
  -6.7 pA at 85 C (ff_3v6_85, VREF 0.6 V) and nearly the same at 0.3 V,
  against 5 pA. Smaller wells scale with the edge (0.056 pA/um), so an
  ESD-sized well stays near the limit. The down diodes are now dantenna
  stripes in a p-well isolated by an isolbox, with the p-well on shield and
  the box's NWell on VDD, and the protection leaks 18 fA. signoff also refuses
  ddnwpsub by name, so the hand-added well junction is an isolbox with its
  p-well tied to its NWell.

7.2 Isolation box refused by LVS
  With xbox, the kit's isolbox, in the schematic, signoff's LVS stopped with
  "xbox uses isolbox, which is neither a defined subcircuit nor a device of
  the kit", and xwsh, the isolbox that stood for the up pair's NWell junction,
  is drawn as no device at all. Both were taken out of the cell. The isolated
  p-well is drawn from the isolbox's layers (nBuLay, an NWell ring on VDD and
  its N+ tie) without the recognition layer or label, and the junctions of
  both wells stand beside the cell in the protection's bench.

7.3 Antenna diode sized wrongly inside nBuLay
  In a flat extraction Magic gave a dantenna inside nBuLay the square root of
  the p-well's area for l and w, and LVS failed with area 423.4 against
  70.006 um2. The rail diodes are now the kit's ESD cells, which send the
  protection to the kit's KLayout LVS deck, and the protection is simulated
  from the project's own extraction (layout/extract.py), which holds 169.9 fF
  of wiring against Magic's 224.2 fF.

7.4 Drawing rules of the isolated well
  The P+ ring inside the isolated p-well sat 0.34 um from its NWell ring
  (nmosi.b, nmosi.c), and arrays of Via2 on overlapping plates collided
  (V2.a, V2.b). The ring moved to 0.61 um, and every via now sits on one
  lattice for the cell. The first draw also left rhold's shield end open, with
  its via stack below the end of the shield bus (LVS: a net on one terminal),
  and the bus was extended.

7.5 Discharge bench stalled in the kit's rail clamp
  The discharge bench with the kit's sg13g2_IOPadIOVdd cell did not finish
  20 ns of simulated time in five minutes. Parts of the cell run alone in a
  second. The stall follows the small dantenna on the clamp's gate: one such
  diode behind 1 kOhm, ramped to 5 V in 100 ns, stalls ngspice as well, and a
  copy of its model runs once either the transit time (tt) or the soft
  breakdown (nbv) is removed. The bench now builds the clamp from the kit's RC
  resistor and inverter cells and the clamp's 172 fingers in two devices,
  without that diode, and runs in 21 s.

8. Layout of the bias, level shifter and guard
==============================================

8.1 Dummy straps beside the resistor chain
  The dummy segments of the bias's first resistor row were strapped down
  through the second row to the VSS bus, and the layout script's own net
  check reported VSS closer than 0.18 um to a segment of xr3 on Metal1. The
  dummies of that row are now strapped within it and dropped to the VSS track
  above the array.

8.2 Extracted bias slow to simulate
  The bias's 50 us bench took 165 s on the extracted block against 1.5 s on
  the schematic. Magic extracts each rppd segment's body as a floating net,
  some 250 of them, each coupled to its segment's ends by 0.01 to 0.04 fF, and
  the default sparse solver stalls on them. With KLU the same netlist runs in
  5.3 s with figures equal to seven digits, so the transient benches of the
  channel select KLU. The noise bench keeps the default solver, because KLU
  breaks .noise.

8.3 Centroid of the clamp-level divider
  The first split of xr2 between the two resistor rows (12 and 14 segments)
  put its centroid 1.5 um from that of xr3. A split of 13 and 13 brings the
  three centroids within 0.11 um.

8.4 Metal1 sliver at the level shifter's tap strip
  The PMOS source stripes of the level shifter ran into the ntap strip, whose
  Metal1 from the shared tap helper starts 0.16 um inside the PCell while the
  stripes sit 0.07 um inside, and DRC found six M1.a slivers of 0.09 um. The
  strip's Metal1 is widened to the PCell's own.

8.5 Guard wiring on the detector's mirror gate
  The first guard layout carried 215 fF of wiring, 35 fF of it on stack1 from
  poly and Metal1 bars along the 30 um and 150 um gates. A contact tab at the
  middle of each long gate brought the total to 181 fF and stack1 to 27 fF.

8.6 Planted fault rejected by the build
  The first planted slip strapped xmk2's gate to y, and its Metal3 riser then
  overlapped that of xmp2, so the layout script's own net check failed the
  build and signoff counted no catch. The slip was moved to xmk1, whose riser
  stays short of the PMOS riser, and LVS catches it.

8.7 Operating points of the channel with the drawn leaves
  With the five leaves drawn, the DC operating point of the channel failed at
  some corners and mismatch samples (gmin and source stepping both failed),
  and the benches went on from a wrong state: the wake at tt_3v3_27 read
  99.998 us, the model fit at tt_3v3_27 gave 319 pF, the loop gain read 0.3 at
  low frequency, and two offset samples read -425 and -476 mV. KLU found the
  loop's operating point, and a 1e13 Ohm shunt on every node those of the
  frame, wake, overrange and model benches (the wake at tt_3v3_27 then read
  22.9 us). The same shunt broke another offset sample, so the offset bench
  now powers the channel up from zero in a 300 us transient and reads WE at
  its end, which gave -4.904 mV where the operating point gave -4.859 mV on
  the same sample.

  In the clean-clone CI run the transient read still gave no value for 8 of
  60 offset runs at tt_3v3_27, which stopped with 'timestep too small' in the
  darea diode of a dantenna stripe of the protection, and for 4 of 120 at
  ss_3v0_m40, whose transient operating point failed. The three offset rows
  stand in signoff/pending until the offset bench reads every sample.
