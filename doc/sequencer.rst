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
that the frame sequence gives. The checks are listed in the table below.

==========================  ===============================================
check                       expected
==========================  ===============================================
frame                       rst falls at edge k, clamp at k + 1/2, smp at
                            k + 100 1/2, rst rises at k + 101, clamp and
                            smp rise at k + 108 1/2, next frame at k + 110
READY, VALID                READY from k for the whole run, VALID from
                            k + 101 to k + 108
wake                        en_a at the third edge after EN, hold for 20
                            cycles, then the settle count with hold low
settle count                64, 160, 480 and 1280 cycles for SETTLE 0 to 3,
                            bleed for the first half
first count after RST_N     one settle count on hold, in power-down or
                            added to the first wake
power-down entry            hold at the third edge after EN falls, en_a one
                            cycle later, clock gate shut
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

The testbench ran 1462 checks over 38 frames. The planted fault
``tests/faults/clamp_rising_edge.patch``, which moves the clamp and smp flops to
the rising edge, gives 221 failed checks.

The clock gate's latch takes EN without synchronisation, so an EN edge close to
a rising edge of CLK could pass a runt pulse on the gated clock. A zero-delay
logic simulation cannot show this, and it was not simulated. The gate's enable can change
asynchronously only through EN while the state machine is off and both
synchroniser flops are low. In that state every flop but the synchroniser's
first stage already holds its next value, so a runt pulse can only upset that
first stage, which the second stage resolves. This argument has not been
checked by a timing or gate-level simulation, and the item stays open.
