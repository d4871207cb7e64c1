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
reverse current flows from the VREF pin through the rppd and never through
WE.

A discharge on the pad reaches a rail through two diode drops: up through one
of the pad pair to shield and then to VDD, or from VSS to shield and then down
to the pad. The N+ stripes of the down diodes sit in a p-well isolated by
nBuLay under an NWell ring on VDD, because an NWell on the pad would leak to
the substrate at VREF. No junction joins the pad to the substrate or a rail.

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

The pad stripes are those of the kit's DCPDiode and DCNDiode (1.26 by
27.78 um, two a diode). The rail diodes are the kit's 4 kV ESD cells, whose
two stripes have the same size. The devices are listed in the table below.

+----------------+-----------+-----------------------+---------------------------------------------+
| instance       | device    | terminals             | size and reason                             |
+================+===========+=======================+=============================================+
| xdup1, xdup2   | dpantenna | PAD to shield         | two stripes, NWell on shield                |
+----------------+-----------+-----------------------+---------------------------------------------+
| xddn1, xddn2   | dantenna  | shield to PAD         | two stripes in the isolated p-well          |
+----------------+-----------+-----------------------+---------------------------------------------+
| xdvss          | ESD cell  | VSS to shield         | the kit's diodevss_4kv, two stripes, its    |
|                |           |                       | own guard rings                             |
+----------------+-----------+-----------------------+---------------------------------------------+
| xdvdd          | ESD cell  | shield to VDD         | the kit's diodevdd_4kv, two stripes, NWell  |
|                |           |                       | on VDD                                      |
+----------------+-----------+-----------------------+---------------------------------------------+
| xrhold         | rppd      | VREF to shield        | 100 kOhm, 0.05 mV at 0.5 nA                 |
+----------------+-----------+-----------------------+---------------------------------------------+
| xrser          | rppd      | PAD to WE             | 1 kOhm, a tenth of the smallest R_s         |
+----------------+-----------+-----------------------+---------------------------------------------+

The dpantenna model holds only the P+ to NWell junction. The NWell of xdup also
meets the substrate, and the isolated p-well of xddn meets its nBuLay, which
meets the substrate in turn. No extractor gives these junctions, so the cell
holds none of them, and the benches place them beside the cell (section 7.2).
A well of 8 by 30 um leaks about 7 pA at 85 C at any reverse bias from 0.3 to
0.6 V (0.010 pA/um2 and 0.056 pA/um of edge), which here flows into shield.

xrser keeps the core's WE a net of its own and adds 1 kOhm to the electrode's
R_s in the loop. Only R_iso meets WE inside the core, so no second stage of
protection is needed there.

