================================
horpot protection of WE
================================

1. Design
=========

The WE pin carries its own ESD protection (``cells/weprot.spice``) in place of
the kit's analog pad cell, whose leakage at 85 C is 0.3 to 2.6 nA (section 4.2)
and so exceeds the whole drift budget. Every junction on the pad side lies
between the pad and an inner node, shield, which a 100 kOhm rppd holds at VREF.
In operation WE sits at VREF less I_in x R_iso (5.5 mV at most), so these
junctions see a few mV and leak fA. The rail diodes hang on shield, and their
reverse current, about 0.5 nA at 85 C, flows from the VREF pin through the
rppd and never through WE.

A discharge on the pad reaches a rail through two diode drops: up through one
of the pad pair to shield and then to VDD, or from VSS to shield and then down
to the pad. The N+ stripes of the down diodes sit in a p-well isolated by an
isolbox, because an NWell on the pad would leak to the substrate at VREF. No
junction joins the pad to the substrate or a rail.

The cell has no control input and no bias, so ``en_a`` and ``nbias`` of the
planned port list are dropped. Its nets sit at the same potentials when the
channel is active, in power-down and with VDD_DIG absent: VDD is up, VREF is
driven, and WE sits at VREF less I_in x R_iso (in power-down hold keeps SN at
VREF and the electrode's current still crosses R_iso). One leakage figure
therefore covers all three modes.

The ports are listed in the table below.

+--------+--------------------------------------------------------------+
| port   | function                                                     |
+========+==============================================================+
| VDD    | analog supply, cathode of the upper rail diodes              |
+--------+--------------------------------------------------------------+
| VSS    | ground and substrate                                         |
+--------+--------------------------------------------------------------+
| VREF   | electrode potential, holds shield through 100 kOhm           |
+--------+--------------------------------------------------------------+
| PAD    | bond pad side, where the electrode connects                  |
+--------+--------------------------------------------------------------+
| WE     | core side, the core's WE (R_iso)                             |
+--------+--------------------------------------------------------------+

2. Devices
==========

The stripes are those of the kit's DCPDiode and DCNDiode (1.26 by 27.78 um,
two a diode). The devices are listed in the table below.

+----------------+-----------+-----------------------+---------------------------------------------+
| instance       | device    | terminals             | size and reason                             |
+================+===========+=======================+=============================================+
| xdup1, xdup2   | dpantenna | PAD to shield         | two stripes, NWell on shield                |
+----------------+-----------+-----------------------+---------------------------------------------+
| xwsh           | isolbox   | shield to VSS         | 8 by 30 um, the NWell of xdup by hand       |
+----------------+-----------+-----------------------+---------------------------------------------+
| xddn1, xddn2   | dantenna  | shield to PAD         | two stripes in the isolated p-well          |
+----------------+-----------+-----------------------+---------------------------------------------+
| xbox           | isolbox   | p-well shield, NWell  | 10 by 32 um, holds both stripes and a ptap  |
|                |           | VDD                   | ring                                        |
+----------------+-----------+-----------------------+---------------------------------------------+
| xdvss1, xdvss2 | dantenna  | VSS to shield         | two stripes                                 |
+----------------+-----------+-----------------------+---------------------------------------------+
| xdvdd1, xdvdd2 | dpantenna | shield to VDD         | two stripes, NWell on VDD                   |
+----------------+-----------+-----------------------+---------------------------------------------+
| xrhold         | rppd      | VREF to shield        | 100 kOhm, 0.05 mV at 0.5 nA                 |
+----------------+-----------+-----------------------+---------------------------------------------+
| xrser          | rppd      | PAD to WE             | 1 kOhm, a tenth of the smallest R_s         |
+----------------+-----------+-----------------------+---------------------------------------------+

The dpantenna model holds only the P+ to NWell junction. The NWell of xdup also
meets the substrate, and that junction is added by hand as the kit's
well-to-substrate junction (ddnwpsub) of an isolbox whose p-well is tied to its
NWell, because signoff takes the isolbox as a kit device and not its inner
subcircuit. A well of 8 by 30 um leaks about 7 pA at 85 C at any reverse bias
from 0.3 to 0.6 V (0.010 pA/um2 and 0.056 pA/um of edge), which here flows into
shield. LVS of the drawn cell must leave xwsh out, because it is no device of
its own.

xrser keeps the core's WE a net of its own and adds 1 kOhm to the electrode's
R_s in the loop. Only R_iso meets WE inside the core, so no second stage of
protection is needed there.

