integrator leakage at three INT levels with no input current
* ==============================================================================
* integ_leak.sp
* Integrator leakage across the INT range
* ==============================================================================
.param vdd=3.3 vdd_dig=1.2 vref=0.5

* supplies
vdd      vdd      0  {vdd}

* bias stand-in
xmunit   pbias pbias vdd vdd  sg13_hv_pmos  w=4u l=4u
ibias    pbias    0  1u
vvcl     vcl      0  1.6
rvcl     vcl  vclamp  10k

* control lines, reset released at 10 us and clamp at 10.5 us
vrst     rst_i    0  pwl(0 0 10u 0 10.005u {vdd})
rrst     rst_i  rst_b  1k
vclk     clk_i    0  pwl(0 {vdd} 10.5u {vdd} 10.505u 0)
rclamp   clk_i  clamp  1k
ren      vdd    en_a   1k
rsmp     vdd    smp    1k
rsmpb    smp_b  0      1k

* Two steps of 50 nA for 50 us move INT down by half a full scale each. INT floats
* with no input from 15 to 115 us, 175 to 275 us and 335 to 435 us.
iin      int      0  pwl(0 0 120u 0 120.01u 50n 170u 50n 170.01u 0
+                        280u 0 280.01u 50n 330u 50n 330.01u 0)

* channel
xinteg   vdd 0 rst_b vclamp int  integ
xcds     vdd 0 en_a pbias int smp smp_b clamp vclamp vout  cds
xload    vout  0  cparasitic  c=5p

* Tolerances are tight because 30 pA moves INT by only 0.75 mV in 100 us.
.option method=gear maxord=2 reltol=1e-6 abstol=1e-16 vntol=1e-9 chgtol=1e-18 gmin=1e-18
.save v(int)
.tran 100n 440u

.control
run
meas tran int_c1 find v(int) at=125u
meas tran int_c2 find v(int) at=165u
meas tran int_t1 find v(int) at=15u
meas tran int_t2 find v(int) at=115u
meas tran int_m1 find v(int) at=175u
meas tran int_m2 find v(int) at=275u
meas tran int_b1 find v(int) at=335u
meas tran int_b2 find v(int) at=435u
let c_int = 50n*40u/(int_c1 - int_c2)
let leak_top_pa = 1e12*c_int*(int_t1 - int_t2)/100u
let leak_mid_pa = 1e12*c_int*(int_m1 - int_m2)/100u
let leak_bottom_pa = 1e12*c_int*(int_b1 - int_b2)/100u
let leaks = vector(3)
let leaks[0] = abs(leak_top_pa)
let leaks[1] = abs(leak_mid_pa)
let leaks[2] = abs(leak_bottom_pa)
let leak_pa = vecmax(leaks)
let c_eff_pf = 1e12*c_int
print c_eff_pf int_t1 int_m1 int_b1 leak_top_pa leak_mid_pa leak_bottom_pa leak_pa
.endc
.end
