* horpot electrode offset at full scale

* ==============================================================================
* offset.sp
* Working electrode minus VREF at 50 nA, nominal electrode
* ==============================================================================

.include cells/pstat.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* supplies and controls
vdd    vdd    0    {vdd}
ven    en     0    {vdd}
vhold  hold   0    0
vref   vr     0    {vref}

* channel
xbias  vdd    0    en     nbias  pbias  vclamp bias
vint   intsrc 0    {vdd-0.6}
rint   intsrc int  100
xpstat vdd    0    en     hold   0      nbias  vr     we     int    pstat

* nominal electrode
rs     we     dl   20k
cdl    dl     0    220p
iin    dl     0    50n

.control
op
let we_mv = 1000*(v(we) - v(vr))
print we_mv
.endc

.end
