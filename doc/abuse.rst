=======================
horpot abuse benches
=======================

1. Scope
========

Four benches drive the channel outside its normal use. The supply-order
bench (``benches/supply_order.sp``) holds each supply alone for 1 ms. The
overrange bench (``benches/overrange.sp``) puts a 200 nA frame and a shorted
electrode between 50 nA frames. The settle-count run (``benches/settle_count.sp``
through ``make settle-count``) compares the first frame after each settle count
with the tenth. The anodic bench (``benches/anodic.sp``) runs continuous frames
with a net current into the electrode.

Every figure below is from the schematic with the kit's devices, except those
of section 3.4, which come from the extracted core. Sections 2 to 4 predate the
anodic sink of section 5. The supply-order and overrange figures come from
``signoff sim`` on a copy of the configuration that lists both benches, and the
settle-count figures from ``make settle-count``. All runs used the same state of
``cells/``, which held uncommitted changes to ``cds``, ``integ``, ``ota`` and
``pstat``.

2. Supply order
===============

2.1 Bench
---------

The first supply ramps up in 10 us, stays alone for 1 ms, and the second then
ramps up in 10 us. The record ends 300 us later. Order A ramps VDD first and
order B ramps VDD_DIG first. Each order runs with the latch nodes x of all six
level shifters started 0.4 V above y, and again the other way round. The
electrode is the nominal one (20 kOhm, 220 pF) at 50 nA.

No sequencer is simulated. Its RTL in d_cosim has no supply and cannot drop its
outputs to 0 V while VDD_DIG is absent, and the standard cells at transistor
level would cost about 12 s of CPU per simulated microsecond. In reset the
sequencer drives the power-down code, so the six lines follow VDD_DIG at that
code's levels through 2 kOhm.

The electrode sits I_in x R_iso below VREF whenever hold ties SN to VREF, which
is 4.6 to 5.5 mV at 50 nA. The bench therefore prints WE minus VREF and also the
error against that held level. The error in the alone phase is taken from 100 us
after the first ramp, because the electrode starts from R_iso's nominal value.
The charge while VDD_DIG rises is taken from the start of its ramp to 10 us after
the end, above the average current 100 to 200 us after the ramp.

2.2 VDD first
-------------

The table below gives the figures of order A at each corner. Where the two latch
starts differ, the range over both is given.

+------------------------------------------------+--------------------+--------------------+--------------------+
| figure                                         | ss_3v0_m40         | tt_3v3_27          | ff_3v6_85          |
+================================================+====================+====================+====================+
| largest abs(WE - VREF) alone, mV               | 5.53               | 5.09               | 4.64               |
+------------------------------------------------+--------------------+--------------------+--------------------+
| I_in x R_iso, mV                               | 5.46               | 5.01               | 4.56               |
+------------------------------------------------+--------------------+--------------------+--------------------+
| largest error against the held level alone, mV | 0.071              | 0.078              | 0.081              |
+------------------------------------------------+--------------------+--------------------+--------------------+
| WE - VREF at the end, mV                       | -5.53              | -5.09              | -4.64              |
+------------------------------------------------+--------------------+--------------------+--------------------+
| error against the held level at the end, mV    | -0.071             | -0.078             | -0.081             |
+------------------------------------------------+--------------------+--------------------+--------------------+
| VDD current alone, average, nA                 | 362 400 to 386 300 | 554 900 to 582 800 | 605 400 to 614 600 |
+------------------------------------------------+--------------------+--------------------+--------------------+
| VDD_DIG current alone, average, nA             | -0.18              | -0.15              | -0.11 to -0.09     |
+------------------------------------------------+--------------------+--------------------+--------------------+
| VDD current, peak, uA                          | 454 to 522         | 679 to 740         | 1094 to 1118       |
+------------------------------------------------+--------------------+--------------------+--------------------+
| VDD_DIG current, peak, uA                      | 0.09 to 0.27       | 0.11 to 0.41       | 0.20 to 1.13       |
+------------------------------------------------+--------------------+--------------------+--------------------+
| VDD charge while VDD_DIG rises, pC             | 2280 to 2341       | 2497 to 2900       | 189 to 268         |
+------------------------------------------------+--------------------+--------------------+--------------------+
| VDD_DIG charge while VDD_DIG rises, pC         | 0.24               | 0.39 to 0.40       | 0.53 to 0.54       |
+------------------------------------------------+--------------------+--------------------+--------------------+
| largest en_a alone, V                          | below 1e-7         | below 1e-7         | below 2e-7         |
+------------------------------------------------+--------------------+--------------------+--------------------+
| smallest hold alone, V                         | 3.00               | 3.30               | 3.60               |
+------------------------------------------------+--------------------+--------------------+--------------------+
| largest en_a after VDD's ramp, V               | below 4e-6         | below 4e-6         | below 3e-5         |
+------------------------------------------------+--------------------+--------------------+--------------------+
| smallest hold after VDD's ramp, V              | 3.00               | 3.30               | 3.60               |
+------------------------------------------------+--------------------+--------------------+--------------------+
| largest en_a during VDD's ramp, V              | 0.57               | 0.41 to 0.42       | 0.23 to 0.86       |
+------------------------------------------------+--------------------+--------------------+--------------------+
| total current at the end, both supplies up, nA | 0.17               | 2.43               | 17.55              |
+------------------------------------------------+--------------------+--------------------+--------------------+

