* horpot OTA open-loop gain, GBW and input capacitance

* ==============================================================================
* ota_ac.sp
* OTA open loop into Mn's gate, DC loop closed
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* supplies, the OTA on its own source for its current
vdd    vdd    0    {vdd}
vdda   vdda   0    {vdd}
ven    en     0    {vdd}
vref   vr     0    {vref}
xbias  vdd    0    en     nbias  pbias  vclamp bias

* OTA, Mn as the load, and a follower at 50 nA that closes the DC loop
* through 1 GOhm, so the AC input at inn is the test source alone.
xota   vdda   0    en     nbias  vr     inn    out    ota
vint   int    0    {vdd-0.6}
xmn    int    out  sn     0      sg13_hv_nmos  w=1u  l=20u  ng=1
isn    sn     0    50n
csn    sn     0    220p
rfb    sn     inn  1g
cin    inn    ac   1
vac    ac     vr   dc 0  ac 1

.control
op
let i_ota_ua = -1e6*i(vdda)
print i_ota_ua
ac dec 20 1 1g
let gain = -v(out)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let cap = imag(i(vac))/(2*pi*frequency)
meas ac a0_db find gain_db at=10
meas ac gbw_hz when gain_db=0
meas ac phase_gbw find phase when gain_db=0
let pm_unity = 180 + phase_gbw
print pm_unity
meas ac cap_1meg find cap at=1e6
let cin_pf = -1e12*cap_1meg
print cin_pf
.endc

.end
