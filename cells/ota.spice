* ==============================================================================
* ota.spice
* Two-stage Miller OTA with PMOS input pair
* ==============================================================================

.subckt ota VDD VSS en_a nbias inp inn out

* bias
xmb1  pb     nbias  VSS    VSS  sg13_hv_nmos  w=4u    l=4u    ng=2   $ 2x unit sink: 2 uA into the PMOS diode
xmb2  pb     pb     VDD    VDD  sg13_hv_pmos  w=8u    l=4u    ng=2   $ 2x unit source, diode for the PMOS mirrors
xm5   tail   pb     VDD    VDD  sg13_hv_pmos  w=40u   l=4u    ng=10  $ tail 10 uA

* input pair and load
* The pair's body sits on VDD. The body effect lifts the tail by about 0.6 V,
* which keeps the pair saturated above the long NMOS loads at VREF 0.3 V.
xm1a  n1     inp    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3   $ eight units a side, 720 um2: 0.24 mV sigma
xm1b  n1     inp    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm1c  n1     inp    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm1d  n1     inp    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm1e  n1     inp    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm1f  n1     inp    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm1g  n1     inp    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm1h  n1     inp    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm2a  nd     inn    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3   $ matched to xm1
xm2b  nd     inn    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm2c  nd     inn    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm2d  nd     inn    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm2e  nd     inn    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm2f  nd     inn    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm2g  nd     inn    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm2h  nd     inn    tail   VDD  sg13_hv_pmos  w=45u   l=2u    ng=3
xm3   nd     nd     VSS    VSS  sg13_hv_nmos  w=9u    l=24u   ng=2   $ strong inversion, gm a fifth of the pair's; 216 um2 for 0.15 mV
xm4   n1     nd     VSS    VSS  sg13_hv_nmos  w=9u    l=24u   ng=2   $ matched to xm3

* second stage
xm6   out    n1     VSS    VSS  sg13_hv_nmos  w=3u    l=2u    ng=2   $ near the loads' current density: small systematic offset
xm7   lim    pb     VDD    VDD  sg13_hv_pmos  w=40u   l=4u    ng=10  $ 10 uA pull-up
xrz   n1     cz     VSS         rppd          w=1u    l=80u   b=0    $ 21 kOhm: zero moved into the left half plane
xcc   cz     out                cap_cmim      w=24u   l=24u          $ 0.86 pF: GBW 10 MHz

* output clamp
* The pull-up passes through xmlim, whose gate sits an NMOS diode and a PMOS
* follower above inp, so out stops near inp + 1.4 V with no current drawn from
* out. The follower keeps the stack's current out of the VREF pin.
xm8   vg     pb     VDD    VDD  sg13_hv_pmos  w=4u    l=4u    ng=1   $ 1 uA into the stack
xma   vg     vg     mid    VSS  sg13_hv_nmos  w=4u    l=4u    ng=1   $ diode, sets the clamp level with xmb
xmb   VSS    inp    mid    mid  sg13_hv_pmos  w=4u    l=4u    ng=1   $ follower of inp in its own well
xmlim lim    vg     out    VSS  sg13_hv_nmos  w=40u   l=2u    ng=4   $ wide: in triode below the clamp level

* power-down
xmi1  en_b   en_a   VDD    VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1   $ inverter, no static current
xmi2  en_b   en_a   VSS    VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1   $ inverter
xmpd  pb     en_a   VDD    VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1   $ turns every PMOS source off
xmod  out    en_b   VSS    VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1   $ holds out at VSS
xmvg  vg     en_b   VSS    VSS  sg13_hv_nmos  w=0.5u  l=0.5u  ng=1   $ clamp stack defined while its current is off
xmmd  mid    en_b   VSS    VSS  sg13_hv_nmos  w=0.5u  l=0.5u  ng=1   $ as xmvg

.ends ota