The cell puts about 132 fF on WE with shield at VREF (a scratch AC run at 1 kHz,
the same at every corner because the kit's diode models have no corners).

3. Bond pad capacitance
=======================

The kit's ``bondpad`` subcircuit is an empty placeholder, and the IO library's
documents and Liberty give no pad capacitance. The process specification under
``libs.doc`` is a PDF that could not be searched on this machine. The pad
capacitance is therefore taken from the kit's capacitance tables in
``libs.tech/magic/ihp-sg13g2-extract.tech``, for an 80 by 80 um pad of
TopMetal2 over the substrate.

+-----------------+-----------------+------------------+------------+
| table           | area, aF/um2    | edge, aF/um      | pad, fF    |
+=================+=================+==================+============+
| typical         | 3.233           | 31.175           | 30.7       |
+-----------------+-----------------+------------------+------------+
| maximum corner  | 3.543           | 32.765           | 33.2       |
+-----------------+-----------------+------------------+------------+

The pad figure is 6400 um2 times the area term plus 320 um of edge times the
edge term. The benches use 31 fF through the kit's ``cparasitic``, which follows
the cap corner. Lower metal rings under the pad, as in the kit's own bondpad
drawing, would add to this, and the loop is insensitive to it (design review,
P2: 0.5 to 2 pF on WE moved the 50 nA margin by about 1 deg).

4. Leakage
==========

4.1 Bench
---------

``benches/weprot.sp`` holds the protection alone, with WE driven by a source
and the pad open, at 85 C and ``gmin`` at 1e-15 S. It prints the current from
the protection into WE with WE at VREF less 5.5 mV (``leak_pa``, the largest
drop of 50 nA on R_iso at rppd wcs) and at VREF (``leak_zero_pa``), and shield
less VREF (``shield_uv``). Rows ``weprot_leak`` and ``weprot_leak_zero`` of
``signoff/horpot.toml`` bound both currents to plus or minus 5 pA at every
corner, at 85 C and VREF 0.3 and 0.6 V. Positive current flows into the core.

4.2 Results
-----------

The table below gives the figures of ``signoff sim signoff/horpot.toml weprot``
at each corner (runs build/sim/weprot-CORNER), schematic of the protection,
beside the kit's pad cell (sg13g2_IOPadAnalog, pad on the electrode side and
padres on WE, IOVDD on VDD) in the same bench,
``benches/weprot_kitpad.sp``, run as ``signoff sim benches/kitpad.toml
weprot_kitpad --corner CORNER --at temp=85 --at vref=0.3,0.6`` (runs
build/sim/weprot_kitpad-CORNER). That configuration gives the pad cell its
schematic from the kit's ``sg13g2_io.spi``. It stands outside signoff/, so CI
does not run it, and it gates nothing.
All figures are at 85 C.

+------------+------+---------------+-------------------+-------------+-------------------+-------------------+
| corner     | VREF | leak_pa, pA   | leak_zero_pa, pA  | shield_uv   | kit pad at VREF   | kit pad at VREF,  |
|            |      |               |                   |             | less 5.5 mV, pA   | pA                |
+============+======+===============+===================+=============+===================+===================+
| tt_3v3_27  | 0.3  | +0.0184       | -0.00013          | -39.9       | +80.7             | +76.6             |
+------------+------+---------------+-------------------+-------------+-------------------+-------------------+
| tt_3v3_27  | 0.6  | +0.0184       | -0.00016          | -48.5       | -133.5            | -137.3            |
+------------+------+---------------+-------------------+-------------+-------------------+-------------------+
| ss_3v0_m40 | 0.3  | +0.0184       | -0.00015          | -43.9       | -352.3            | -354.7            |
+------------+------+---------------+-------------------+-------------+-------------------+-------------------+
| ss_3v0_m40 | 0.6  | +0.0184       | -0.00017          | -53.4       | -490.6            | -493.4            |
+------------+------+---------------+-------------------+-------------+-------------------+-------------------+
| ff_3v6_85  | 0.3  | +0.0185       | -0.00012          | -35.9       | +2635             | +2617             |
+------------+------+---------------+-------------------+-------------+-------------------+-------------------+
| ff_3v6_85  | 0.6  | +0.0184       | -0.00015          | -43.7       | +1745             | +1730             |
+------------+------+---------------+-------------------+-------------+-------------------+-------------------+

