integrator effective capacitance and reset at 50 nA
* ==============================================================================
* integ_ceff.sp
* Integrator slope and reset settling at 50 nA
* ==============================================================================
.param vdd=3.3 vdd_dig=1.2 vref=0.5

* supplies
vdd      vdd      0  {vdd}
vdig     vdig     0  {vdd_dig}

* bias stand-in
xmunit   pbias pbias vdd vdd  sg13_hv_pmos  w=4u l=4u
ibias    pbias    0  1u
vvcl     vcl      0  1.6
rvcl     vcl  vclamp  10k
ren      vdd  en_a    1k

* electrode current, drawn by the regulating NMOS in the channel
iin      int      0  50n

* one frame, reset released at 10 us, clamp at 10.5 us, sample at 110.5 us,
* reset again from 111 us and re-clamp at 118 us
vrst     rst_i    0  pwl(0 {vdd_dig} 10u {vdd_dig} 10.005u 0 111u 0 111.005u {vdd_dig})
vclk     clk_i    0  pwl(0 {vdd_dig} 10.5u {vdd_dig} 10.505u 0 118u 0 118.005u {vdd_dig})
vsmp     smp_i    0  pwl(0 {vdd_dig} 110.5u {vdd_dig} 110.505u 0 118u 0 118.005u {vdd_dig})
rrst     rst_i  rst_a  1k
rclk     clk_i  clk_a  1k
rsmp     smp_i  smp_a  1k
xlsrst   vdd vdig 0 rst_a rst   rst_b    lshv
xlsclamp vdd vdig 0 clk_a clamp clamp_n  lshv
xlssmp   vdd vdig 0 smp_a smp   smp_b    lshv

* channel
xinteg   vdd 0 rst_b vclamp int  integ
xcds     vdd 0 en_a pbias int smp smp_b clamp vclamp vout  cds
xload    vout  0  cparasitic  c=5p

.option method=gear maxord=2 reltol=1e-4 trtol=3
.save v(vdd) v(int) v(rst_b)
.tran 20n 120u

.control
run
meas tran int_a find v(int) at=20u
meas tran int_b find v(int) at=100u
let c_eff_pf = 1e12*50n*80u/(int_a - int_b)
meas tran int_before find v(int) at=9.9u
meas tran int_after  max v(int) from=10u to=10.1u
let injection_mv = 1e3*(int_after - int_before)
let th = mean(v(vdd))/2
meas tran t_rst when v(rst_b)=$&th fall=1 from=100u
meas tran int_reset find v(int) at=117.9u
let settled = int_reset - 1m
meas tran t_back when v(int)=$&settled rise=1 from=111u
let t_reset_ns = 1e9*(t_back - t_rst)
print c_eff_pf t_reset_ns injection_mv
.endc
.end
