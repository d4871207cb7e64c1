bias_currents: reference currents, vclamp and power-down
* ==============================================================================
* bias_currents.sp
* Mirror currents, clamp level, supply and power-down current
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* ------------------------------------------------------------------------------
* supply, enable and clamp timing
* ------------------------------------------------------------------------------
* en_a rises at 20 us. The clamp opens at 60 us while H is pulled to 0.4 V,
* then closes again at 72 us, as at a re-clamp after a full-scale frame.
vsup   supply  0      {vdd}
vib    supply  vddb   0
ven    en_src  0      pwl(0 0 20u 0 20.005u {vdd})
ren    en_src  en_a   1k
vcl    cl_src  0      pwl(0 {vdd} 60u {vdd} 60.005u 0 72u 0 72.005u {vdd})
rcl    cl_src  clamp  1k
vdis   dis_src 0      pwl(0 0 62u 0 62.005u {vdd} 70u {vdd} 70.005u 0)
rdis   dis_src dis    1k
vlow   lowlev  0      0.4

xbias  vddb 0 en_a nbias pbias vclamp  bias

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
vsink  sink    0      1
xmn    sink    nbias  0 0  sg13_hv_nmos w=18u l=4u ng=9
vunit  sink    ndrain 0
xmeas  ndrain  nbias  0 0  sg13_hv_nmos w=2u l=4u ng=1

vsrc   srcd    0      1.5
xmp    srcd    pbias  supply supply  sg13_hv_pmos w=4u l=4u ng=1
vpunit pdrain  srcd   0
xpmeas pdrain  pbias  supply supply  sg13_hv_pmos w=4u l=4u ng=1

xmcl   hnode   clamp  vclamp 0  sg13_hv_nmos w=1u l=0.5u ng=1
xch    hnode   0      cap_cmim w=26u l=26u
xmdis  hnode   dis    lowlev 0  sg13_hv_nmos w=2u l=0.5u ng=1

* ------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------
.option method=gear maxord=2 reltol=1e-4 trtol=3
.save v(nbias) v(pbias) v(vclamp) v(hnode) i(vib) i(vunit) i(vpunit)

.control
tran 20n 90u

meas tran i_pd_supply avg i(vib)    from=10u to=20u
meas tran nbias_pd_v  find v(nbias) at=19u
meas tran pbias_pd_v  find v(pbias) at=19u
let i_pd_na = i_pd_supply*1e9
print i_pd_na

meas tran i_unit_n avg i(vunit)  from=50u to=58u
meas tran i_unit_p avg i(vpunit) from=50u to=58u
meas tran i_supply avg i(vib)    from=50u to=58u
meas tran vclamp_settled avg v(vclamp) from=50u to=58u
meas tran nbias_v    find v(nbias) at=58u
meas tran pbias_v    find v(pbias) at=58u
let i_nmos_ua = i_unit_n*1e6
let i_pmos_ua = i_unit_p*1e6
let i_bias_ua = i_supply*1e6
let vclamp_v = vclamp_settled
print i_nmos_ua i_pmos_ua i_bias_ua vclamp_v

* re-clamp onto 1 pF at 0.4 V
meas tran vclamp_dip min v(vclamp) from=72u to=90u
let settle_level = vclamp_settled - 0.01
meas tran t_back when v(vclamp)=$&settle_level rise=last from=72u to=90u
let dip_v = vclamp_settled - vclamp_dip
let recover_us = t_back*1e6 - 72
print dip_v recover_us
.endc
.end
