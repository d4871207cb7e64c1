* horpot zero-input drift over the integration window
* ==============================================================================
* drift.sp
* Zero-input output drift as an input current
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice
.include cells/weprot.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param iscale=50n
.csparam iscale_cs={iscale}

* tens of pA are a fraction of a mV over the window
* The figures are leakages of a few pA, and ngspice's default gmin puts about
* 1 pA across each junction, so the zero-input operating point has no solution
* near the anodic sink's handover at some corners.
.option reltol=1e-5 gmin=1e-15
* The extracted bias holds some 250 floating resistor-body nets on tiny
* capacitors, on which the default solver takes a hundred times longer.
.option klu

* ==============================================================================
* Supplies and controls
* ==============================================================================
vvdd    vdd       0       {vdd}
vvref   vref_src  0       {vref}

* frame: reset released at 5 us, clamp open at 5.5 us, sample taken at 105.5 us,
* reset from 106 us
ven     en_src    0       {vdd}
vhold   hold_src  0       0
vrst    rst_src   0       pwl(0 0       5u      0       5.005u   {vdd}  106u {vdd} 106.005u 0)
vclamp  clamp_src 0       pwl(0 {vdd}   5.5u    {vdd}   5.505u   0)
vsmp    smp_src   0       pwl(0 {vdd}   105.5u  {vdd}   105.505u 0)
vsmpb   smpb_src  0       pwl(0 0       105.5u  0       105.505u {vdd})

* ==============================================================================
* Channel at zero input
* ==============================================================================
* Each channel meets its electrode through the WE protection and the bond
* pad, 31 fF as in the loop bench.
rvref0  vref_src  vref0   1k
ren0    en_src    en0     1k
rhold0  hold_src  hold0   1k
rrst0   rst_src   rstb0   1k
rclamp0 clamp_src clamp0  1k
rsmp0   smp_src   smp0    1k
rsmpb0  smpb_src  smpb0   1k

xbias0  vdd 0 en0 nbias0 pbias0 vclamp0                                           bias
xcore0  vdd 0 en0 hold0 0 rstb0 smp0 smpb0 clamp0 nbias0 pbias0 vclamp0 vref0 we0 vout0  core

xprot0  vdd       0         vref0  pad0 we0                             weprot
xpad0   pad0      0         cparasitic  c=31f
rs0     pad0      cdl0    20k
cdl0    cdl0      0       220p

* At zero current Mn and the anodic sink share a few pA. A 10 fA seed starts
* the operating point on Mn's side and is gone before reset release.
iin0    cdl0      0       pwl(0 10f 1u 0)

cout0   vout0     0       5p

* ==============================================================================
* Channel at full scale, for the gain
* ==============================================================================
rvref1  vref_src  vref1   1k
ren1    en_src    en1     1k
rhold1  hold_src  hold1   1k
rrst1   rst_src   rstb1   1k
rclamp1 clamp_src clamp1  1k
rsmp1   smp_src   smp1    1k
rsmpb1  smpb_src  smpb1   1k

xbias1  vdd 0 en1 nbias1 pbias1 vclamp1                                           bias
xcore1  vdd 0 en1 hold1 0 rstb1 smp1 smpb1 clamp1 nbias1 pbias1 vclamp1 vref1 we1 vout1  core

xprot1  vdd       0         vref1  pad1 we1                             weprot
xpad1   pad1      0         cparasitic  c=31f
rs1     pad1      cdl1    20k
cdl1    cdl1      0       220p
iin1    cdl1      0       {iscale}

cout1   vout1     0       5p

.control
save v(vout0) v(vout1)
tran 0.1u 108.2u 0 0.5u

* slopes inside the window, clear of the clamp and sample steps
* Each output is taken relative to its start, because meas keeps only seven
* digits and the zero-input change is a few uV at 27 C.
meas tran v0_start find v(vout0) at=15u
meas tran v1_start find v(vout1) at=15u
let dv0 = v(vout0) - v0_start
let dv1 = v(vout1) - v1_start
meas tran dv0_start find dv0 at=15u
meas tran dv0_end   find dv0 at=104u
meas tran dv1_start find dv1 at=15u
meas tran dv1_end   find dv1 at=104u
let slope0_uv_per_us = (dv0_end - dv0_start)*1e6/89
let slope50_uv_per_us = (dv1_end - dv1_start)*1e6/89
let drift_pa = slope0_uv_per_us/slope50_uv_per_us * iscale_cs*1e12
print drift_pa slope0_uv_per_us slope50_uv_per_us

* whole window at zero input, clamp release to the held sample
meas tran v0_top  find v(vout0) at=5.6u
meas tran v0_held find v(vout0) at=108u
meas tran v1_top  find v(vout1) at=5.6u
meas tran v1_held find v(vout1) at=108u
let window_zero_mv = (v0_top - v0_held)*1e3
let window_zero_pa = (v0_top - v0_held)/(v1_top - v1_held) * iscale_cs*1e12
print window_zero_mv window_zero_pa
.endc

.end
