* horpot OTA power-down current and output level

* ==============================================================================
* ota_pd.sp
* OTA supply current and output after en_a falls
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

vdd    vdd    0    {vdd}
vdda   vdda   0    {vdd}
vref   vr     0    {vref}
ven    ens    0    pwl(0 {vdd} 20u {vdd} 20.005u 0)
ren    ens    en   1k
xbias  vdd    0    en     nbias  pbias  vclamp bias

xota   vdda   0    en     nbias  vr     sn     out    ota
vint   int    0    {vdd-0.6}
xmn    int    out  sn     0      sg13_hv_nmos  w=1u  l=20u  ng=1
isn    sn     0    50n
csn    sn     0    220p

.save i(vdda) v(out) v(sn)
.tran 10n 60u

.control
run
meas tran i_on avg i(vdda) from=15u to=19u
meas tran i_pd avg i(vdda) from=50u to=60u
meas tran out_pd avg v(out) from=50u to=60u
let i_on_ua = -1e6*i_on
let i_pd_na = -1e9*i_pd
let out_pd_mv = 1e3*out_pd
print i_on_ua i_pd_na out_pd_mv
.endc

.end
