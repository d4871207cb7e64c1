integrator catch in overrange at 200 nA and 6 uA
* ==============================================================================
* integ_catch.sp
* Overrange catch level and reset recovery
* ==============================================================================
.param vdd=3.3 vdd_dig=1.2 vref=0.5

* supplies
vdd      vdd      0  {vdd}
vdig     vdig     0  {vdd_dig}

* bias stand-in, vclamp at the bottom of its range
xmunit   pbias pbias vdd vdd  sg13_hv_pmos  w=4u l=4u
ibias    pbias    0  1u
vvcl     vcl      0  1.5
rvcl     vcl  vclamp  10k
ren      vdd  en_a    1k

* a 200 nA frame, then a shorted electrode (VREF over R_iso, about 6 uA)
iin      int      0  pwl(0 200n 115u 200n 115.01u 6u)

* two frames of 110 us, reset released at 10 us and 120 us
vrst     rst_i    0  pwl(0 {vdd_dig} 10u {vdd_dig} 10.005u 0 111u 0 111.005u {vdd_dig}
+                        120u {vdd_dig} 120.005u 0 221u 0 221.005u {vdd_dig})
rrst     rst_i  rst_a  1k
xlsrst   vdd vdig 0 rst_a rst rst_b  lshv
rsmp     vdd    smp    1k
rsmpb    smp_b  0      1k
rclamp   clamp  0      1k

* channel
xinteg   vdd 0 rst_b vclamp int  integ
xcds     vdd 0 en_a pbias int smp smp_b clamp vclamp vout  cds
xload    vout  0  cparasitic  c=5p

.option method=gear maxord=2 reltol=1e-4 trtol=3
.save v(vdd) v(int) v(rst_b)
.tran 50n 230u

.control
run
meas tran int_min_200n_v min v(int) from=10u to=111u
meas tran int_min_6u_v   min v(int) from=120u to=221u
meas tran t_rst when v(rst_b)=1.5 fall=1 from=200u
meas tran int_reset find v(int) at=229u
let settled = int_reset - 1m
meas tran t_back when v(int)=$&settled rise=1 from=221u
let t_reset_6u_ns = 1e9*(t_back - t_rst)
print int_min_200n_v int_min_6u_v int_reset t_reset_6u_ns
.endc
.end