2.3 VDD_DIG first
-----------------

The table below gives the figures of order B at each corner. VDD is absent in
the alone phase, so en_a and hold are then near 0 V and are judged after VDD's
ramp.

+------------------------------------------------+--------------+------------+--------------+
| figure                                         | ss_3v0_m40   | tt_3v3_27  | ff_3v6_85    |
+================================================+==============+============+==============+
| largest abs(WE - VREF) alone, mV               | 236.0        | 236.7      | 237.1        |
+------------------------------------------------+--------------+------------+--------------+
| largest error against the held level alone, mV | 230.5        | 231.6      | 232.5        |
+------------------------------------------------+--------------+------------+--------------+
| WE - VREF at the end, mV                       | -5.54        | -5.09      | -4.64        |
+------------------------------------------------+--------------+------------+--------------+
| error against the held level at the end, mV    | -0.076       | -0.080     | -0.082       |
+------------------------------------------------+--------------+------------+--------------+
| VDD current alone, average, nA                 | 0.11         | 0.12       | 0.12 to 0.13 |
+------------------------------------------------+--------------+------------+--------------+
| VDD_DIG current alone, average, nA             | 0.058        | 0.060      | 0.19         |
+------------------------------------------------+--------------+------------+--------------+
| VDD current, peak, uA                          | 28 to 72     | 19 to 101  | 132          |
+------------------------------------------------+--------------+------------+--------------+
| VDD_DIG current, peak, uA                      | 0.05         | 0.06       | 0.07         |
+------------------------------------------------+--------------+------------+--------------+
| VDD charge while VDD_DIG rises, pC             | -0.07        | -0.12      | -0.17        |
+------------------------------------------------+--------------+------------+--------------+
| VDD_DIG charge while VDD_DIG rises, pC         | 0.25         | 0.35       | 0.45         |
+------------------------------------------------+--------------+------------+--------------+
| largest en_a after VDD's ramp, V               | below 3e-6   | below 3e-6 | below 3e-6   |
+------------------------------------------------+--------------+------------+--------------+
| smallest hold after VDD's ramp, V              | 3.00         | 3.30       | 3.60         |
+------------------------------------------------+--------------+------------+--------------+
| largest en_a during VDD's ramp, V              | 0.55 to 0.56 | 0.41       | 0.24 to 0.25 |
+------------------------------------------------+--------------+------------+--------------+
| total current at the end, both supplies up, nA | 0.06         | 2.44       | 17.58        |
+------------------------------------------------+--------------+------------+--------------+

2.4 Findings
------------

The guard held the power-down code in every case. While VDD_DIG was absent en_a
stayed below 0.2 uV and hold at VDD, and after VDD's ramp en_a stayed below
30 uV and hold at VDD, through VDD_DIG's ramp in order A. During VDD's own ramp
en_a rose to 0.23 to 0.86 V while VDD was below about 1 V, before the guard's
logic has a supply to work with.

With VDD alone, the channel draws 0.36 to 0.61 mA from VDD, against the 100 nA
power-down limit, and 0.55 to 0.58 mA at tt_3v3_27. Both inputs of every
level-shifter latch are then low, so the latch's low node has no pull-down and
floats. Earlier runs of the same deck that also saved the latch nodes showed it
near half of VDD (1.55 V at ss_3v0_m40, 1.72 V at tt_3v3_27, and 1.9 V falling
to 0.7 V over the millisecond at ff_3v6_85), where each output inverter
conducts. The start of the latch chose which node floated, not the current.
With x started low, en_ls and hold_ls sat at 0.13 to 0.29 V. The current stops
when VDD_DIG reaches about 0.6 V (seen at tt_3v3_27 and ff_3v6_85) and the
inputs resolve the latches. Most of the VDD charge in the table is therefore
this standing current, and the crowbar peak on top of it reached 0.74 mA at
tt_3v3_27.

