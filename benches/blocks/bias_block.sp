bias_block: unit current and clamp level after enable
* ==============================================================================
* bias_block.sp
* Unit current and clamp level of the bias alone
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5
.option method=gear maxord=2 reltol=1e-4 trtol=3

* KLU is chosen because the default solver takes about 30 times longer on the
* extracted resistor array, whose segment bodies are floating nets. Both gave
* the same figures to seven digits at tt_3v3_27.
.option klu

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vsup    vdd      0        {vdd}
ven     en_src   0        pwl(0 0  2u 0  2.005u {vdd})
ren     en_src   en_a     1k

xbias   vdd 0 en_a nbias pbias vclamp  bias

* ------------------------------------------------------------------------------
* Loads as in the core
* ------------------------------------------------------------------------------
* nbias: the OTA's bias sink, the two 20 nA sinks of the potentiostat and one
* unit whose drain current is read
vpb     pb       0        1.2
xmb1    pb       nbias    0      0       sg13_hv_nmos  w=4u   l=4u   ng=2
vsk     sk       0        1.0
xmbl    sk       nbias    0      0       sg13_hv_nmos  w=0.3u l=30u  ng=1
xman    sk       nbias    0      0       sg13_hv_nmos  w=0.3u l=30u  ng=1
vunit   ud       0        1.0
xmunit  ud       nbias    0      0       sg13_hv_nmos  w=2u   l=4u   ng=1

* pbias: the CDS follower's current source
vout    vo       0        1.5
xmsrc   vo       pbias    vdd    vdd     sg13_hv_pmos  w=32u  l=4u   ng=4

* vclamp: the catch's gate and the core's wiring
vint    int      0        2.0
xmcat   vdd      vclamp   int    0       sg13_hv_nmos  w=40u  l=0.5u ng=4
cwire   vclamp   0        0.2p

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.save v(vclamp) i(vunit)

.control
tran 20n 50u

meas tran vclamp_avg avg v(vclamp) from=40u to=50u
meas tran i_unit     avg i(vunit)  from=40u to=50u
let vclamp_v  = vclamp_avg
let i_unit_ua = -i_unit*1e6
print vclamp_v i_unit_ua
.endc

.end
