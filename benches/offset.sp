* horpot electrode offset at full scale

* ==============================================================================
* offset.sp
* Working electrode minus VREF at 50 nA, nominal electrode
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* KLU finds the operating point with the drawn leaves in a tenth of the time
* of the default solver, with the same figures to eight digits.
.option klu

* The drawn leaves hold floating nets (resistor bodies that the extraction
* ties only through 1e15 Ohm), on which the operating point failed at some
* corners and left the channel in a wrong state. A 1e13 Ohm shunt on every
* node, 0.05 pA at 0.5 V, lets it converge.
.option rshunt=1e13

* supplies and controls
* The reset switch holds INT at VDD, so Mn's drain sits where a frame starts.
vdd    vdd    0    {vdd}
ven    en     0    {vdd}
vref   vr     0    {vref}
vhold  hold   0    0
vrst   rstb   0    0
vsmp   smp    0    {vdd}
vsmpb  smpb   0    0
vclmp  clamp  0    {vdd}

* channel
xbias  vdd    0    en     nbias  pbias  vclamp bias
xcore  vdd    0    en     hold   0      rstb   smp    smpb   clamp  nbias  pbias  vclamp vr     wec    vout   core
xprot  vdd    0    vr     we     wec    weprot
cout   vout   0    5p

* nominal electrode
rs     we     dl   20k
cdl    dl     0    220p
iin    dl     0    50n

.control
op
let we_mv = 1000*(v(we) - v(vr))
let sn_mv = 1000*(v(xcore.xpstat.sn) - v(vr))
print we_mv sn_mv
.endc

.end