The schematic puts 138.4 fF on the pad with shield at VREF (``c_pad_ff`` of
``benches/weprot.sp`` at 100 kHz with the wells beside the cell, the same at
every corner within 0.01 fF because the kit's diode models have no corners).
The drawn cell puts 168.0 fF there (section 7.3).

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

7. Layout
=========

7.1 Floor plan
--------------

The layout (``layout/weprot.py``) is 71.8 by 60.1 um (weprot.area_um2 =
4312.9). The pad pair up is two P+ stripes in an NWell on shield, inside an
N+ ring on shield. The pad pair down is two N+ stripes in the isolated p-well,
inside a P+ ring on shield, and the p-well lies in an NWell ring on VDD over
nBuLay. Every diffusion on PAD is therefore enclosed by a ring held at shield,
and no path from a supply or the substrate reaches PAD but through the guarded
junctions. A VSS ring of P+ surrounds both pairs and separates the two wells.
The kit's ESD cells for the rails lie below and above the pairs, each turned a
quarter. The resistor rhold is seven segments of 55 um beside the buses, and
rser lies under the PAD bus.

A discharge flows from a stripe to its port on wide metal. The table below
gives the widths.

+--------+------------------------------------------------------------------+
| net    | metal between the stripes and the port                           |
+========+==================================================================+
| PAD    | a Metal2 plate of 2.8 um over each pair, a Metal3 bus of 4 um    |
+--------+------------------------------------------------------------------+
| shield | Metal2 plates of 3.6 um from each ESD cell and of 5.5 um from    |
|        | each pad pair's ring, a Metal3 bus of 4 um                       |
+--------+------------------------------------------------------------------+
| VDD    | Metal2 plates of 3.6 and 14.3 um from the ESD cells, a Metal3    |
|        | bus of 4 um                                                      |
+--------+------------------------------------------------------------------+
| VSS    | Metal2 plates of 3.6 and 12.6 um from the ESD cells and of 1 um  |
|        | from each ring strip, a Metal3 bus of 4 um                       |
+--------+------------------------------------------------------------------+

Metal1 encloses the stripes' contacts by 0.05 um (M1.c1). ``layout/rules.py``
gives a largest distance of 1.86 um from any N+ outside an NWell to a
substrate tie (LU.b allows 20 um) and no wide-line spacing violation. VDD,
VSS and PAD are labelled on their Metal3 buses, VREF and WE on Metal1 at the
resistors' ends.

7.2 Isolated p-well (design review, finding F1)
------------------------------------------------

The schematic held xwsh, an isolbox that stood for the substrate junction of
the NWell of xdup and was drawn as no device, and xbox, the isolbox of xddn.
Neither can pass signoff's LVS. A schematic that holds an isolbox stops with
"in the schematic, xbox uses isolbox, which is neither a defined subcircuit
nor a device of the kit", because signoff's LVS reader knows no isolbox. The
isolbox that the kit's deck finds in the kit's PCell can therefore never be
matched either.

A topology without an isolated p-well cannot keep every junction on PAD facing
shield. A negative discharge needs N on the pad, and N on the pad meets either
the substrate or an isolated p-well. An N+ stripe in the substrate sees VREF
of reverse bias and draws 0.15 to 0.2 nA at 85 C in ngspice, and an NWell on
PAD leaks to the substrate.

The isolated p-well is therefore kept and drawn from the isolbox's own layers
(nBuLay, an NWell ring of 1.05 um and its N+ tie) without the diode
recognition and the isolbox text, so that no extractor finds a device there,
as none finds the substrate junction of any NWell. Both xwsh and xbox are
removed from the cell. ``benches/weprot.sp`` places the kit's isolbox beside
each copy of the cell instead, between ``xprotN.shield`` and the substrate for
the NWell of xdup (30.98 by 6.32 um, its p-well tied to it) and between
``xprotN.shield``, VDD and the substrate for the isolated p-well (33.5 by
8.84 um). Both leak into shield, not into WE.

Magic knows nBuLay, but in a flat extraction it gives a dantenna inside it
the square of the p-well's area (l = w = 14.55 um a stripe, 423 um2 in all
against 70 um2), so the cell must be compared by the kit's KLayout deck,
which finds both stripes in the p-well on shield. signoff sends a cell to
that deck when it holds one of the kit's ESD cells. The rail diodes are
therefore the kit's diodevss_4kv and diodevdd_4kv, which also bring their own
guard rings and a forward model for the discharge. Magic extracts no ESD cell,
so signoff simulates the project's own extraction, which ``layout/weprot.py``
writes through ``layout/extract.py`` into ``build/pex/weprot.spice``. Its
devices come from the kit's LVS deck, and its wiring from the kit's Magic
capacitance tables (area, fringe and overlap, without sidewall coupling). It
holds 169.9 fF of wiring, where Magic finds 224.2 fF on the same layout.

7.3 Sign-off
------------

``signoff run signoff/weprot.toml`` passes DRC, LVS and extraction and runs
``benches/weprot.sp`` on the extracted cell. The table below gives its figures
at 85 C.

+------------+------+-------------+------------------+-----------+----------+
| corner     | VREF | leak_pa, pA | leak_zero_pa, pA | shield_uv | c_pad_ff |
+============+======+=============+==================+===========+==========+
| tt_3v3_27  | 0.3  | +0.01858    | -0.0000035       | -0.614    | 167.98   |
+------------+------+-------------+------------------+-----------+----------+
| tt_3v3_27  | 0.6  | +0.01858    | 0                | -0.617    | 167.98   |
+------------+------+-------------+------------------+-----------+----------+
| ss_3v0_m40 | 0.3  | +0.01858    | -0.0000035       | -0.677    | 167.97   |
+------------+------+-------------+------------------+-----------+----------+
| ss_3v0_m40 | 0.6  | +0.01858    | 0                | -0.680    | 167.97   |
+------------+------+-------------+------------------+-----------+----------+
| ff_3v6_85  | 0.3  | +0.01858    | -0.0000035       | -0.552    | 167.98   |
+------------+------+-------------+------------------+-----------+----------+
| ff_3v6_85  | 0.6  | +0.01858    | -0.0000069       | -0.554    | 167.98   |
+------------+------+-------------+------------------+-----------+----------+