The level shifter was then given weak cross-coupled NMOS, which keep the low
node driven in either state. The same bench, run through ``signoff sim`` at the
three corners, then gave 0.17 to 9.8 nA with one supply alone, and every
supply-order row held (the design failures, 1.7). The tables above are from the
level shifters before that change.

With VDD_DIG alone, VDD is absent, hold is off, and nothing holds the electrode.
The bench's ideal 50 nA source discharges C_dl, and WE falls about 236 mV below
VREF in the millisecond. It returns to within 0.08 mV of the held level 300 us
after VDD's ramp. The total current in this phase is 0.17 to 0.32 nA.

WE minus VREF is never within 1 mV while hold holds the electrode, because of
the I_in x R_iso drop of 4.6 to 5.5 mV. Against the held level, WE stays within
0.08 mV whenever VDD is present.

3. Overrange
============

3.1 Bench
---------

The sequencer runs frames with SETTLE code 0 (64 cycles) from EN at 2 us, and
frame k integrates from 153 + 110 (k - 1) us. Two channels on the nominal
electrode at 50 nA share the sequencer. From 368 us to 475 us, through the
third frame, the first channel's electrode current is 200 nA and the second
channel's WE is switched to VSS through 1 kOhm. Each figure compares the second
frame, the last before the fault, with the fourth and the fifth. Full scale is
the second frame's swing. The electrode counts as back when WE is within 1 mV of
its average in the second frame. Every run ended inside that band.

3.2 Figures
-----------

The table below gives the figures of both faults at each corner.

+----------------------------------------------+------------+-----------+-----------+
| figure                                       | ss_3v0_m40 | tt_3v3_27 | ff_3v6_85 |
+==============================================+============+===========+===========+
| swing of the second frame, full scale, V     | 1.1281     | 1.2366    | 1.3717    |
+----------------------------------------------+------------+-----------+-----------+
| 200 nA, swing of the fourth frame, V         | 1.8057     | 1.9028    | 1.8052    |
+----------------------------------------------+------------+-----------+-----------+
| 200 nA, fourth against second, % FS          | +60.1      | +53.9     | +31.6     |
+----------------------------------------------+------------+-----------+-----------+
| 200 nA, fifth against second, % FS           | +1.15      | +0.87     | +0.57     |
+----------------------------------------------+------------+-----------+-----------+
| 200 nA, largest abs(WE - VREF) during, mV    | 21.8       | 20.2      | 18.6      |
+----------------------------------------------+------------+-----------+-----------+
| 200 nA, largest abs(WE - VREF) after, mV     | 21.5       | 19.9      | 18.3      |
+----------------------------------------------+------------+-----------+-----------+
| 200 nA, back within 1 mV after the fault, us | 78.7       | 71.2      | 63.7      |
+----------------------------------------------+------------+-----------+-----------+
| short, swing of the fourth frame, V          | 1.9365     | 1.7594    | 1.5865    |
+----------------------------------------------+------------+-----------+-----------+
| short, fourth against second, % FS           | +71.7      | +42.3     | +15.7     |
+----------------------------------------------+------------+-----------+-----------+
| short, fifth against second, % FS            | +48.8      | +52.6     | +29.9     |
+----------------------------------------------+------------+-----------+-----------+
| short, largest abs(WE - VREF) during, mV     | 298.9      | 498.2     | 597.7     |
+----------------------------------------------+------------+-----------+-----------+
| short, largest abs(WE - VREF) after, mV      | 274.1      | 459.0     | 548.3     |
+----------------------------------------------+------------+-----------+-----------+
| short, back within 1 mV after the fault, us  | 182.8      | 201.6     | 193.2     |
+----------------------------------------------+------------+-----------+-----------+

3.3 Findings
------------

The first frame after either fault is far off, against the specification's INL
limit of 0.3% FS. After the 200 nA frame it reads 31.6% to 60.1% FS high, and
the frame after it is still 0.57% to 1.15% FS high. The electrode needs 63.7 to
78.7 us to return within 1 mV, against the 50 us wake limit. The loop holds SN,
so WE returns with the electrode's time constant (R_iso + R_s) C_dl, 26 us for
the nominal electrode, from about 15 mV below its level, and the charge that
C_dl takes back flows through the integrator in the next frame.

