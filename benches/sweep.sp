* horpot output against input current, one frame a point
* ==============================================================================
* sweep.sp
* Core output swing over the input range
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param istart=0 istop=50n istep=5n
.param iin={istart}
.csparam istart_cs={istart}
.csparam istop_cs={istop}
.csparam istep_cs={istep}

* 0.3% FS is 3.6 mV at VOUT, so the integration error must stay well below it
* At -40 C the operating points failed with the default gmin, whose currents
* compete with the few pA on which the anodic sink hands over, and above zero
* input without a shunt on every node. A 1 fS shunt still left 50 nA without
* one at ss with the resistors' bcs; 10 fS adds below 40 fA.
.option reltol=1e-5 gmin=1e-15 rshunt=1e14
* The extracted bias holds some 250 floating resistor-body nets on tiny
* capacitors, on which the default solver takes a hundred times longer.
.option klu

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
vrst    rst_src   0       pwl(0 0       5u      0       5.005u   {vdd}  106u {vdd} 106.005u 0)
vclamp  clamp_src 0       pwl(0 {vdd}   5.5u    {vdd}   5.505u   0)
vsmp    smp_src   0       pwl(0 {vdd}   105.5u  {vdd}   105.505u 0)
vsmpb   smpb_src  0       pwl(0 0       105.5u  0       105.505u {vdd})
ren     en_src    en_a    1k
rhold   hold_src  hold    1k
rrst    rst_src   rst_b   1k
rclamp  clamp_src clamp   1k
rsmp    smp_src   smp     1k
rsmpb   smpb_src  smp_b   1k

* ==============================================================================
* Channel, electrode and load
* ==============================================================================
xbias   vdd 0 en_a nbias pbias vclamp                                        bias
xcore   vdd 0 en_a hold 0 rst_b smp smp_b clamp nbias pbias vclamp vref wec vout  core
xprot   vdd 0 vref we wec                                                  weprot

rs      we        cdl     20k
cdl     cdl       0       220p

* At zero current Mn and the anodic sink share a few pA. A 10 fA seed starts
* the operating point on Mn's side and is gone before reset release.
iin     cdl       0       pwl(0 {iin+10f} 1u {iin})

cout    vout      0       5p

.control
save v(vout)
let npoint = floor((istop_cs - istart_cs)/istep_cs + 1e-6) + 1
let k = 0
while k < npoint

  * one frame
  let iin_k = istart_cs + k*istep_cs
  alterparam iin = $&iin_k
  reset
  tran 0.1u 108.2u 0 0.5u

  * swing from clamp release to the held sample
  meas tran v_top  find v(vout) at=5.6u
  meas tran v_held find v(vout) at=108u
  if k < 10
    set index = "0$&k"
  else
    set index = "$&k"
  end
  set iin_name = sweep_iin_na_$index
  set swing_name = sweep_swing_v_$index
  let $iin_name = iin_k*1e9
  let $swing_name = v_top - v_held
  print $iin_name $swing_name
  destroy

  let k = k + 1
end
.endc

.end
