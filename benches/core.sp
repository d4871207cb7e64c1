* core: drawn core with the bias reference, one frame at 50 nA
* ==============================================================================
* core.sp
* Output swing of the drawn core over one frame
* ==============================================================================

.include cells/bias.spice
.param vdd=3.3 vref=0.5
.param iin=50n
.option method=gear maxord=2 reltol=1e-4

* ==============================================================================
* Supplies and controls
* ==============================================================================
vvdd    vdd       0       {vdd}
vvref   vref_src  0       {vref}
rvref   vref_src  vref    1k

* frame: reset released at 5 us, clamp open at 5.5 us, sample taken at 105.5 us,
* reset from 106 us
ven     en_src    0       {vdd}
vhold   hold_src  0       0
vbleed  bleed_src 0       0
vrst    rst_src   0       pwl(0 0       5u      0       5.005u   {vdd}  106u {vdd} 106.005u 0)
vclamp  clamp_src 0       pwl(0 {vdd}   5.5u    {vdd}   5.505u   0)
vsmp    smp_src   0       pwl(0 {vdd}   105.5u  {vdd}   105.505u 0)
vsmpb   smpb_src  0       pwl(0 0       105.5u  0       105.505u {vdd})
ren     en_src    en_a    1k
rhold   hold_src  hold    1k
rbleed  bleed_src bleed   1k
rrst    rst_src   rst_b   1k
rclamp  clamp_src clamp   1k
rsmp    smp_src   smp     1k
rsmpb   smpb_src  smp_b   1k

* ==============================================================================
* Core, bias reference, electrode and load
* ==============================================================================
xbias   vdd 0 en_a nbias pbias vclamp                                            bias
xcore   vdd 0 en_a hold bleed rst_b smp smp_b clamp nbias pbias vclamp vref we vout  core

rs      we        cdl     20k
cdl     cdl       0       220p

iin     cdl       0       {iin}

cout    vout      0       5p

.control
save v(vout)
tran 0.1u 108.2u 0 0.5u
meas tran v_top  find v(vout) at=5.7u
meas tran v_held find v(vout) at=108u
let swing_v = v_top - v_held
print swing_v
.endc

.end
