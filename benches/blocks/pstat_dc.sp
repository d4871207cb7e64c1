* horpot potentiostat operating point and hold switch

* ==============================================================================
* pstat_dc.sp
* Gate level, Mn transconductance and hold resistance
* ==============================================================================

.include cells/pstat.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5 iin=50n

vdd    vdd    0    {vdd}
ven    en     0    {vdd}
vhold  hold   0    0
vref   vr     0    {vref}
xbias  vdd    0    en     nbias  pbias  vclamp bias
vint   intsrc 0    {vdd-0.6}
rint   intsrc int  100
xpstat vdd    0    en     hold   0      nbias  vr     we     int    pstat
rs     we     dl   20k
cdl    dl     0    220p
iin    dl     0    {iin}

* hold switch alone, 1 uA through it
xhold  vr     vdd  hs     0      sg13_hv_nmos  w=2u  l=0.5u  ng=1
ihs    hs     0    -1u

.control
op
let gate_v = v(xpstat.gate) - v(vr)
let gm_mn_ns = 1e9*@n.xpstat.xmn.nsg13_hv_nmos[gm]
let r_hold_ohm = (v(hs) - v(vr))/1u
print gate_v gm_mn_ns r_hold_ohm
alterparam iin=1n
reset
op
let gate_v_1n = v(xpstat.gate) - v(vr)
let gm_mn_1n_ns = 1e9*@n.xpstat.xmn.nsg13_hv_nmos[gm]
print gate_v_1n gm_mn_1n_ns
.endc

.end