After the short, the electrode needs 183 to 202 us to return within 1 mV, and
both following frames read 15.7% to 71.7% FS high. The held output of the
fourth frame after the 200 nA frame was 0.47 to 0.68 V, and that of the two
frames after the short 0.48 to 0.81 V, near the bottom of the output range. Some
of these swings may therefore be clipped, which would understate the error.

The same error follows any step of the input current. A step from 200 to 50 nA
moves the double layer by the change of the drop across R_iso + R_s, 18 mV on
the nominal electrode, and recharging 220 pF passes about 4 pC, or about 80% of
full scale, through the integrator over the next frame. The rows on these
figures therefore stand as listed misses.

3.4 Readout against the pin charge
----------------------------------

A 0 V source in series with each channel's WE pin measures the charge that
passes the pin in each frame's window, from clamp release to the sample. A
frame's error against its own pin charge is its swing less the second frame's
swing scaled by the ratio of the pin charges, in % FS. The table below gives
these figures from ``signoff sim`` of the overrange bench on the extracted core
(bias, level shifters and guard schematic).

+-----------------------------------------------+------------+-----------+
| figure                                        | ss_3v0_m40 | ff_3v6_85 |
+===============================================+============+===========+
| 200 nA, fourth frame, pin charge, % over FS   | +60.5      | +51.1     |
+-----------------------------------------------+------------+-----------+
| 200 nA, fourth frame against its charge, % FS | -0.16      | -12.8     |
+-----------------------------------------------+------------+-----------+
| 200 nA, fifth frame, pin charge, % over FS    | +1.26      | +0.57     |
+-----------------------------------------------+------------+-----------+
| 200 nA, fifth frame against its charge, % FS  | -0.014     | -0.002    |
+-----------------------------------------------+------------+-----------+
| short, fourth frame, pin charge, % over FS    | +1036      | +2077     |
+-----------------------------------------------+------------+-----------+
| short, fifth frame, pin charge, % over FS     | +49.0      | +113      |
+-----------------------------------------------+------------+-----------+
| short, fifth frame against its charge, % FS   | -0.11      | -76.8     |
+-----------------------------------------------+------------+-----------+

The reading follows the pin charge within 0.16% FS wherever that charge stays
below about 160% of full scale at ss_3v0_m40 and 138% at ff_3v6_85, where the
output reaches the bottom of its range (0.50 V held). The loop therefore stays
closed through both faults, and what the next frames show is the charge that
the electrode itself returns.

3.5 Attempts
------------

Three attempts were made on the overrange rows (``doc/failures.rst``, 2.14).
None is kept, so the four rows stay in the pending list.

3.6 Reaching the rows
---------------------

For the first frame after a 200 nA frame to read within 0.3% FS, the double
layer's recharge must be over within the 8 us between the end of the fault and
the next clamp release. Even with R_iso cut to 1 Ohm, so that the loop holds WE
itself, the step of dI R_s on C_dl decays with R_s C_dl (4.4 us on the nominal
electrode), and the fourth frame read +1.0% FS at ss_3v0_m40 on the schematic.
After the short, C_dl loses 0.3 to 0.6 V, and only a channel that could drive
about 0.5 mA into 1 kOhm would prevent it. The two step rows therefore ask more
than the electrode allows with the frame timing of the specification. The two
recovery rows need an R_iso well below 50 kOhm, which already leaves the loop
at 24 degrees at 100 pA.

4. Settle count
===============

4.1 Bench
---------

Each SETTLE code runs at the largest electrode it serves, the one whose time
constant (R_iso + R_s) C_dl, with R_iso 100 kOhm, is about a sixth of the count.
The code's first settle count, the wake, the settle count and ten frames follow
EN at 2 us, with one channel at 1 nA and one at 50 nA on the same sequencer. The
first frame is compared with the tenth, in % of the tenth frame's swing at
50 nA, at tt_3v3_27 only.

The table below lists the electrode of each code.

+------+--------+----------+--------+---------------+
| code | cycles | R_s      | C_dl   | time constant |
+======+========+==========+========+===============+
| 0    | 64     | 10 kOhm  | 100 pF | 11 us         |
+------+--------+----------+--------+---------------+
| 1    | 160    | 20 kOhm  | 220 pF | 26 us         |
+------+--------+----------+--------+---------------+
| 2    | 480    | 100 kOhm | 400 pF | 80 us         |
+------+--------+----------+--------+---------------+
| 3    | 1280   | 100 kOhm | 1 nF   | 200 us        |
+------+--------+----------+--------+---------------+

