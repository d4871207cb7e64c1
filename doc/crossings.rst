=======================
horpot crossing runs
=======================

1. Crossings
============

The corners of the locked limits pair slow devices with cold and low supply,
and fast devices with hot and high supply. The stated ranges also allow the
four crossings below, which ``benches/run/ngrun`` runs by name.

============  =======  ==================  ===========  ======  =======  ======
crossing      devices  resistors and caps  temperature  VDD     VDD_DIG  VREF
============  =======  ==================  ===========  ======  =======  ======
ss_3v6_m40    ss       wcs                 -40 C        3.6 V   1.08 V   0.3 V
ff_3v0_85     ff       bcs                 85 C         3.0 V   1.32 V   0.6 V
ff_wcs_27     ff       wcs                 27 C         3.3 V   1.32 V   0.6 V
ss_bcs_27     ss       bcs                 27 C         3.3 V   1.08 V   0.3 V
============  =======  ==================  ===========  ======  =======  ======

The diodes follow the devices, and VDD_DIG takes the standard cells' own corner
of the same process. The two crossings of passives against transistors run at
27 C and 3.3 V, so they show that skew alone, and the temperature and supply
extremes stay with the first two crossings.

2. Results
==========

2.1 Runs
--------

``make crossings`` runs the short benches at each crossing, one ngspice run and
one thread a bench, three at a time, in ``build/crossings``. The benches are
``startup``, ``offset``, ``loop`` at 1 nA and 50 nA through
``benches/measure/phase_margin.py``, ``sweep`` through ``benches/measure/inl.py``,
``blocks/lshv_delay`` and ``blocks/guard_detect``. The drift bench runs only at
ff_3v0_85, because its row is judged at 85 C. The runs took 40 s of wall time
and 108 s of CPU for the four crossings, and 24 s and 62 s for the three corners.

Every figure is from the schematic with the kit's devices. No figure comes from
an extracted layout. The figures come from ``make crossings`` and
``benches/run/crossings tt_3v3_27 ss_3v0_m40 ff_3v6_85`` on the design as it now
stands: the eight-unit pair of 45 um units with loads of 9/24, the feedforward
capacitor C_f, the anodic sink and the protection of WE. The sweep bench's
operating point at 50 nA failed at ss_bcs_27 with a shunt of 1 fS on every
node, and ngspice's transient fallback started the electrode 330 mV from its
level, which read 18.1% FS. With 10 fS it converges (design failures, 2.20).

2.2 Figures
-----------

The table below gives each figure at the crossings beside its limit and its
range over the three corners of the locked limits.

===========================  =======  ================  ==========  =========  =========  =========
figure                       limit    three corners     ss_3v6_m40  ff_3v0_85  ff_wcs_27  ss_bcs_27
===========================  =======  ================  ==========  =========  =========  =========
bias start-up time (us)      10 max   0.425 to 0.498    0.472       0.409      0.502      0.429
bias current (uA)            none     4.08 to 6.72      4.40        6.46       4.74       5.99
vclamp (V)                   none     1.543 to 1.636    1.548       1.631      1.525      1.671
WE less VREF at 50 nA (mV)   +/-12    -5.65 to -4.79    -5.65       -4.79      -5.70      -4.74
SN less VREF at 50 nA (mV)   none     -0.151 to -0.095  -0.095      -0.155     -0.096     -0.153
phase margin at 1 nA (deg)   45 min   92.8 to 94.4      93.3        93.5       97.0       91.7
phase margin at 50 nA (deg)  45 min   64.5 to 65.4      65.8        64.3       66.3       64.1
drift at 85 C (pA)           +/-100   5.10              not run     4.80       not run    not run
INL (% FS)                   0.3 max  0.029 to 0.071    0.163       0.013      0.037      0.071
gain (mV/nA)                 none     22.5 to 27.4      22.6        27.4       22.5       27.4
level shifter delay (ns)     none     2.96 to 3.84      3.49        3.51       2.83       3.96
level shifter skew (ns)      none     1.95 to 2.18      1.57        2.69       2.04       2.18
level shifter static (nA)    none     0.00003 to 0.32   0.00005     0.228      0.025      0.0003
guard rising threshold (V)   none     0.605 to 0.817    0.735       0.657      0.719      0.681
guard falling threshold (V)  none     0.605 to 0.817    0.735       0.657      0.717      0.681
===========================  =======  ================  ==========  =========  =========  =========

Each phase margin is the least of the four electrodes (10 and 100 kOhm with
100 pF and 1 nF). The electrode offset is one run without mismatch, whereas the
specification's limit of +/-12 mV holds the mean less and plus three standard
deviations over 30 mismatch samples. The rows marked none have no limit in the
specification and stand for comparison with the three corners.

2.3 Misses and failures
-----------------------

No figure missed its limit and every run gave its figures. The drift bench was
not run at ss_3v6_m40, ff_wcs_27 and ss_bcs_27, which are not hot. The largest
change against the three corners is the INL at ss_3v6_m40, 0.163% FS against
0.071% FS at the worst of the three, which is 54% of the limit. The clamp level
vclamp spans 1.525 V at ff_wcs_27 to 1.671 V at ss_bcs_27, inside its budget of
1.5 to 1.7 V. Before the change of 1.8 it ran on the reference current and
spanned 1.461 to 1.774 V there.

Two combinations outside the crossings that the ranges call for were run on the
bias block alone: fast devices at -40 C give 1.437 V and slow devices at 85 C
give 1.733 V, because vclamp still rises 1.45 mV/K and moves about 57 mV with
the process.
