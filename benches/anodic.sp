* horpot electrode potential under a net anodic current
* ==============================================================================
* anodic.sp
* WE held through continuous frames with current into the electrode
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param iin=-100p frames=20
.csparam frames_cs={frames}

* WE moves by tens of uV a frame. At -10 pA and at zero the currents in the
* loop are a few pA, against about 1 pA that the default gmin puts across each
* junction.
.option method=gear maxord=2 reltol=1e-5 gmin=1e-15
* The extracted bias holds some 250 floating resistor-body nets on tiny
* capacitors, on which the default solver takes a hundred times longer.
.option klu

* ==============================================================================
* Supplies and controls
* ==============================================================================
* Frames start at 20 us and repeat every 110 us: reset released at the start,
* clamp open 0.5 us later, sample taken at 100.5 us, reset from 101 us, clamp
* and sample closed again at 108.5 us.
vvdd    vdd       0       {vdd}
vvref   vref_src  0       {vref}
ven     en_src    0       {vdd}
vhold   hold_src  0       0
vbleed  bleed_src 0       0
vrst    rst_src   0       pulse(0 {vdd} 20u 5n 5n 100.995u 110u)
vclamp  clamp_src 0       pulse({vdd} 0 20.5u 5n 5n 107.995u 110u)
vsmp    smp_src   0       pulse({vdd} 0 120.5u 5n 5n 7.995u 110u)
vsmpb   smpb_src  0       pulse(0 {vdd} 120.5u 5n 5n 7.995u 110u)

rvref   vref_src  vref    1k
ren     en_src    en      1k
rhold   hold_src  hold    1k
rbleed  bleed_src bleed   1k
rrst    rst_src   rstb    1k
rclamp  clamp_src clamp   1k
rsmp    smp_src   smp     1k
rsmpb   smpb_src  smpb    1k

* ==============================================================================
* Channel
* ==============================================================================
xbias   vdd 0 en nbias pbias vclamp                                             bias
xcore   vdd 0 en hold bleed rstb smp smpb clamp nbias pbias vclamp vref wec vout  core
xprot   vdd 0 vref we wec                                                   weprot

rs      we        cdl     20k
cdl     cdl       0       220p

* 1 nA sets the operating point, then the anodic current from 10 us
iin     cdl       0       pwl(0 1n 10u 1n 10.005u {iin})

cout    vout      0       5p

.control
save v(we)
let tstop = 20u + frames_cs*110u
tran 0.1u $&tstop 0 0.5u

* WE before the step, then the largest departure from it
meas tran we_settled find v(we) at=9.9u
let we_dev = abs(v(we) - we_settled)
meas tran we_dev_max max we_dev from=10u to=$&tstop
let excursion_mv = we_dev_max*1e3

* rate over the last ten frames, 1 us before each frame's end
* Each WE is taken against its settled value, because meas keeps only seven
* digits.
let we_shift = v(we) - we_settled
let t_end = tstop - 1u
let t_mid = t_end - 10*110u
meas tran shift_mid find we_shift at=$&t_mid
meas tran shift_end find we_shift at=$&t_end
let rate_mv_s = abs(shift_end - shift_mid)*1e3/(10*110u)
print excursion_mv rate_mv_s
.endc

.end
