* ==============================================================================
* bias.spice
* Beta-multiplier reference with start-up and power-down
* ==============================================================================

.subckt bias VDD VSS en_a nbias pbias vclamp

* enable inverter
xmi1   en_b    en_a    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ drives seven gates
xmi2   en_b    en_a    VDD     VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1 $ balanced edges

* beta multiplier
xmn1   nbias   nbias   VSS     VSS  sg13_hv_nmos  w=2u    l=4u    ng=1 $ unit sink, so nbias mirrors 1:1
xmn2   pbias   nbias   src     VSS  sg13_hv_nmos  w=8u    l=4u    ng=4 $ four units, K = 4
xmp1   nbias   pbias   VDD     VDD  sg13_hv_pmos  w=4u    l=4u    ng=1 $ unit source, so pbias mirrors 1:1
xmp2   pbias   pbias   VDD     VDD  sg13_hv_pmos  w=4u    l=4u    ng=1 $ unit source, diode side
xr1    src     VSS     VSS          rppd          w=1u    l=400u  b=0   $ 104 kOhm: 1 uA at tt into a 1 V drain

* clamp level
* The gate level is a resistor ratio times the weak-inversion drop of a second
* beta multiplier, so it ignores the resistor corner. The main reference's
* current cannot be used here, because it moves 15% with the resistor corner.
* xrx turns the small difference between the drops of xmu and xmq1 into a
* current into xmq1. It adds a part to the loop's drop that is nearly flat in
* temperature, so the gate level rises by 2.5 mV/K and the follower takes back
* 1.1 mV/K of it. The loop's current noise reaches vgate through xr3 with a
* gain of about seven, so its PMOS sources are long and vgate carries xc2.
xmq1   ng2     ng2     VSS     VSS  sg13_hv_nmos  w=20u   l=2u    ng=2  $ W/L 10 keeps 0.6 uA in weak inversion
xmq2   casc    ng2     src2    VSS  sg13_hv_nmos  w=160u  l=2u    ng=16 $ eight units, 72 mV across xr2
xmq3   pg2     nbias   casc    VSS  sg13_hv_nmos  w=40u   l=1u    ng=4  $ cascode: holds xmq2's drain near 0.2 V over VDD
xmq4   ng2     pg2     VDD     VDD  sg13_hv_pmos  w=4u    l=16u   ng=1  $ unit source, 0.38 uA at tt, long against flicker
xmq5   pg2     pg2     VDD     VDD  sg13_hv_pmos  w=4u    l=16u   ng=1  $ unit source, diode side
xr2    src2    VSS     VSS          rppd          w=1u    l=730u  b=0   $ 190 kOhm: 0.38 uA, so the branch total stays at 2.7 uA
xmq8   u       pg2     VDD     VDD  sg13_hv_pmos  w=4u    l=16u   ng=1  $ unit source into xmu and xrx
xmu    VSS     VSS     u       u    sg13_hv_pmos  w=20u   l=4u    ng=2  $ wide: 70 mV over ng2, which tracks it over process
xrx    u       ng2     VSS          rppd          w=1u    l=1123u b=0   $ 292 kOhm: 0.24 uA into xmq1, 0.64 of the loop current
xmq6   vgate   pg2     VDD     VDD  sg13_hv_pmos  w=8u    l=16u   ng=2  $ two units into xr3
xr3    vgate   VSS     VSS          rppd          w=1u    l=4685u b=0   $ 1.22 MOhm, 6.4 times xr2: 0.92 V at tt
xc2    vgate   VSS                  cap_cmim      w=50u   l=50u         $ 3.7 pF: rolls the loop's noise off above 35 kHz
xmq7   vclamp  pg2     VDD     VDD  sg13_hv_pmos  w=8u    l=16u   ng=2  $ two units standing in the follower
xmf    VSS     vgate   vclamp  vclamp sg13_hv_pmos w=20u  l=2u   ng=2  $ wide, so the drop hardly follows its current
xc1    vclamp  VSS                  cap_cmim      w=36u   l=36u         $ 1.9 pF: holds vclamp when the clamp closes

* start-up of the clamp-level loop
xmk1   kick2   en_b    VDD     VDD  sg13_hv_pmos  w=0.3u  l=100u  ng=1 $ as xms1
xmk2   kick2   vclamp  VSS     VSS  sg13_hv_nmos  w=2u    l=1u    ng=1 $ vclamp: ng2 and vgate sit near threshold at some corners
xmk3   pg2     kick2   VSS     VSS  sg13_hv_nmos  w=0.3u  l=100u  ng=1 $ weak, so that the kick does not overcharge xc2

* start-up
xms1   kick    en_b    VDD     VDD  sg13_hv_pmos  w=0.3u  l=100u  ng=1 $ weak pull-up, a few hundred nA
xms2   kick    nbias   VSS     VSS  sg13_hv_nmos  w=2u    l=1u    ng=1 $ releases the kick once nbias is up
xms3   pbias   kick    VSS     VSS  sg13_hv_nmos  w=0.5u  l=4u    ng=1 $ pulls pbias down until running

* power-down
xmd1   nbias   en_b    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ nbias to VSS
xmd2   pbias   en_a    VDD     VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1 $ pbias to VDD
xmd3   kick    en_b    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ start-up held off
xmd4   vclamp  en_b    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ vclamp to VSS
xmd5   ng2     en_b    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ ng2 to VSS
xmd6   pg2     en_a    VDD     VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1 $ pg2 to VDD
xmd7   kick2   en_b    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ second start-up held off

.ends bias
