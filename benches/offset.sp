* horpot electrode offset at full scale

* ==============================================================================
* offset.sp
* Working electrode minus VREF at 50 nA, nominal electrode
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* With the drawn leaves a DC operating point of the whole channel fails for
* some mismatch samples, and a failed one leaves the loop in a wrong state.
* The channel is therefore powered up from zero in a transient and read once
* the electrode has settled. KLU runs it in a tenth of the time of the
* default solver.
.option klu method=gear maxord=2

* supplies and controls
* The reset switch holds INT at VDD, so Mn's drain sits where a frame starts.
vdd    vdd    0    pwl(0 0 5u {vdd})
ven    en     0    pwl(0 0 5u {vdd})
vref   vr     0    {vref}
vhold  hold   0    0
vrst   rstb   0    0
vsmp   smp    0    pwl(0 0 5u {vdd})
vsmpb  smpb   0    0
vclmp  clamp  0    pwl(0 0 5u {vdd})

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
* tau_e of the nominal electrode is about 26 us, so 300 us is over ten
save v(we) v(vr) v(xcore.xpstat.sn)
tran 0.5u 300u
let we_rel = 1000*(v(we) - v(vr))
let sn_rel = 1000*(v(xcore.xpstat.sn) - v(vr))
meas tran we_mv avg we_rel from=290u to=300u
meas tran sn_mv avg sn_rel from=290u to=300u
print we_mv sn_mv
.endc

.end
