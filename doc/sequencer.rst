=======================
horpot sequencer
=======================

1. Verification
===============

The sequencer (``rtl/seq.sv``) is checked in Icarus by a self-checking
testbench around the real-number model (``make seq-bench``) and by a reset test
of the RTL and the synthesised netlist (``make reset-test``). Both run in
sign-off as the benches seq and reset, and ``make test`` runs them first.

1.1 Testbench
-------------

The testbench (``tb/seq_tb.sv``) drives ``horpot_model`` from a 1 MHz clock with
50 nA at WE and checks every edge of the sequencer's lines against the cycle
that the frame sequence gives. EN changes a quarter cycle after a rising edge,
while CLK is high, and in the steps of the row "EN while CLK is low" a quarter
cycle after a falling edge. The checks are listed in the table below.

==========================  ===============================================
check                       expected
==========================  ===============================================
frame                       rst falls at edge k, clamp at k + 1/2, smp at
                            k + 100 1/2, rst rises at k + 101, clamp and
                            smp rise at k + 108 1/2, next frame at k + 110
READY, VALID                READY from k for the whole run, VALID from
                            k + 101 to k + 108
wake                        en_a at the edge given in section 3, hold for
                            20 cycles, then the settle count with hold low
settle count                64, 160, 480 and 1280 cycles for SETTLE 0 to 3,
                            bleed for the first half
first count after RST_N     one settle count on hold, in power-down or
                            added to the first wake
power-down entry            hold at the third edge after EN falls, en_a one
                            cycle later, clock gate shut
EN while CLK is low         wake, power-down entry, a two-cycle pulse and a
                            return while leaving, with EN changed a quarter
                            cycle after a falling edge, and no gated edge
                            before the second rising edge after EN
EN in every state           OFF, WAKE, SETTLE, RUN and LEAVE, both edges
RST_N in a frame            power-down code at once, nothing moves in reset
output swing at 50 nA       1.10 to 1.35 V
==========================  ===============================================

Each failed check prints a line, and the bench prints the count as
``failures``. The swing band is 5 pC on 4 pF (1.25 V) less about 6% on the
extracted core, loose enough for the model's parameters and tight enough to
catch a missing clamp or a sample on the wrong edge.

1.2 Reset test
--------------

``scripts/reset_test`` runs ``tb/reset_tb.sv`` on the RTL and on the netlist
that ``make rtl`` writes, with the PDK's standard-cell Verilog models. RST_N goes
from unknown to low at time zero and is low for 20 cycles, and again for 20
cycles inside a frame, with EN and SETTLE driven and CLK running. Every output
is sampled a quarter cycle after every clock edge from 250 ns on, and each
output that is unknown at any sample is counted. Icarus drops the cell models'
zero-delay ``ifnone`` paths with a warning, so the netlist runs with zero
delay.

2. Results
==========

The table below gives the figures of the RTL, the netlist and the model at its
typical parameters.

=======================  ======
figure                   result
=======================  ======
seq.failures             0
reset.unknown_outputs    0
=======================  ======

The testbench ran 1676 checks over 43 frames. The planted fault
``tests/faults/clamp_rising_edge.patch``, which moves the clamp and smp flops to
the rising edge, gives 242 failed checks.

3. Clock gate and EN
====================

A latch clock gate (sg13g2_lgcp_1) at the CLK input stops every flop in
power-down. EN reaches its enable only through a request latch
(sg13g2_dlhrq_1) open while CLK is high and cleared by RST_N, and through the
EN synchroniser's two flops on the gated clock. The request latch takes EN
and the pending first count after reset, and the gate's enable is the OR of
the request, both synchroniser flops and every state other than OFF.

The gate's own latch is open while CLK is low. The request latch moves only
while CLK is high, when the gate's latch is closed, so its output never changes
in the gate's window at the rising edge, and a value caught metastable at a
falling edge has the low half-cycle (500 ns) to settle before the gate samples
it. Every other term of the enable comes from a flop on the gated clock. RST_N
clears the request latch, and the latch passes the release only while CLK is
high, so the gated clock starts at least half a cycle after every flop has
left reset. Assertion of RST_N is asynchronous, and a runt pulse on the gated
clock at that instant reaches only flops that are held in reset.

3.1 EN latency
--------------

The latency below is counted in rising edges of CLK after the edge of EN, and
holds for EN steady for two cycles or more. The gate is shut in power-down once
the first count after reset has finished and the synchroniser is empty. It
runs during the first count, while a state other than OFF is left, and while EN
is still in the synchroniser.

==========================  ====================  ===================
EN edge                     CLK high at the edge  CLK low at the edge
==========================  ====================  ===================
rises, gate shut            en_a at the 3rd       en_a at the 4th
rises, gate running         en_a at the 3rd       en_a at the 3rd
falls (power-down entry)    hold at the 3rd,      hold at the 3rd,
                            en_a at the 4th       en_a at the 4th
==========================  ====================  ===================

With the gate shut, EN that rises while CLK is low passes the request latch at
the next rising edge, and the gated clock starts one edge later. An EN level
that lasts less than two cycles can be missed, because the first
synchroniser flop may sample it only after it has gone. An EN edge within the
latch's window at the falling edge gives either column's latency.

3.2 Figures
-----------

The figures below come from this arrangement. The supply currents are from
the synthesised netlist with every standard cell at transistor level (seqsupply
bench, tt_3v3_27), and the timing from OpenSTA on the block that
``scripts/flow`` routed, with its extraction. The flow's own figures are given
in the sequencer flow document, section 3.

=============================================  ================  =========
figure                                         result            corner
=============================================  ================  =========
seq_power_down, reset with CLK running         57.21709 nA       tt_3v3_27
seq_power_active, first count                  0.8572522 uW      tt_3v3_27
setup slack, request latch into the gate       799.00 ns         slow
hold slack, request latch into the gate        0.32 ns           fast
cells after synthesis (``make rtl``)           158               none
=============================================  ================  =========

The 60 nA share of the power-down current leaves 2.8 nA. The request latch's
input is held low while RST_N is low. With the pending first count on that
input in reset, the same bench gave 62.45 nA. The metastability argument
above was not simulated. The zero-delay testbench and reset test cannot show a
runt pulse, and the timing checks cover only the synchronous paths into the
gate.

