=======================
horpot real-number model
=======================

1. Model
========

The channel model (``channel_model`` in ``model/channel_model.sv``) computes the
electrode, the integrator, the CDS and the follower as equations on a fixed time
step of 5 ns. The macro model (``horpot_model``) places it behind the sequencer's
RTL and takes the electrode's faradaic current at the WE pin, in amperes.

The loop holds SN at VREF plus the OTA offset, and C_dl relaxes through
R_iso + R_s with tau_e = (R_iso + R_s) C_dl. INT is reset to VDD and then falls
with Mn's current and the leakage on the effective capacitance. When the clamp
opens, the window's reference is taken. The hold node follows C_a through the
C_hold divider, and the follower adds its offset and gain. After the sample
opens, C_a still moves by a small share of INT's reset step through the sample
switch's overlap capacitance. The settling sink and the overrange catch are not
modelled, and VOUT is 0 V while en_a is low.

2. Parameters
=============

The model bench (``model/fit.py``, bench ``model``) fits every parameter at the
corner under test from the extracted core with the bias block as its schematic,
simulated at 0, 20 and 40 nA with ideal frame edges. The table below gives the
values of the sign-off run of ``.ci/run`` on a clean clone, with the protection
of WE in front of the core, the feedforward capacitor C_f and the anodic sink.

==================  ==================================================  =========  ==========  =========
parameter           meaning                                             tt_3v3_27  ss_3v0_m40  ff_3v6_85
==================  ==================================================  =========  ==========  =========
c_eff_pf            capacitance on INT over the window                  4.154      4.551       3.755
leak_pa             leakage of INT at zero input, as an input current   4.09       3.58        5.72
clamp_delay_fc      charge lost between reset release and clamp         0.89       0.76        1.32
r_iso_kohm          WE drop per unit input current                      101.98     111.07      92.86
we_offset_mv        SN less VREF at zero input                          -0.112     -0.093      -0.149
vclamp_v            hold node while clamped                             1.597      1.538       1.637
clamp_step_mv       hold-node step as the clamp opens                   -3.74      -3.01       -4.64
cds_loss_pct        loss of the C_hold divider                          1.28       1.16        1.42
sample_step_mv      C_a step as the sample switch opens                 -0.14      -0.06       -0.22
feedthrough_pct     share of INT's reset step on C_a while sampled      0.95       0.88        1.04
follower_gain       hold node to VOUT                                   0.9988     0.9989      0.9987
follower_offset_mv  VOUT less the hold node at the clamp level          778.1      867.5       697.4
==================  ==================================================  =========  ==========  =========

The project's rows bound the effective capacitance at each corner (4.0 to
4.4 pF at typical, 4.4 to 4.84 pF with cap_cmim 10% high, 3.6 to 3.96 pF with it
10% low), so that one unit fewer in C_int, about 14%, falls outside. Leakage is
held within 30 pA, the CDS divider's loss within 8%, the follower's gain within
0.97 to 1.0, its offset within 500 to 1000 mV, and vclamp within its budget of
1.5 to 1.7 V.

The feedthrough term is not in the plan's budget. When the reset closes, the
open sample switch couples about 1% of INT's step onto C_a, about 1% FS, and the
model would miss by that much without it.

3. Agreement
============

The model's 50 nA frame is compared with a 50 nA copy of the core simulated in
the same run, which the fit does not use. The difference in swing is given in %
of the transistors' swing, and the row model_agreement limits it to 1% FS. The
bench gave +0.086% at tt_3v3_27, +0.067% at ss_3v0_m40 and +0.111% at ff_3v6_85.
The remaining 0.1% comes from the divider and follower ratios, which the model
takes inside the window (0.98802 and 0.99880) while the whole frame gives
0.98668 and 0.99946.

4. Linearity record
===================

``make model-check CORNER=...`` runs the model bench and then the fitted model
alone from 0 to 50 nA in 0.5 nA steps. Each point is the first frame after the
wake and the settle count, at each corner of the electrode range with its
settle code. The table below lists the record with the parameters of
tt_3v3_27, run on the core before the protection of WE, C_f and the anodic
sink were added and not run again since. The records at ss_3v0_m40 and
ff_3v6_85 were not run.

========  ======  ======  ==========  ============
R_s       C_dl    SETTLE  INL (% FS)  gain (mV/nA)
========  ======  ======  ==========  ============
10 kOhm   100 pF  0       0.0008      23.511
100 kOhm  100 pF  1       0.0001      23.511
10 kOhm   1 nF    3       0.0000      23.511
100 kOhm  1 nF    3       0.0027      23.511
========  ======  ======  ==========  ============