The figures of sections 4.2, 5 and 6 were taken on the schematic before this
change, with antenna stripes as rail diodes and xwsh in the cell.

The other benches that carry the protection (loop, drift, offset, sweep,
noise, wake, anodic and the model fit, through ``cells/channel.spice``) leave
the two well junctions out. Their leakage, a few pA at 85 C, flows into shield
and through rhold to VREF, where it moves shield by under 1 uV, and their few
hundred fF load shield, not WE, against a C_dl of 100 pF or more.

8. Discharge
============

8.1 Bench
---------

``benches/discharge.sp`` applies 2 kV of the human-body model (100 pF through
1.5 kOhm and 7.5 uH) from the pad to VSS and to VDD in both polarities, with
the other rail left to the clamp. The kit's antenna diodes are modelled for
reverse bias only, so each stripe on the pad is the kit's 2 kV ESD diode model
(sg13g2_esd, diodevdd_mod and diodevss_mod) at the stripe's own 35 um2 and
58 um of perimeter. The rail diodes are the kit's ESD cells as drawn, and the
two wells meet the substrate and VDD through the kit's ESD well-junction model
at the drawn areas. The core's input side follows the pad: R_iso in ten rppd
segments and 0.5 pF on SN for the OTA's input pair.

VDD is tied to VSS through the RC-triggered clamp of the kit's
sg13g2_IOPadIOVdd cell, which stands for the chip's clamp on its 3.3 V rail.
That cell's clamp holds a small dantenna on its gate, and the dantenna model
stalls ngspice (design failures, 7.5), so the bench builds the clamp from the
cell's own RC resistor and inverter cells and its 172 fingers of 4.4 by 0.6 um
in two devices, without that diode. The bench runs outside CI as ``make
discharge`` (``benches/discharge.toml``, 21 s).

8.2 Results
-----------

The table below gives the peaks against the return rail at tt_3v3_27
(``make discharge``, build/sim/discharge-tt_3v3_27). The peak current is
1.21 A.

+----------------+---------+---------------+--------+------------------------+
| zap            | pad (V) | core's WE (V) | SN (V) | SN to the other rail   |
+================+=========+===============+========+========================+
| +2 kV to VSS   | +14.44  | +14.33        | +10.11 | 5.82 V from VDD        |
+----------------+---------+---------------+--------+------------------------+
| -2 kV to VSS   | -5.46   | -5.41         | -3.85  | 3.81 V from VDD        |
+----------------+---------+---------------+--------+------------------------+
| +2 kV to VDD   | +6.92   | +6.87         | +4.77  | 4.37 V from VSS        |
+----------------+---------+---------------+--------+------------------------+
| -2 kV to VDD   | -12.98  | -12.94        | -9.91  | 3.84 V from VSS        |
+----------------+---------+---------------+--------+------------------------+

The kit's process specification gives no rating for a gate oxide. It gives
the thick gate oxide as 7.3 nm on NMOS and 7.5 nm on PMOS (SG13G2 Process
Specification, section 2.16), a drain breakdown of 5.3 V at least for the
HV-NMOS and -5.3 V for the HV-PMOS (sections 2.4 and 2.5), and 12 V for their
junctions to the wells. SN holds Mn's source, whose gate the powered-down OTA
holds near VSS, and the sources and drains of the hold switch and the anodic
sink. A positive zap to VSS puts 10.1 V on SN, so Mn's gate oxide sees about
10 V, some 14 MV/cm, and the junctions on SN come within 2 V of their
breakdown. The protection is therefore not rated for 2 kV of the human-body
model as it stands. The drop is set by the series resistance of the stripes
and the rail diodes (about 4 Ohm a pair at these models) and by the clamp, so
a repair needs a second stage in front of SN or much larger stripes, each of
which must keep the leakage row. It stays open in signoff/pending.

The chip must hold a clamp between VDD and VSS of at least the strength of the
kit's sg13g2_IOPadIOVdd, because every discharge to or across the rails passes
through it. The macro holds no rail clamp of its own.

9. Open items
=============

- SN reaches 10.1 V against VSS in a positive zap of 2 kV (section 8.2).
- The protection stands in ``cells/channel.spice`` between the WE pin and the
  core, and every bench that instantiates the core carries it in front of WE
  (loop, drift, offset, sweep, noise, wake, anodic and the model fit). The
  core's own configuration (``signoff/core.toml``) judges the core alone.
