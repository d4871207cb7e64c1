* ==============================================================================
* guard.spice
* Power-down code while the 1.2 V supply is absent
* ==============================================================================

.subckt guard VDD VDD_DIG VSS en_i hold_i bleed_i rst_i clamp_i smp_i en_a hold bleed rst_b clamp smp smp_b

* ------------------------------------------------------------------------------
* detector
* ------------------------------------------------------------------------------

* bias stack
xs1    stack1  stack1  VDD     VDD     sg13_hv_pmos  w=0.3u  l=30u   ng=1 $ four long drops share VDD, about 1 nA at tt
xs2    stack2  stack2  stack1  stack1  sg13_hv_pmos  w=0.3u  l=30u   ng=1 $ as xs1
xs3    stack3  stack3  stack2  stack2  sg13_hv_pmos  w=0.3u  l=30u   ng=1 $ as xs1
xs4    stack4  stack4  stack3  stack3  sg13_hv_pmos  w=0.3u  l=30u   ng=1 $ as xs1
xs5    stack4  stack4  VSS     VSS     sg13_hv_nmos  w=0.3u  l=30u   ng=1 $ NMOS drop, so the threshold tracks xdet

* sense
xpull  sense   stack1  VDD     VDD     sg13_hv_pmos  w=0.3u  l=30u   ng=1 $ mirrors the stack current
xdet   sense   VDD_DIG VSS     VSS     sg13_hv_nmos  w=0.3u  l=150u  ng=1 $ a fifth of xs5, lifts the threshold to 0.7 V

* The stack current is only picoamperes at ss and -40 C. A falling VDD_DIG pulls
* the mirror gate down through xkick, and xpull then copies the charge that xs1
* returns, which lifts sense in microseconds. The same capacitor holds stack1
* low while VDD ramps, so sense starts high and the code is forced.
xkick  VDD_DIG stack1                  cap_cmim      w=12u   l=12u        $ 216 fF against about 100 fF on stack1

* Schmitt trigger, present = 1 while VDD_DIG is up
xsp1   sch_p   sense   VDD     VDD     sg13_hv_pmos  w=0.5u  l=2u    ng=1 $ long: little crowbar on slow edges
xsp2   present sense   sch_p   VDD     sg13_hv_pmos  w=0.5u  l=2u    ng=1 $ as xsp1
xsp3   sch_p   present VSS     VDD     sg13_hv_pmos  w=0.5u  l=0.5u  ng=1 $ hysteresis
xsn1   sch_n   sense   VSS     VSS     sg13_hv_nmos  w=0.5u  l=2u    ng=1 $ as xsp1
xsn2   present sense   sch_n   VSS     sg13_hv_nmos  w=0.5u  l=2u    ng=1 $ as xsp1
xsn3   sch_n   present VDD     VSS     sg13_hv_nmos  w=0.5u  l=0.5u  ng=1 $ hysteresis

* absent, the complement
xap    absent  present VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ drives five gates
xaa    absent  present VDD     VDD     sg13_hv_pmos  w=2u    l=0.5u  ng=1 $ balanced edges

* ------------------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------------------

* en_a = en_i and present
xen1   en_n    en_i    en_m    VSS     sg13_hv_nmos  w=2u    l=0.5u  ng=1 $ series pair: twice the width
xen2   en_m    present VSS     VSS     sg13_hv_nmos  w=2u    l=0.5u  ng=1 $ as xen1
xen3   en_n    en_i    VDD     VDD     sg13_hv_pmos  w=2u    l=0.5u  ng=1 $ NAND pull-up
xen4   en_n    present VDD     VDD     sg13_hv_pmos  w=2u    l=0.5u  ng=1 $ as xen3
xen5   en_a    en_n    VSS     VSS     sg13_hv_nmos  w=2u    l=0.5u  ng=1 $ drives about six gates
xen6   en_a    en_n    VDD     VDD     sg13_hv_pmos  w=4u    l=0.5u  ng=1 $ balanced edges

* bleed = bleed_i and present
xbl1   bl_n    bleed_i bl_m    VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ series pair: twice the width
xbl2   bl_m    present VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ as xbl1
xbl3   bl_n    bleed_i VDD     VDD     sg13_hv_pmos  w=1u    l=0.5u  ng=1 $ NAND pull-up
xbl4   bl_n    present VDD     VDD     sg13_hv_pmos  w=1u    l=0.5u  ng=1 $ as xbl3
xbl5   bleed   bl_n    VSS     VSS     sg13_hv_nmos  w=0.5u  l=0.5u  ng=1 $ one switch gate
xbl6   bleed   bl_n    VDD     VDD     sg13_hv_pmos  w=1u    l=0.5u  ng=1 $ balanced edges

* hold = hold_i or absent
xho1   hold_n  hold_i  VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ NOR pull-down
xho2   hold_n  absent  VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ as xho1
xho3   hold_m  hold_i  VDD     VDD     sg13_hv_pmos  w=4u    l=0.5u  ng=1 $ series pair: twice the width
xho4   hold_n  absent  hold_m  VDD     sg13_hv_pmos  w=4u    l=0.5u  ng=1 $ as xho3
xho5   hold    hold_n  VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ one switch gate
xho6   hold    hold_n  VDD     VDD     sg13_hv_pmos  w=2u    l=0.5u  ng=1 $ balanced edges

* rst_b = not (rst_i or absent)
xrs1   rst_b   rst_i   VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ NOR pull-down
xrs2   rst_b   absent  VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ as xrs1
xrs3   rst_m   rst_i   VDD     VDD     sg13_hv_pmos  w=4u    l=0.5u  ng=1 $ series pair: twice the width
xrs4   rst_b   absent  rst_m   VDD     sg13_hv_pmos  w=4u    l=0.5u  ng=1 $ as xrs3

* clamp = clamp_i or absent
xcl1   clamp_n clamp_i VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ NOR pull-down
xcl2   clamp_n absent  VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ as xcl1
xcl3   clamp_m clamp_i VDD     VDD     sg13_hv_pmos  w=4u    l=0.5u  ng=1 $ series pair: twice the width
xcl4   clamp_n absent  clamp_m VDD     sg13_hv_pmos  w=4u    l=0.5u  ng=1 $ as xcl3
xcl5   clamp   clamp_n VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ one switch gate
xcl6   clamp   clamp_n VDD     VDD     sg13_hv_pmos  w=2u    l=0.5u  ng=1 $ balanced edges

* smp = smp_i or absent, smp_b its complement
xsm1   smp_b   smp_i   VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ NOR pull-down
xsm2   smp_b   absent  VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ as xsm1
xsm3   smp_m   smp_i   VDD     VDD     sg13_hv_pmos  w=4u    l=0.5u  ng=1 $ series pair: twice the width
xsm4   smp_b   absent  smp_m   VDD     sg13_hv_pmos  w=4u    l=0.5u  ng=1 $ as xsm3
xsm5   smp     smp_b   VSS     VSS     sg13_hv_nmos  w=1u    l=0.5u  ng=1 $ TG gate
xsm6   smp     smp_b   VDD     VDD     sg13_hv_pmos  w=2u    l=0.5u  ng=1 $ balanced edges

.ends guard