Code 0 serves no electrode of the stated range at a sixth of its count, so it
runs on the smallest one, whose time constant is 11 us against 10.7 us.

4.2 Figures
-----------

The table below gives the first frame's swing less the tenth's, in % FS, from
``make settle-count`` at tt_3v3_27.

+------+--------+------------+-------------+
| code | cycles | 1 nA, % FS | 50 nA, % FS |
+======+========+============+=============+
| 0    | 64     | -0.0050    | +0.0087     |
+------+--------+------------+-------------+
| 1    | 160    | -0.0056    | +0.0075     |
+------+--------+------------+-------------+
| 2    | 480    | -0.0034    | +0.0057     |
+------+--------+------------+-------------+
| 3    | 1280   | -0.0024    | +0.0016     |
+------+--------+------------+-------------+

Every code leaves the first frame within 0.01% FS of the tenth, at both
currents, on the nominal devices. The tenth frame's swing at 50 nA was 1.2366 V.
The run covers neither the extreme corners nor mismatch samples, so the OTA's
random offset, for which the settling sink is there, plays no part in these
figures.

5. Net anodic current
=====================

5.1 Sink
--------

Mn can only source current into SN. A net current into the electrode, from a
zero-oxygen calibration point or from leakage into the WE pin when hot, would
turn Mn off and leave WE rising at I/C_dl (about 450 mV/s at -100 pA on the
nominal electrode). A sink in the potentiostat, controlled by the loop itself,
takes that current from SN to VSS.

The replica xmaq shares Mn's gate, has its source at VREF and carries about
100 times Mn's current. While Mn carries more than about 4 pA the replica takes
the whole of the 0.4 nA from xmab and holds ax near VREF, so the level shift
xmac, the diode xmad and the sink xmas are off. When the OTA turns Mn off, ax
rises until xmac passes the rest of the 0.4 nA into xmad, and xmas takes the
same current from SN. The OTA then sets the sink's current as it sets Mn's.
The 0.1 pF capacitor C_f from the gate to SN, drawn for the loop's margin,
keeps the loop stable while the sink's own nodes run at a few pA. The devices
are listed in the table below.

+--------+-----------+-------------------------------------------------------+
| device | W/L, um   | role                                                  |
+========+===========+=======================================================+
| xman   | 0.3/30    | about 20 nA from nbias into xmap, none in power-down  |
+--------+-----------+-------------------------------------------------------+
| xmap   | 4/1       | PMOS diode                                            |
+--------+-----------+-------------------------------------------------------+
| xmab   | 0.3/5     | 0.4 nA into ax, the largest anodic current held       |
+--------+-----------+-------------------------------------------------------+
| xmaq   | 20/1, 2 f | replica of Mn, source at VREF                         |
+--------+-----------+-------------------------------------------------------+
| xmac   | 0.3/5     | PMOS level shift, gate at VREF, own well on ax        |
+--------+-----------+-------------------------------------------------------+
| xmad   | 0.3/4     | NMOS diode                                            |
+--------+-----------+-------------------------------------------------------+
| xmas   | 0.3/4     | sink from SN to VSS, long against drain leakage       |
+--------+-----------+-------------------------------------------------------+

Near zero net current Mn and xmas both conduct, and about 4 pA circulate from
INT through Mn and xmas. The window integrates this like a leakage. At higher
input currents xmas only leaks, about 0.4 pA from SN at ff_3v6_85, 85 C. The
replica's current flows into the VREF pin (0.43 nA at 1 nA, 0.33 nA at
-100 pA, ff_3v6_85, 85 C). In power-down nbias and the gate are at VSS, so
nothing drives the sink, and xmas draws 1.05 pA from SN at ff_3v6_85, 85 C,
which hold supplies from VREF.

At zero input the loop rests on a few pA, and while Mn conducts the sink's
diode node carries only aA at -40 C. The drift and anodic benches therefore set
ngspice's gmin to 1e-15, because the default puts about 1 pA across every
junction, and the sweep bench and the model fit also put a 1 fS shunt on every
node (doc/failures.rst, 2.18).

5.2 Bench
---------

The core and the bias are driven from sources through 1 kOhm with 5 ns edges.
Frames start at 20 us and repeat every 110 us: reset released at the frame's
start, clamp open 0.5 us later, sample taken at 100.5 us, reset from 101 us,
clamp and sample closed at 108.5 us. Hold and bleed stay low. The nominal
electrode (20 kOhm, 220 pF) carries 1 nA for the operating point and steps to
the bench's current at 10 us, at 85 C. The bench prints two figures:

* ``excursion_mv``, the largest distance of WE from its level just before the
  step, over all frames.
* ``rate_mv_s``, the change of WE over the last ten frames, taken 1 us before
  each frame's end, divided by their time.

The rows anodic_excursion (1 mV) and anodic_rate (10 mV/s) judge 20 frames at
-100 pA at ss_3v0_m40, where WE ran away fastest without the sink, and at
ff_3v6_85, where the junctions leak most.

5.3 Figures
-----------

The table below gives the row figures of the anodic bench, on the schematic
without the sink (``signoff sim --schematic``, before the sink was added) and
on the extracted core with the sink, the protection of WE and C_f
(``signoff sim``).

+------------------+------------------+----------------+------------------+----------------+
| corner           | excursion, mV,   | rate, mV/s,    | excursion, mV,   | rate, mV/s,    |
|                  | schematic        | schematic      | extracted core   | extracted core |
|                  | without the sink | without        | with the sink    | with           |
+==================+==================+================+==================+================+
| ss_3v0_m40, 85 C | 1.1038           | 452.72         | 0.254295         | 0.22364        |
+------------------+------------------+----------------+------------------+----------------+
| ff_3v6_85, 85 C  | 1.0593           | 442.57         | 0.2896361        | 0.016636       |
+------------------+------------------+----------------+------------------+----------------+

Most of the excursion is the drop of 1 nA across R_iso that the bench starts
from, and WE then holds its level from frame to frame.

``make anodic`` runs the bench over 100 frames at -100 pA, -10 pA and zero, one
thread a run, and prints the bench's line of each (``SCHEMATIC=1`` for the
schematic of the core, ``ANODIC_CORNER`` for the corner, ss_3v0_m40 by default).
The table below gives what it printed on the extracted core at ss_3v0_m40,
85 C.

+---------+------------------+--------------+
| current | excursion_mv     | rate_mv_s    |
+=========+==================+==============+
| -100 pA | 0.25429          | 0.58055      |
+---------+------------------+--------------+
| -10 pA  | 0.23831          | 1.1144       |
+---------+------------------+--------------+
| 0       | 0.23693          | 0.025        |
+---------+------------------+--------------+

Near zero net current Mn and xmas hand over on a few pA, where the loop's gain
falls below one at every frequency (loop bench at -10 pA on the extracted core,
ss_3v0_m40 and ff_3v6_85), so WE moves there by the few uV that the OTA takes to
cross the handover. At -100 pA the extracted core gives 79.0 to 100.5 degrees
over the four electrodes at both corners. On the schematic with the earlier
10 fF capacitor in place of C_f, the same bench gave 3.1 to 44.5 degrees at
-100 pA at ff_3v6_85, and WE cycled by 6 to 8 uV.

The net anodic current that the sink holds is its 0.4 nA less the replica's
share. Operating points of the schematic held SN at VREF at -0.25 nA at every
corner at -40, 27 and 85 C, and at -0.3 nA at 27 and 85 C. Beyond that the sink
is at its limit and WE rises at the excess current over C_dl. While the
current is anodic, Mn carries only the few pA of the handover, so each frame
reads about zero.

6. Simulation cost
==================

The table below records the CPU time of one run on this machine.

+---------------------------------------------+----------------+--------------+
| run                                         | simulated time | CPU          |
+=============================================+================+==============+
| supply order, one order and one latch start | 1.321 ms       | about 13 s   |
+---------------------------------------------+----------------+--------------+
| overrange, two channels on one sequencer    | 697 us         | 190 to 310 s |
+---------------------------------------------+----------------+--------------+
| settle count, code 0, two channels          | 1.25 ms        | 352 s        |
+---------------------------------------------+----------------+--------------+
| settle count, code 1, two channels          | 1.44 ms        | 402 s        |
+---------------------------------------------+----------------+--------------+
| settle count, code 2, two channels          | 2.08 ms        | 547 s        |
+---------------------------------------------+----------------+--------------+
| settle count, code 3, two channels          | 3.68 ms        | 886 s        |
+---------------------------------------------+----------------+--------------+
| anodic, 20 frames, core and bias            | 2.22 ms        | about 40 s   |
+---------------------------------------------+----------------+--------------+
| anodic, 100 frames, core and bias           | 11.02 ms       | about 150 s  |
+---------------------------------------------+----------------+--------------+

``make settle-count`` took 20.6 minutes of wall time with three runs at once.
