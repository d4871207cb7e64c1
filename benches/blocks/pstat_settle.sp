* pstat_settle: first window after settling at 1 nA with the OTA offset forced
* ==============================================================================
* pstat_settle.sp
* First window after settling with a forced offset
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param voff=-1.5m bleed_on=1 iin=1n rs=20k cdl=220p
.option method=gear maxord=2 reltol=1e-5

* ==============================================================================
* Potentiostat copy with an offset source at the OTA's input
* ==============================================================================
* The same devices as pstat, so that the offset can be set by hand; the sign-off
* benches use the cell itself.
.subckt pstat_offset VDD VSS en_a hold bleed nbias VREF WE INT
voff  inp    VREF   {voff}
xota  VDD    VSS    en_a   nbias  inp   SN    gate  ota
vmn   INT    drain  0
xmn   drain  gate   SN     VSS    sg13_hv_nmos  w=1u   l=20u  ng=1
xriso SN     WE     VSS    rppd   w=1u    l=390u  b=0
xmh   SN     hold   VREF   VSS    sg13_hv_nmos  w=2u   l=0.5u ng=1
xmbl  sink   nbias  VSS    VSS    sg13_hv_nmos  w=0.3u l=30u  ng=1
xmbs  SN     slow   sink   VSS    sg13_hv_nmos  w=0.5u l=0.5u ng=1
xmbi1 bleed_n bleed VDD    VDD    sg13_hv_pmos  w=0.5u l=0.5u ng=1
xmbi2 bleed_n bleed VSS    VSS    sg13_hv_nmos  w=0.5u l=0.5u ng=1
xmbu  slow   bleed_n VDD   VDD    sg13_hv_pmos  w=0.5u l=0.5u ng=1
xmbd  slow   bleed_n VSS   VSS    sg13_hv_nmos  w=0.3u l=100u ng=1
xcbs  slow   VSS           cap_cmim      w=26u  l=26u
xcsn  SN     VSS    cparasitic  c=20f
xcwe  WE     VSS    cparasitic  c=50f
.ends pstat_offset

* ==============================================================================
* Bench
* ==============================================================================
vvdd   vdd   0  {vdd}
vvref  vref_src 0 {vref}
rvref  vref_src vref 1k
cvref  vref  0  10n

* SETTLE code 1: wake 20 us with hold, settle 160 us, bleed for the first 80 us
ven    en_x   0  pwl(0 0 1u 0 1.005u {vdd})
vhold  hold_x 0  pwl(0 {vdd} 21u {vdd} 21.005u 0)
vbleed bl_x   0  pwl(0 0 21u 0 21.005u {vdd*bleed_on} 101u {vdd*bleed_on} 101.005u 0)
ren    en_x   en    1k
rhold  hold_x hold  1k
rbleed bl_x   bleed 1k

xbias  vdd 0 en nbias pbias vclamp  bias
xpst   vdd 0 en hold bleed nbias vref we int  pstat_offset
xint   vdd 0 0 vclamp int  integ
rs     we    cdl_node {rs}
cdl    cdl_node 0 {cdl}
iin    cdl_node 0 {iin}

.control
save v(we) v.xpst.vmn#branch
tran 0.5u 281u

* charge through Mn in the first window, from 181 us to 281 us
meas tran q_window integ v.xpst.vmn#branch from=181u to=281u
let error_pct_fs = (q_window - 1n*100u) / (50n*100u) * 100
print error_pct_fs
meas tran we_start find v(we) at=181u
meas tran we_end find v(we) at=281u
let we_move_uv = (we_end - we_start) * 1e6
print we_move_uv
.endc
.end
