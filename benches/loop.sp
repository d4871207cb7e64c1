* horpot potentiostat loop gain over the electrode box

* ==============================================================================
* loop.sp
* Potentiostat phase margin at the four electrode corners
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice
.include cells/weprot.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5 iin=50n
.param rs=10k cdl=100p

* With the drawn leaves the default solver's operating point fails here (gmin
* and source stepping, a singular matrix at the OTA's compensation node) and
* the loop gain comes out near 0.3. KLU finds it.
.option klu

* The loop closes inside the core, so it is opened in a second, DC-identical
* copy by grounding Mn's gate for AC. A 1 A test current into SN of each copy
* gives the closed and opened impedance, and T = Z_open / Z_closed - 1
* (Blackman). The reset switch holds INT at VDD in both copies.

* The electrode meets the bond pad, and the WE protection stands between the
* pad and the core. The pad is 80 um of TopMetal2 over the substrate, 31 fF
* from the kit's typical capacitance table (3.233 aF/um2 and 31.175 aF/um).

* supplies and controls
vdd    vdd    0    {vdd}
ven    en     0    {vdd}
vhold  hold   0    0
vref   vr     0    {vref}
vrst   rstb   0    0
vsmp   smp    0    {vdd}
vsmpb  smpb   0    0
vclmp  clamp  0    {vdd}

* closed loop
xb1    vdd    0    en     nb1    pb1    vc1    bias
xc1    vdd    0    en     hold   0      rstb   smp    smpb   clamp  nb1    pb1    vc1    vr     we1    vout1  core
cout1  vout1  0    5p
xprot1 vdd    0    vr     pad1   we1   weprot
xpad1  pad1   0    cparasitic  c=31f
rs1    pad1   dl1  {rs}
cdl1   dl1    0    {cdl}
iin1   dl1    0    {iin}
itest1 0      xc1.xpstat.sn  dc 0  ac 1

* opened loop
xb2    vdd    0    en     nb2    pb2    vc2    bias
xc2    vdd    0    en     hold   0      rstb   smp    smpb   clamp  nb2    pb2    vc2    vr     we2    vout2  core
cout2  vout2  0    5p
xprot2 vdd    0    vr     pad2   we2   weprot
xpad2  pad2   0    cparasitic  c=31f
rs2    pad2   dl2  {rs}
cdl2   dl2    0    {cdl}
iin2   dl2    0    {iin}
itest2 0      xc2.xpstat.sn  dc 0  ac 1
cgate2 xc2.xpstat.gate  0    1

.save v(xc1.xpstat.sn) v(xc2.xpstat.sn)

.control
* loop gain of each electrode, read by benches/measure/phase_margin.py
foreach rval 10k 100k
  foreach cval 100p 1n
    alterparam rs=$rval
    alterparam cdl=$cval
    reset
    ac dec 40 0.1 1g
    let loop_gain = v(xc2.xpstat.sn)/v(xc1.xpstat.sn) - 1
    wrdata loop_{$rval}_{$cval}.txt loop_gain
    destroy all
  end
end
.endc

.end
