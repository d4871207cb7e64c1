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
wake                        en_a at the edge given in section 3.1, hold
                            for 20 cycles, then the settle count with hold
                            low
settle count                64, 160, 480 and 1280 cycles for SETTLE 0 to 3,
                            bleed for the first half
first count after RST_N     one settle count on hold, in power-down or
                            added to the first wake
power-down entry            hold at the edge given in section 3.1, en_a one
                            cycle later, clock gate shut
EN while CLK is low         wake, power-down entry, a one-cycle pulse and a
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

``tb/reset_test`` runs ``tb/reset_tb.sv`` on the RTL and on the netlist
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
power-down. EN reaches its enable only through the first stage of the EN
synchroniser, a latch (sg13g2_dlhrq_1) on the free clock that is open while
CLK is high and cleared by RST_N. The second stage is a flop on the gated
clock. The gate's enable is the OR of both stages, the pending first count
after reset and every state other than OFF.

The gate's own latch is open while CLK is low. The first stage moves only
while CLK is high, when the gate's latch is closed, so its output never
changes in the gate's window at the rising edge, and a value caught
metastable at a falling edge has the low half-cycle (500 ns) to settle before
the gate and the second stage sample it. Every other term of the enable comes
from a flop on the gated clock.

The first count after reset must open the gate with EN low, so the first stage
also carries its request until the first gated edge, and the second stage
ignores that edge. RST_N clears the first stage, which passes the release only
while CLK is high, so the gated clock starts at least half a cycle after every
flop has left reset. Assertion of RST_N is asynchronous, and a runt pulse on
the gated clock at that instant reaches only flops that are held in reset.

3.1 EN latency
--------------

EN is held by the first stage from the first falling edge of CLK after it
changes, and the state machine acts 1.5 cycles later whether the gate was shut
or running. The table below counts rising edges of CLK after the edge of EN,
or after the release of RST_N.

==========================  ====================  ===================
event                       CLK high at the edge  CLK low at the edge
==========================  ====================  ===================
EN rises                    en_a at the 2nd       en_a at the 3rd
EN falls (power-down        hold at the 2nd,      hold at the 3rd,
entry)                      en_a at the 3rd       en_a at the 4th
RST_N released, EN high     en_a at the 3rd       en_a at the 4th
==========================  ====================  ===================

An EN level that lasts one cycle or more always passes the synchroniser, and a
shorter one may not. The state machine goes from LEAVE to OFF whatever EN is,
so a return of EN that has left the synchroniser by then is not seen. An EN edge within the latch's window at the
falling edge gives either column's latency. The wake, settle, frame and
power-down counts that follow are those of section 1.1.

3.2 Figures
-----------

The figures below come from this arrangement. The supply currents are from
the synthesised netlist with every standard cell at transistor level (seqsupply
bench, tt_3v3_27), and the timing from OpenSTA on the block that
``flow/run`` routed, with its extraction. The flow's own figures are in
the sequencer flow document, section 3.

==============================================  ================  =========
figure                                          result            corner
==============================================  ================  =========
seq_power_down, reset with CLK running          57.25421 nA       tt_3v3_27
seq_power_active, first count                   0.8552101 uW      tt_3v3_27
setup slack, first stage into the gate          798.96 ns         slow
hold slack, first stage into the gate           0.34 ns           fast
hold slack, first stage into the second         0.11 ns           fast
cells after synthesis (``make rtl``)            160               none
==============================================  ================  =========

The 60 nA share of the power-down current leaves 2.7 nA. The wake and frame
benches change EN while CLK is low, so their latency is that of the earlier
flop synchroniser. At tt_3v3_27, with the extracted core, they gave a wake of
25.4243 us and function_tt of 1.174711 V, as before, with the first frame's
reset falling at 353.51 us. The metastability
argument above was not simulated. The zero-delay testbench and reset test
cannot show a runt pulse, and the timing checks cover only the synchronous
paths into the gate and the second stage.
