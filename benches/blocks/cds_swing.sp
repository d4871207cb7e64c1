cds swing at 50 nA with the integrator
* ==============================================================================
* cds_swing.sp
* CDS output swing for one frame at 50 nA
* ==============================================================================
.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param iin=50n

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
iin      int      0  {iin}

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
.save v(vdd) v(int) v(vout) v(clamp) v(smp)
.tran 20n 120u

.control
run
let th = mean(v(vdd))/2
meas tran t_clamp when v(clamp)=$&th fall=1
meas tran t_smp   when v(smp)=$&th fall=1
let t_start = t_clamp + 100n
let t_held = t_smp + 300n
meas tran int_start  find v(int)  at=$&t_start
meas tran int_end    find v(int)  at=$&t_smp
meas tran out_start  find v(vout) at=$&t_start
meas tran out_held   find v(vout) at=$&t_held
let swing_v = out_start - out_held
let int_swing_v = int_start - int_end
let loss_pct = 100*(1 - swing_v/int_swing_v)
print swing_v int_swing_v loss_pct
.endc
.end
