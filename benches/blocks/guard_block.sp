guard_block: power-down code with VDD_DIG absent
* ==============================================================================
* guard_block.sp
* Power-down code of the guard with VDD_DIG absent
* ==============================================================================
.param vdd=3.3 vdd_dig=1.2 vref=0.5

* ------------------------------------------------------------------------------
* supplies: VDD ramps in 10 us, VDD_DIG stays at 0 V behind its source
* ------------------------------------------------------------------------------
vsup   supply   0        pwl(0 0 10u {vdd})
vdig   dig_src  0        0
rdig   dig_src  digital  1k

* level-shifter outputs low through 1 kOhm; en_i rises at 60 us, 5 ns edge
ven    en_src   0        pwl(0 0 60u 0 60.005u {vdd})
ren    en_src   en_i     1k
rho    0        hold_i   1k
rbl    0        bleed_i  1k
rrs    0        rst_i    1k
rcl    0        clamp_i  1k
rsm    0        smp_i    1k

xguard supply digital 0 en_i hold_i bleed_i rst_i clamp_i smp_i en_a hold bleed rst_b clamp smp smp_b  guard

* ------------------------------------------------------------------------------
* loads, as in the channel
* ------------------------------------------------------------------------------
xlen1  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen2  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen3  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen4  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen5  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen6  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlho   0 hold  0 0 sg13_hv_nmos w=10u l=0.5u ng=2
xlbl   0 bleed 0 0 sg13_hv_nmos w=1u l=0.5u ng=1
xlrs   supply rst_b supply supply sg13_hv_pmos w=1u l=0.5u ng=1
xlcl   0 clamp 0 0 sg13_hv_nmos w=1u l=0.5u ng=1
xlsm   0 smp   0 0 sg13_hv_nmos w=2u l=0.5u ng=1
xlsb   supply smp_b supply supply sg13_hv_pmos w=4u l=0.5u ng=1
xwen   en_a  0 cparasitic c=20f
xwho   hold  0 cparasitic c=20f
xwbl   bleed 0 cparasitic c=20f
xwrs   rst_b 0 cparasitic c=20f
xwcl   clamp 0 cparasitic c=20f
xwsm   smp   0 cparasitic c=20f
xwsb   smp_b 0 cparasitic c=20f

* ------------------------------------------------------------------------------
* measures: each output against its power-down level, inputs low from 40 to
* 55 us, en_i high from 80 to 95 us
* ------------------------------------------------------------------------------
.option method=gear maxord=2 reltol=1e-4 trtol=3
.save v(supply) v(en_a) v(hold) v(bleed) v(rst_b) v(clamp) v(smp) v(smp_b)

.control
tran 20n 95u 0 0.5u
meas tran vdd_end    find v(supply) at=95u
meas tran en_low     max  v(en_a)   from=40u to=55u
meas tran en_high    max  v(en_a)   from=80u to=95u
meas tran bleed_low  max  v(bleed)  from=40u to=55u
meas tran bleed_high max  v(bleed)  from=80u to=95u
meas tran rst_low    max  v(rst_b)  from=40u to=55u
meas tran rst_high   max  v(rst_b)  from=80u to=95u
meas tran smpb_low   max  v(smp_b)  from=40u to=55u
meas tran smpb_high  max  v(smp_b)  from=80u to=95u
meas tran hold_low   min  v(hold)   from=40u to=55u
meas tran hold_high  min  v(hold)   from=80u to=95u
meas tran clamp_low  min  v(clamp)  from=40u to=55u
meas tran clamp_high min  v(clamp)  from=80u to=95u
meas tran smp_low    min  v(smp)    from=40u to=55u
meas tran smp_high   min  v(smp)    from=80u to=95u
let errors = vector(14)
let errors[0]  = en_low
let errors[1]  = en_high
let errors[2]  = bleed_low
let errors[3]  = bleed_high
let errors[4]  = rst_low
let errors[5]  = rst_high
let errors[6]  = smpb_low
let errors[7]  = smpb_high
let errors[8]  = vdd_end - hold_low
let errors[9]  = vdd_end - hold_high
let errors[10] = vdd_end - clamp_low
let errors[11] = vdd_end - clamp_high
let errors[12] = vdd_end - smp_low
let errors[13] = vdd_end - smp_high
let code_error_v = vecmax(abs(errors))
print code_error_v
.endc
.end
