=======================
horpot sequencer flow
=======================

1. Design
=========

The frame sequencer is placed and routed on sg13g2_stdcell by the stock
OpenROAD flow for ihp-sg13g2. ``make flow`` runs it through ``flow/run`` in
an empty folder under ``build/flow`` and prints the figures of the rows
flow_setup, flow_hold, flow_violations and flow_derate. The sign-off bench
``flow`` runs the same script. A run takes about 90 s of wall time on three
cores.

The flow reads ``rtl/seq.sv`` through its SystemVerilog front end and times it
at 1 MHz. All three Liberty views come from the PDK, because the platform's
copies are an older revision. The flow repairs at the slow and fast corners and
also loads the typical one, which serves only the power-down leakage.

2. Settings
===========

The settings that differ from the platform's defaults are listed below.

=====================  ==========================  ===========================================
setting                value                       reason
=====================  ==========================  ===========================================
corners                slow, fast, typical         slack at slow and fast, leakage at typical
clock                  1000 ns                     1 MHz CLK
derate                 0.95 early, 1.05 late       on-chip variation
port delays            200 ns max, 0 min           a fifth of the period for the host
output load            20 fF                       level-shifter inputs
clock tree             8 sinks, 100 um buffers     Liberty limits the fanout to 8
hold margin            0.1 ns                      repair beyond the bare check
tracks                 0.48 um by 0.42 um          the cells' own grid
fill                   fill_1 and fill_2 only      no decap cells, which would leak in power-down
=====================  ==========================  ===========================================

The port delays time EN and RST_N as if they were synchronous to CLK, which is
stricter than their use.

3. Results
==========

The routed sequencer gives the figures below, from ``flow/run`` run in a
working copy on two cores. Slack is taken at each corner after extraction, and
the derate is read back from the final SDC.

================================  ==========  =========  =========
figure                            limit       result     corner
================================  ==========  =========  =========
setup slack                       0 ns min    0.0000 ns  slow
hold slack                        0 ns min    0.1099 ns  fast
setup slack                       none        0.0000 ns  fast
hold slack                        none        0.3300 ns  slow
routing violations                0 max       0          none
derate                            5 % min     5 %        none
leakage, EN low, fill included    none        46.21 nA   typical
================================  ==========  =========  =========

The worst setup slack is the D pin of the EN synchroniser's first stage
(sg13g2_dlhrq_1), which OpenSTA gives as zero because EN and RST_N, with
their 200 ns input delay, arrive while the latch is open and the time is
borrowed. The borrowed time is checked on the paths out of the latch, which
have 798.96 ns of setup slack at slow into the gate's enable, and 0.34 ns
into the gate and 0.11 ns into the synchroniser's second stage of hold slack
at fast (OpenSTA on the final database, extraction and SDC of the same run).
The worst setup slack at slow outside the latch is 298.63 ns, at the clamp and
smp outputs. The worst hold slack at fast is the second stage's.

The block holds 230 cells besides fill (25 flops, the EN synchroniser's
latch, the clock gate, 28 timing-repair buffers, 5 of them delay cells for
hold, and 18 clock buffers and inverters), with 3246 um2 of cell area at 35%
utilisation. Synthesis in ``make rtl`` gives 160 cells, within the sequencer's
budget of 180, and the repair and clock-tree cells of the routed block take it
past that budget. The leakage is report_power's figure from the typical
Liberty at 1.2 V, and stands beside the 57.3 nA that the seqsupply bench
measures on the standard cells at transistor level. The flow's own
KLayout DRC and its LVS were not run. The KLayout deck reports whole-area
density errors on a block this small, and the flow's LVS fails as installed.