The protection leaks 18 fA, a conductance of the pad pair across the 5.5 mV,
and stays under 5 pA by more than two orders of magnitude. The kit's pad cell
leaks 80 pA to 2.6 nA. Its PMOS clamp leaks from IOVDD and its N+ diodes to
VSS, and the kit's dantenna adds about 0.2 nA a stripe at any reverse bias
above about 0.1 V, because ngspice does not scale its soft-breakdown term with
the area. The pad cell's rppd bodies go to the global net ``sub!``, which the
deck ties to ground; left floating, the operating point was singular and the
figures meaningless.

The pad of WE must therefore carry no junction to a rail or the substrate other
than through this cell. The kit's analog pad cell as it stands does not meet the
drift budget on WE.

5. Loop loading
===============

The loop bench (``benches/loop.sp``) carries the protection and the 31 fF pad in
front of WE in both copies, with the electrode on the pad side. The table below
gives the smallest phase margin over the four electrodes from
``signoff sim signoff/horpot.toml loop`` at each corner, on the extracted core
with the schematic bias and protection (runs build/sim/loop-CORNER), beside
the same bench without the protection (runs build/sim/loop-base-CORNER). Both
were run on the core as it stood before the feedforward capacitor C_f, the
larger input pair and the anodic sink were added.

+------------+-------+----------------------+----------------------+
| corner     | I_in  | without, deg         | with protection, deg |
+============+=======+======================+======================+
| ss_3v0_m40 | 50 nA | 47.59                | 47.03                |
+------------+-------+----------------------+----------------------+
| ss_3v0_m40 | 1 nA  | 98.48                | 98.83                |
+------------+-------+----------------------+----------------------+
| ss_3v0_m40 | 100 pA| 60.39                | 60.91                |
+------------+-------+----------------------+----------------------+
| ss_3v0_m40 | 10 pA | 44.26                | 44.40                |
+------------+-------+----------------------+----------------------+
| tt_3v3_27  | 50 nA | 48.31                | 47.74                |
+------------+-------+----------------------+----------------------+
| tt_3v3_27  | 1 nA  | 96.91                | 97.31                |
+------------+-------+----------------------+----------------------+
| tt_3v3_27  | 100 pA| 56.55                | 56.53                |
+------------+-------+----------------------+----------------------+
| tt_3v3_27  | 10 pA | 46.97                | 47.05                |
+------------+-------+----------------------+----------------------+
| ff_3v6_85  | 50 nA | 48.44                | 47.90                |
+------------+-------+----------------------+----------------------+
| ff_3v6_85  | 1 nA  | 98.38                | 98.85                |
+------------+-------+----------------------+----------------------+
| ff_3v6_85  | 100 pA| 55.23                | 55.64                |
+------------+-------+----------------------+----------------------+
| ff_3v6_85  | 10 pA | 49.74                | 49.81                |
+------------+-------+----------------------+----------------------+

The protection cost about 0.55 deg at 50 nA and moved the margin by -0.02 to
+0.52 deg from 10 pA to 1 nA on that core. With C_f the loop rows hold at every
corner with the protection and the pad in the bench (sign-off run, README).

6. Drift
========

The drift bench (``benches/drift.sp``) carries the protection and the pad in
front of both channels. The table below gives its figures at 85 C on the
extracted core before the anodic sink was added (runs build/sim/drift-CORNER).
Only ff_3v6_85 was also run without the protection (run
build/sim/drift-base-ff_3v6_85).

+------------+--------------------+--------------------+--------------------------+--------------------------+
| corner     | drift_pa, without  | drift_pa, with     | window_zero_pa, without  | window_zero_pa, with     |
+============+====================+====================+==========================+==========================+
| ff_3v6_85  | 3.032              | 3.035              | 37.29                    | 37.25                    |
+------------+--------------------+--------------------+--------------------------+--------------------------+
| tt_3v3_27  | not run            | 0.806              | not run                  | 37.67                    |
+------------+--------------------+--------------------+--------------------------+--------------------------+
| ss_3v0_m40 | not run            | 0.338              | not run                  | 34.75                    |
+------------+--------------------+--------------------+--------------------------+--------------------------+

7. Open items
=============

- The cell is a schematic. Its layout needs the diodes inside a ring at shield,
  so that no path from a supply or the substrate reaches the pad but through
  the guarded junctions, and the isolbox drawn from the kit's PCell.
- The discharge path was not simulated. The kit's diode models are made for
  reverse bias only, so the forward drop at ESD currents is not known from
  them.
- The protection stands in ``cells/channel.spice`` between the WE pin and the
  core, and every bench that instantiates the core carries it in front of WE
  (loop, drift, offset, sweep, noise, wake, anodic and the model fit). The
  core's own configuration (``signoff/core.toml``) judges the core alone.
