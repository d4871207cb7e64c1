guard_edges: pass-through delay, edges and skew
* ==============================================================================
* guard_edges.sp
* Pass-through delay, edge time and skew of the lines
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

vsup   supply  0      {vdd}
vdig   digital 0      {vdd_dig}

* all five level-shifter outputs step together, up at 2 us and down at 4 us
vin    in_src  0      pulse(0 {vdd} 2u 5n 5n 2u 10u)
ren    in_src  en_i    1k
rho    in_src  hold_i  1k
rrs    in_src  rst_i   1k
rcl    in_src  clamp_i 1k
rsm    in_src  smp_i   1k

xguard supply digital 0 en_i hold_i 0 rst_i clamp_i smp_i en_a hold bleed rst_b clamp smp smp_b  guard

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
.save v(supply) v(en_i) v(en_a) v(hold) v(rst_b) v(clamp) v(smp) v(smp_b)

.control
tran 0.1n 6u 0 1n
meas tran vdd_end find v(supply) at=6u
let vdd_half = vdd_end/2
let vdd_low  = vdd_end*0.1
let vdd_high = vdd_end*0.9
set half = $&vdd_half
set low  = $&vdd_low
set high = $&vdd_high

meas tran t_in_up    when v(en_i)=$half rise=1
meas tran t_in_down  when v(en_i)=$half fall=1

* delays, rising input
meas tran d_en_up    when v(en_a)=$half  rise=1
meas tran d_hold_up  when v(hold)=$half  rise=1
meas tran d_rst_up   when v(rst_b)=$half fall=1
meas tran d_clamp_up when v(clamp)=$half rise=1
meas tran d_smp_up   when v(smp)=$half   rise=1
meas tran d_smpb_up  when v(smp_b)=$half fall=1

* delays, falling input
meas tran d_en_dn    when v(en_a)=$half  fall=1
meas tran d_hold_dn  when v(hold)=$half  fall=1
meas tran d_rst_dn   when v(rst_b)=$half rise=1
meas tran d_clamp_dn when v(clamp)=$half fall=1
meas tran d_smp_dn   when v(smp)=$half   fall=1
meas tran d_smpb_dn  when v(smp_b)=$half rise=1

let up = (vector(6)*0 + 1)
let up[0] = d_en_up
let up[1] = d_hold_up
let up[2] = d_rst_up
let up[3] = d_clamp_up
let up[4] = d_smp_up
let up[5] = d_smpb_up
let dn = up
let dn[0] = d_en_dn
let dn[1] = d_hold_dn
let dn[2] = d_rst_dn
let dn[3] = d_clamp_dn
let dn[4] = d_smp_dn
let dn[5] = d_smpb_dn
let delay_up_ns   = (vecmax(up) - t_in_up)*1e9
let delay_dn_ns   = (vecmax(dn) - t_in_down)*1e9
let skew_ns       = max(vecmax(up) - vecmin(up), vecmax(dn) - vecmin(dn))*1e9
print delay_up_ns delay_dn_ns skew_ns

* slowest edge, 10 to 90 percent
meas tran tr_en    trig v(en_a)  val=$low  rise=1 targ v(en_a)  val=$high rise=1
meas tran tf_en    trig v(en_a)  val=$high fall=1 targ v(en_a)  val=$low  fall=1
meas tran tr_hold  trig v(hold)  val=$low  rise=1 targ v(hold)  val=$high rise=1
meas tran tf_hold  trig v(hold)  val=$high fall=1 targ v(hold)  val=$low  fall=1
meas tran tr_rst   trig v(rst_b) val=$low  rise=1 targ v(rst_b) val=$high rise=1
meas tran tf_rst   trig v(rst_b) val=$high fall=1 targ v(rst_b) val=$low  fall=1
meas tran tr_smpb  trig v(smp_b) val=$low  rise=1 targ v(smp_b) val=$high rise=1
meas tran tf_smpb  trig v(smp_b) val=$high fall=1 targ v(smp_b) val=$low  fall=1
let edge_ns = max(max(max(tr_en, tf_en), max(tr_hold, tf_hold)), max(max(tr_rst, tf_rst), max(tr_smpb, tf_smpb)))*1e9
print edge_ns
.endc
.end
