* frame: whole channel, power-down, wake, settle and one frame at 50 nA
* ==============================================================================
* frame.sp
* Whole channel through one frame at 50 nA
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice
.include cells/channel.spice
.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param iin=50n rs=20k cdl=220p
.csparam vdd_cs={vdd}
.csparam vdd_dig_cs={vdd_dig}
.option method=gear maxord=2 reltol=1e-4
* The extracted bias holds some 250 floating resistor-body nets on tiny
* capacitors, on which the default solver takes a hundred times longer.
.option klu

* The drawn leaves hold floating nets (resistor bodies that the extraction
* ties only through 1e15 Ohm), on which the operating point failed at some
* corners and left the channel in a wrong state. A 1e13 Ohm shunt on every
* node, 0.05 pA at 0.5 V, lets it converge.
.option rshunt=1e13

* ==============================================================================
* Supplies and bench pins
* ==============================================================================
vvdd   vdd       0  {vdd}
vdig   vdd_dig   0  {vdd_dig}
vvref  vref_src  0  {vref}
rvref  vref_src  vref  1k

vclk   clk_src   0  pulse(0 {vdd_dig} 0.5u 2n 2n 498n 1u)
rclk   clk_src   clk   100
vrstn  rstn_src  0  pwl(0 0 0.1u 0 0.105u {vdd_dig} 0.3u {vdd_dig} 0.305u 0 1u 0 1.005u {vdd_dig})
rrstn  rstn_src  rst_n 1k
ven    en_src    0  pwl(0 0 171.2u 0 171.205u {vdd_dig})
ren    en_src    en    1k

* SETTLE[1:0] = 1 (160 cycles), the code of the nominal electrode, so the
* first settle count after reset runs up to 162 us and EN rises after it.
vset0  set0_src  0  {vdd_dig}
rset1  settle1   0  1k
rset0  set0_src  settle0  1k
cpins  clk       0  10f
crstn  rst_n     0  10f
cen    en        0  10f

* ==============================================================================
* Sequencer
* ==============================================================================
* The channel is sequenced by the RTL in Icarus, because the standard cells at
* transistor level cost about 12 s of CPU per simulated microsecond. The
* sequencer's own 1.2 V current comes from the seqsupply bench. The bridge
* thresholds are equal, so that an edge never passes through an unknown value.
aseq_in  [clk rst_n en settle1 settle0] [d_clk d_rst_n d_en d_settle1 d_settle0] seq_in
.model seq_in adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2}
aseq     [d_clk d_rst_n d_en d_settle1 d_settle0]
+        [d_ready d_valid d_en_a d_hold d_bleed d_rst d_clamp d_smp] null seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
aseq_lo  [d_en_a d_bleed d_ready d_valid] [en_x bleed_x ready_x valid_x] seq_lo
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
rready   ready_x ready   2k
rvalid   valid_x valid   2k


* ==============================================================================
* Channel, electrode and output load
* ==============================================================================
xch    vdd vdd_dig 0 vref we vout en_d hold_d bleed_d rst_d clamp_d smp_d  channel
rs     we   cdl_node  {rs}
cdl    cdl_node  0    {cdl}
iin    cdl_node  0    {iin}
cout   vout  0  5p
cready ready 0  10f
cvalid valid 0  10f

.control
save v(vout) v(we) v(xch.rst_ls) v(xch.clamp_ls) v(xch.smp_ls) i(vvdd) i(vdig)
tran 100n 458.5u

* waveforms for the datasheet
wrdata frame_wave.txt v(vout) v(we) v(xch.rst_ls) v(xch.clamp_ls) v(xch.smp_ls)

* frame edges at the level-shifter outputs
meas tran t_rst_fall   when v(xch.rst_ls)=1.5 fall=1
meas tran t_clamp_fall when v(xch.clamp_ls)=1.5 fall=1
meas tran t_smp_fall   when v(xch.smp_ls)=1.5 fall=1
meas tran t_rst_rise   when v(xch.rst_ls)=1.5 rise=1 td=$&t_smp_fall
let clamp_lag_ns = (t_clamp_fall - t_rst_fall) * 1e9
let smp_rst_ns = (t_rst_rise - t_smp_fall) * 1e9
let window_us = (t_smp_fall - t_clamp_fall) * 1e6

* output swing
let t_top = t_clamp_fall + 0.2u
let t_held = t_rst_rise + 2u
meas tran v_top find v(vout) at=$&t_top
meas tran v_held find v(vout) at=$&t_held
let swing_v = v_top - v_held

* active power of the channel over the frame, both supplies
let t_end = t_rst_fall + 104u
meas tran i_vdd_frame avg i(vvdd) from=$&t_rst_fall to=$&t_end
meas tran i_dig_frame avg i(vdig) from=$&t_rst_fall to=$&t_end
let p_vdd_mw = -i_vdd_frame * vdd_cs * 1e3
let p_dig_mw = -i_dig_frame * vdd_dig_cs * 1e3
let p_active_mw = p_vdd_mw + p_dig_mw

* power-down after the first settle count, CLK running
meas tran i_pd_vdd avg i(vvdd) from=165u to=171u
meas tran i_pd_dig avg i(vdig) from=165u to=171u
let i_pd_vdd_na = -i_pd_vdd * 1e9
let i_pd_dig_na = -i_pd_dig * 1e9
let i_pd_na = i_pd_vdd_na + i_pd_dig_na

print swing_v p_active_mw p_vdd_mw p_dig_mw i_pd_na i_pd_vdd_na i_pd_dig_na
print clamp_lag_ns smp_rst_ns window_us v_top v_held
.endc
.end
