* horpot OTA output clamp with the input overdriven

* ==============================================================================
* ota_clamp.sp
* OTA output limit above VREF, inn 100 mV low
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

vdd    vdd    0    {vdd}
ven    en     0    {vdd}
vref   vr     0    {vref}
xbias  vdd    0    en     nbias  pbias  vclamp bias

* Mn's drain collapsed onto SN, as in overrange
vinn   inn    0    {vref-0.1}
xota   vdd    0    en     nbias  vr     inn    out    ota
vint   int    0    {vref+0.05}
xmn    int    out  sn     0      sg13_hv_nmos  w=1u  l=20u  ng=1
rsn    sn     vr   100k

.control
op
let clamp_v = v(out) - v(vr)
print clamp_v
.endc

.end
