cds loss, headroom and supply current against a ramp on INT
* ==============================================================================
* cds_loss.sp
* CDS loss and supply current with a ramp on INT
* ==============================================================================
.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param swing=1.25

* supplies
vdd      vdd      0  {vdd}
vddc     vddc     0  {vdd}
vdig     vdig     0  {vdd_dig}

* bias stand-in, off in power-down
vbias    vddb     0  {vdd}
xmunit   pbias pbias vddb vddb  sg13_hv_pmos  w=4u l=4u
ibias    pbias    0  pwl(0 1u 125u 1u 125.01u 0)
vvcl     vcl      0  pwl(0 1.6 125u 1.6 126u 0)
rvcl     vcl  vclamp  10k

* enable, static line
ven      en       0  pwl(0 {vdd} 125u {vdd} 125.005u 0)
ren      en   en_a    1k

* integrator stand-in, one full scale in 100 us and back to VDD at 111 us
vint     vi       0  pwl(0 {vdd} 10u {vdd} 110.5u {vdd-swing} 111u {vdd-swing} 111.2u {vdd})
rint     vi   int     1k

* control lines through the level shifters
vclk     clk_i    0  pwl(0 {vdd_dig} 10.5u {vdd_dig} 10.505u 0 118u 0 118.005u {vdd_dig})
vsmp     smp_i    0  pwl(0 {vdd_dig} 110.5u {vdd_dig} 110.505u 0 118u 0 118.005u {vdd_dig})
rclk     clk_i  clk_a  1k
rsmp     smp_i  smp_a  1k
xlsclamp vdd vdig 0 clk_a clamp clamp_n  lshv
xlssmp   vdd vdig 0 smp_a smp   smp_b    lshv

* device under test and its load
xdut     vddc 0 en_a pbias int smp smp_b clamp vclamp vout  cds
xload    vout  0  cparasitic  c=5p

.option method=gear maxord=2 reltol=1e-4 trtol=3
.save v(vdd) v(int) v(vout) v(clamp) v(smp) i(vddc)
.tran 20n 140u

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
meas tran out_top    max v(vout) from=5u to=10u
meas tran vdd_top    find v(vdd) at=10u
meas tran i_top      avg i(vddc) from=9u to=10u
meas tran i_bottom   avg i(vddc) from=109u to=110u
meas tran i_pd       avg i(vddc) from=135u to=140u
let loss_pct = 100*(1 - (out_start - out_held)/(int_start - int_end))
let swing_ramp_v = out_start - out_held
let headroom_v = vdd_top - out_top
let i_active_ua = 1e6*abs(i_top)
let source_ratio = i_top/i_bottom
let i_pd_na = 1e9*abs(i_pd)
print loss_pct swing_ramp_v headroom_v i_active_ua source_ratio i_pd_na
.endc
.end
