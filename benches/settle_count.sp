* settle_count: whole channel, first frame against the tenth after one settle count
* ==============================================================================
* settle_count.sp
* First frame against the tenth for one settle code
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice
.include cells/channel.spice
.param vdd=3.3 vdd_dig=1.2 vref=0.5
.option method=gear maxord=2 reltol=1e-4

* SETTLE code, 0 to 3
.param code=3

* Each code runs at the largest electrode it serves, whose time constant
* (R_iso + R_s) C_dl is about a sixth of the count, with R_iso 100 kOhm.
*   code  cycles  R_s       C_dl    time constant
*   0     64      10 kOhm   100 pF  11 us, the smallest electrode of the range
*   1     160     20 kOhm   220 pF  26 us, the nominal electrode
*   2     480     100 kOhm  400 pF  80 us
*   3     1280    100 kOhm  1 nF    200 us
.param cycles={code == 0 ? 64 : code == 1 ? 160 : code == 2 ? 480 : 1280}
.param rs={code == 0 ? 10k : code == 1 ? 20k : 100k}
.param cdl={code == 0 ? 100p : code == 1 ? 220p : code == 2 ? 400p : 1n}

* With EN high from 2 us, the first settle count, the wake and the settle count
* put the first frame's reset release at 24.5 us + 2 counts. The record ends
* 2 us after the tenth frame's sample.
.csparam t_stop={24.5u + 2*cycles*1u + 9*110u + 104u}

* ==============================================================================
* Supplies and bench pins
* ==============================================================================
vvdd   vdd       0  {vdd}
vdig   vdd_dig   0  {vdd_dig}
vvref  vref_src  0  {vref}

vclk   clk_src   0  pulse(0 {vdd_dig} 0.5u 2n 2n 498n 1u)
rclk   clk_src   clk  100
cclk   clk       0  5f
vrstn  rstn_src  0  pwl(0 0 0.1u 0 0.105u {vdd_dig} 0.3u {vdd_dig} 0.305u 0 1u 0 1.005u {vdd_dig})
rrstn  rstn_src  rst_n  1k
crstn  rst_n     0  5f
ven    en_src    0  pwl(0 0 2u 0 2.005u {vdd_dig})
ren    en_src    en  1k
cen    en        0  5f
vset1  set1_src  0  {vdd_dig * floor(code/2)}
vset0  set0_src  0  {vdd_dig * (code - 2*floor(code/2))}
rset1  set1_src  settle1  1k
rset0  set0_src  settle0  1k
cset1  settle1   0  5f
cset0  settle0   0  5f

* ==============================================================================
* Sequencer
* ==============================================================================
* The sequencer runs as its RTL in Icarus and drives both channels' level
* shifters, because two d_cosim instances in one run crash ngspice. The bridge
* thresholds are equal, so that an edge never passes through an unknown value.
aseq_in  [clk rst_n en settle1 settle0] [d_clk d_rst_n d_en d_settle1 d_settle0] seq_in
.model seq_in adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2}
aseq     [d_clk d_rst_n d_en d_settle1 d_settle0]
+        [d_ready d_valid d_en_a d_hold d_bleed d_rst d_clamp d_smp] null seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
aseq_lo  [d_en_a d_bleed] [en_x bleed_x] seq_lo
aseq_hi  [d_hold d_rst d_clamp d_smp] [hold_x rst_x clamp_x smp_x] seq_hi
.model seq_lo dac_bridge out_low=0 out_high={vdd_dig} out_undef=0 t_rise=1n t_fall=1n
.model seq_hi dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig} t_rise=1n t_fall=1n
ren_d    en_x    en_d    2k
rbleed_d bleed_x bleed_d 2k

* Icarus gives its outputs only after the first event, so the operating point
* would see every line low. RST_N is pulsed before its release to reset the
* RTL at 0.3 us, and until 0.5 us the lines that are high in power-down are
* lifted by the bench.
vlift    lift    0       pwl(0 {vdd_dig} 0.5u {vdd_dig} 0.505u 0)
elhold   hold_y  hold_x  lift 0 1
elrst    rst_y   rst_x   lift 0 1
elclamp  clamp_y clamp_x lift 0 1
elsmp    smp_y   smp_x   lift 0 1
rhold_d  hold_y  hold_d  2k
rrst_d   rst_y   rst_d   2k
rclamp_d clamp_y clamp_d 2k
rsmp_d   smp_y   smp_d   2k

* ==============================================================================
* Channels
* ==============================================================================
xch_low    vdd vdd_dig 0 vref_low we_low vout_low en_d hold_d bleed_d rst_d clamp_d smp_d channel
rvref_low  vref_src vref_low 1k
rs_low     we_low cdl_low {rs}
cdl_low    cdl_low 0 {cdl}
iin_low    cdl_low 0 1n
cout_low   vout_low 0 5p

xch_high   vdd vdd_dig 0 vref_high we_high vout_high en_d hold_d bleed_d rst_d clamp_d smp_d channel
rvref_high vref_src vref_high 1k
rs_high    we_high cdl_high {rs}
cdl_high   cdl_high 0 {cdl}
iin_high   cdl_high 0 50n
cout_high  vout_high 0 5p

.control
save v(vout_low) v(vout_high) v(xch_high.rst_ls) v(xch_high.clamp_ls) v(xch_high.smp_ls)
tran 100n $&t_stop

* frame edges at the level-shifter outputs, first and tenth frame
meas tran t_clamp_1  when v(xch_high.clamp_ls)=1.5 fall=1
meas tran t_smp_1    when v(xch_high.smp_ls)=1.5 fall=1
meas tran t_rst_1    when v(xch_high.rst_ls)=1.5 rise=1 td=$&t_smp_1
meas tran t_clamp_10 when v(xch_high.clamp_ls)=1.5 fall=10
meas tran t_smp_10   when v(xch_high.smp_ls)=1.5 fall=10
meas tran t_rst_10   when v(xch_high.rst_ls)=1.5 rise=1 td=$&t_smp_10
let t_top_1   = t_clamp_1 + 0.2u
let t_held_1  = t_rst_1 + 2u
let t_top_10  = t_clamp_10 + 0.2u
let t_held_10 = t_rst_10 + 2u

* swings at 1 nA
meas tran low_top_1   find v(vout_low) at=$&t_top_1
meas tran low_held_1  find v(vout_low) at=$&t_held_1
meas tran low_top_10  find v(vout_low) at=$&t_top_10
meas tran low_held_10 find v(vout_low) at=$&t_held_10
let low_swing_1_v  = low_top_1 - low_held_1
let low_swing_10_v = low_top_10 - low_held_10

* swings at 50 nA
meas tran high_top_1   find v(vout_high) at=$&t_top_1
meas tran high_held_1  find v(vout_high) at=$&t_held_1
meas tran high_top_10  find v(vout_high) at=$&t_top_10
meas tran high_held_10 find v(vout_high) at=$&t_held_10
let high_swing_1_v  = high_top_1 - high_held_1
let high_swing_10_v = high_top_10 - high_held_10

* first frame against the tenth, full scale being the tenth swing at 50 nA
let low_first_pct_fs  = (low_swing_1_v - low_swing_10_v) / high_swing_10_v * 100
let high_first_pct_fs = (high_swing_1_v - high_swing_10_v) / high_swing_10_v * 100
print low_swing_1_v low_swing_10_v high_swing_1_v high_swing_10_v
print low_first_pct_fs high_first_pct_fs
.endc
.end
