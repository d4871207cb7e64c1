* ==============================================================================
* bias.spice
* Beta-multiplier reference with start-up and power-down
* ==============================================================================

.subckt bias VDD VSS en_a nbias pbias vclamp

* enable inverter
xmi1   en_b    en_a    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ drives four gates
xmi2   en_b    en_a    VDD     VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1 $ balanced edges

* beta multiplier
xmn1   nbias   nbias   VSS     VSS  sg13_hv_nmos  w=2u    l=4u    ng=1 $ unit sink, so nbias mirrors 1:1
xmn2   pbias   nbias   src     VSS  sg13_hv_nmos  w=8u    l=4u    ng=4 $ four units, K = 4
xmp1   nbias   pbias   VDD     VDD  sg13_hv_pmos  w=4u    l=4u    ng=1 $ unit source, so pbias mirrors 1:1
xmp2   pbias   pbias   VDD     VDD  sg13_hv_pmos  w=4u    l=4u    ng=1 $ unit source, diode side
xr1    src     VSS     VSS          rppd          w=1u    l=400u  b=0  $ 104 kOhm: 1 uA at tt into a 1 V drain

* clamp level
* The diode's well sits one PMOS drop above vclamp, which keeps VDD out of its
* body effect. The body effect lifts the drop to 1.6 V, and the threshold's
* shift over process and temperature offsets that of the reference current.
xmp3   well    pbias   VDD     VDD  sg13_hv_pmos  w=12u   l=4u    ng=3 $ three units: 3 uA, recovers a re-clamp in 2 us
xmp5   vclamp  vclamp  well    well sg13_hv_pmos  w=12u   l=4u    ng=3 $ sets the well 0.9 V above vclamp
xmp4   VSS     VSS     vclamp  well sg13_hv_pmos  w=12u   l=17u   ng=3 $ 1.6 V at 3 uA, tt
xc1    vclamp  VSS                  cap_cmim      w=36u   l=36u        $ 1.9 pF: holds vclamp when the clamp closes

* start-up
xms1   kick    en_b    VDD     VDD  sg13_hv_pmos  w=0.3u  l=100u  ng=1 $ weak pull-up, a few hundred nA
xms2   kick    nbias   VSS     VSS  sg13_hv_nmos  w=2u    l=1u    ng=1 $ releases the kick once nbias is up
xms3   pbias   kick    VSS     VSS  sg13_hv_nmos  w=0.5u  l=4u    ng=1 $ pulls pbias down until running

* power-down
xmd1   nbias   en_b    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ nbias to VSS
xmd2   pbias   en_a    VDD     VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1 $ pbias to VDD
xmd3   kick    en_b    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ start-up held off
xmd4   vclamp  en_b    VSS     VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ vclamp to VSS

.ends bias
