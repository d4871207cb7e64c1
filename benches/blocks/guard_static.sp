guard_static: supply order, forced code and static current
* ==============================================================================
* guard_static.sp
* Supply order, forced code and static current
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* ------------------------------------------------------------------------------
* supplies: VDD alone, VDD_DIG on at 200 us, off in 1 us at 400 us, on at 500 us
* and off in 100 us from 600 us
* ------------------------------------------------------------------------------
vsup   supply  0      pwl(0 0 10u {vdd})
vivdd  supply  vddg   0
vdig   digital 0      pwl(0 0 200u 0 201u {vdd_dig} 400u {vdd_dig} 401u 0 500u 0 501u {vdd_dig} 600u {vdd_dig} 700u 0)

* level-shifter outputs left in the active code: en 1, hold 0, rst 0, clamp 0, smp 0
rlin   supply  line   1k
rlo    0       lineb  1k

xguard vddg digital 0 line lineb 0 lineb lineb lineb en_a hold bleed rst_b clamp smp smp_b  guard

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
xlen1  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen2  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen3  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen4  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen5  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlen6  0 en_a  0 0 sg13_hv_nmos w=2u l=1u ng=1
xlho   0 hold  0 0 sg13_hv_nmos w=10u l=0.5u ng=2
xlrs   supply rst_b supply supply sg13_hv_pmos w=1u l=0.5u ng=1
xlcl   0 clamp 0 0 sg13_hv_nmos w=1u l=0.5u ng=1
xlsm   0 smp   0 0 sg13_hv_nmos w=2u l=0.5u ng=1
xlsb   supply smp_b supply supply sg13_hv_pmos w=4u l=0.5u ng=1
xwen   en_a  0 cparasitic c=20f
xwho   hold  0 cparasitic c=20f
xwrs   rst_b 0 cparasitic c=20f
xwcl   clamp 0 cparasitic c=20f
xwsm   smp   0 cparasitic c=20f
xwsb   smp_b 0 cparasitic c=20f

* ------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------
.option method=gear maxord=2 reltol=1e-4 trtol=3
.save v(supply) v(digital) v(en_a) v(hold) v(rst_b) v(clamp) v(smp) v(smp_b) i(vivdd) i(vdig)

.control
tran 50n 900u 0 1u
meas tran vdd_end find v(supply) at=900u
let vdd_half = vdd_end/2

* forced code with VDD alone, during and after the ramp
meas tran en_a_ramp_v    find v(en_a)  at=5u
meas tran hold_ramp_v    find v(hold)  at=5u
meas tran en_a_absent_v  find v(en_a)  at=190u
meas tran hold_absent_v  find v(hold)  at=190u
meas tran rst_b_absent_v find v(rst_b) at=190u
meas tran clamp_absent_v find v(clamp) at=190u
meas tran smp_absent_v   find v(smp)   at=190u
meas tran smp_b_absent_v find v(smp_b) at=190u

* passed through with VDD_DIG present
meas tran en_a_present_v  find v(en_a)  at=390u
meas tran hold_present_v  find v(hold)  at=390u
meas tran rst_b_present_v find v(rst_b) at=390u
meas tran clamp_present_v find v(clamp) at=390u
meas tran smp_present_v   find v(smp)   at=390u
meas tran smp_b_present_v find v(smp_b) at=390u

* static current of VDD and VDD_DIG together
meas tran i_vdd_absent   avg i(vivdd) from=150u to=195u
meas tran i_dig_absent   avg i(vdig)  from=150u to=195u
meas tran i_vdd_present  avg i(vivdd) from=340u to=395u
meas tran i_dig_present  avg i(vdig)  from=340u to=395u
let i_absent_na  = (i_vdd_absent - i_dig_absent)*1e9
let i_present_na = (i_vdd_present - i_dig_present)*1e9
print i_absent_na i_present_na

* detection of VDD_DIG loss and return
meas tran t_dig_on   when v(digital)=0.6 rise=1
meas tran t_en_on    when v(en_a)=$&vdd_half rise=1
meas tran t_dig_off  when v(digital)=0.6 fall=1
meas tran t_en_off   when v(en_a)=$&vdd_half fall=1 from=300u
let t_on_us  = (t_en_on - t_dig_on)*1e6
let t_off_us = (t_en_off - t_dig_off)*1e6
print t_on_us t_off_us
meas tran t_dig_slow when v(digital)=0.6 fall=2
meas tran t_en_slow  when v(en_a)=$&vdd_half fall=1 from=600u
let t_slow_us = (t_en_slow - t_dig_slow)*1e6
print t_slow_us
.endc
.end
