* ==============================================================================
* cds.spice
* Correlated double sampler with PMOS follower
* ==============================================================================

.subckt cds VDD VSS en_a pbias INT smp smp_b clamp vclamp VOUT

* sample switch
xmsn   INT   smp     A      VSS   sg13_hv_nmos  w=1u   l=0.5u        $ minimum area for low charge injection
xmsp   INT   smp_b   A      VDD   sg13_hv_pmos  w=1u   l=0.5u        $ carries the whole INT range on its own

* half-size dummies take back the channel charge that the switch leaves on A
xmdn   A     smp_b   A      VSS   sg13_hv_nmos  w=0.5u l=0.5u
xmdp   A     smp     A      VDD   sg13_hv_pmos  w=0.5u l=0.5u

* sample and hold capacitors
xca    A     VSS     cap_cmim                   w=18.2u  l=18.2u     $ 0.5 pF unit, as in C_int
xchold1 H     A       cap_cmim                   w=18.2u  l=18.2u     $ four units: 2 pF against about 40 fF on H, top plate on H
xchold2 H     A       cap_cmim                   w=18.2u  l=18.2u
xchold3 H     A       cap_cmim                   w=18.2u  l=18.2u
xchold4 H     A       cap_cmim                   w=18.2u  l=18.2u

* clamp
xmcl   H     clamp   vclamp VSS   sg13_hv_nmos  w=1u   l=0.5u        $ only trims H, A's reset brings it back to vclamp

* follower
xmfol  VSS   H       VOUT   VOUT  sg13_hv_pmos  w=20u  l=1u    ng=4  $ body on source for unity gain, Vsg 0.92 V at ss cold
xmsrc  VOUT  pbias   VDD    VDD   sg13_hv_pmos  w=32u  l=4u    ng=4  $ 8 uA, 8 units, saturated down to 0.3 V

* power-down
xmpd   pbias en_a    VDD    VDD   sg13_hv_pmos  w=0.5u l=0.5u        $ holds the source off while en_a is low

.ends cds
